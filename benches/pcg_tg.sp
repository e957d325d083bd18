* ed_pcg_tg energy overhead
* 128 ed_ecrl_buf_x1 stages on phase 1 at T = 20 ns, each interval 5 ns long, fed through slices of
* ed_pcg_tg in parallel with EN high, and the same 128 stages fed straight from a phase source of
* their own, both in one transient. benches/pcg_tg_load.inc holds the switch bank and both loads,
* written out by benches/pcg_tg_load.sh, which also sets the number of slices. Each stage takes its
* inputs from ideal dual-rail sources on phase 0 and drives a next stage on phase 2, as in a pipeline.
* Stage s carries the sequence 0 0 1 1 delayed by s mod 4 cycles. In every cycle half of the stages
* on each line toggle and half repeat, which is the data of review finding R13.
* Cycles 0 and 1 run in. E_on is the energy that vgated delivers over the period of phase 1 that
* starts in cycle 2, and E_0 what vdirect delivers over the same period. eoh_rel_pct is
* 100 (E_on - E_0) / E_0, equation 4 of "Power-Clock Gating in Adiabatic Logic Circuits", section 3.
* The bench also prints swing_v at PC_OUT, the number of slices and width_um, the sum of the NMOS
* and PMOS widths of all slices, by which that paper plots a transmission gate.
.param vdd=1.2
.param period=20n ramp=5n settle=2
.csparam vdd={vdd}
.csparam period={period}
.csparam ramp={ramp}
.csparam settle={settle}

* Switch widths of one ed_pcg_tg slice, which tests/pcg_tg_widths.sh holds to the netlist
.param slice_nmos_um=2.24 slice_pmos_um=4.48
.csparam slice_nmos_um={slice_nmos_um}
.csparam slice_pmos_um={slice_pmos_um}

* The supply node is not called vdd, which in the control block would be its voltage and not
* the parameter
vsupply supply 0 {vdd}
venable enable 0 {vdd}

* Phase 1 feeds the gated and the direct line from sources of their own, and phase 2 the next stages
vgated pc_in 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vdirect pc_direct 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vnext pc_next 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={2*ramp} r=0

* Shift 0, bits 0 0 1 1 in four-phase form on phase 0, one a cycle
vin0 in0 0 pwl(40n 0 45n {vdd} 50n {vdd} 55n 0 60n 0 65n {vdd} 70n {vdd} 75n 0)
vin0_n in0_n 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0)

* Shift 1, bits 1 0 0 1
vin1 in1 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 60n 0 65n {vdd} 70n {vdd} 75n 0)
vin1_n in1_n 0 pwl(20n 0 25n {vdd} 30n {vdd} 35n 0 40n 0 45n {vdd} 50n {vdd} 55n 0)

* Shift 2, bits 1 1 0 0
vin2 in2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0)
vin2_n in2_n 0 pwl(40n 0 45n {vdd} 50n {vdd} 55n 0 60n 0 65n {vdd} 70n {vdd} 75n 0)

* Shift 3, bits 0 1 1 0
vin3 in3 0 pwl(20n 0 25n {vdd} 30n {vdd} 35n 0 40n 0 45n {vdd} 50n {vdd} 55n 0)
vin3_n in3_n 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 60n 0 65n {vdd} 70n {vdd} 75n 0)

.include pcg_tg_load.inc

.tran 50p {(settle + 1)*period + ramp}

.control
run
.include pcg_tg_energy.inc

* Print the size of the switch. Each print takes one vector, since a print of vectors from two
* plots names each by its plot.
let switch_slices = slices
let width_um = slices*(slice_nmos_um + slice_pmos_um)
print switch_slices
print width_um
quit
.endc
.end
