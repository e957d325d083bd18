* On-resistance of ed_pcg_tg against an ideal resistor
* One ramp from 0 to vdd in 5 ns drives two lines of 50 fF, one through a slice of ed_pcg_tg with EN
* high and one through a resistor of the given resistance. Each load sits behind a sense source. The
* energy that each element dissipates over the ramp is printed as slice_energy_fj and
* resistor_energy_fj.
.param ramp=5n load=50f start=1n
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vpc pc 0 pwl(0 0 {start} 0 {start+ramp} {vdd})

* Slice
xslice pc slice_line en vdd vss ed_pcg_tg
vslice slice_line slice_load 0
cslice slice_load 0 {load}

* Resistor
rideal pc resistor_line {resistance}
vresistor resistor_line resistor_load 0
cresistor resistor_load 0 {load}

.tran 1p {start+ramp+1n}

.meas tran slice_energy integ par('(v(pc)-v(slice_line))*i(vslice)') from={start} to={start+ramp}
.meas tran resistor_energy integ par('(v(pc)-v(resistor_line))*i(vresistor)') from={start} to={start+ramp}
.meas tran slice_energy_fj param='slice_energy*1e15'
.meas tran resistor_energy_fj param='resistor_energy*1e15'
.end
