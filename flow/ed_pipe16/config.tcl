# ed_pipe16, the routed block of the library

# Floorplan in microns: 390 sites by 22 pairs of kit rows
set block_die {0 0 196.8 181.44}
set block_core {4.8 7.56 192.0 173.88}
set block_density 0.8

# Straps of TopMetal1, alternately VDD and VSS
set strap_width 2.2
set strap_pitch 25.2
set strap_offset 8.4

set block_fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}

# Nets that the extraction for the phase benches gives their resistance: the phase lines
set resistance_nets {pc0 pc1 pc2 pc3 pc_a0 pc_a1 pc_a2 pc_a3 pc_b0 pc_b1 pc_b2 pc_b3}
