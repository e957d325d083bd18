Cell template
=============

.. note::

   This is a draft. It is released once ed_ecrl_reg4 and ed_cmos2ecrl route on it. Until then a
   cell that you add may still move an edge or a column.

Every eddy-phase cell is a double-height row cell. It lines up with a pair of sg13g2_stdcell rows,
the lower one in R0 and the upper one flipped MX, so you can place it beside the kit's cells. The
lower half holds the Y side of each stage and the upper half the Y_N side, mirrored about the
middle rail, so the two rails of a dual-rail pair see the same devices and the same wiring.

``cells/template.toml`` holds the numbers below, and ``ed-layout`` reads them from there. A unit
test compares this table with that file, so the two cannot drift apart. Rule values are not
template numbers: the drawer reads them from the kit's DRC rule table and technology LEF.

Rows and rails
--------------

A cell is a whole number of 0.48 um sites wide and 7.56 um high. The library defines its own site,
``ed_site``, in ``lef/ed_site.lef``. You add it to OpenROAD's floorplan with
``initialize_floorplan -additional_sites ed_site``.

VSS runs on the Metal1 rails along the lower and upper edges, and VDD on the rail along the middle
line. Each rail is centred on its edge or line, exactly as in the kit's rows. The two VSS rails are
separate pieces inside the cell, and the rows join them.

Under each rail lies a tap strip of Activ across the whole width, with one contact in every site.
The strips under the VSS rails are substrate ties in pSD, and the strip under the VDD rail is the
NWell tie. The NWell spans both halves about the middle rail, and pSD covers the tap strips and the
PMOS region of each half. Both extend past the cell sides as the kit's cells do, so that neighbours
merge with them.

Devices
-------

Each half holds an NMOS strip near its VSS rail and a PMOS strip near the middle rail. A strip is a
sequence of diffusion nets and gates, and the gates are vertical poly of the kit's least length.
Each gate jogs sideways on poly to a contact pad on the gate row of its strip, one column to the
right of its drain. The pads of the NMOS gates sit above the NMOS diffusion and those of the PMOS
gates below the PMOS diffusion, so that no pad lies between a diffusion and its rail.

A diffusion net of VSS in an NMOS strip is tied straight down to its rail. The phase net feeds PMOS
sources only. Its Metal1 runs up to the phase row, where a via lands on the phase strap.

Routing grid
------------

The router works on Metal1 rows at the technology LEF's Metal1 pitch, 0.42 um, and on Metal2
columns at its Metal2 pitch, 0.48 um. Row 0 is the lower edge and column 0 the left side. The grid
blocks, on both layers, the two columns on the cell sides, and on Metal1 the rows next to each rail.

The phase strap of a stage is vertical Metal2 on the column of its PMOS source. It runs from the
phase row of the lower half to the mirrored row of the upper half, and it stays clear of the top
and bottom edges, so two abutted cells on different phases never touch. Each strap is a piece of
the phase pin. A cell with several stages has several pieces, which the block's router joins.

The middle line is closed to Metal1 by the VDD rail and to poly by the NWell tie, so every net that
crosses between the halves crosses on Metal2. Each stage keeps two Metal2 columns free of any strap
for its two crossings, Y up to the gate of P2 and Y_N down to the gate of P1.

Column rule
-----------

A contacted gate takes 0.51 um, which drifts 0.03 um off the 0.48 um column grid with every gate.
A diffusion contact is reachable when it lies within the reach of a column, which is half of the
Via1 landing pad's width less half of the Metal1 width. That allows a run of two gates, with three
contacts, and ``ed-layout`` rejects a source whose contact drifts further. Close the run with a
diffusion break instead.

Every run starts on a column. After a break the next run starts at the first column that keeps the
kit's diffusion spacing and lies three columns past the previous drain. A stage of one gate pair
therefore owns four columns: its source and strap, its drain, its gate pads, and a free crossing
column.

Pins
----

Signal pins are on Metal1 and cover grid nodes: the gate pads for inputs, and the drain strips for
outputs. The router keeps Metal2 free over each input pad, so the block's router can always drop a
via on it from its own column. The phase pin is the Metal2 strap. VDD and VSS are the rails,
labelled on each piece.

Numbers
-------

=============================  ========  ==========================================================
Key                            Value     Meaning
=============================  ========  ==========================================================
template.site                  ed_site   the site name in the LEF
template.height                7.56      cell height, two kit rows
template.site_width            0.48      site width, equal to the Metal2 pitch
template.rail_width            0.44      width of each Metal1 rail
taps.activ_half_height         0.15      half height of each tap strip of Activ
taps.psd_half_height           0.18      half height of pSD over each substrate tie
wells.nwell_lower_edge         1.75      lower NWell edge, mirrored for the upper edge
wells.nwell_side_overhang      0.24      NWell past each cell side
wells.psd_lower_edge           1.76      lower edge of the PMOS pSD in the lower half
wells.psd_upper_edge           3.60      upper edge of the PMOS pSD in the lower half
wells.psd_side_overhang        0.07      pSD past each cell side
devices.nmos_activ_bottom      0.48      lower edge of the NMOS diffusion in the lower half
devices.pmos_activ_bottom      2.74      lower edge of the PMOS diffusion in the lower half
devices.nmos_gate_row          4         Metal1 row of the NMOS gate pads
devices.pmos_gate_row          6         Metal1 row of the PMOS gate pads
devices.phase_row              7         Metal1 row where the phase reaches its strap
devices.first_contact_column   1         column of the first diffusion contact
grid.blocked_rows              [1, 8]    Metal1 rows beside the rails, mirrored in the upper half
=============================  ========  ==========================================================

Lengths are in microns and measured in the lower half. Rows and columns count grid pitches.

Delay and slew thresholds
-------------------------

The library's thresholds and the range of its input-ramp index are chosen from the measured
residuals when the cells are characterised, and they will be stated here once.
