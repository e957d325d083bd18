* Second review, case 1: a static input that flips during hold
* One ed_ecrl_buf_x1 on a 20 ns four-interval phase (5 ns ramps, typical corner). A and A_N come
* from static logic, as the input inverter of ed_cmos2ecrl would drive them: complementary and
* never both low. D flips at 6 ns, during hold.
.include ed_ecrl_buf_x1.spice
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vpc PC 0 pwl(0 0 5n 1.2 10n 1.2 15n 0 20n 0)
va A 0 pwl(0 1.2 6n 1.2 6.1n 0)
van A_N 0 pwl(0 0 6n 0 6.1n 1.2)
x1 A A_N PC Y Y_N VDD VSS ed_ecrl_buf_x1
cy Y 0 2f
cyn Y_N 0 2f

.tran 10p 20n
.control
run
meas tran y_before_flip find v(Y) at=5.9n
meas tran y_end_of_hold find v(Y) at=9.9n
meas tran yn_end_of_hold find v(Y_N) at=9.9n
meas tran pc_end_of_hold find v(PC) at=9.9n
quit
.endc
.end
