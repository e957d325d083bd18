* ed_pcg_tg stand-in
* A stand-in for the extracted switch slice, with its ports and devices, until
* build/extracted/ed_pcg_tg.spice exists. Wn is 1 um and Wp 2 um. The junction areas follow the
* extracted stage, 0.34 um of diffusion on each side of a gate, and the wiring capacitances are
* guesses of the size that the stage's phase pin shows.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
X0 PC_IN EN PC_OUT VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 PC_IN EN_N PC_OUT VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 VSS EN EN_N VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X3 VDD EN EN_N VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 PC_IN VSS 3e-16
Cw1 PC_IN VDD 2e-16
Cw2 PC_OUT VSS 3e-16
Cw3 PC_OUT VDD 2e-16
Cw4 PC_IN PC_OUT 1e-16
Cw5 EN VSS 2e-16
Cw6 EN_N VSS 2e-16
.ends ed_pcg_tg
