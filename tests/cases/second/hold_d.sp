* Hold of D after PC falls, ed_cmos2ecrl, written apart from ed-char
* The vectors of signoff/ed.toml up to vector 7 run one 5 ns step apart with 50 ps edges, as in
* the delay decks: D rises at 15 ns, PC rises at 20 ns and falls at 25 ns, D falls at 30 ns and PC
* rises at 35 ns, so the stage holds a 0 and Y is low. Then PC falls with a slew of 1.5 ns (a 5 ns
* ramp) and D rises with a slew of 0.03 ns (a 0.1 ns ramp), crossing 70% a gap after PC does. The
* check writes the gap into the first .param line and adds the models and the cell.
xdut d pc y y_n vdd vss ed_cmos2ecrl
vvdd vdd 0 1.2
vvss vss 0 0

* Place the two edges after the path, the earlier one crossing 70% at 50 ns
.param gap=GAP
.param clock={50n - min(0, gap)}
.param release={clock + gap}

* A falling edge crosses 70% at 30% of its ramp
vd d 0 pwl(0 0 14.88333n 0 15.05n 1.2 29.95n 1.2 30.11667n 0 {release - 0.07n} 0 {release + 0.03n} 1.2)
vpc pc 0 pwl(0 0 4.88333n 0 5.05n 1.2 9.95n 1.2 10.11667n 0 19.88333n 0 20.05n 1.2 24.95n 1.2 25.11667n 0
+ 34.88333n 0 35.05n 1.2 {clock - 1.5n} 1.2 {clock + 3.5n} 0)
cy y 0 0.5f
cyn y_n 0 0.5f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16
.control
tran 2p 65n
meas tran y_peak max v(y) from=40n to=65n
meas tran y_n_start find v(y_n) at=40n
quit
.endc
.end
