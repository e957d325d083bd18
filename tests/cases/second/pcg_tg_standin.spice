* Capacitors in place of ed_pcg_tg for the cases of tests/pcg_tg_capacitance.sh and tests/pcg_tg_resistance.sh
* With PC_IN and PC_OUT held low, EN sees 2.5 fF, which the case libraries state as they name.
.subckt ed_pcg_tg PC_IN PC_OUT EN VDD VSS
c_en_vss EN VSS 1.5f
c_en_in EN PC_IN 0.5f
c_en_out EN PC_OUT 0.5f
c_in_out PC_IN PC_OUT 2f
c_in_vdd PC_IN VDD 1f
r_leak VDD VSS 1g
.ends ed_pcg_tg
