* pcg_tg slice widths
* The slice widths of a bench, for the cases of tests/pcg_tg_widths.sh. A slice of these cases has
* 1 um of NMOS and 2 um of PMOS from PC_IN to PC_OUT.
.param slice_nmos_um=1 slice_pmos_um=2
.end
