* PC to Y0 of ed_ecrl_reg4, bit 0 alone, written apart from the reg4_skew bench
* Bit 0 takes the first four bits of the bench, 0 0 0 1, in four-phase form on phase 0, one a
* 20 ns cycle with 5 ns intervals. Bits 1 to 3 hold a steady 0. PC rises for the fourth time from
* 65 ns to 70 ns, and Y0 rises after it as in the bench's first same-data rise of Y0. A second
* ed_ecrl_reg4 on phase 2 and a third on phase 3 load the outputs as in the bench. The check adds
* the models of the typical corner and the cells.
xdut a0 0 0 0 a0_n vdd vdd vdd pc1 y0 y1 y2 y3 y0_n y1_n y2_n y3_n vdd vss ed_ecrl_reg4
xnext y0 y1 y2 y3 y0_n y1_n y2_n y3_n pc2 z0 z1 z2 z3 z0_n z1_n z2_n z3_n vdd vss ed_ecrl_reg4
xlast z0 z1 z2 z3 z0_n z1_n z2_n z3_n pc3 w0 w1 w2 w3 w0_n w1_n w2_n w3_n vdd vss ed_ecrl_reg4
vvdd vdd 0 1.2
vvss vss 0 0

* Phases 1, 2 and 3 rise at 5, 10 and 15 ns and every 20 ns after
vpc1 pc1 0 pulse(0 1.2 5n 5n 5n 5n 20n)
vpc2 pc2 0 pulse(0 1.2 10n 5n 5n 5n 20n)
vpc3 pc3 0 pulse(0 1.2 15n 5n 5n 5n 20n)

* A0_N carries the three 0s in cycles 0 to 2, and A0 the 1 in cycle 3
va0 a0 0 pwl(0 0 60n 0 65n 1.2 70n 1.2 75n 0)
va0_n a0_n 0 pulse(0 1.2 0 5n 5n 5n 20n 3)

.tran 50p 75n
.control
run
meas tran delay trig v(pc1) val=0.6 rise=4 targ v(y0) val=0.6 rise=1
quit
.endc
.end
