* ed_pcg_tg in fingers
* The slice of bench.sp drawn in fingers, 0.5 um of NMOS and 1 um of PMOS each, with PC_IN on the
* drain of one finger and on the source of the other. The inverter's devices do not count.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
X0 PC_IN EN PC_OUT VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 PC_OUT EN PC_IN VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 PC_IN EN_N PC_OUT VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=0.13u pre_layout=0
X3 PC_OUT EN_N PC_IN VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1e-06 l=0.13u pre_layout=0
X4 VSS EN EN_N VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X5 VDD EN EN_N VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends ed_pcg_tg
