* PC to Y fall of ed_ecrl_buf_x1, written apart from ed-char
* The vectors of signoff/ed.toml up to vector 6 run one 5 ns step apart with 50 ps edges, as in
* the rise deck, and leave Y high with both inputs low. Then PC falls with a slew of 0.45 ns (a
* 1.5 ns ramp) that crosses 70% at 36.5 ns. Both outputs carry 2 fF.
xdut a a_n pc y y_n vdd vss ed_ecrl_buf_x1
vvdd vdd 0 1.2
vvss vss 0 0

* PC rises at 5 ns, A_N falls at 10 ns, PC falls at 15 ns, A rises at 20 ns, PC rises at 25 ns
* and A falls at 30 ns
va a 0 pwl(0 0 19.88333n 0 20.05n 1.2 29.95n 1.2 30.11667n 0)
van a_n 0 pwl(0 1.2 9.95n 1.2 10.11667n 0)
vpc pc 0 pwl(0 0 4.88333n 0 5.05n 1.2 14.95n 1.2 15.11667n 0 24.88333n 0 25.05n 1.2 36.05n 1.2 37.55n 0)
cy y 0 2f
cyn y_n 0 2f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16
.control
tran 2p 43n
meas tran delay trig v(pc) val=0.84 fall=2 targ v(y) val=0.84 fall=1
meas tran slew trig v(y) val=1.02 fall=1 targ v(y) val=0.66 fall=1
quit
.endc
.end
