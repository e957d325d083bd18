* Y_N exceeds Y by 10.1 aF to VSS, just past 10 aF
.subckt pair A A_N PC Y Y_N VDD VSS
C1 Y VDD 2.000e-16
C2 Y_N VDD 2.000e-16
C3 Y VSS 3.000e-16
C4 Y_N VSS 3.101e-16
C5 PC Y 1.05e-16
C6 PC Y_N 1e-16
.ends pair
