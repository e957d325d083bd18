* Hold of A after PC rises, ed_ecrl_buf_x1, written apart from ed-char
* The vectors of signoff/ed.toml up to vector 4 run one 5 ns step apart with 50 ps edges, as in
* the delay decks, and leave A high. Then PC rises and A falls, each with a slew of 1.5 ns (a 5 ns
* ramp), and A crosses 70% a gap after PC does. The check writes the gap into the first .param
* line and adds the models and the cell.
xdut a a_n pc y y_n vdd vss ed_ecrl_buf_x1
vvdd vdd 0 1.2
vvss vss 0 0

* Place the two edges after the path, the earlier one crossing 70% at 30 ns
.param gap=GAP
.param clock={30n - min(0, gap)}
.param release={clock + gap}

* PC rises at 5 ns, A_N falls at 10 ns, PC falls at 15 ns and A rises at 20 ns
va a 0 pwl(0 0 19.88333n 0 20.05n 1.2 {release - 1.5n} 1.2 {release + 3.5n} 0)
van a_n 0 pwl(0 1.2 9.95n 1.2 10.11667n 0)
vpc pc 0 pwl(0 0 4.88333n 0 5.05n 1.2 14.95n 1.2 15.11667n 0 {clock - 3.5n} 0 {clock + 1.5n} 1.2)
cy y 0 0.5f
cyn y_n 0 0.5f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16
.control
tran 2p 45n
meas tran delay trig v(pc) val=0.84 rise=2 targ v(y) val=0.84 rise=1
meas tran y_end find v(y) at=44n
meas tran y_n_end find v(y_n) at=44n
quit
.endc
.end
