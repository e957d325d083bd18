* Y couples to A_N as Y_N couples to A, but Y couples to A with no mirror on Y_N to A_N
.subckt pair A A_N PC Y Y_N VDD VSS
C1 Y A_N 5e-17
C2 Y_N A 5e-17
C3 Y A 3e-17
.ends pair
