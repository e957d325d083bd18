* A capacitor whose value does not read as a number
.subckt pair A A_N PC Y Y_N VDD VSS
C1 Y VDD 2.0e-16
C2 Y_N VDD two
.ends pair
