# eddy-phase

eddy-phase is a library of ECRL storage cells and power-clock gating switches for the IHP SG13G2 kit, built on its 1.2 V lv devices. The cells are double-height row cells on a 0.48 um by 7.56 um site. You place them in ordinary sg13g2_stdcell rows with OpenROAD and simulate them in ngspice with the kit's models.

Every cell is written as a symbolic source in `cells/`. The project's own C++ tools draw its devices, route it over Metal1 and Metal2, and write its GDS, LEF and a picture. The schematics in `schematics/` are drawn apart from the layout, and sign-off compares the two. `ed-char` then characterises the netlist that `signoff extract` takes from the layout, at the typical and the slow corner, and `ed-views` writes the Verilog model and the datasheet from the Liberty files.

## The two commands

On a fresh machine, these two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | installs the Debian packages that are missing, builds the tools, draws and routes every cell, netlists the schematics, extracts and characterises the cells, writes their Verilog models and datasheets, and places, routes and extracts the block ed_pipe16 |
| `make test` | runs the unit tests, rebuilds every cell and view, runs the project's checks of the views, and runs `signoff run signoff/ed.toml` |

The views land in `build/`: `build/gds`, `build/lef` and `build/svg` for each cell, `build/schematics` for the SPICE views, `build/extracted` for the netlists that sign-off simulates, `build/lib` for one Liberty file a corner, and `build/verilog` and `build/datasheets`. The committed SPICE, LEF, Liberty, Verilog and datasheet files in `spice/`, `lef/`, `lib/`, `verilog/` and `doc/cells/` are generated. After a change to a cell, to a schematic, to the template, to the characterisation or to `signoff/pending`, run `make views` and commit what it copies. Sign-off checks that the committed views equal the ones just built.

Characterisation skips its work when its inputs are unchanged since the last run, and so do the benches that give the datasheets their phase energy. `make lib` prints the time of each corner.

### Parallel runs

`make` starts as many ngspice runs at a time as the machine has cores, each on one thread, and gives OpenROAD as many threads. To use fewer, set `JOBS`, as in `make JOBS=2` or `make test JOBS=2`. `make test` passes the same count to the signoff run through its own option, `signoff run -j 2 signoff/ed.toml`, which you can also give when you run signoff yourself.

## Simulate a cell

Each cell has a SPICE view in `spice/`, the netlist of its xschem schematic in the kit's device names, written by `schematics/netlist.sh`. It is the schematic, with the devices at their drawn sizes and no wiring, so it leaves out the wiring's resistance and capacitance that the Liberty files include, since `ed-char` characterises the extracted layout. For a simulation with the wiring, include the extracted netlist in `build/extracted` instead, which `make` writes. Either way you instantiate the cell with the ports in the order of its `.subckt` line.

ngspice needs the kit's compiled device models. Copy the kit's `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into the folder that you run ngspice from, and set `PDK_ROOT` and `PDK=ihp-sg13g2` in your shell. That file loads the OSDI models `psp103.osdi`, `psp103_nqs.osdi`, `r3_cmc.osdi` and `mosvar.osdi` from the kit, and puts the kit's model folder on ngspice's search path. Your deck then picks a corner with these three lines.

| Corner | Models | Temperature | Supply |
|---|---|---|---|
| typ_1p20V_25C | `.lib cornerMOSlv.lib mos_tt` | `.temp 25` | `.param vdd=1.2` |
| slow_1p08V_125C | `.lib cornerMOSlv.lib mos_ss` | `.temp 125` | `.param vdd=1.08` |

Feed PC from one phase of the four-phase power clock, as `doc/template.rst` describes in [its section on the power clock](doc/template.rst#power-clock), and change the inputs of an ECRL stage only while its phase is low.

`examples/two_stages.sp` is a complete deck. An ideal dual-rail source on phase 0 feeds two ed_ecrl_buf_x1 stages on phases 1 and 2 at T = 20 ns, and the deck prints each of eight bits at the end of each stage's hold and counts those that are wrong. Run it from a folder of your own.

```
mkdir -p build/try
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/try/
cd build/try && PDK=ihp-sg13g2 ngspice -b ../../examples/two_stages.sp
```

It ends with `two_stages: 0 of 16 bits wrong`. For the slow corner, put the slow row's three lines in place of the typical ones. `tests/example_deck.sh` runs the deck at both corners with the lines of this table, in `make unit`.

## Sign-off

The project needs the machine's `signoff` command, which judges the cells with the kit's own DRC and LVS decks, Magic, netgen, OpenSTA and ngspice. Its last line decides. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items, `signoff/pending`, with its reason. That list holds a row for every part of the plan that is not built or not met yet, and CI prints it.

The specification part of the configuration, `signoff/ed.limits.toml`, is a locked copy. You refresh it with `rsync -rl --exclude pending ../shared/lock/ .` and leave it unedited. `signoff/ed.toml` includes it and adds the cells, views and planted faults.

## Cells

| Cell | Function | Ports | Size | Views |
|---|---|---|---|---|
| ed_ecrl_buf_x1 | one dual-rail ECRL pipeline stage | A, A_N, PC, Y, Y_N, VDD, VSS | 2.40 um by 7.56 um, 5 sites | SPICE, GDS, LEF, Liberty at both corners, Verilog, [datasheet](doc/cells/ed_ecrl_buf_x1.rst) |
| ed_ecrl_reg4 | four stages on one shared phase, copies of ed_ecrl_buf_x1 | A0..A3, A0_N..A3_N, PC, Y0..Y3, Y0_N..Y3_N, VDD, VSS | 9.60 um by 7.56 um, 20 sites | SPICE, GDS, LEF, Liberty at both corners, Verilog, [datasheet](doc/cells/ed_ecrl_reg4.rst) |
| ed_cmos2ecrl | entry from a static CMOS bit D to a dual-rail stage, with its inverter inside | D, PC, Y, Y_N, VDD, VSS | 4.32 um by 7.56 um, 9 sites | SPICE, GDS, LEF, Liberty at both corners, Verilog, [datasheet](doc/cells/ed_cmos2ecrl.rst) |
| ed_pcg_tg | one slice of a transmission-gate gating switch, Wp = 2 Wn, with its enable inverter and a clamp that holds PC_OUT at VSS while EN is low, a clock gate PC_OUT = PC_IN & EN | PC_IN, PC_OUT, EN, VDD, VSS | 7.20 um by 7.56 um, 15 sites | SPICE, GDS, LEF, Liberty at both corners, Verilog, [datasheet](doc/cells/ed_pcg_tg.rst) |

Each ECRL cell has one phase pin, joined inside the cell, and the two rails of each output pair are wired as images of each other. `doc/template.rst` explains both, and [its section on the power clock](doc/template.rst#power-clock) gives the four phases, their intervals at T = 20 ns, which phase feeds which stage, and where the CLK of a static cell that captures an output may rise. Each datasheet ends with the rows of `signoff/pending` that concern its cell.

The Liberty files use their own delay and slew thresholds, 70% for delays and 55% to 85% for slews, because an ECRL output never falls below its residual. `doc/template.rst` states them with the study behind them.

D of ed_cmos2ecrl must stay stable from its setup before PC rises until PC has fallen. Its Liberty gives a setup against the rise of PC and a hold against its fall, and its Verilog model has the same two checks. The `cmos2ecrl_hold` bench shows what happens when D flips in the middle of hold.

The other cells of the plan are on the list of open items.

## Use in a block

You place the cells with OpenROAD in ordinary sg13g2_stdcell rows. `flow/block.tcl` places and routes the library's block `ed_pipe16` and the test block `flow/ed_mix`, which holds every ed row cell beside kit buffers and inverters, and you can follow it for a block of your own. `doc/template.rst` explains its rules, which are these.

- Read `lef/ed_site.lef` and add the site with `initialize_floorplan -additional_sites ed_site`.
- Keep every cell out from under the via stacks that your power grid drops onto the Metal1 rails, and fill the rows with the kit's fillers afterwards. The cells cross the middle VDD rail on Metal2, where a grid via would short VDD to them.
- Read the ed Liberty before the kit's. OpenSTA measures the block's ports at the thresholds of the first Liberty that it reads, and the phase ports need the ed cells' 70% point.
- Define each phase as a clock on the block's port of the ungated phase, with the waveform of `doc/template.rst`. Propagate the clocks with `set_propagated_clock`, and give each phase port the nominal slew with `set_input_transition`. Put no clock on a switch's PC_OUT, and insert no buffer on the phase lines.
- Give each enable port an input delay that puts its change in the wait interval of its own phase, and read `flow/ed_pcg_tg.sdc` after the phase clocks if your block holds ed_pcg_tg, so that OpenSTA flags an enable that changes while its phase is off the ground.
- Read `flow/ed_cmos2ecrl.sdc` after the phase clocks, if your block holds ed_cmos2ecrl, so that OpenSTA flags a change of D while its phase is high.

OpenSTA then carries each phase through its switches and times every stage behind them from the Liberty and the phase clocks alone. The timing check of `flow/block.tcl` fails on a phase pin of an ed cell that carries no clock and on a data input of an ed cell that has no setup or no hold check.

OpenSTA's `report_power` does not model the power clock. It counts the Liberty energy of each output edge and the charge of each net as if a supply gave it and the ground took it, so it shows no charge recovery. Each datasheet gives the energy that a stage draws through its phase per cycle, in one phase row for each of the three data patterns mixed, alternating and repeated. A stage draws several times as much with alternating data as with repeated data, so take the row that comes nearest to your data. For a block, add up those rows of its stages, or simulate its phase lines.

The Verilog models read with no warning in `yosys` with `read_slang` and in Icarus Verilog with its default flags. With `-gspecify`, Icarus warns that it does not support timing checks, once for every check.

## Gating switches

ed_pcg_tg is a slice of a transmission-gate switch between an ungated phase and a domain's phase line, with Wn = 2.24 um and Wp = 4.48 um. While EN is low, a clamp NMOS of 0.3 um holds PC_OUT at VSS, so a gated domain's line stays at 0 V however long it is off, and the next enable finds it discharged. The slice is therefore a clock gate. Its Liberty function is PC_OUT = PC_IN & EN, with arcs from PC_IN and from EN over the loads that one slice drives in a domain, and its Verilog model is an and gate, so a gated phase reads 0 and the stages behind it keep their state. Each phase of a domain has its own enable, which changes only in the wait interval of that phase. `doc/template.rst` describes the slice, and its datasheet gives its figures.

The `pcg_tg_switch` bench runs one slice with EN high and one with EN low, each behind 50 fF, for ten cycles at T = 20 ns. It prints the on-state delays and high level, the on-resistance, which is the mean of V(PC_IN, PC_OUT) over the mean current into the load during the rising ramp, and the highest level of the gated line over the ten cycles and in the last of them. `tests/pcg_tg_resistance.sh` compares the on-resistance with a second simulation of one slice and of an ideal resistor of that value, each driving 50 fF. A planted copy of the cell without its clamp must fail the row pcg_tg_off_peak.

The `pcg_tg` bench shows what the switch costs the domain that it feeds. It puts 128 ed_ecrl_buf_x1 stages on phase 1 behind 86 slices of ed_pcg_tg in parallel with EN high, and the same 128 stages on a phase source of their own, in one transient at T = 20 ns. Each stage takes the sequence 0 0 1 1 delayed by as many cycles as its place modulo 4, so that half of the stages toggle in every cycle, and drives a next stage on phase 2. The bench prints E_on and E_0, the energies that the two phase sources deliver over one period after two cycles of start-up, and E_OH,rel by equation 4 of "Power-Clock Gating in Adiabatic Logic Circuits", section 3, for the row tg_overhead. It also prints the swing at PC_OUT, the number of slices and their total NMOS and PMOS width, by which that paper plots a transmission gate.

`benches/pcg_tg_load.sh` writes every stage and slice into `benches/pcg_tg_load.inc` and sets the number of slices. After a change to the script, run it again and commit both files. A unit test holds the two to each other, and `tests/pcg_tg_widths.sh` holds the slice widths that the bench states to the extracted ed_pcg_tg. `tests/pcg_tg_hand_check.sh` runs the bench's energy measure on two series RC loads, one behind a resistor in place of the switch, and compares it with the closed form. `benches/pcg_tg_run.sh CORNER` runs the bench outside signoff, for other slice counts.

`signoff run signoff/ed.toml` prints the figures of both benches at both corners, and `signoff/pending` lists those that miss.

## The block ed_pipe16

ed_pipe16 is the library's routed block, a 16-bit pipeline of 128 stages in two domains behind ed_pcg_tg slices, which uses every cell of the library. `make block` places and routes it, streams its GDS and extracts it, and signoff's routed check and the `pipe16_skew` bench read the result. `doc/ed_pipe16.rst` describes its parts, ports, flow and phase skew bench.

## What it needs

The build uses these Debian packages, and `make` installs any that are missing: cmake, g++, make, pkg-config, rsync, bc, patch, libboost-graph-dev, libtomlplusplus-dev, nlohmann-json3-dev and catch2. Every package that the plan names is served by Debian, so none stands in for another.

The machine image provides the kit under `$PDK_ROOT` (default `/opt/pdk`), the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), whose IHP platform gives the block flow its RC values, xschem, Magic, netgen, KLayout, ngspice, OpenROAD, OpenSTA, Yosys, Icarus Verilog and `signoff`. The tools read the kit's layer map, DRC rule table and LEF files from there, and no rule value is written into the sources.

## Run times

`.ci/run` prints the time of each step. The eight-core times come from a run of `.ci/run` on a clean clone with an empty HOME on 2026-12-24, on all eight cores. The two-core times come from a run under `taskset -c 0,1` on 2026-12-23, of an earlier tree whose ed_pipe16 had six slices a line and whose skew bench ran one data set. No two-core run of this tree was made. The plan gives no budget of its own to the views, the checks of the views, the layout benchmark and the review decks.

| Step | 8 cores | 2 cores, earlier tree | Budget on 2 cores |
|---|---|---|---|
| packages and build | 21 s | 86 s | 5 min |
| unit tests | 10 s | 22 s | 1 min |
| layout, schematics, extraction | 1 s | 3 s | 2 min |
| characterisation | 101 s | 586 s | 8 min |
| views | 101 s | 228 s | |
| place and route of ed_pipe16 | 173 s | 96 s | 6 min |
| checks of the views, layout benchmark, review decks | 1252 s | 410 s | |
| make test, with the signoff run | 1472 s | 830 s | 30 min |
| whole run | 3131 s | 2261 s | 52 min |

The pipe16_skew bench takes most of the checks and of make test. It makes eight runs a corner of about five minutes each on one thread, at both corners in `make doc-figures` and again in the signoff run, and the check of line a1 adds two runs. On two cores the earlier tree's characterisation took 272 s at typ_1p20V_25C and 311 s at slow_1p08V_125C, 106 s past its budget, since ed_pcg_tg takes 107 runs a corner with its clock-gating arcs. The times vary from run to run, so no test holds them, unlike the other figures of the documents.

## Folders

| Folder | Contents |
|---|---|
| `cells/` | symbolic cell sources and the template, `template.toml` |
| `schematics/` | xschem schematics and symbols, and `netlist.sh` |
| `spice/` | committed SPICE views, the schematics' netlists, generated |
| `examples/` | the deck `two_stages.sp` of "Simulate a cell" |
| `src/` | the C++ library: kit reader, symbolic reader, drawer, router, GDS, LEF and SVG writers, ngspice runner, characteriser, Liberty reader and writer, Verilog and datasheet writers |
| `tools/` | the programs `ed-layout`, `ed-char` and `ed-views` |
| `flow/` | the OpenROAD block flow, its power grid and checks, its Magic extraction, the constraints of ed_cmos2ecrl, the block `ed_pipe16` with the generator of its netlist, and the test block `ed_mix` |
| `benches/` | ngspice benches: the `ecrl_chain`, `reg4_skew`, `pcg_tg` and `pipe16_skew` benches of the specification, the `pcg_tg_switch` bench of the switch, the `cmos2ecrl_hold` bench of the entry's hold rule, the residual study, the entry's inverter sizing, the script that takes the benches' figures for the datasheets, and `kit.sh`, which the ngspice scripts share |
| `signoff/` | `ed.toml`, the locked `ed.limits.toml` and `pending` |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, generated |
| `doc/` | the template, the block ed_pipe16, the design review, the list of the documents' figures `figures.list`, and the cell datasheets in `doc/cells/`, generated |
| `tests/` | unit tests, checks of the built views in `built/`, the chain from the entry in `chain/`, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted by sign-off |

## Other targets

| Target | What it does |
|---|---|
| `make views` | copies the views just built into `spice/`, `lef/`, `lib/`, `verilog/` and `doc/cells/` |
| `make lib` | extracts the cells and characterises them at every corner |
| `make checks` | runs the project's checks of the built views: simulations written apart from ed-char of one delay, one setup and one hold of ed_ecrl_buf_x1, swept setup and hold of D of ed_cmos2ecrl, and the entry's sizing run as drawn, against the typical Liberty, the `reg4_skew` bench against a second simulation of bit 0, the alternating-data energy of the `ecrl_chain` bench against a second simulation, the matching of each output pair's extracted capacitances and of each stage's delays with ed_ecrl_buf_x1's, the chain from ed_cmos2ecrl through three ed_ecrl_buf_x1 in Verilog and ngspice, the capacitance of EN and the on-resistance of ed_pcg_tg against second simulations, the delay of line a1 of ed_pipe16 against a second simulation of it alone, the block flow on `flow/ed_mix` with its planted faults, rule S1 of ed_cmos2ecrl in OpenSTA at both corners and in its Verilog model, the enable rule of ed_pcg_tg in OpenSTA at both corners, the Verilog models in slang and Icarus, and every figure of `doc/figures.list` against the run that made it, after `make residuals`, `make entry-sizing`, `make review` and `make doc-figures` |
| `make residuals` | prints the residual study behind the library's thresholds |
| `make entry-sizing` | prints the delays of ed_cmos2ecrl for several widths of its input inverter |
| `make bench` | prints how long `ed-layout` takes for each cell, and how long `ed-char` takes for each cell at both corners |
| `make bench-layout` | prints how long `ed-layout` takes for each cell, which is all that CI times, since `make lib` prints the characterisation's own time |
| `make router-tests` | builds and runs the router's unit tests alone, as the planted router fault does |
| `make review` | extracts ed_ecrl_buf_x1 with `signoff extract` and runs the decks of the second review's cases on it |
| `make block` | places and routes `ed_pipe16` with OpenROAD, runs its checks, streams its GDS, extracts it with Magic and writes the probes of the `pipe16_skew` bench, in `build/blocks/ed_pipe16`, when its inputs have changed since the last run |
| `make doc-figures` | runs the `pipe16_skew` and `pcg_tg_switch` benches at both corners with `signoff sim` and writes their figures, which the documents quote, into `build/doc-figures.txt` |
| `make block-netlist` | writes `flow/ed_pipe16/ed_pipe16.v` again from its generator |
| `make unit` | runs the unit tests alone, with the example deck at both corners, a stage behind ed_pcg_tg gated in Verilog, and the netlister's and tools' error cases |
| `make clean` | removes `build/` |

## Running a tool alone

Each of `ed-layout`, `ed-char` and `ed-views`, in `build/cmake`, and `schematics/netlist.sh` print their options with `--help`. When a cell source is at fault, the tool stops and names the file and line, as in `tests/cases/errors/statetable_typo.toml:24: statetable row "R H Q : - : X": unknown input entry "Q"`. `ed-char` reads every source on its command line and checks the statetables, functions and leakage states, and each cell's sign-off vectors and netlist, before its first ngspice run, so that a typo costs no simulation. `ed-views` reads the sources before the libraries, and when `--typical` names a corner with no library in `--lib-dir`, it lists the corners that it found there. The netlister prints xschem's own words when xschem fails or leaves out a symbol, with the schematic's file and the line of the instance where it can, and it stops when xschem waits for input instead of quitting.
