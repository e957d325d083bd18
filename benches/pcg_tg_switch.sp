* ed_pcg_tg switch bench
* One phase at T = 20 ns, each interval 5 ns long, feeds two slices of ed_pcg_tg, one with EN high
* and one with EN low, each driving 50 fF on its PC_OUT, about the phase capacitance of eight
* ed_ecrl_buf_x1 stages. Cycle 0 runs in. The bench judges the passed line in cycle 1 and the
* blocked line over the ten cycles 1 to 10, and it prints these figures.
*   on_high_pct       the passed line at the end of hold, as a share of the phase peak
*   on_rise_delay_ps  the phase rising through vdd/2 to the passed line rising through vdd/2
*   on_fall_delay_ps  the same for the falling edges
*   on_resistance_ohm the mean of V(PC_IN, PC_OUT) over the mean current into the load, over the
*                     rising ramp of cycle 1
*   off_peak_pct      the highest level of the blocked line over the ten cycles, as a share of vdd
*   off_last_pct      the highest level of the blocked line in cycle 10, after the long off time
.param vdd=1.2
.param period=20n ramp=5n

vsupply supply 0 {vdd}
vhigh enable_on 0 {vdd}
vlow enable_off 0 0
vpc pc 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) r=0

* The passed line's load sits behind a sense source, which gives the current through the switch
xon pc line_on enable_on supply 0 ed_pcg_tg
xoff pc line_off enable_off supply 0 ed_pcg_tg
vsense line_on load_on 0
con load_on 0 50f
coff line_off 0 50f

.tran 5p {11*period}

.meas tran pc_rise when v(pc)='vdd/2' rise=1 td={period}
.meas tran pc_fall when v(pc)='vdd/2' fall=1 td={period}
.meas tran on_rise when v(line_on)='vdd/2' rise=1 td={period}
.meas tran on_fall when v(line_on)='vdd/2' fall=1 td={period}
.meas tran on_rise_delay_ps param='(on_rise-pc_rise)*1e12'
.meas tran on_fall_delay_ps param='(on_fall-pc_fall)*1e12'
.meas tran on_level find v(line_on) at='period+2*ramp-10p'
.meas tran pc_level find v(pc) at='period+2*ramp-10p'
.meas tran on_high_pct param='100*on_level/pc_level'

* Take the on-resistance as the time integral of the drop over the charge that the load took
.meas tran on_drop integ par('v(pc)-v(line_on)') from={period} to='period+ramp'
.meas tran on_charge integ i(vsense) from={period} to='period+ramp'
.meas tran on_resistance_ohm param='on_drop/on_charge'

.meas tran off_peak max v(line_off) from={period} to='11*period'
.meas tran off_peak_pct param='100*off_peak/vdd'
.meas tran off_last max v(line_off) from='10*period' to='11*period'
.meas tran off_last_pct param='100*off_last/vdd'
.end
