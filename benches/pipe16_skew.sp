* ed_pipe16 phase-to-phase skew
* The routed ed_pipe16, as flow/extract.tcl extracted it with resistance and capacitance, runs on
* the four phases at T = 20 ns, each interval 5 ns long, with every enable high. Each bit of d runs
* 0 0 1 1, shifted one cycle from bit to bit, so that every line carries as many toggles as repeats
* in each cycle. Every exit rail carries 2 fF.
* benches/pipe16_taps.sh writes the 50% crossings of every tap of each domain line in the judged
* cycle, and the latest of them, the line's farthest load. A line's delay runs from its ungated
* phase crossing vdd/2 to that load crossing vdd/2. Since the ungated phases lie exactly a quarter
* period apart, a line's deviation from a quarter period after the line before it is the
* difference of their delays, and phase 0 of the next period follows phase 3 of this one.
* The bench prints each line's rise and fall delay, and the same from the switch input of its phase
* that is farthest from the port, the latest tap of the ungated phase, which leaves out the wiring
* from the port to the switches; then phase_skew_a_ps and phase_skew_b_ps, the worst
* deviation of either edge in each domain, phase_skew_ps, the worse of the two, and the phase
* capacitance of each ungated line, the charge it draws on its rising ramp over vdd.
.param vdd=1.2
.param period=20n ramp=5n judged_cycle=2

.include "$ROOT/build/blocks/ed_pipe16/ed_pipe16.rc.spice"
.include "$ROOT/build/blocks/ed_pipe16/pipe16_taps.inc"

* Supplies and enables
vsupply VDD 0 {vdd}
vground VSS 0 0
ven_a0 en_a0 0 {vdd}
ven_a1 en_a1 0 {vdd}
ven_a2 en_a2 0 {vdd}
ven_a3 en_a3 0 {vdd}
ven_b0 en_b0 0 {vdd}
ven_b1 en_b1 0 {vdd}
ven_b2 en_b2 0 {vdd}
ven_b3 en_b3 0 {vdd}

* Phase k starts its evaluate ramp at k ramps
vpc0 pc0 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) r=0
vpc1 pc1 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vpc2 pc2 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={2*ramp} r=0
vpc3 pc3 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={3*ramp} r=0

* Data, each bit changing 4 ns before the period starts, in the wait of phase 0 (rule S1)
vd0 d[0] 0 pwl(0 0 36n 0 36.1n {vdd} 76n {vdd} 76.1n 0)
vd1 d[1] 0 pwl(0 0 16n 0 16.1n {vdd} 56n {vdd} 56.1n 0)
vd2 d[2] 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd})
vd3 d[3] 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 56n 0 56.1n {vdd})
vd4 d[4] 0 pwl(0 0 36n 0 36.1n {vdd} 76n {vdd} 76.1n 0)
vd5 d[5] 0 pwl(0 0 16n 0 16.1n {vdd} 56n {vdd} 56.1n 0)
vd6 d[6] 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd})
vd7 d[7] 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 56n 0 56.1n {vdd})
vd8 d[8] 0 pwl(0 0 36n 0 36.1n {vdd} 76n {vdd} 76.1n 0)
vd9 d[9] 0 pwl(0 0 16n 0 16.1n {vdd} 56n {vdd} 56.1n 0)
vd10 d[10] 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd})
vd11 d[11] 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 56n 0 56.1n {vdd})
vd12 d[12] 0 pwl(0 0 36n 0 36.1n {vdd} 76n {vdd} 76.1n 0)
vd13 d[13] 0 pwl(0 0 16n 0 16.1n {vdd} 56n {vdd} 56.1n 0)
vd14 d[14] 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd})
vd15 d[15] 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 56n 0 56.1n {vdd})

* Exit loads
cy0 y[0] 0 2f
cy1 y[1] 0 2f
cy2 y[2] 0 2f
cy3 y[3] 0 2f
cy4 y[4] 0 2f
cy5 y[5] 0 2f
cy6 y[6] 0 2f
cy7 y[7] 0 2f
cy8 y[8] 0 2f
cy9 y[9] 0 2f
cy10 y[10] 0 2f
cy11 y[11] 0 2f
cy12 y[12] 0 2f
cy13 y[13] 0 2f
cy14 y[14] 0 2f
cy15 y[15] 0 2f
cyn0 y_n[0] 0 2f
cyn1 y_n[1] 0 2f
cyn2 y_n[2] 0 2f
cyn3 y_n[3] 0 2f
cyn4 y_n[4] 0 2f
cyn5 y_n[5] 0 2f
cyn6 y_n[6] 0 2f
cyn7 y_n[7] 0 2f
cyn8 y_n[8] 0 2f
cyn9 y_n[9] 0 2f
cyn10 y_n[10] 0 2f
cyn11 y_n[11] 0 2f
cyn12 y_n[12] 0 2f
cyn13 y_n[13] 0 2f
cyn14 y_n[14] 0 2f
cyn15 y_n[15] 0 2f

.tran 50p 75n

* Crossings of the ungated phases in the judged cycle
.meas tran pc0_rise when v(pc0)='vdd/2' rise=1 td='judged_cycle*period'
.meas tran pc1_rise when v(pc1)='vdd/2' rise=1 td='judged_cycle*period+ramp'
.meas tran pc2_rise when v(pc2)='vdd/2' rise=1 td='judged_cycle*period+2*ramp'
.meas tran pc3_rise when v(pc3)='vdd/2' rise=1 td='judged_cycle*period+3*ramp'
.meas tran pc0_fall when v(pc0)='vdd/2' fall=1 td='judged_cycle*period'
.meas tran pc1_fall when v(pc1)='vdd/2' fall=1 td='judged_cycle*period+ramp'
.meas tran pc2_fall when v(pc2)='vdd/2' fall=1 td='judged_cycle*period+2*ramp'
.meas tran pc3_fall when v(pc3)='vdd/2' fall=1 td='judged_cycle*period+3*ramp'

* Delay of each line's farthest load behind its phase, in ps
.meas tran a0_rise_delay_ps param='(a0_rise-pc0_rise)*1e12'
.meas tran a1_rise_delay_ps param='(a1_rise-pc1_rise)*1e12'
.meas tran a2_rise_delay_ps param='(a2_rise-pc2_rise)*1e12'
.meas tran a3_rise_delay_ps param='(a3_rise-pc3_rise)*1e12'
.meas tran b0_rise_delay_ps param='(b0_rise-pc0_rise)*1e12'
.meas tran b1_rise_delay_ps param='(b1_rise-pc1_rise)*1e12'
.meas tran b2_rise_delay_ps param='(b2_rise-pc2_rise)*1e12'
.meas tran b3_rise_delay_ps param='(b3_rise-pc3_rise)*1e12'
.meas tran a0_fall_delay_ps param='(a0_fall-pc0_fall)*1e12'
.meas tran a1_fall_delay_ps param='(a1_fall-pc1_fall)*1e12'
.meas tran a2_fall_delay_ps param='(a2_fall-pc2_fall)*1e12'
.meas tran a3_fall_delay_ps param='(a3_fall-pc3_fall)*1e12'
.meas tran b0_fall_delay_ps param='(b0_fall-pc0_fall)*1e12'
.meas tran b1_fall_delay_ps param='(b1_fall-pc1_fall)*1e12'
.meas tran b2_fall_delay_ps param='(b2_fall-pc2_fall)*1e12'
.meas tran b3_fall_delay_ps param='(b3_fall-pc3_fall)*1e12'

* Delay of each line's farthest load behind the switch input of its phase farthest from the port
.meas tran a0_rise_switch_ps param='(a0_rise-p0_rise)*1e12'
.meas tran a0_fall_switch_ps param='(a0_fall-p0_fall)*1e12'
.meas tran a1_rise_switch_ps param='(a1_rise-p1_rise)*1e12'
.meas tran a1_fall_switch_ps param='(a1_fall-p1_fall)*1e12'
.meas tran a2_rise_switch_ps param='(a2_rise-p2_rise)*1e12'
.meas tran a2_fall_switch_ps param='(a2_fall-p2_fall)*1e12'
.meas tran a3_rise_switch_ps param='(a3_rise-p3_rise)*1e12'
.meas tran a3_fall_switch_ps param='(a3_fall-p3_fall)*1e12'
.meas tran b0_rise_switch_ps param='(b0_rise-p0_rise)*1e12'
.meas tran b0_fall_switch_ps param='(b0_fall-p0_fall)*1e12'
.meas tran b1_rise_switch_ps param='(b1_rise-p1_rise)*1e12'
.meas tran b1_fall_switch_ps param='(b1_fall-p1_fall)*1e12'
.meas tran b2_rise_switch_ps param='(b2_rise-p2_rise)*1e12'
.meas tran b2_fall_switch_ps param='(b2_fall-p2_fall)*1e12'
.meas tran b3_rise_switch_ps param='(b3_rise-p3_rise)*1e12'
.meas tran b3_fall_switch_ps param='(b3_fall-p3_fall)*1e12'

* Worst deviation from a quarter period between neighbouring lines of each domain, both edges
.meas tran phase_skew_a_ps param='max(max(max(abs(a1_rise_delay_ps-a0_rise_delay_ps),abs(a2_rise_delay_ps-a1_rise_delay_ps)),max(abs(a3_rise_delay_ps-a2_rise_delay_ps),abs(a0_rise_delay_ps-a3_rise_delay_ps))),max(max(abs(a1_fall_delay_ps-a0_fall_delay_ps),abs(a2_fall_delay_ps-a1_fall_delay_ps)),max(abs(a3_fall_delay_ps-a2_fall_delay_ps),abs(a0_fall_delay_ps-a3_fall_delay_ps))))'
.meas tran phase_skew_b_ps param='max(max(max(abs(b1_rise_delay_ps-b0_rise_delay_ps),abs(b2_rise_delay_ps-b1_rise_delay_ps)),max(abs(b3_rise_delay_ps-b2_rise_delay_ps),abs(b0_rise_delay_ps-b3_rise_delay_ps))),max(max(abs(b1_fall_delay_ps-b0_fall_delay_ps),abs(b2_fall_delay_ps-b1_fall_delay_ps)),max(abs(b3_fall_delay_ps-b2_fall_delay_ps),abs(b0_fall_delay_ps-b3_fall_delay_ps))))'
.meas tran phase_skew_ps param='max(phase_skew_a_ps,phase_skew_b_ps)'

* Phase capacitance of each ungated line on its rising ramp in the judged cycle, in fF
.meas tran pc0_charge integ i(vpc0) from='judged_cycle*period' to='judged_cycle*period+ramp'
.meas tran pc1_charge integ i(vpc1) from='judged_cycle*period+ramp' to='judged_cycle*period+2*ramp'
.meas tran pc2_charge integ i(vpc2) from='judged_cycle*period+2*ramp' to='judged_cycle*period+3*ramp'
.meas tran pc3_charge integ i(vpc3) from='judged_cycle*period+3*ramp' to='judged_cycle*period+4*ramp'
.meas tran pc0_line_ff param='-pc0_charge/vdd*1e15'
.meas tran pc1_line_ff param='-pc1_charge/vdd*1e15'
.meas tran pc2_line_ff param='-pc2_charge/vdd*1e15'
.meas tran pc3_line_ff param='-pc3_charge/vdd*1e15'

.end
