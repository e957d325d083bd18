# ed_mix, the block of the access and power grid test

# Floorplan in microns: 104 sites by two pairs of kit rows, so that the ed cells fill much of
# their two rows and some of them stand where the grid's via stacks would land
set block_die {0 0 59.52 30.24}
set block_core {4.8 7.56 54.72 22.68}
set block_density 0.8

# Straps of TopMetal1, two VDD and one VSS
set strap_width 2.2
set strap_pitch 25.2
set strap_offset 8.4

set block_fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
