* Setup of D before PC rises, ed_cmos2ecrl, written apart from ed-char
* The vectors of signoff/ed.toml up to vector 2 run one 5 ns step apart with 50 ps edges, as in
* the delay decks, and leave D low. Then D rises with a slew of 0.03 ns (a 0.1 ns ramp) and PC
* rises with a slew of 1.5 ns (a 5 ns ramp), and PC crosses 70% a gap after D does. The check
* writes the gap into the first .param line and adds the models and the cell.
xdut d pc y y_n vdd vss ed_cmos2ecrl
vvdd vdd 0 1.2
vvss vss 0 0

* Place the two edges after the path, the earlier one crossing 70% at 25 ns
.param gap=GAP
.param first={25n - min(0, gap)}
.param clock={first + gap}

* PC rises at 5 ns and falls at 10 ns
vd d 0 pwl(0 0 {first - 0.07n} 0 {first + 0.03n} 1.2)
vpc pc 0 pwl(0 0 4.88333n 0 5.05n 1.2 9.95n 1.2 10.11667n 0 {clock - 3.5n} 0 {clock + 1.5n} 1.2)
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
