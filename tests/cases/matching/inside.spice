* Y and Y_N differ by 9.9 aF to VDD (Y_N larger) and to VSS (Y larger), just inside 10 aF
.subckt pair A A_N PC Y Y_N VDD VSS
C1 Y VDD 2.000e-16
C2 Y_N VDD 2.099e-16
C3 Y VSS 3.099e-16
C4 Y_N VSS 3.000e-16
C5 Y A_N 1.5e-17
C6 Y_N A 1.5e-17
C7 Y A 4e-18
C8 Y_N A_N 4e-18
C9 PC Y 7.8e-16
C10 PC Y_N 0.78f
.ends pair
