* Phase energy into a series RC
* The phase source of stage 2 of benches/ecrl_chain.sp drives a resistor in series with a
* capacitor to ground, in place of the stage, and the bench's energy measure reads it.
* tests/energy_hand_check.sh compares the result with the closed form. With these values tau is
* 0.5 ns, a tenth of the 5 ns ramp.
.param vdd=1.2
.param resistance=50k capacitance=10f

vpc2 pc2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0
rseries pc2 load {resistance}
cload load 0 {capacitance}

.tran 10p 220n

.meas tran phase_energy integ par('-v(pc2)*i(vpc2)') from=50n to=210n
.meas tran energy_fj param='phase_energy/8*1e15'

.end
