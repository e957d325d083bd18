v {xschem version=3.4.7 file_version=1.2
* ECRL four-bit dual-rail register
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -110 -70 -110 {}
L 4 -90 -90 -70 -90 {}
L 4 -90 -70 -70 -70 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 90 -70 90 {}
L 4 70 -110 90 -110 {}
L 4 70 -90 90 -90 {}
L 4 70 -70 90 -70 {}
L 4 70 -50 90 -50 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=A0 dir=in}
B 5 -92.5 -92.5 -87.5 -87.5 {name=A1 dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=A2 dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=A3 dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=A0_N dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=A1_N dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=A2_N dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=A3_N dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=PC dir=in}
B 5 87.5 -112.5 92.5 -107.5 {name=Y0 dir=out}
B 5 87.5 -92.5 92.5 -87.5 {name=Y1 dir=out}
B 5 87.5 -72.5 92.5 -67.5 {name=Y2 dir=out}
B 5 87.5 -52.5 92.5 -47.5 {name=Y3 dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=Y0_N dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=Y1_N dir=out}
B 5 87.5 7.5 92.5 12.5 {name=Y2_N dir=out}
B 5 87.5 27.5 92.5 32.5 {name=Y3_N dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {A0} -65 -116 0 0 0.2 0.2 {}
T {A1} -65 -96 0 0 0.2 0.2 {}
T {A2} -65 -76 0 0 0.2 0.2 {}
T {A3} -65 -56 0 0 0.2 0.2 {}
T {A0_N} -65 -36 0 0 0.2 0.2 {}
T {A1_N} -65 -16 0 0 0.2 0.2 {}
T {A2_N} -65 4 0 0 0.2 0.2 {}
T {A3_N} -65 24 0 0 0.2 0.2 {}
T {PC} -65 84 0 0 0.2 0.2 {}
T {Y0} 65 -116 0 1 0.2 0.2 {}
T {Y1} 65 -96 0 1 0.2 0.2 {}
T {Y2} 65 -76 0 1 0.2 0.2 {}
T {Y3} 65 -56 0 1 0.2 0.2 {}
T {Y0_N} 65 -36 0 1 0.2 0.2 {}
T {Y1_N} 65 -16 0 1 0.2 0.2 {}
T {Y2_N} 65 4 0 1 0.2 0.2 {}
T {Y3_N} 65 24 0 1 0.2 0.2 {}
T {VDD} -12 -126 0 0 0.2 0.2 {}
T {VSS} -12 114 0 0 0.2 0.2 {}
T {@symname} 5 134 0 0 0.2 0.2 {}
T {@name} -70 -148 0 0 0.2 0.2 {}
