* A garbled stand-in for the extracted buffer stage: its subcircuit is never closed
.subckt ed_ecrl_buf_x1 A A_N PC Y Y_N VDD VSS
X0 Y_N A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
