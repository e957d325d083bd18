v {xschem version=3.4.7 file_version=1.2
* ECRL four-bit dual-rail register
}
G {}
K {}
V {}
S {}
E {}
T {ECRL four-bit dual-rail register} -400 -320 0 0 0.4 0.4 {}
T {Four dual-rail buffers on one phase PC} -400 -270 0 0 0.25 0.25 {}
T {PMOS bodies on VDD, not on PC} -400 -240 0 0 0.25 0.25 {}
T {Bit 0} 330 -260 0 0 0.3 0.3 {}
T {Bit 1} 1030 -260 0 0 0.3 0.3 {}
T {Bit 2} 1730 -260 0 0 0.3 0.3 {}
T {Bit 3} 2430 -260 0 0 0.3 0.3 {}
N 100 -180 220 -180 {lab=PC}
N 220 -180 520 -180 {lab=PC}
N 520 -180 920 -180 {lab=PC}
N 920 -180 1220 -180 {lab=PC}
N 1220 -180 1620 -180 {lab=PC}
N 1620 -180 1920 -180 {lab=PC}
N 1920 -180 2320 -180 {lab=PC}
N 2320 -180 2620 -180 {lab=PC}
N 220 -180 220 -130 {lab=PC}
N 520 -180 520 -130 {lab=PC}
N 920 -180 920 -130 {lab=PC}
N 1220 -180 1220 -130 {lab=PC}
N 1620 -180 1620 -130 {lab=PC}
N 1920 -180 1920 -130 {lab=PC}
N 2320 -180 2320 -130 {lab=PC}
N 2620 -180 2620 -130 {lab=PC}
N 100 140 220 140 {lab=VSS}
N 220 140 520 140 {lab=VSS}
N 520 140 920 140 {lab=VSS}
N 920 140 1220 140 {lab=VSS}
N 1220 140 1620 140 {lab=VSS}
N 1620 140 1920 140 {lab=VSS}
N 1920 140 2320 140 {lab=VSS}
N 2320 140 2620 140 {lab=VSS}
N 220 90 220 140 {lab=VSS}
N 520 90 520 140 {lab=VSS}
N 920 90 920 140 {lab=VSS}
N 1220 90 1220 140 {lab=VSS}
N 1620 90 1620 140 {lab=VSS}
N 1920 90 1920 140 {lab=VSS}
N 2320 90 2320 140 {lab=VSS}
N 2620 90 2620 140 {lab=VSS}
N 220 -70 220 -20 {lab=Y0}
N 220 -20 220 30 {lab=Y0}
N 220 -20 300 -20 {lab=Y0}
N 520 -70 520 -20 {lab=Y0_N}
N 520 -20 520 30 {lab=Y0_N}
N 520 -20 600 -20 {lab=Y0_N}
N 120 -100 180 -100 {lab=Y0_N}
N 420 -100 480 -100 {lab=Y0}
N 120 60 180 60 {lab=A0_N}
N 420 60 480 60 {lab=A0}
N 220 -100 290 -100 {lab=VDD}
N 220 60 290 60 {lab=VSS}
N 520 -100 590 -100 {lab=VDD}
N 520 60 590 60 {lab=VSS}
N 920 -70 920 -20 {lab=Y1}
N 920 -20 920 30 {lab=Y1}
N 920 -20 1000 -20 {lab=Y1}
N 1220 -70 1220 -20 {lab=Y1_N}
N 1220 -20 1220 30 {lab=Y1_N}
N 1220 -20 1300 -20 {lab=Y1_N}
N 820 -100 880 -100 {lab=Y1_N}
N 1120 -100 1180 -100 {lab=Y1}
N 820 60 880 60 {lab=A1_N}
N 1120 60 1180 60 {lab=A1}
N 920 -100 990 -100 {lab=VDD}
N 920 60 990 60 {lab=VSS}
N 1220 -100 1290 -100 {lab=VDD}
N 1220 60 1290 60 {lab=VSS}
N 1620 -70 1620 -20 {lab=Y2}
N 1620 -20 1620 30 {lab=Y2}
N 1620 -20 1700 -20 {lab=Y2}
N 1920 -70 1920 -20 {lab=Y2_N}
N 1920 -20 1920 30 {lab=Y2_N}
N 1920 -20 2000 -20 {lab=Y2_N}
N 1520 -100 1580 -100 {lab=Y2_N}
N 1820 -100 1880 -100 {lab=Y2}
N 1520 60 1580 60 {lab=A2_N}
N 1820 60 1880 60 {lab=A2}
N 1620 -100 1690 -100 {lab=VDD}
N 1620 60 1690 60 {lab=VSS}
N 1920 -100 1990 -100 {lab=VDD}
N 1920 60 1990 60 {lab=VSS}
N 2320 -70 2320 -20 {lab=Y3}
N 2320 -20 2320 30 {lab=Y3}
N 2320 -20 2400 -20 {lab=Y3}
N 2620 -70 2620 -20 {lab=Y3_N}
N 2620 -20 2620 30 {lab=Y3_N}
N 2620 -20 2700 -20 {lab=Y3_N}
N 2220 -100 2280 -100 {lab=Y3_N}
N 2520 -100 2580 -100 {lab=Y3}
N 2220 60 2280 60 {lab=A3_N}
N 2520 60 2580 60 {lab=A3}
N 2320 -100 2390 -100 {lab=VDD}
N 2320 60 2390 60 {lab=VSS}
N 2620 -100 2690 -100 {lab=VDD}
N 2620 60 2690 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=P1
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=P2
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=P3
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=P4
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=P5
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=P6
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=P7
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=P8
l=0.13u
w=0.30u
ng=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=N1
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=N2
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=N3
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=N4
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=N5
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=N6
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=N7
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=N8
l=0.13u
w=0.60u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=A2}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=A3}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=A0_N}
C {ipin.sym} -300 20 0 0 {name=p6 lab=A1_N}
C {ipin.sym} -300 60 0 0 {name=p7 lab=A2_N}
C {ipin.sym} -300 100 0 0 {name=p8 lab=A3_N}
C {ipin.sym} -300 160 0 0 {name=p9 lab=PC}
C {opin.sym} -200 -180 0 0 {name=p10 lab=Y0}
C {opin.sym} -200 -140 0 0 {name=p11 lab=Y1}
C {opin.sym} -200 -100 0 0 {name=p12 lab=Y2}
C {opin.sym} -200 -60 0 0 {name=p13 lab=Y3}
C {opin.sym} -200 -20 0 0 {name=p14 lab=Y0_N}
C {opin.sym} -200 20 0 0 {name=p15 lab=Y1_N}
C {opin.sym} -200 60 0 0 {name=p16 lab=Y2_N}
C {opin.sym} -200 100 0 0 {name=p17 lab=Y3_N}
C {iopin.sym} -200 160 0 0 {name=p18 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=PC}
C {lab_pin.sym} 100 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -20 0 1 {name=l3 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 600 -20 0 1 {name=l4 sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 120 -100 0 0 {name=l5 sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 420 -100 0 0 {name=l6 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 120 60 0 0 {name=l7 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=A0}
C {lab_pin.sym} 290 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -20 0 1 {name=l13 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1300 -20 0 1 {name=l14 sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 820 -100 0 0 {name=l15 sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 1120 -100 0 0 {name=l16 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 820 60 0 0 {name=l17 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1120 60 0 0 {name=l18 sig_type=std_logic lab=A1}
C {lab_pin.sym} 990 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -20 0 1 {name=l23 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2000 -20 0 1 {name=l24 sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 1520 -100 0 0 {name=l25 sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 1820 -100 0 0 {name=l26 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1520 60 0 0 {name=l27 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 1820 60 0 0 {name=l28 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1690 -100 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1990 -100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1990 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -20 0 1 {name=l33 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 2700 -20 0 1 {name=l34 sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 2220 -100 0 0 {name=l35 sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 2520 -100 0 0 {name=l36 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 2220 60 0 0 {name=l37 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 2520 60 0 0 {name=l38 sig_type=std_logic lab=A3}
C {lab_pin.sym} 2390 -100 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2690 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2390 60 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2690 60 0 1 {name=l42 sig_type=std_logic lab=VSS}
