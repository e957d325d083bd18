* ed_pcg_tg without a width
* The slice of bench.sp whose NMOS has no width, which tests/pcg_tg_widths.sh must not take as zero.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
X0 PC_IN EN PC_OUT VSS sg13_lv_nmos l=0.13u
X1 PC_IN EN_N PC_OUT VDD sg13_lv_pmos w=2u l=0.13u
X2 VSS EN EN_N VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD EN EN_N VDD sg13_lv_pmos w=0.5u l=0.13u
.ends ed_pcg_tg
