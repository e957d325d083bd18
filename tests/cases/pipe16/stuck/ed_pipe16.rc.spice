* Deliberate test fault: the stand-in block with line a0 behind 1 GOhm, so that it never reaches vdd/2
* Each tap carries 100 fF and a small NMOS gate, whose gate is the tap that benches/pipe16_taps.sh
* finds. A ramp much longer than the line lags at each node by its Elmore delay: 100 ps behind
* one 1 kOhm section, 200 ps and 300 ps at the two taps of a1, and 200 ps and 400 ps at those of b2.
* The far tap of a1 is t1 and that of b2 is t0, so that the latest crossing comes last in one line
* and first in the other.
* Each ungated phase reaches its lines through a resistor to a tap with 1 fF and a small NMOS gate,
* which stands for the wiring from the port to the switches: 1 Ohm, and 500 Ohm on phase 1, whose
* tap lags by 150.5 ps, so that a1 lags its port by 450.5 ps and b1 by 250.5 ps.
rp0 pc0 pc0.t0 1
cp0 pc0.t0 0 1f
Xp0 VSS pc0.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rp1 pc1 pc1.t0 500
cp1 pc1.t0 0 1f
Xp1 VSS pc1.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rp2 pc2 pc2.t0 1
cp2 pc2.t0 0 1f
Xp2 VSS pc2.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rp3 pc3 pc3.t0 1
cp3 pc3.t0 0 1f
Xp3 VSS pc3.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
ra0_0 pc0.t0 pc_a0.t0 1g
ca0_0 pc_a0.t0 0 100f
Xa0_0 VSS pc_a0.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xa1_1 VSS pc_a1.t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xa1_0 VSS pc_a1.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
ra1_0 pc1.t0 pc_a1.t0 1k
ca1_0 pc_a1.t0 0 100f
ra1_1 pc_a1.t0 pc_a1.t1 1k
ca1_1 pc_a1.t1 0 100f
ra2_0 pc2.t0 pc_a2.t0 1k
ca2_0 pc_a2.t0 0 100f
Xa2_0 VSS pc_a2.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
ra3_0 pc3.t0 pc_a3.t0 1k
ca3_0 pc_a3.t0 0 100f
Xa3_0 VSS pc_a3.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rb0_0 pc0.t0 pc_b0.t0 1k
cb0_0 pc_b0.t0 0 100f
Xb0_0 VSS pc_b0.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rb1_0 pc1.t0 pc_b1.t0 1k
cb1_0 pc_b1.t0 0 100f
Xb1_0 VSS pc_b1.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xb2_0 VSS pc_b2.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xb2_1 VSS pc_b2.t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
rb2_1 pc2.t0 pc_b2.t1 1k
cb2_1 pc_b2.t1 0 100f
rb2_0 pc_b2.t1 pc_b2.t0 2k
cb2_0 pc_b2.t0 0 100f
rb3_0 pc3.t0 pc_b3.t0 1k
cb3_0 pc_b3.t0 0 100f
Xb3_0 VSS pc_b3.t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Ties for the exit rails, which no stage drives here
ry0 y[0] VSS 1meg
ryn0 y_n[0] VSS 1meg
ry1 y[1] VSS 1meg
ryn1 y_n[1] VSS 1meg
ry2 y[2] VSS 1meg
ryn2 y_n[2] VSS 1meg
ry3 y[3] VSS 1meg
ryn3 y_n[3] VSS 1meg
ry4 y[4] VSS 1meg
ryn4 y_n[4] VSS 1meg
ry5 y[5] VSS 1meg
ryn5 y_n[5] VSS 1meg
ry6 y[6] VSS 1meg
ryn6 y_n[6] VSS 1meg
ry7 y[7] VSS 1meg
ryn7 y_n[7] VSS 1meg
ry8 y[8] VSS 1meg
ryn8 y_n[8] VSS 1meg
ry9 y[9] VSS 1meg
ryn9 y_n[9] VSS 1meg
ry10 y[10] VSS 1meg
ryn10 y_n[10] VSS 1meg
ry11 y[11] VSS 1meg
ryn11 y_n[11] VSS 1meg
ry12 y[12] VSS 1meg
ryn12 y_n[12] VSS 1meg
ry13 y[13] VSS 1meg
ryn13 y_n[13] VSS 1meg
ry14 y[14] VSS 1meg
ryn14 y_n[14] VSS 1meg
ry15 y[15] VSS 1meg
ryn15 y_n[15] VSS 1meg
