v {xschem version=3.4.7 file_version=1.2
* Transmission-gate gating switch slice
}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate gating switch slice} -200 -280 0 0 0.4 0.4 {}
T {Wn = 2.24 um, Wp = 2 Wn; EN_N from the inverter on the rails; N3 clamps PC_OUT to VSS while EN is low} 200 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=P1
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=N1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=P2
l=0.13u
w=4.48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=N2
l=0.13u
w=2.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=N3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=PC_IN}
C {lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 320 -70 0 1 {name=l11 sig_type=std_logic lab=PC_OUT}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=PC_OUT}
C {lab_pin.sym} 280 60 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 90 0 1 {name=l15 sig_type=std_logic lab=PC_IN}
C {lab_pin.sym} 320 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=PC_OUT}
C {lab_pin.sym} 580 60 0 0 {name=l18 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 620 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {ipin.sym} -180 -180 0 0 {name=p1 lab=PC_IN}
C {ipin.sym} -180 -140 0 0 {name=p2 lab=EN}
C {opin.sym} -200 -40 0 0 {name=p3 lab=PC_OUT}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VSS}
