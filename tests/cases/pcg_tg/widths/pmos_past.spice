* ed_pcg_tg with a narrower PMOS
* The slice of bench.sp with 1.997 um of PMOS, 0.15% less than the bench states, just past the
* 0.1% that tests/pcg_tg_widths.sh allows.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
X0 PC_IN EN PC_OUT VSS sg13_lv_nmos w=1u l=0.13u
X1 PC_IN EN_N PC_OUT VDD sg13_lv_pmos w=1.997u l=0.13u
X2 VSS EN EN_N VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD EN EN_N VDD sg13_lv_pmos w=0.5u l=0.13u
.ends ed_pcg_tg
