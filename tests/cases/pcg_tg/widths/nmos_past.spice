* ed_pcg_tg with a wider NMOS
* The slice of bench.sp with 1.0015 um of NMOS, 0.15% more than the bench states, just past the
* 0.1% that tests/pcg_tg_widths.sh allows.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
X0 PC_IN EN PC_OUT VSS sg13_lv_nmos w=1.0015u l=0.13u
X1 PC_IN EN_N PC_OUT VDD sg13_lv_pmos w=2u l=0.13u
X2 VSS EN EN_N VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD EN EN_N VDD sg13_lv_pmos w=0.5u l=0.13u
.ends ed_pcg_tg
