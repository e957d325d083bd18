* A capacitor without a value
.subckt pair A A_N PC Y Y_N VDD VSS
C1 Y VDD
.ends pair
