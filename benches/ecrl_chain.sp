* ECRL four-phase chain
* Three chains of five ed_ecrl_buf_x1 stages on phases 1, 2, 3, 0 and 1 at T = 20 ns, each interval
* 5 ns long, one for each data pattern. In each chain an ideal dual-rail source on phase 0 feeds
* stage 1, and stage 5 loads stage 4 as a neighbour would. Stage 2 of each chain has a phase source
* of its own, so that its energy is measured alone, and the chains share the sources of the others.
* The mixed chain takes the bits 1 1 0 0 1 0 1 1 0 0, the alternating chain 1 0 1 0 1 0 1 0 1 0 1,
* and the repeated chain a 1 in every cycle. Bits 0 and 1 fill each chain. Bits 2 to 9 are judged at
* stages 1 to 4 of the mixed chain, and their energy is measured at stage 2 of every chain.
.param vdd=1.2
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* Phase k starts its evaluate ramp at k times 5 ns
vpc1 pc1 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=5n r=0
vpc2 pc2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0
vpc3 pc3 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=15n r=0
vpc4 pc4 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=0 r=0
vpc5 pc5 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=5n r=0

* Bits 1 1 0 0 1 0 1 1 0 0 in four-phase form on phase 0, one a cycle
va y0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0
+ 80n 0 85n {vdd} 90n {vdd} 95n 0 120n 0 125n {vdd} 130n {vdd} 135n 0
+ 140n 0 145n {vdd} 150n {vdd} 155n 0)
van y0_n 0 pwl(0 0 40n 0 45n {vdd} 50n {vdd} 55n 0 60n 0 65n {vdd} 70n {vdd} 75n 0
+ 100n 0 105n {vdd} 110n {vdd} 115n 0 160n 0 165n {vdd} 170n {vdd} 175n 0
+ 180n 0 185n {vdd} 190n {vdd} 195n 0)

x1 y0 y0_n pc1 y1 y1_n vdd 0 ed_ecrl_buf_x1
x2 y1 y1_n pc2 y2 y2_n vdd 0 ed_ecrl_buf_x1
x3 y2 y2_n pc3 y3 y3_n vdd 0 ed_ecrl_buf_x1
x4 y3 y3_n pc4 y4 y4_n vdd 0 ed_ecrl_buf_x1
x5 y4 y4_n pc5 y5 y5_n vdd 0 ed_ecrl_buf_x1

* Phase of stage 2 of the alternating chain
vpc_alternating2 pc_alternating2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0

* Bits 1 0 1 0 1 0 1 0 1 0 1 in four-phase form on phase 0. Bit 10 comes while stage 2 recovers
* bit 9 and moves its energy, so this pattern and the next run on to it.
valternating alternating0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 40n 0 45n {vdd} 50n {vdd} 55n 0
+ 80n 0 85n {vdd} 90n {vdd} 95n 0 120n 0 125n {vdd} 130n {vdd} 135n 0
+ 160n 0 165n {vdd} 170n {vdd} 175n 0 200n 0 205n {vdd} 210n {vdd} 215n 0)
valternating_n alternating0_n 0 pwl(0 0 20n 0 25n {vdd} 30n {vdd} 35n 0 60n 0 65n {vdd} 70n {vdd} 75n 0
+ 100n 0 105n {vdd} 110n {vdd} 115n 0 140n 0 145n {vdd} 150n {vdd} 155n 0
+ 180n 0 185n {vdd} 190n {vdd} 195n 0)

xalternating1 alternating0 alternating0_n pc1 alternating1 alternating1_n vdd 0 ed_ecrl_buf_x1
xalternating2 alternating1 alternating1_n pc_alternating2 alternating2 alternating2_n vdd 0 ed_ecrl_buf_x1
xalternating3 alternating2 alternating2_n pc3 alternating3 alternating3_n vdd 0 ed_ecrl_buf_x1
xalternating4 alternating3 alternating3_n pc4 alternating4 alternating4_n vdd 0 ed_ecrl_buf_x1
xalternating5 alternating4 alternating4_n pc5 alternating5 alternating5_n vdd 0 ed_ecrl_buf_x1

* Phase of stage 2 of the repeated chain
vpc_repeated2 pc_repeated2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0

* Eleven bits of 1 in four-phase form on phase 0, and the complement rail held low
vrepeated repeated0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0
+ 40n 0 45n {vdd} 50n {vdd} 55n 0 60n 0 65n {vdd} 70n {vdd} 75n 0
+ 80n 0 85n {vdd} 90n {vdd} 95n 0 100n 0 105n {vdd} 110n {vdd} 115n 0
+ 120n 0 125n {vdd} 130n {vdd} 135n 0 140n 0 145n {vdd} 150n {vdd} 155n 0
+ 160n 0 165n {vdd} 170n {vdd} 175n 0 180n 0 185n {vdd} 190n {vdd} 195n 0
+ 200n 0 205n {vdd} 210n {vdd} 215n 0)
vrepeated_n repeated0_n 0 0

xrepeated1 repeated0 repeated0_n pc1 repeated1 repeated1_n vdd 0 ed_ecrl_buf_x1
xrepeated2 repeated1 repeated1_n pc_repeated2 repeated2 repeated2_n vdd 0 ed_ecrl_buf_x1
xrepeated3 repeated2 repeated2_n pc3 repeated3 repeated3_n vdd 0 ed_ecrl_buf_x1
xrepeated4 repeated3 repeated3_n pc4 repeated4 repeated4_n vdd 0 ed_ecrl_buf_x1
xrepeated5 repeated4 repeated4_n pc5 repeated5 repeated5_n vdd 0 ed_ecrl_buf_x1

.tran 10p 220n

* Net energy from the phase of stage 2 over bits 2 to 9, per cycle, in each chain. A source that
* delivers power carries a negative current in ngspice, hence the sign.
.meas tran phase_energy integ par('-v(pc2)*i(vpc2)') from=50n to=210n
.meas tran energy_fj param='phase_energy/8*1e15'
.meas tran alternating_phase_energy integ par('-v(pc_alternating2)*i(vpc_alternating2)') from=50n to=210n
.meas tran alternating_energy_fj param='alternating_phase_energy/8*1e15'
.meas tran repeated_phase_energy integ par('-v(pc_repeated2)*i(vpc_repeated2)') from=50n to=210n
.meas tran repeated_energy_fj param='repeated_phase_energy/8*1e15'

.control
run

* Resample the data nodes on the transient step, so that a time maps to an index
linearize y0 y1 y1_n y2 y2_n y3 y3_n y4 y4_n
let step = time[1] - time[0]
if time[length(time) - 1] lt 210n
  echo "error: the transient stopped before 210 ns"
  quit 1
end

let high = 1e3
let residual = -1e3
let bit = 2
while bit lt 10

  * Read the bit from the source in its hold. Comparisons are written gt and lt, since a
  * bare > or < redirects a control line.
  let one = v(y0)[floor((bit*20n + 7.5n)/step + 0.5)] gt vdd/2

  foreach stage 1 2 3 4
    * Find the start of evaluate and the end of hold of this stage
    let evaluate = floor((bit*20n + $stage*5n)/step + 0.5)
    let hold_end = evaluate + floor(10n/step + 0.5)

    * Take the rail that carries the 1 at the end of hold
    if one
      let level = v(y$stage)[hold_end]
    else
      let level = v(y{$stage}_n)[hold_end]
    end
    if level lt high
      let high = level
    end

    * Take both rails as evaluate starts, while PC is low and both should be low. A rail that
    * repeats its bit starts from the residual that its last recover left.
    let rest = v(y$stage)[evaluate]
    let other = v(y{$stage}_n)[evaluate]
    if other gt rest
      let rest = other
    end
    if rest gt residual
      let residual = rest
    end
  end

  let bit = bit + 1
end

let high_pct = 100*high/vdd
let residual_v = residual
print high_pct residual_v
quit
.endc
.end
