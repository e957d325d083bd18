* ed_cmos2ecrl hold rule S1
* ed_cmos2ecrl on phase 0 feeds ed_ecrl_buf_x1 on phase 1, which feeds a second ed_ecrl_buf_x1 on
* phase 2 as a neighbour would, at T = 20 ns with 5 ns ramps. D is a static CMOS bit with 100 ps
* edges. In cycles 1 to 6 it changes only while phase 0 is low, as the hold rule asks, and the
* entry's outputs are read at the end of hold and at the start of evaluate. In cycle 7 D falls and
* in cycle 8 it rises in the middle of hold, and the output that was high is read at the end of
* hold. Cycle 0 runs in.
* Two more such chains take D alternating, 0 1 0 1 and so on, and D repeated, held at 1 throughout,
* and change D only as the rule asks. The entry of each has a phase source of its own, and the
* stages behind it share the sources of the first chain. The bench prints
* alternating_energy_fj and repeated_energy_fj, the energy that the entry of each draws through its
* phase per cycle over cycles 1 to 6.
.param vdd=1.2
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* Phase k starts its evaluate ramp at k times 5 ns
vpc0 pc0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=0 r=0
vpc1 pc1 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=5n r=0
vpc2 pc2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0

* D by cycle: 0 1 0 1 1 0 0, then 1 falling at 27.5% of cycle 7, then 0 rising at 27.5% of cycle 8
vd d 0 pwl(0 0 17.45n 0 17.55n {vdd} 37.45n {vdd} 37.55n 0 57.45n 0 57.55n {vdd}
+ 97.45n {vdd} 97.55n 0 137.45n 0 137.55n {vdd} 147.45n {vdd} 147.55n 0 167.45n 0 167.55n {vdd})

x1 d pc0 y1 y1_n vdd 0 ed_cmos2ecrl
x2 y1 y1_n pc1 y2 y2_n vdd 0 ed_ecrl_buf_x1
x3 y2 y2_n pc2 y3 y3_n vdd 0 ed_ecrl_buf_x1

* Phase 0 of the entries on D alternating and on D repeated
vpc_alternating0 pc_alternating0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=0 r=0
vpc_repeated0 pc_repeated0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=0 r=0

* D alternating by cycle from a 0 in cycle 0, each edge at 87.5% of a cycle, and D repeated at 1
vd_alternating d_alternating 0 pulse(0 {vdd} 17.45n 100p 100p 19.9n 40n)
vd_repeated d_repeated 0 {vdd}

xalternating1 d_alternating pc_alternating0 alternating_y1 alternating_y1_n vdd 0 ed_cmos2ecrl
xalternating2 alternating_y1 alternating_y1_n pc1 alternating_y2 alternating_y2_n vdd 0 ed_ecrl_buf_x1
xalternating3 alternating_y2 alternating_y2_n pc2 alternating_y3 alternating_y3_n vdd 0 ed_ecrl_buf_x1
xrepeated1 d_repeated pc_repeated0 repeated_y1 repeated_y1_n vdd 0 ed_cmos2ecrl
xrepeated2 repeated_y1 repeated_y1_n pc1 repeated_y2 repeated_y2_n vdd 0 ed_ecrl_buf_x1
xrepeated3 repeated_y2 repeated_y2_n pc2 repeated_y3 repeated_y3_n vdd 0 ed_ecrl_buf_x1

.tran 10p 180n

* Net energy from phase 0 over cycles 1 to 6, per cycle, in each chain. A source that delivers power
* carries a negative current in ngspice, hence the sign.
.meas tran phase_energy integ par('-v(pc0)*i(vpc0)') from=20n to=140n
.meas tran energy_fj param='phase_energy/6*1e15'
.meas tran alternating_phase_energy integ par('-v(pc_alternating0)*i(vpc_alternating0)') from=20n to=140n
.meas tran alternating_energy_fj param='alternating_phase_energy/6*1e15'
.meas tran repeated_phase_energy integ par('-v(pc_repeated0)*i(vpc_repeated0)') from=20n to=140n
.meas tran repeated_energy_fj param='repeated_phase_energy/6*1e15'

.control
run

* Read the output that was high at the end of hold: Y in cycle 3 and Y_N in cycle 5, each after a toggle
meas tran held_y find v(y1) at=70n
meas tran held_y_n find v(y1_n) at=110n

* Read the output that repeats its 1 as evaluate starts: Y in cycle 4 and Y_N in cycle 6
meas tran residual_y_v find v(y1) at=80n
meas tran residual_y_n_v find v(y1_n) at=120n

* Read the output that was high when D flipped in the middle of hold, at the end of hold
meas tran flipped_y find v(y1) at=150n
meas tran flipped_y_n find v(y1_n) at=170n

* Take the levels as shares of the supply
let supply = v(vdd)[0]
let held_y_pct = 100*held_y/supply
let held_y_n_pct = 100*held_y_n/supply
let flipped_y_pct = 100*flipped_y/supply
let flipped_y_n_pct = 100*flipped_y_n/supply
print held_y_pct held_y_n_pct flipped_y_pct flipped_y_n_pct residual_y_v residual_y_n_v
quit
.endc
.end
