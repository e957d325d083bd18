* Capacitance of EN of ed_pcg_tg, simulated apart from ed-char
* EN ramps from 0 to vdd in 1 ns with PC_IN and PC_OUT held low. The charge that its source
* delivers until the cell has settled, over vdd, is printed as en_capacitance_ff.
xdut pc_in pc_out en vdd vss ed_pcg_tg
vvdd vdd 0 {vdd}
vvss vss 0 0
vpc_in pc_in 0 0
vpc_out pc_out 0 0
ven en 0 pwl(0 0 1n 0 2n {vdd})
.tran 1p 10n
.meas tran en_charge integ i(ven) from=0 to=10n
.meas tran en_capacitance_ff param='-en_charge/vdd*1e15'
.end
