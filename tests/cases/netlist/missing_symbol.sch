v {xschem version=3.4.7 file_version=1.2
* ECRL dual-rail buffer, with a symbol of N1 and N2 that the kit lacks
}
G {}
K {}
V {}
S {}
E {}
T {ECRL dual-rail buffer} -200 -280 0 0 0.4 0.4 {}
T {PMOS bodies on VDD, not on PC} 300 -240 0 0 0.25 0.25 {}
N 100 -180 220 -180 {lab=PC}
N 220 -180 520 -180 {lab=PC}
N 220 -180 220 -130 {lab=PC}
N 520 -180 520 -130 {lab=PC}
N 100 140 220 140 {lab=VSS}
N 220 140 520 140 {lab=VSS}
N 220 90 220 140 {lab=VSS}
N 520 90 520 140 {lab=VSS}
N 220 -70 220 -20 {lab=Y}
N 220 -20 220 30 {lab=Y}
N 220 -20 300 -20 {lab=Y}
N 520 -70 520 -20 {lab=Y_N}
N 520 -20 520 30 {lab=Y_N}
N 520 -20 600 -20 {lab=Y_N}
N 120 -100 180 -100 {lab=Y_N}
N 420 -100 480 -100 {lab=Y}
N 120 60 180 60 {lab=A_N}
N 420 60 480 60 {lab=A}
N 220 -100 290 -100 {lab=VDD}
N 520 -100 590 -100 {lab=VDD}
N 220 60 290 60 {lab=VSS}
N 520 60 590 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=P1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=P2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nosuch.sym} 200 60 0 0 {name=N1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nosuch.sym} 500 60 0 0 {name=N2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -180 -180 0 0 {name=p1 lab=A}
C {ipin.sym} -180 -140 0 0 {name=p2 lab=A_N}
C {ipin.sym} -180 -100 0 0 {name=p3 lab=PC}
C {opin.sym} -200 -40 0 0 {name=p4 lab=Y}
C {opin.sym} -200 0 0 0 {name=p5 lab=Y_N}
C {iopin.sym} -200 60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=PC}
C {lab_pin.sym} 100 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -20 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 600 -20 0 1 {name=l4 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 120 -100 0 0 {name=l5 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 420 -100 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 60 0 0 {name=l7 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 290 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
