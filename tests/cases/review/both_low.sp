* Second review, case 3: both inputs low when the phase rises
* One ed_ecrl_buf_x1 on a 20 ns four-interval phase (5 ns ramps, typical corner). The first
* cycle evaluates A = 1 and the inputs fall to 0 and 0 during hold, as in a pipeline. In the
* second cycle both inputs stay low through evaluate, as when the stage before is gated off.
.include ed_ecrl_buf_x1.spice
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vpc PC 0 pwl(0 0 5n 1.2 10n 1.2 15n 0 20n 0 25n 1.2 30n 1.2 35n 0 40n 0)
va A 0 pwl(0 1.2 7n 1.2 7.1n 0)
van A_N 0 0
x1 A A_N PC Y Y_N VDD VSS ed_ecrl_buf_x1
cy Y 0 2f
cyn Y_N 0 2f

.tran 10p 40n
.control
run
meas tran y_first_hold find v(Y) at=9.9n
meas tran y_residual find v(Y) at=20n
meas tran yn_residual find v(Y_N) at=20n
meas tran y_second_hold find v(Y) at=29.9n
meas tran yn_second_hold find v(Y_N) at=29.9n
quit
.endc
.end
