* An inner net in lower case, as Magic writes it: d_n is the image of D, and Y to d_n is 30 aF more
* than Y_N to D
.subckt pair D PC Y Y_N VDD VSS
C1 Y d_n 8e-17
C2 Y_N D 5e-17
C3 D d_n 2e-16
.ends pair
