v {xschem version=3.4.7 file_version=1.2
* ECRL dual-rail buffer, cut short inside the record of N1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=N1
l=0.13u
w=0.60u
ng=1
