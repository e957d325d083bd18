v {xschem version=3.4.7 file_version=1.2
* Transmission-gate gating switch slice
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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PC_IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=PC_OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {PC_IN} -55 -26 0 0 0.2 0.2 {}
T {PC_OUT} 55 -26 0 1 0.2 0.2 {}
T {EN} -55 14 0 0 0.2 0.2 {}
T {VDD} -12 -46 0 0 0.2 0.2 {}
T {VSS} -12 34 0 0 0.2 0.2 {}
T {@symname} 5 54 0 0 0.2 0.2 {}
T {@name} -60 -68 0 0 0.2 0.2 {}
