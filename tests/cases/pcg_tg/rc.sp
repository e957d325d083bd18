* pcg_tg energy into series RC loads
* The phase sources of benches/pcg_tg.sp drive two equal loads, each a resistor in series with a
* capacitor to ground. The gated load is fed through a further resistor in place of the switch, and
* the bench's energy measure reads both. tests/pcg_tg_hand_check.sh compares the figures with the
* closed form. With these values the load's own time constant is 0.5 ns, a tenth of the 5 ns ramp,
* and the switch adds a fifth to it.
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
rgated pc_out gated {load_resistance}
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
