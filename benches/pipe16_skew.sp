* ed_pipe16 phase-to-phase skew
* The routed ed_pipe16, as flow/extract.tcl extracted it with resistance and capacitance, runs on
* the four phases at T = 20 ns, each interval 5 ns long, with every enable high. benches/pipe16_skew.sh
* adds the data on d and the load on every exit rail of one run.
* benches/pipe16_taps.sh writes the 50% crossings of every tap of each domain line in the judged
* cycle, and of lines a0 and b0 in the next, and the latest of them, the line's farthest load. A
* line's delay runs from its ungated phase crossing vdd/2 to that load crossing vdd/2. Since the
* ungated phases lie exactly a quarter period apart, the deviation of a line from a quarter period
* after the line before it is the difference of their delays.
* The bench prints the deviation of every pair of successive lines on both edges: the pairs within
* each domain in the judged cycle, and line a3 or b3 of the judged cycle against line a0 or b0 of
* the next, and line a3 against b0 of the next, whose stages take their bits from a3. It prints each
* line's delay from its phase and from the switch input of its phase that is farthest from the port,
* the latest tap of the ungated phase, which leaves out the wiring from the port to the switches,
* and the phase capacitance of each ungated line, the charge it draws on its rising ramp over vdd.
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

.tran 50p 76n

* Crossings of the ungated phases in the judged cycle, and of phase 0 in the next
.meas tran pc0_rise when v(pc0)='vdd/2' rise=1 td='judged_cycle*period'
.meas tran pc1_rise when v(pc1)='vdd/2' rise=1 td='judged_cycle*period+ramp'
.meas tran pc2_rise when v(pc2)='vdd/2' rise=1 td='judged_cycle*period+2*ramp'
.meas tran pc3_rise when v(pc3)='vdd/2' rise=1 td='judged_cycle*period+3*ramp'
.meas tran pc0_rise_next when v(pc0)='vdd/2' rise=1 td='(judged_cycle+1)*period'
.meas tran pc0_fall when v(pc0)='vdd/2' fall=1 td='judged_cycle*period'
.meas tran pc1_fall when v(pc1)='vdd/2' fall=1 td='judged_cycle*period+ramp'
.meas tran pc2_fall when v(pc2)='vdd/2' fall=1 td='judged_cycle*period+2*ramp'
.meas tran pc3_fall when v(pc3)='vdd/2' fall=1 td='judged_cycle*period+3*ramp'
.meas tran pc0_fall_next when v(pc0)='vdd/2' fall=1 td='(judged_cycle+1)*period'

* Delay of each line's farthest load behind its phase, in ps
.meas tran a0_rise_delay_ps param='(a0_rise-pc0_rise)*1e12'
.meas tran a1_rise_delay_ps param='(a1_rise-pc1_rise)*1e12'
.meas tran a2_rise_delay_ps param='(a2_rise-pc2_rise)*1e12'
.meas tran a3_rise_delay_ps param='(a3_rise-pc3_rise)*1e12'
.meas tran b0_rise_delay_ps param='(b0_rise-pc0_rise)*1e12'
.meas tran b1_rise_delay_ps param='(b1_rise-pc1_rise)*1e12'
.meas tran b2_rise_delay_ps param='(b2_rise-pc2_rise)*1e12'
.meas tran b3_rise_delay_ps param='(b3_rise-pc3_rise)*1e12'
.meas tran a0_rise_next_delay_ps param='(a0_rise_next-pc0_rise_next)*1e12'
.meas tran b0_rise_next_delay_ps param='(b0_rise_next-pc0_rise_next)*1e12'
.meas tran a0_fall_delay_ps param='(a0_fall-pc0_fall)*1e12'
.meas tran a1_fall_delay_ps param='(a1_fall-pc1_fall)*1e12'
.meas tran a2_fall_delay_ps param='(a2_fall-pc2_fall)*1e12'
.meas tran a3_fall_delay_ps param='(a3_fall-pc3_fall)*1e12'
.meas tran b0_fall_delay_ps param='(b0_fall-pc0_fall)*1e12'
.meas tran b1_fall_delay_ps param='(b1_fall-pc1_fall)*1e12'
.meas tran b2_fall_delay_ps param='(b2_fall-pc2_fall)*1e12'
.meas tran b3_fall_delay_ps param='(b3_fall-pc3_fall)*1e12'
.meas tran a0_fall_next_delay_ps param='(a0_fall_next-pc0_fall_next)*1e12'
.meas tran b0_fall_next_delay_ps param='(b0_fall_next-pc0_fall_next)*1e12'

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

* Deviation from a quarter period of each line behind the line before it, both edges
.meas tran a0_a1_rise_ps param='a1_rise_delay_ps-a0_rise_delay_ps'
.meas tran a1_a2_rise_ps param='a2_rise_delay_ps-a1_rise_delay_ps'
.meas tran a2_a3_rise_ps param='a3_rise_delay_ps-a2_rise_delay_ps'
.meas tran a3_a0_rise_ps param='a0_rise_next_delay_ps-a3_rise_delay_ps'
.meas tran b0_b1_rise_ps param='b1_rise_delay_ps-b0_rise_delay_ps'
.meas tran b1_b2_rise_ps param='b2_rise_delay_ps-b1_rise_delay_ps'
.meas tran b2_b3_rise_ps param='b3_rise_delay_ps-b2_rise_delay_ps'
.meas tran b3_b0_rise_ps param='b0_rise_next_delay_ps-b3_rise_delay_ps'
.meas tran a3_b0_rise_ps param='b0_rise_next_delay_ps-a3_rise_delay_ps'
.meas tran a0_a1_fall_ps param='a1_fall_delay_ps-a0_fall_delay_ps'
.meas tran a1_a2_fall_ps param='a2_fall_delay_ps-a1_fall_delay_ps'
.meas tran a2_a3_fall_ps param='a3_fall_delay_ps-a2_fall_delay_ps'
.meas tran a3_a0_fall_ps param='a0_fall_next_delay_ps-a3_fall_delay_ps'
.meas tran b0_b1_fall_ps param='b1_fall_delay_ps-b0_fall_delay_ps'
.meas tran b1_b2_fall_ps param='b2_fall_delay_ps-b1_fall_delay_ps'
.meas tran b2_b3_fall_ps param='b3_fall_delay_ps-b2_fall_delay_ps'
.meas tran b3_b0_fall_ps param='b0_fall_next_delay_ps-b3_fall_delay_ps'
.meas tran a3_b0_fall_ps param='b0_fall_next_delay_ps-a3_fall_delay_ps'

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
