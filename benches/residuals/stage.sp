* ECRL residual study, one stage
* One ed_ecrl_buf_x1 on phase 1, both outputs loaded alike, fed by an ideal dual-rail source on
* phase 0. Every interval is 5 ns long, a ramp and then flat. The source gives the bit "previous"
* twice and then a 1, so that Y is high in the judged third cycle after a repeated or a toggled
* bit. The inputs then stay at 0 and 0, so that the levels the stage leaves are its own and no
* next bit discharges them. benches/residuals/run.sh writes point.spice with the corner, vdd,
* ramp, load and previous bit.
.include point.spice
.include ed_ecrl_buf_x1.spice

vsupply vdd 0 {vdd}

* Phase 1, starting its evaluate ramp at 5 ns
vpc pc 0 pwl(0 0 {ramp} {vdd} 10n {vdd} {10n + ramp} 0 20n 0) td=5n r=0

* Bits previous, previous and 1 in four-phase form on phase 0
va a 0 pwl(0 0 {ramp} {vdd*previous} 10n {vdd*previous} {10n + ramp} 0
+ 20n 0 {20n + ramp} {vdd*previous} 30n {vdd*previous} {30n + ramp} 0
+ 40n 0 {40n + ramp} {vdd} 50n {vdd} {50n + ramp} 0)
van a_n 0 pwl(0 0 {ramp} {vdd*(1 - previous)} 10n {vdd*(1 - previous)} {10n + ramp} 0
+ 20n 0 {20n + ramp} {vdd*(1 - previous)} 30n {vdd*(1 - previous)} {30n + ramp} 0)

x1 a a_n pc y y_n vdd 0 ed_ecrl_buf_x1
cload y 0 {load}
cload_n y_n 0 {load}

.tran 10p 66n

* Judged cycle: evaluate from 45 ns, hold from 50 ns, recover from 55 ns, next evaluate at 65 ns
.meas tran high_v find v(y) at=55n
.meas tran residual_v find v(y) at={60n + ramp}
.meas tran undershoot_v min v(y_n) from=50n to=65n
.meas tran y_next_v find v(y) at=65n
.meas tran y_n_next_v find v(y_n) at=65n
.end
