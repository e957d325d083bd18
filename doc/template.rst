Cell template
=============

Every eddy-phase cell is a double-height row cell. It lines up with a pair of sg13g2_stdcell rows,
the lower one in R0 and the upper one flipped MX, so you can place it beside the kit's cells. The
lower half holds the Y side of each stage and the upper half the Y_N side. The upper half is the
lower half turned half a turn about the centre of the stage, so the two rails of a dual-rail pair
see the same devices and the same wiring, each on its own columns.

``cells/template.toml`` holds the numbers below, and ``ed-layout`` reads them from there. A unit
test compares this table with that file, so the two cannot drift apart. Rule values are not
template numbers: the drawer reads them from the kit's DRC rule table and technology LEF.

Power clock
-----------

Every ECRL cell draws its power from one phase of a four-phase power clock, the trapezoid that
its PC pin receives. A period T holds four intervals of T/4 each. In evaluate the phase ramps
from 0 V to vdd and the stage takes its dual-rail input. In hold the phase stays at vdd and the
stage's outputs hold their bit. In recover the phase ramps back to 0 V and takes the outputs'
charge back. In wait the phase stays at 0 V and both outputs are low. At the nominal T = 20 ns
each interval lasts 5 ns, and the ramps are those of the Liberty's nominal slew.

Phase k is phase 0 delayed by k quarters of T. The table gives each interval within a period of
20 ns.

=====  =============  ==========  =============  ==========
Phase  Evaluate (ns)  Hold (ns)   Recover (ns)   Wait (ns)
=====  =============  ==========  =============  ==========
0      0 to 5         5 to 10     10 to 15       15 to 20
1      5 to 10        10 to 15    15 to 20       0 to 5
2      10 to 15       15 to 20    0 to 5         5 to 10
3      15 to 20       0 to 5      5 to 10        10 to 15
=====  =============  ==========  =============  ==========

Stage n of a pipeline runs on phase n modulo 4. It evaluates while the stage before it, on the
phase before, holds its bit, so each bit moves on by one stage every quarter period. ed_pipe16 puts
its entry on phase 0 and the lines that follow on phases 1, 2, 3 and 0 again. The entry
ed_cmos2ecrl takes a static bit D on its phase, and D may change only while that phase is low, as
its datasheet states.

A static cell that captures a stage's output, such as one of the kit's flip-flops with Y on its D,
takes the bit while the stage holds it. Its CLK may rise inside the hold interval of the stage's
phase, no earlier than the capture cell's setup after the interval starts and no later than its
hold before the interval ends. For a stage on phase 2 at T = 20 ns, that is between 15 ns and
20 ns of each period, and the middle of the interval leaves the most margin on both sides.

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

A cell source writes the strips of the upper half in the same order as those of the lower half, and
the drawer turns them, so an upper strip reads from the right side of the cell to the left.

A diffusion net of VSS in an NMOS strip is tied straight down to its rail. The phase net feeds PMOS
sources only. Its Metal1 runs from the source to the phase track of its half.

Routing grid
------------

The router works on Metal1 rows at the technology LEF's Metal1 pitch, 0.42 um, and on Metal2
columns at its Metal2 pitch, 0.48 um. Row 0 is the lower edge and column 0 the left side. The grid
blocks, on both layers, the two columns on the cell sides, and on Metal1 the rows next to each rail.

The phase is one net inside the cell. A Metal1 phase track runs on the phase track row of each
half, from the first PMOS source column to the last, and every PMOS source of the phase reaches
it. On each source column a vertical Metal2 strap joins the two tracks, with a via at each end.
The tracks and straps stay clear of the cell's sides and edges, so two abutted cells on different
phases never touch, and together they form the phase pin. OpenROAD takes the ports of one pin as
joined inside the cell, which they are.

The middle line is closed to Metal1 by the VDD rail and to poly by the NWell tie, so every net that
crosses between the halves crosses on Metal2. Each stage keeps two Metal2 columns free of any strap
for its two crossings, Y up to the gate of P2 and Y_N down to the gate of P1. In ed_ecrl_buf_x1 Y
crosses on its drain column and Y_N on the turned drain column, each straight up or down to the
gate pad in the other half.

``ed-layout`` routes the two rails of a pair as images of each other under the half turn. It
routes the cell as usual, turns one rail's route onto its partner, and keeps the turned route
when it fits beside the others. When neither rail's route fits turned, it stops with both names.

Column rule
-----------

A contacted gate takes 0.51 um, which drifts 0.03 um off the 0.48 um column grid with every gate.
A diffusion contact is reachable when it lies within the reach of a column, which is half of the
Via1 landing pad's width less half of the Metal1 width. That allows a run of two gates, with three
contacts, and ``ed-layout`` rejects a source whose contact drifts further. Close the run with a
diffusion break instead.

Every run starts on a column. After a break the next run starts at the first column that keeps the
kit's diffusion spacing and lies three columns past the previous drain. A stage of one gate pair
therefore owns four columns. In the lower half they hold its source and strap, its drain, its gate
pads, and the strap of the upper source. The upper half holds the same, turned.

Multi-bit cells
---------------

A cell with several bits on one phase is made of copies of one routed stage, placed side by side
with bit 0 on the left. Its source names the stage and the number of copies under ``[copies]``,
and maps each stage net to a cell net with ``{bit}`` for the copy's index. ``ed-layout`` draws
and routes the stage once, copies its devices and wiring, draws the rows across the whole cell,
and runs each phase track on through all the copies. Every bit therefore has the same wiring, and
the cell has one phase pin. ed_ecrl_reg4 is four copies of ed_ecrl_buf_x1.

Cells with an inverter
----------------------

A stage that makes its own complement, such as ed_cmos2ecrl, puts the stage in the left five
sites exactly as ed_ecrl_buf_x1 draws it and its inverter in the upper half on the right. The
source writes the inverter first in both upper strips, so that the turned upper half places it on
the right and keeps the stage's halves turned onto each other. The PMOS of the inverter is at
most 0.56 um wide, since the kit asks 0.3 um of pSD around a PMOS gate and the PMOS pSD ends at 3.60 um.

The inverter of ed_cmos2ecrl has an NMOS of 0.6 um and a PMOS of 0.5 um. Its size barely moves the
stage. ``make entry-sizing`` simulates the extracted entry at the typical corner with the
inverter's widths changed, with 2 fF on each output and 5 ns ramps. With the PMOS at 0.5 um, its
run on the extracted netlist of this tree gave a rise of Y of 64.8 ps with an NMOS of 0.15 um and
66.7 ps with 0.6 um, against 67.2 ps for Y_N. The widest NMOS brings Y closest to Y_N.

Gating switches
---------------

A gating switch slice, such as ed_pcg_tg, has no phase of its own. It joins two phase nets, the
ungated phase PC_IN and a domain's line PC_OUT, and each is a vertical Metal2 strap at a fixed
column that its source names under ``straps``. A strap runs from the strap end row of the lower
half to the same row of the upper half, ``devices.strap_end_row``, and stays off the cell sides,
so that abutted slices of different switches never touch. The router joins every diffusion of
the net to its strap, and the strap alone is the pin.

The transmission gate of ed_pcg_tg has Wp = 2 Wn. A PMOS finger is at most 0.56 um wide, as for
an inverter, and an NMOS finger is at least 0.3 um wide, the least Activ that holds a contact, so
the slice gives the PMOS twice as many fingers of 0.56 um. Each half holds one NMOS run and two
PMOS runs of two fingers each, all between PC_IN and PC_OUT, for Wn = 2.24 um and Wp = 4.48 um in
15 sites. The enable inverter stands in the upper half on the left, on the rails.

The lower NMOS strip also holds the clamp, one finger of 0.3 um after a diffusion break, from
PC_OUT to VSS with its gate on the slice's own EN_N. While EN is low it holds the domain's line at
VSS, so the line cannot float up through the leakage of the open gate, and the next enable finds it
discharged. Since each enable changes only while its phase is low, both ends of the switch are near
0 V whenever the clamp turns on or off, and it never fights a charged line.

A domain gets the width that it needs from several slices side by side. Each phase of a domain has
its own enable, and that enable changes only in the wait interval of its phase, the quarter period
while the phase is low before it rises. A switch that opens or closes during a ramp or a hold cuts
the phase short, and the stages behind it lose their bit.

Timers see a slice as a clock gate, PC_OUT = PC_IN & EN, with an arc from PC_IN and one from EN. A
phase clock therefore runs on through the slices to the stages behind them, and OpenSTA infers a
clock-gating check on EN. ``flow/ed_pcg_tg.sdc`` sets the margins of that check so that it flags an
enable that changes while its phase is off the ground, from the start of the evaluate ramp to the
end of the recover ramp. A block that holds ed_pcg_tg reads it after its phase clocks.

When the least Metal1 area lengthens a PMOS strip down into a grid row, the drawer carries the
strip across the whole row, since a wire that met a drifted strip there from below would leave a
notch narrower than Metal1's width.

Matched outputs
---------------

The extracted capacitance of each output rail to any other net must match that of its partner
rail to the image of that net, within the limit that ``matching.output_capacitance_ff`` states.
The image of a net swaps the true and complement rails of a pair, such as A and A_N, and keeps
every other net. SPICE reads names without case, so D_N and d_n are one net. A ctest reads the
netlists of ``signoff extract`` for every cell and fails on a pair past the limit.

Every stage that drives a dual-rail pair on a phase must also rise and fall with ed_ecrl_buf_x1.
Its PC-to-output delays at the nominal point, in the committed Liberty of each corner, may differ
from those of ed_ecrl_buf_x1 by at most ``matching.delay_ps``, so that stages on one phase hand
their bits on together. A ctest compares them.

Pins
----

Signal pins are on Metal1 and cover grid nodes: the gate pads for inputs, and the drain strips for
outputs. The router keeps Metal2 free over each input pad, so the block's router can always drop a
via on it from its own column. The phase pin is the two tracks on Metal1 and the straps on Metal2.
VDD and VSS are the rails, labelled on each piece.

The LEF puts every piece of a pin's net into its PIN, so an output's Metal2 crossing belongs to the
output and the block's router can reach the output on either layer. OBS holds only the nets that
are no pins, such as D_N of ed_cmos2ecrl. A unit test fails on any Metal1 or Metal2 of a pin's net
that lies outside its PIN.

Timing model
------------

Each output rises with its phase as a rising_edge arc and falls with it as a falling_edge arc, so
OpenSTA and OpenROAD take the phase pin as a register's clock pin and stop the clock there. The
outputs and every net that they drive stay data nets, and a block's only clock nets are its phase
lines and its static clocks.

Timers read the phases as clocks whose edges are the points where the phase crosses the delay
threshold of the Liberty files, 70% of vdd. A phase that ramps linearly for T/4 crosses it 0.175 T
after its evaluate starts and 0.575 T after that on the way down, so it stays high for 0.4 T and low
for 0.6 T. Phase k starts its evaluate k T/4 later than phase 0. Its slew between the Liberty's
slew points is 0.3 T/4, the nominal 1.5 ns at T = 20 ns. In SDC, at T = 20 ns:

=====  ===========  ============  ===============
Phase  Rises (ns)   Falls (ns)    Transition (ns)
=====  ===========  ============  ===============
0      3.5          11.5          1.5
1      8.5          16.5          1.5
2      13.5         21.5          1.5
3      18.5         26.5          1.5
=====  ===========  ============  ===============

Define each phase clock on the block's port of the ungated phase, and propagate it with
``set_propagated_clock``. OpenSTA then carries it through the gating switches and adds the delay of
each slice to the clock path of every stage behind it. It times every stage from the Liberty and the
phase clocks alone, and no clock goes on the output of a switch. A propagated clock takes its slew
from its port, so give each phase port the transition of the table with ``set_input_transition``.

OpenSTA measures a port at the thresholds of the first Liberty that it reads, so read the ed
Liberty before the kit's. Otherwise it takes each phase edge at the kit's 50% point and its slew
between the kit's 20% and 80% points, and the cells see every edge later and steeper than the table
gives.

Give each enable port an input delay from the fall of its own phase that puts its change in the
wait interval of that phase. The middle of the wait lies 0.3 T after the fall. The phase is off the
ground for 0.75 T and above the delay threshold for 0.4 T, so each ramp reaches 0.175 T past its
edge, and ``flow/ed_pcg_tg.sdc`` sets both margins of the gating check to that. The check then
passes an enable that changes anywhere in the wait and fails one that changes outside it. For phase
2 on the port pc2 and its enable en2, at T = 20 ns::

   create_clock -name pc2 -period 20 -waveform {13.5 21.5} [get_ports pc2]
   set_propagated_clock [get_clocks pc2]
   set_input_transition 1.5 [get_ports pc2]
   set_input_delay 6 -clock pc2 -clock_fall [get_ports en2]
   source flow/ed_pcg_tg.sdc

The Liberty holds D of ed_cmos2ecrl from its setup before the rise of PC until its hold after the
fall, but OpenSTA takes that hold against the fall before a change of D. ``flow/ed_cmos2ecrl.sdc``
adds the data check that flags a change of D while PC is high. The datasheet of ed_cmos2ecrl quotes
it, and a block that holds the cell reads it after its phase clocks.

Blocks
------

A block places ed cells in ordinary sg13g2_stdcell rows. ``flow/block.tcl`` is the flow that the
project runs on its block ``flow/ed_pipe16`` and its test block ``flow/ed_mix``, and you can follow
it for your own. ``doc/ed_pipe16.rst`` describes the block and the steps after routing. It makes the
kit's CoreSite rows with ``initialize_floorplan -additional_sites ed_site`` and the routing tracks at
the technology LEF's pitches with ``make_tracks``.

The ed cells cross the middle VDD rail on Metal2, with their phase straps and their output
crossings. A power grid that drops a via stack onto a rail puts Metal2 on the rail at that place,
which shorts VDD to whatever cell crosses there, and neither the router nor the kit's DRC reports
the short. A block therefore powers its rows as follows.

- Metal1 rails run along every row edge, as wide as the cells' rails, ``template.rail_width``.
- Vertical straps on an upper layer, TopMetal1 in ``flow/ed_mix``, drop a via stack onto each rail
  that they cross.
- Before placement, a keep-out band under each via stack stops any cell from being placed there.
  The band spans the core from bottom to top, and it is as wide as the stack, widened outwards to
  whole sites. Since every ed cell keeps its Metal2 off its two side columns, a cell beside a band
  stays clear of the stack by more than the Metal2 spacing.
- After placement the bands are lifted, and the rows are filled from end to end with the kit's
  fillers, sg13g2_fill_8 down to sg13g2_fill_1, which have no Metal2. The fillers also close the
  NWell and implant gaps between cells, such as the 0.48 um NWell gap between two ed cells that
  stand two sites apart, which fails NW.b.

The flow checks the result. It stops before it reads the block where the LEF of ed_site or of an
ed cell of the netlist is missing. It then prints a line for each check and stops at the first one
that fails.

==========  ===================================================================================
Check       Fails on
==========  ===================================================================================
phase_nets  a phase net that reaches any pin but an ed cell's phase pin, such as a buffer's
fill        a row with an empty site
grid_vias   a grid via whose metal comes closer to a cell's metal of another net than the
            layer's spacing
clock_nets  a net that OpenSTA takes for a clock net but that neither starts a clock nor is a
            gated phase line, one that a switch drives from PC_OUT
timing      a phase pin of an ed cell that carries no clock, a data input of an ed cell with no
            setup or no hold check, or a negative worst setup or hold slack, which covers the data
            and gating checks too
routing     a violation of the detailed router, or a net of two or more pins with no wire
access      a signal pin without an access point
==========  ===================================================================================

``flow/judge.sh`` also fails a run where global_route counts other clock nets than OpenSTA. The
flow adds no buffer to any net, so the phase lines reach the cells as they are.

Delay and slew thresholds
-------------------------

An ECRL output never falls to 0 V with its phase. The output that was high follows PC down until
its PMOS turns off and then floats at a residual, while the floating low output undershoots below
0 V, and the next rise starts from one of the two. With the kit's 20% and 80% slew points a falling
output would never reach the lower point. The library therefore measures every slew between 55%
and 85% of vdd and every delay at 70%, on inputs and outputs alike, and states these points in the
header of its Liberty files.

The points come from a study of the residual on the extracted ed_ecrl_buf_x1. ``make residuals``
simulates one stage at both corners with full phase ramps of 0.05 ns to 5 ns, 0.5 fF to 8 fF on
each output, and a repeated and a toggled bit. Its run on the extracted netlist of this tree found
the worst residual at 0.326 V (27.1% of vdd) at the typical corner and at 0.332 V (30.8% of vdd)
at the slow corner, both with a ramp of 0.5 ns and a load of 8 fF, and the deepest undershoot at
-0.542 V at the typical corner. The residual grows with the load, so the last load of the tables
bounds it. In the four-phase chain of the ``ecrl_chain`` bench, where each stage drives a real
neighbour, ``signoff sim signoff/ed.toml ecrl_chain`` printed a residual of 0.330 V at the typical
corner.

Every characterised edge must clear both slew points by a margin of 10% of vdd. A rising output
starts at 45% of vdd or lower and ends at 95% or higher, and a falling output does the reverse.
``ed-char`` checks each run of its tables and stops at the first edge that misses. In its run
behind the committed Liberty files, ``make lib`` found a least clearance of 15% of vdd for
ed_ecrl_buf_x1 and ed_ecrl_reg4 at both corners, and for ed_cmos2ecrl 14.7% at the typical corner
and 11.5% at the slow corner, so every cell holds the margin. The same 45% and 95% are the levels
that signoff's logic check reads as 0 and 1, set as ``levels`` in ``signoff/ed.toml``, and a unit
test holds that file to this one.

``tests/doc_figures.sh`` holds every figure of this paragraph and the two before it to the output
of the run that it names, as ``doc/figures.list`` lists them.

The tables index the phase's slew from 0.03 ns to 1.5 ns, which is a whole ramp of 0.1 ns to 5 ns,
and the load from 0.5 fF to 8 fF, five points each. The setup and hold tables take the first and
last slew of both pins with the first load on each output, and a larger load needs a longer setup
and hold than they give. Datasheets and Verilog delays quote the nominal point, a 1.5 ns slew (the
5 ns ramp of the 20 ns period) with 2 fF on the output.

Numbers
-------

===============================  ======================================  ==============================================================
Key                              Value                                   Meaning
===============================  ======================================  ==============================================================
template.site                    ed_site                                 the site name in the LEF
template.height                  7.56                                    cell height, two kit rows
template.site_width              0.48                                    site width, equal to the Metal2 pitch
template.rail_width              0.44                                    width of each Metal1 rail
taps.activ_half_height           0.15                                    half height of each tap strip of Activ
taps.psd_half_height             0.18                                    half height of pSD over each substrate tie
wells.nwell_lower_edge           1.75                                    lower NWell edge, mirrored for the upper edge
wells.nwell_side_overhang        0.24                                    NWell past each cell side
wells.psd_lower_edge             1.76                                    lower edge of the PMOS pSD in the lower half
wells.psd_upper_edge             3.60                                    upper edge of the PMOS pSD in the lower half
wells.psd_side_overhang          0.07                                    pSD past each cell side
devices.nmos_activ_bottom        0.48                                    lower edge of the NMOS diffusion in the lower half
devices.pmos_activ_bottom        2.74                                    lower edge of the PMOS diffusion in the lower half
devices.nmos_gate_row            4                                       Metal1 row of the NMOS gate pads
devices.pmos_gate_row            6                                       Metal1 row of the PMOS gate pads
devices.phase_track_row          5                                       Metal1 row of the phase track, mirrored in the upper half
devices.strap_end_row            2                                       Metal1 row where each strap of a switch ends, mirrored in the upper half
devices.first_contact_column     1                                       column of the first diffusion contact
grid.blocked_rows                [1, 8]                                  Metal1 rows beside the rails, mirrored in the upper half
matching.output_capacitance_ff   0.01                                    most that a rail may differ from its partner to any net, in fF
matching.delay_ps                10                                      most that a stage's nominal delay may differ from ed_ecrl_buf_x1's, in ps
liberty.delay_threshold_pct      70                                      delay point of every edge, in percent of vdd
liberty.slew_lower_pct           55                                      lower slew point, in percent of vdd
liberty.slew_upper_pct           85                                      upper slew point, in percent of vdd
liberty.margin_pct               10                                      least clearance of each slew point by every characterised edge
liberty.slews_ns                 [0.03, 0.15, 0.45, 0.9, 1.5]            slew index of the delay and energy tables
liberty.loads_pf                 [0.0005, 0.001, 0.002, 0.004, 0.008]    load index of the delay and energy tables
liberty.constraint_slews_ns      [0.03, 1.5]                             both indices of the setup and hold tables
liberty.walk_load_pf             0.002                                   load on each output while the sign-off vectors run
liberty.walk_slew_ns             0.05                                    least slew of the edges that lead up to a measurement
liberty.push_out_pct             10                                      growth of the delay that sets a setup or hold
liberty.nominal_slew_ns          1.5                                     slew that datasheets and Verilog delays quote
liberty.nominal_load_pf          0.002                                   load that datasheets and Verilog delays quote
===============================  ======================================  ==============================================================

Lengths are in microns and measured in the lower half. Rows and columns count grid pitches. Times are
in ns and loads in pF.
