* ed_pcg_tg with its ports in another order, which the EN deck must not run on
.subckt ed_pcg_tg EN PC_IN PC_OUT VDD VSS
c_en_vss EN VSS 2.5f
.ends ed_pcg_tg
