v {xschem version=3.4.7 file_version=1.2
* ECRL dual-rail buffer
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A_N dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PC dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -55 -36 0 0 0.2 0.2 {}
T {A_N} -55 -16 0 0 0.2 0.2 {}
T {PC} -55 24 0 0 0.2 0.2 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
T {Y_N} 55 14 0 1 0.2 0.2 {}
T {VDD} -12 -46 0 0 0.2 0.2 {}
T {VSS} -12 34 0 0 0.2 0.2 {}
T {@symname} 5 54 0 0 0.2 0.2 {}
T {@name} -60 -68 0 0 0.2 0.2 {}
