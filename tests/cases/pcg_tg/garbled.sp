* pcg_tg garbled load
* A copy of rc.sp whose gated load resistor lacks a node and its value. ngspice drops the line with a
* warning and runs on, so tests/pcg_tg_hand_check.sh must fail on the warning.
.param vdd=1.2
.param period=20n ramp=5n settle=2
.csparam vdd={vdd}
.csparam period={period}
.csparam ramp={ramp}
.csparam settle={settle}
.param switch_resistance=10k load_resistance=50k load_capacitance=10f

vgated pc_in 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vdirect pc_direct 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0

* The switch and the gated load
rswitch pc_in pc_out {switch_resistance}
rgated pc_out
cgated gated 0 {load_capacitance}

* The direct load
rdirect pc_direct direct {load_resistance}
cdirect direct 0 {load_capacitance}

.tran 50p {(settle + 1)*period + ramp}

.control
run
.include pcg_tg_energy.inc
quit
.endc
.end
