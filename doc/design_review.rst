Design review
=============

This table follows each finding of the review of the eddy-phase plan to its fix and to the test
or run that covers it. Findings R1 to R9 come from the first review of the architecture. Cases S1
to S4 come from the second review of the plan, which was done by reading it; the table gives what
the project's own runs showed for each. Findings U1 to U5 come from trials of the release 1 views
outside the project. Finding R16 comes from the review of the clamp that every gating slice now
carries, R15 from the review of the phase skew bench, R17 from reruns of the decks behind the
datasheet figures, and U6 and U7 from trials of the release 1 block and switch. A part that is not
built yet reads "open, planned with" that part, and each open item has a row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The middle line was closed on every layer, so multi-stage cells could not cross it.
     - blocks release 1
     - The phase runs on a Metal1 track in each half, joined by vertical Metal2 straps on the
       source columns. Each stage keeps two columns for its crossings, and the router blocks the
       side columns and the Metal1 rows beside the rails. Multi-bit cells are copies of one routed
       stage (T1 below).
     - The unit test that builds ed_ecrl_reg4 from four copies and finds each of its eight rails
       on both sides of the middle rail, and signoff's drc and lvs items of ed_ecrl_reg4, which
       pass with its one PC pin, and of ed_cmos2ecrl, whose three crossings (Y, Y_N and D_N) route. A strap-per-stage strip of four stages in one cell,
       ``tests/cases/four_stage.toml``, no longer routes and stays in as a listed miss.
   * - R2
     - A combinational model gives 0 on both rails from the second stage on.
     - wrong result
     - The state-holding model: a statetable that takes the dual rail as PC rises, with
       Y = IQ & PC and Y_N = !IQ & PC, and four-phase vectors for the logic check.
     - signoff's logic check with the vectors of ``signoff/ed.toml`` at both corners, and the ctest
       ``chain: Verilog and ngspice agree``, which runs ed_cmos2ecrl and three ed_ecrl_buf_x1 on
       four phases in Icarus Verilog and in ngspice on the extracted netlists and compares the
       bits.
   * - R3
     - The kit's 20% and 80% thresholds are never crossed by ECRL outputs or by ed_pcg_n.
     - blocks releases 1 and 2
     - Delays at 70% and slews between 55% and 85% of vdd, chosen from the residual study of
       ``make residuals`` with a margin of 10% of vdd, and stated in ``doc/template.rst``.
     - ``ed-char`` checks every run of its tables against the margin and stops at a miss, with the
       unit test ``an edge must clear each threshold by the margin`` holding cases just past it at
       each end. signoff's arcs check passes on ed_ecrl_buf_x1, ed_ecrl_reg4 and ed_cmos2ecrl at
       both corners. ed_pcg_n is open, planned with that cell.
   * - R4
     - The lag of Y behind PC depends on the data history, beyond the skew target and the arcs
       tolerance.
     - wrong result
     - Two skew figures, and a stated start state for every PC arc. ed_ecrl_reg4 repeats one
       routed stage.
     - ``ed-char`` takes each arc from every start state that the sign-off vectors show, the first
       judged step of each, tabulates the slower history, and writes the states beside the tables
       in the Liberty files and the datasheet. signoff's arcs check compares the same states. The
       ``reg4_skew`` bench gives both figures at both corners. The layout skew meets its row and
       the history spread misses its stretch row (``signoff/pending``).
   * - R5
     - Equation 4 turns negative for ed_pcg_n, whose domain runs at a lower swing.
     - wrong result
     - The switch loss is reported beside equation 4.
     - Open, planned with the study.
   * - R6
     - ed_pcg_cap on the gated lines changes nothing when domain B is cut off.
     - blocks release 2
     - ed_pcg_cap sits on the ungated lines that feed domain B's switches.
     - Open, planned with ed_pcg_cap and the osc_shift bench.
   * - R7
     - Liberty energy from the supplies says that an ECRL stage costs nothing.
     - blocks release 1
     - Liberty follows signoff's definition, and the phase energy is a bench figure of its own.
     - The energy items of signoff's arcs check, the spec row ``ecrl_phase_energy`` from the
       ``ecrl_chain`` bench, and the ctest ``energy measure: agrees with the closed form``, which
       runs the bench's measure on a resistor and capacitor and compares it with the closed form,
       with copies off by just past the tolerance and by a factor of 2 that must fail.
   * - R8
     - The CI budget did not close on two cores.
     - blocks every landing
     - Small grids, one deck for several states, and step times printed by ``.ci/run``.
     - ``.ci/run`` prints its step times, and the README gives one run on eight cores and one
       limited to two. In the last run on two cores, characterisation ran 106 s past its budget,
       which the row ``todo:ci:two_cores`` of ``signoff/pending`` holds open. The study's sweep is
       open.
   * - R9
     - Contacted gates at 0.51 um drift off the 0.48 um column grid.
     - costly rework
     - The column rule of the template, and ``ed-layout`` rejects a contact out of a column's
       reach.
     - The unit test on ``tests/cases/symbolic/unreachable.toml``, and signoff's drc and
       abutment items of ed_pcg_tg, whose runs of two 0.56 um fingers are the widest of the
       library. The width sweep past the slow corner's 10% is open, planned with the study.

Template changes
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Change
     - Why
     - Covered by
   * - T1
     - The phase of a cell is one net inside it. Each half carries a Metal1 phase track on row 5
       of its half, across every PMOS source, and a Metal2 strap on each source column joins the
       two tracks. A multi-bit cell is copies of one routed stage, whose tracks run on as one
       track in each half. The upper half is the lower half turned about the cell's centre, and
       each rail of a pair is routed as the turned image of its partner.
     - OpenROAD takes the ports of one LEF pin as joined and routes to only one of them, so the
       straps of separate stages could not be one pin. The half turn gives the two rails of a pair
       the same wiring, where the former mirror about the middle rail routed them on different
       columns, with 0.36 fF from Y to VDD against 0.26 fF from Y_N.
     - signoff's drc, lvs and lef items of ed_ecrl_buf_x1 and ed_ecrl_reg4, the unit tests that
       turn the buffer stage onto itself and build ed_ecrl_reg4 with one PC pin, and the ctests
       ``extracted: each output pair of ed_ecrl_buf_x1 matches within the template's limit`` and
       the same of ed_ecrl_reg4.
   * - T2
     - The template is released. A stage that makes its own complement puts its inverter in the
       upper half on the right, beside a stage drawn as ed_ecrl_buf_x1, and every stage on a
       phase keeps its nominal delays within ``matching.delay_ps`` of ed_ecrl_buf_x1's.
     - ed_cmos2ecrl routes on the template with the stage's halves still turned onto each other.
       In a first layout with the inverter in the lower half on the left, D_N ran under the Metal2
       of Y, and the matching ctest found Y 76 aF closer to D_N than Y_N to D. With the inverter in
       the upper half on the right it finds 37 aF at most, Y to PC.
     - signoff's drc, lvs, lef and abutment items of ed_cmos2ecrl, and the ctests that compare each
       stage's delays with ed_ecrl_buf_x1's. ed_cmos2ecrl misses both the capacitance limit and
       the delay limit, and both ctests stay in as listed misses.

Second review
-------------

The decks of S1 and S3 are in ``tests/cases/review`` and run on the extracted ed_ecrl_buf_x1 at
the typical corner with ``make review``. The figures below are from that run on this tree, and
``tests/doc_figures.sh`` holds them to it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Case
     - What the run showed
     - Fix, or where it stands
   * - S1
     - ed_cmos2ecrl's inputs come from static logic. If D changes during hold, the inputs go from
       1 and 0 to 0 and 1, never to 0 and 0, and the stage flips while its model keeps the data.
     - The case holds for the ECRL stage. With A falling and A_N rising at 6 ns, Y went from
       1.20 V to 0.00 V before the end of hold, and Y_N rose to 1.20 V.
     - Fixed in ed_cmos2ecrl. Its Liberty holds D from a setup before the rise of PC to a hold
       after its fall, and its Verilog model has a $setup and a $hold check for each edge of D, a
       $nochange check over the high level of PC, and gives x while D differs from the bit that it
       took. For OpenSTA, ``flow/ed_cmos2ecrl.sdc`` adds the data check of U4 below. The
       ``cmos2ecrl_hold`` bench runs the extracted entry into two ed_ecrl_buf_x1, and in the run of
       ``signoff sim signoff/ed.toml cmos2ecrl_hold`` behind the datasheets, with D held by
       the rule, the output that was high ended hold at 100.0% of vdd at both corners. With D
       flipped in the middle of hold it ended at 0.01%, in both directions and at both corners,
       which the rows ``cmos2ecrl_held_y`` to ``cmos2ecrl_flipped_y_n`` of ``signoff/ed.toml``
       record.
   * - S2
     - One enable for the four phase switches of a domain cuts off three charged lines whatever
       its timing, and E_SOH measured on one switch makes T_MPD,0 too short.
     - Not simulated.
     - Each line of each domain of ed_pipe16 has its own enable port, and the datasheet of
       ed_pcg_tg and ``doc/ed_pipe16.rst`` state the rule. SUB derived from the enables and
       E_SOH over all four phases are open, planned with ed_pcg_cap and the study.
   * - S3
     - When PC rises with both inputs low, the stage repeats its old bit, while a model that
       loads A gives 0.
     - The case holds. After a cycle that held Y at 1.20 V, Y rested at 0.18 V and Y_N at
       -0.28 V. In the next cycle, with both inputs low, Y rose to 1.20 V again.
     - Fixed in ed_ecrl_buf_x1. Its statetable and its Verilog model store x when PC rises with A
       equal to A_N, the last of its sign-off vectors shows that edge, and its datasheet says that
       the data behind a gated domain is invalid until the domain has evaluated again.
   * - S4
     - A bench built from cells leaves out the routed wiring that gating disconnects, so the
       oscillator shift reads near 0% where the block would shift by several percent.
     - Not simulated.
     - The ``pipe16_skew`` bench prints the phase capacitance of each ungated line of the
       extracted routed ed_pipe16 at both corners. The osc_shift figure that reads it, the worst
       phase reported, and the sizing of ed_pcg_cap from it are open, planned with ed_pcg_cap.

Trials of the release 1 views
-----------------------------

A trial placed and routed a block of ed_cmos2ecrl, ed_ecrl_reg4, ed_ecrl_buf_x1 and kit cells in
OpenROAD with the committed views and timed it in OpenSTA with four phase clocks. The block
``flow/ed_mix`` repeats that trial in the project: ``flow/block.tcl`` places and routes it, and each
of its checks has a planted case in ``tests/cases/block`` that must fail it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - U1
     - detailed_route found no access point on outputs whose Metal2 crossings stood in OBS over
       their Metal1.
     - ``ed-layout`` writes every piece of a pin's net into its PIN, and OBS holds only the nets
       that are no pins.
     - The unit test ``every piece of metal of a pin's net lies in that pin (U1)``, the access
       check of the block flow, and the ctest ``block: the case obs_crossings fails``, which
       writes each output's Metal2 as OBS again and must stop detailed_route.
   * - U2
     - The power grid's via stacks put Metal2 on the middle rail, shorting VDD to the phase straps
       and output crossings.
     - Keep-out bands under the via stacks during placement, as ``doc/template.rst`` states, and
       rows filled with the kit's fillers afterwards.
     - The grid_vias check of the block flow, the ctest ``block: the case no_bands fails``, and
       signoff's routed check, whose LVS of ed_pipe16 passes.
   * - U3
     - The combinational fall arcs from PC made every ECRL data net a clock net.
     - Each output falls with PC as a falling_edge arc.
     - signoff's logic, liberty and arcs checks on the new arcs, the clock_nets check of the
       block flow against OpenSTA and global_route, and the ctest ``block: the case
       combinational_fall fails``.
   * - U4
     - With D of ed_cmos2ecrl changing in the middle of hold, OpenSTA reported its setup and hold
       met, since it takes the hold against the fall of PC before the change.
     - OpenSTA reads no nochange check, so ``flow/ed_cmos2ecrl.sdc`` adds a data check that asks D
       to settle before the next rise of its phase, counted from the last fall. The datasheet of
       ed_cmos2ecrl quotes it.
     - The ctests ``entry rule``, which time D changing in the middle of hold and 0.1 ns before PC
       falls, both violated, and 2 ns after PC falls, met, at both corners, with a control that
       passes the change in hold without the rule.
   * - U5
     - An ECRL stage draws much more through its phase with alternating data than with repeated
       data, and the datasheets give one figure.
     - The ``ecrl_chain``, ``reg4_skew`` and ``cmos2ecrl_hold`` benches print the phase energy with
       alternating and with repeated data beside their mixed data, and each datasheet gives all
       three, one row a pattern and corner. The row ``ecrl_phase_energy`` keeps the mixed figure.
     - The ctest ``alternating energy: the bench agrees with a second simulation``, which builds
       its own deck of five extracted ed_ecrl_buf_x1 and integrates the phase power written by
       ``wrdata``, with copies of the comparison just past its tolerance both ways and off by a
       factor of 2 that must fail.

Review of the clamp
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With the clamp, PC_OUT is driven low while EN is low, yet ed_pcg_tg was modelled as a
       three-state driver. In Verilog a gated phase went from 0 to z, which the stages behind it
       took as a rising edge, so their outputs went to x while the circuit held them at 0.
     - blocks release 2
     - ed_pcg_tg is a clock gate. Its Liberty function is PC_OUT = PC_IN & EN, with combinational
       arcs from PC_IN and from EN over the loads that one slice drives in a domain, and its
       Verilog model is an and gate. ``ed-char`` characterises such a switch from the side levels
       under which each arc shows.
     - signoff's logic, liberty and arcs checks of ed_pcg_tg at both corners, which simulate its
       arcs, and the ctests ``gated: a stage behind ed_pcg_tg keeps clean levels through gating in
       Verilog`` and ``gated: a three-state model of the slice fails``, which run one stage behind
       a slice through three gated cycles.

Review of the phase skew
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The skew bench ran balanced data alone, which hid the lag of lines whose stages all toggle.
     - wrong result
     - Four data sets, two exit loads, every successive pair. 36 slices a line, 40 on b3.
     - The row phase_skew at both corners.

Conditions of the datasheets
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Datasheets gave setup and hold without their 0.5 fF output load, and repeated-data energy
       without its stage, stage 2 behind ideal sources.
     - misleading
     - Both named beside their figures.
     - The load, by the ed-views unit test of the small case.

Trials of the release 1 block and switch
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - U6
     - With EN low, a domain behind ed_pcg_tg floated to 29% to 36% of vdd and had not returned to
       0 V when the enables rose again, and the first cycle after re-enable cost more than an
       always-on cycle.
     - A clamp NMOS of 0.3 um in every slice, from PC_OUT to VSS, with its gate on the slice's own
       EN_N. It stands after a break in the lower NMOS strip, so the slice keeps its 15 sites.
     - The row ``pcg_tg_off_peak``, which the ``pcg_tg_switch`` bench now takes over ten gated
       cycles, and the fault ``no_clamp`` of ``signoff/ed.toml``, a copy of the cell and its
       schematic without the clamp, which must fail that row.
   * - U7
     - In a user's block the phase clock stopped at PC_IN of ed_pcg_tg, the stages behind it were
       unclocked with unconstrained inputs, and the flow's timing and clock-net checks still
       passed.
     - The slice is a clock gate in its Liberty (R16), so the phase clocks are defined on the
       ungated ports and propagate through the slices. ``flow/ed_pcg_tg.sdc`` sets the margins of
       the clock-gating check that OpenSTA infers on EN. The flow's timing check fails on any ed
       cell's phase pin that carries no clock and on any ed cell's data input that is an
       unconstrained endpoint.
     - The ctest ``block: the case unclocked_phase fails``, which drops one phase clock from
       ed_mix, the ctest ``block: ed_mix places, routes and passes every check``, and the block
       flow of ed_pipe16 in ``make block``, both now without a clock on any PC_OUT. The ctests
       ``enable rule`` time en2 of ed_mix changing in the wait of its phase, met, and in the
       middle of evaluate, in the middle of recover and 0.1 ns outside the wait, violated, at both
       corners, with a control that passes the change in evaluate without the rule.
