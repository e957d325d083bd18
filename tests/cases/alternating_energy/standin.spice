* Stand-in for ed_ecrl_buf_x1 in the cases of tests/alternating_energy.sh
* Each output follows PC through 500 kohm into 5 fF, so that the stage draws about 9 fJ from PC a
* cycle whatever its data, and each input sees 1 fF. It needs no model.
.subckt ed_ecrl_buf_x1 A A_N PC Y Y_N VDD VSS
r_true PC Y 500k
c_true Y VSS 5f
r_complement PC Y_N 500k
c_complement Y_N VSS 5f
c_input A VSS 1f
c_input_n A_N VSS 1f
.ends ed_ecrl_buf_x1
