ed_pipe16
=========

ed_pipe16 is the library's routed block. It is a 16-bit ECRL pipeline of 128 stages in two gated
domains, and it uses every release 1 cell. A static CMOS word enters on phase 0 of domain A, passes
through three more stages of domain A and four of domain B, and leaves as dual-rail pairs at the
ports, one period and three quarters after it entered. OpenROAD places and routes it in ordinary
sg13g2_stdcell rows, and signoff's routed check reads the result.

Parts
-----

==============  ==========================================================================
Part            Contents
==============  ==========================================================================
entry           16 ed_cmos2ecrl on line a0
domain A        four ed_ecrl_reg4 on line a1, four on line a2, and on line a3 four
                ed_ecrl_buf_x1 for bits 0 to 3 beside three ed_ecrl_reg4 for bits 4 to 15
domain B        four ed_ecrl_reg4 on each of the lines b0, b1, b2 and b3
switches        36 slices of ed_pcg_tg in front of each domain line, 80.6 um of NMOS and
                161.3 um of PMOS, and 40 in front of line b3, which also charges the exit
exit            the outputs of line b3 at the ports y and y_n
==============  ==========================================================================

Each phase k of the power clock enters the block ungated at the port pc\ *k*. It feeds line a\ *k*
of domain A and line b\ *k* of domain B, each through slices of its own, whose EN is the port
en_a\ *k* or en_b\ *k*. The entry and domain A hold 64 stages, and domain B another 64.

``flow/ed_pipe16/ed_pipe16.v`` is the structural netlist that the flow places from. It is written
by ``flow/ed_pipe16/netlist.tcl``, which holds the number of slices a line, and a unit test holds
the two to each other. ``flow/ed_pipe16/ed_pipe16.sdc`` makes each ungated phase port a clock in
the waveform of ``doc/template.rst``, which OpenSTA carries through the slices to the domain lines,
and puts the change of each enable in the middle of the wait of its phase.

Ports
-----

============  =========  =================================================================
Port          Direction  Use
============  =========  =================================================================
pc0 to pc3    input      the four phases of the power clock, ungated
en_a0 to      input      the enable of each line of domain A, high to pass the phase
en_a3
en_b0 to      input      the enable of each line of domain B
en_b3
d[15:0]       input      static CMOS data, taken by the entry as phase 0 rises
y[15:0]       output     true rails of the exit
y_n[15:0]     output     complement rails of the exit
============  =========  =================================================================

Each enable obeys the switch's rule: it changes only in the wait interval of its own phase, the
quarter period while that phase is low before it rises. d obeys rule S1 of ed_cmos2ecrl. While a
line's enable is low, the clamps of its slices hold the line at VSS, its stages see no phase, and
both rails of every stage after them stay low.

Flow
----

``make block`` runs ``flow/run.sh flow/ed_pipe16 build/blocks/ed_pipe16``. The steps are those of
``flow/block.tcl`` that ``doc/template.rst`` describes, and then these.

- Before it reads the block, the flow stops with a message where the LEF of the site or of any ed
  cell of the netlist is missing, or where the site LEF defines no ed_site.
- The check phase_nets fails where a phase net reaches any pin other than an ed cell's phase pin,
  such as a buffer.
- The routed DEF is streamed to ``ed_pipe16.gds`` with the KLayout merge script of the flow
  scripts, from the kit's GDS and the ed cells' GDS. signoff's routed check reads this GDS and
  ``ed_pipe16.odb``.
- Magic reads the DEF over the same GDS, so that the nets keep their names, flattens the block and
  extracts it with resistance and capacitance, into ``ed_pipe16.rc.spice``.
- ``benches/pipe16_taps.sh`` writes the probes of the phase skew bench from that netlist.

Phase skew
----------

The rise of a domain line behind its slices lags its phase by a time that grows with the charge
that the line's stages draw, and a stage that toggles draws about twice the charge of one that
repeats its bit. Each line has as many slices as keep this lag within the skew target for every
data set and exit load that the bench runs.

The ``pipe16_skew`` bench runs the extracted block at each corner with every enable high, once for
each data set on d and each load on every exit rail, eight runs a corner. Each run judges cycle 2,
the third period, and the start of cycle 3. The exit loads are 2 fF and 8 fF, the
max_capacitance of the cells' outputs.

=============  ==============================================  ===================================
Data set       Each bit of d                                   Lines in cycle 2
=============  ==============================================  ===================================
balanced       0 0 1 1, shifted one cycle from bit to bit      as many toggling as repeating
                                                               stages on every line
toggling       0 1 0 1, every bit alike                        every stage toggles
a_repeats      0, then 1 from cycle 1                          domain A repeats, domain B toggles
b_repeats      0, then 1 from cycle 2                          domain A toggles, domain B repeats
=============  ==============================================  ===================================

On each domain line the bench takes the latest 50% crossing of any tap of the line, which is its
farthest load, and measures it from the 50% crossing of the line's ungated phase. Since the
ungated phases lie a quarter period apart, the deviation of a line from a quarter period after the
line before it is the difference of their delays. The bench takes it on both edges for every pair
of successive lines. Within cycle 2 these are a0 to a1, a1 to a2 and a2 to a3, and the same lines
of domain B. Across the cycle boundary they are a3 to a0 and b3 to b0 of cycle 3, and a3 to b0 of
cycle 3, whose stages take their bits from a3. phase_skew_ps is the largest deviation over every
pair, edge and run, for the row phase_skew of the specification, and the bench names the pair,
edge, data set and load that gave it. It also prints the worst deviation of each run, and from the
balanced run at 2 fF the delay of each line and the phase capacitance of each ungated line, the
charge that it draws on its rising ramp over vdd, which the oscillator study reads.

Unit tests run the worst-case script on written run outputs and the bench on a stand-in block of
RC lines, whose lags are their Elmore delays. A check of the built block compares the delay of
line a1 behind its switch input, from the run of ``make doc-figures``, with a second simulation of
a1 alone. That simulation holds the line's extracted slices and its four extracted ed_ecrl_reg4,
with the rest of the line's extracted capacitance lumped on PC_OUT. The same check runs a copy of
the bench with the balanced data alone, which must give a smaller phase_skew.

Magic leaves out coupling capacitors under 0.1 fF and gives the resistance of the twelve phase
nets only. A run of the bench takes about five minutes on one thread, and the runner keeps
``PIPE16_JOBS`` runs under way, four unless you set it.

Figures
-------

The figures of the layout come from the OpenROAD log of ``make block``, and those of the phase
skew from ``signoff sim signoff/ed.toml pipe16_skew`` at each corner, which ``make doc-figures``
runs after the block. ``tests/doc_figures.sh`` holds each of them to its run. The README's table of
run times gives how long the block flow takes.

============================================  =======================
Figure                                        Value
============================================  =======================
die                                           196.80 um by 181.44 um
core area                                     31135.10 um2
instances                                     339 cells and 1708 fillers
cell area                                     18449 um2
effective utilisation of the core             0.593
phase_skew at typ_1p20V_25C                   37.3 ps
phase_skew at slow_1p08V_125C                 41.9 ps
phase capacitance of pc0 at typ_1p20V_25C     3365 fF
phase capacitance of pc1 at typ_1p20V_25C     3087 fF
phase capacitance of pc2 at typ_1p20V_25C     3126 fF
phase capacitance of pc3 at typ_1p20V_25C     3333 fF
phase capacitance of pc0 at slow_1p08V_125C   3285 fF
phase capacitance of pc1 at slow_1p08V_125C   3058 fF
phase capacitance of pc2 at slow_1p08V_125C   3095 fF
phase capacitance of pc3 at slow_1p08V_125C   3300 fF
============================================  =======================

At both corners the worst deviation is that of line b0 rising in cycle 3, when its stages repeat
and it rises early, behind line b3 rising in cycle 2, when its stages toggle. Both come with the
data a_repeats, at 8 fF at typ_1p20V_25C and at 2 fF at slow_1p08V_125C. The worst deviation of
each run gives the skew behind the slices for each data set and exit load.

============================================  =======================
Run                                           Worst deviation
============================================  =======================
balanced with 2 fF at typ_1p20V_25C           8.6 ps
balanced with 8 fF at typ_1p20V_25C           8.6 ps
toggling with 2 fF at typ_1p20V_25C           28.1 ps
toggling with 8 fF at typ_1p20V_25C           28.1 ps
a_repeats with 2 fF at typ_1p20V_25C          36.8 ps
a_repeats with 8 fF at typ_1p20V_25C          37.3 ps
b_repeats with 2 fF at typ_1p20V_25C          29.8 ps
b_repeats with 8 fF at typ_1p20V_25C          29.8 ps
balanced with 2 fF at slow_1p08V_125C         15.8 ps
balanced with 8 fF at slow_1p08V_125C         15.8 ps
toggling with 2 fF at slow_1p08V_125C         35.8 ps
toggling with 8 fF at slow_1p08V_125C         35.8 ps
a_repeats with 2 fF at slow_1p08V_125C        41.9 ps
a_repeats with 8 fF at slow_1p08V_125C        37.9 ps
b_repeats with 2 fF at slow_1p08V_125C        34.9 ps
b_repeats with 8 fF at slow_1p08V_125C        34.9 ps
============================================  =======================

The limit of phase_skew is 50 ps. signoff's run prints the same figures and judges them.
