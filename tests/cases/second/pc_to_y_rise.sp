* PC to Y rise of ed_ecrl_buf_x1, written apart from ed-char
* The vectors of signoff/ed.toml up to vector 4 run one 5 ns step apart with 50 ps edges. Edges
* are straight ramps that take 50 ps from 55% to 85%, so 166.7 ps in all, and cross 70% on the
* step. Then PC rises with a slew of 0.45 ns (a 1.5 ns ramp) that crosses 70% at 26.5 ns. Both
* outputs carry 2 fF. The check adds the models of the typical corner and the extracted cell.
xdut a a_n pc y y_n vdd vss ed_ecrl_buf_x1
vvdd vdd 0 1.2
vvss vss 0 0

* Vector 0 holds A_N high; PC rises at 5 ns, A_N falls at 10 ns, PC falls at 15 ns, A rises at 20 ns
va a 0 pwl(0 0 19.88333n 0 20.05n 1.2)
van a_n 0 pwl(0 1.2 9.95n 1.2 10.11667n 0)
vpc pc 0 pwl(0 0 4.88333n 0 5.05n 1.2 14.95n 1.2 15.11667n 0 25.45n 0 26.95n 1.2)
cy y 0 2f
cyn y_n 0 2f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16
.control
tran 2p 33n
meas tran delay trig v(pc) val=0.84 rise=2 targ v(y) val=0.84 rise=1
meas tran slew trig v(y) val=0.66 rise=1 targ v(y) val=1.02 rise=1
quit
.endc
.end
