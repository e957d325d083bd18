* ed_ecrl_reg4 output skew
* One ed_ecrl_reg4 on phase 1 at T = 20 ns, each interval 5 ns long, takes its data from ideal
* dual-rail sources on phase 0. A second ed_ecrl_reg4 on phase 2 loads every output as a neighbour
* would, and a third on phase 3 loads the second. Bits 0 and 2 read source even, and bits 1 and 3
* read source odd.
* The run has thirty cycles in three parts of ten. Each part holds the sequence 0 0 0 1 0 1 1 1 0 0,
* which contains every history of two bits. In the first part both sources carry it. In the second,
* source odd carries it with every second bit inverted, so that bits 1 and 3 toggle where bits 0
* and 2 repeat and the other way round. In the third the two sources swap.
* A delay runs from PC rising through vdd/2 to the output of the bit's data rising through vdd/2.
* Cycles 0 and 1 run in and are not judged. The bench prints the first delay of each output with
* the same data on every bit, layout_skew_ps and history_spread_ps from reg4_skew_spread.inc, and
* energy_fj, the energy that the register under test draws through its phase per cycle.
* Two more sets of three registers take alternating data, 1 0 1 0 and so on, and repeated data, a
* 1 in every cycle, on all four bits. The register of each set on phase 1 has a phase source of its
* own, and the others share the sources of the registers under test. The bench prints
* alternating_energy_fj and repeated_energy_fj, the energy that the register of each set on phase 1
* draws per cycle over the same judged cycles.
.param vdd=1.2
.param period=20n ramp=5n cycles=30
.csparam vdd={vdd}
.csparam period={period}
.csparam ramp={ramp}
.csparam cycles={cycles}

* The supply node is not called vdd, which in the control block would be its voltage and not
* the parameter
vsupply supply 0 {vdd}

* Phase k starts its evaluate ramp at k ramps
vpc1 pc1 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vpc2 pc2 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={2*ramp} r=0
vpc3 pc3 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={3*ramp} r=0

* Source even, bits 0001011100 0001011100 0100001001 in four-phase form on phase 0
veven even 0 pwl(60n 0 65n {vdd} 70n {vdd} 75n 0 100n 0 105n {vdd} 110n {vdd} 115n 0
+ 120n 0 125n {vdd} 130n {vdd} 135n 0 140n 0 145n {vdd} 150n {vdd} 155n 0
+ 260n 0 265n {vdd} 270n {vdd} 275n 0 300n 0 305n {vdd} 310n {vdd} 315n 0
+ 320n 0 325n {vdd} 330n {vdd} 335n 0 340n 0 345n {vdd} 350n {vdd} 355n 0
+ 420n 0 425n {vdd} 430n {vdd} 435n 0 520n 0 525n {vdd} 530n {vdd} 535n 0
+ 580n 0 585n {vdd} 590n {vdd} 595n 0)
veven_n even_n 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0
+ 40n 0 45n {vdd} 50n {vdd} 55n 0 80n 0 85n {vdd} 90n {vdd} 95n 0
+ 160n 0 165n {vdd} 170n {vdd} 175n 0 180n 0 185n {vdd} 190n {vdd} 195n 0
+ 200n 0 205n {vdd} 210n {vdd} 215n 0 220n 0 225n {vdd} 230n {vdd} 235n 0
+ 240n 0 245n {vdd} 250n {vdd} 255n 0 280n 0 285n {vdd} 290n {vdd} 295n 0
+ 360n 0 365n {vdd} 370n {vdd} 375n 0 380n 0 385n {vdd} 390n {vdd} 395n 0
+ 400n 0 405n {vdd} 410n {vdd} 415n 0 440n 0 445n {vdd} 450n {vdd} 455n 0
+ 460n 0 465n {vdd} 470n {vdd} 475n 0 480n 0 485n {vdd} 490n {vdd} 495n 0
+ 500n 0 505n {vdd} 510n {vdd} 515n 0 540n 0 545n {vdd} 550n {vdd} 555n 0
+ 560n 0 565n {vdd} 570n {vdd} 575n 0)

* Source odd, bits 0001011100 0100001001 0001011100
vodd odd 0 pwl(60n 0 65n {vdd} 70n {vdd} 75n 0 100n 0 105n {vdd} 110n {vdd} 115n 0
+ 120n 0 125n {vdd} 130n {vdd} 135n 0 140n 0 145n {vdd} 150n {vdd} 155n 0
+ 220n 0 225n {vdd} 230n {vdd} 235n 0 320n 0 325n {vdd} 330n {vdd} 335n 0
+ 380n 0 385n {vdd} 390n {vdd} 395n 0 460n 0 465n {vdd} 470n {vdd} 475n 0
+ 500n 0 505n {vdd} 510n {vdd} 515n 0 520n 0 525n {vdd} 530n {vdd} 535n 0
+ 540n 0 545n {vdd} 550n {vdd} 555n 0)
vodd_n odd_n 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0 25n {vdd} 30n {vdd} 35n 0
+ 40n 0 45n {vdd} 50n {vdd} 55n 0 80n 0 85n {vdd} 90n {vdd} 95n 0
+ 160n 0 165n {vdd} 170n {vdd} 175n 0 180n 0 185n {vdd} 190n {vdd} 195n 0
+ 200n 0 205n {vdd} 210n {vdd} 215n 0 240n 0 245n {vdd} 250n {vdd} 255n 0
+ 260n 0 265n {vdd} 270n {vdd} 275n 0 280n 0 285n {vdd} 290n {vdd} 295n 0
+ 300n 0 305n {vdd} 310n {vdd} 315n 0 340n 0 345n {vdd} 350n {vdd} 355n 0
+ 360n 0 365n {vdd} 370n {vdd} 375n 0 400n 0 405n {vdd} 410n {vdd} 415n 0
+ 420n 0 425n {vdd} 430n {vdd} 435n 0 440n 0 445n {vdd} 450n {vdd} 455n 0
+ 480n 0 485n {vdd} 490n {vdd} 495n 0 560n 0 565n {vdd} 570n {vdd} 575n 0
+ 580n 0 585n {vdd} 590n {vdd} 595n 0)

xdut even odd even odd even_n odd_n even_n odd_n pc1 y0 y1 y2 y3 y0_n y1_n y2_n y3_n supply 0 ed_ecrl_reg4
xnext y0 y1 y2 y3 y0_n y1_n y2_n y3_n pc2 z0 z1 z2 z3 z0_n z1_n z2_n z3_n supply 0 ed_ecrl_reg4
xlast z0 z1 z2 z3 z0_n z1_n z2_n z3_n pc3 w0 w1 w2 w3 w0_n w1_n w2_n w3_n supply 0 ed_ecrl_reg4

* Phase 1 of the registers on alternating and on repeated data
vpc_alternating1 pc_alternating1 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0
vpc_repeated1 pc_repeated1 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0

* Bits 1 0 1 0 and so on, and a 1 in every cycle, in four-phase form on phase 0
valternating alternating 0 pulse(0 {vdd} 0 {ramp} {ramp} {ramp} {2*period})
valternating_n alternating_n 0 pulse(0 {vdd} {period} {ramp} {ramp} {ramp} {2*period})
vrepeated repeated 0 pulse(0 {vdd} 0 {ramp} {ramp} {ramp} {period})
vrepeated_n repeated_n 0 0

xalternating alternating alternating alternating alternating alternating_n alternating_n alternating_n alternating_n
+ pc_alternating1 alternating_y0 alternating_y1 alternating_y2 alternating_y3
+ alternating_y0_n alternating_y1_n alternating_y2_n alternating_y3_n supply 0 ed_ecrl_reg4
xalternating_next alternating_y0 alternating_y1 alternating_y2 alternating_y3
+ alternating_y0_n alternating_y1_n alternating_y2_n alternating_y3_n pc2
+ alternating_z0 alternating_z1 alternating_z2 alternating_z3
+ alternating_z0_n alternating_z1_n alternating_z2_n alternating_z3_n supply 0 ed_ecrl_reg4
xalternating_last alternating_z0 alternating_z1 alternating_z2 alternating_z3
+ alternating_z0_n alternating_z1_n alternating_z2_n alternating_z3_n pc3
+ alternating_w0 alternating_w1 alternating_w2 alternating_w3
+ alternating_w0_n alternating_w1_n alternating_w2_n alternating_w3_n supply 0 ed_ecrl_reg4

xrepeated repeated repeated repeated repeated repeated_n repeated_n repeated_n repeated_n
+ pc_repeated1 repeated_y0 repeated_y1 repeated_y2 repeated_y3
+ repeated_y0_n repeated_y1_n repeated_y2_n repeated_y3_n supply 0 ed_ecrl_reg4
xrepeated_next repeated_y0 repeated_y1 repeated_y2 repeated_y3
+ repeated_y0_n repeated_y1_n repeated_y2_n repeated_y3_n pc2
+ repeated_z0 repeated_z1 repeated_z2 repeated_z3
+ repeated_z0_n repeated_z1_n repeated_z2_n repeated_z3_n supply 0 ed_ecrl_reg4
xrepeated_last repeated_z0 repeated_z1 repeated_z2 repeated_z3
+ repeated_z0_n repeated_z1_n repeated_z2_n repeated_z3_n pc3
+ repeated_w0 repeated_w1 repeated_w2 repeated_w3
+ repeated_w0_n repeated_w1_n repeated_w2_n repeated_w3_n supply 0 ed_ecrl_reg4

* Take steps of at most 50 ps, which place a crossing within 1 ps of where 2 ps steps do
.tran 50p 600n

* Net energy from the phase of the register under test over the judged cycles, per cycle, for all
* four bits, and the same for the registers on alternating and on repeated data. A source that
* delivers power carries a negative current in ngspice, hence the sign.
.meas tran phase_energy integ par('-v(pc1)*i(vpc1)') from={2*period} to={cycles*period}
.meas tran energy_fj param='phase_energy/(cycles - 2)*1e15'
.meas tran alternating_phase_energy integ par('-v(pc_alternating1)*i(vpc_alternating1)') from={2*period} to={cycles*period}
.meas tran alternating_energy_fj param='alternating_phase_energy/(cycles - 2)*1e15'
.meas tran repeated_phase_energy integ par('-v(pc_repeated1)*i(vpc_repeated1)') from={2*period} to={cycles*period}
.meas tran repeated_energy_fj param='repeated_phase_energy/(cycles - 2)*1e15'

.control
run

* Stop when the transient ends before the last judged cycle does
if time[length(time) - 1] lt cycles*period
  echo "error: the transient stopped before the last judged cycle ended"
  quit 1
end

* Judge from cycle 2, and count a delay only until PC reaches its peak
let half = vdd/2
let first = 2
let judged = cycles - first
let longest = ramp/2

* Make room for each rail's delays, every judged cycle at most
foreach rail y0 y1 y2 y3 y0_n y1_n y2_n y3_n
  let delay_$rail = vector(judged)
  let same_$rail = vector(judged)
  let delays_$rail = 0
  let sames_$rail = 0
end

let cycle = 0
let same = 1
while cycle lt cycles

  * Read both sources in the hold of phase 0. A failed find keeps the vector's old value, so
  * each is cleared first. The measures print to /dev/null, so that only the figures are
  * printed as "name = number", and an error still reaches the log.
  let hold = cycle*period + 1.5*ramp
  let even_level = -1
  let odd_level = -1
  meas tran even_level find v(even) at=$&hold > /dev/null
  meas tran odd_level find v(odd) at=$&hold > /dev/null
  let even_one = even_level gt half
  let odd_one = odd_level gt half
  if (even_level lt 0) or (odd_level lt 0)
    echo "error: no level of the sources in cycle $&cycle"
    quit 1
  end

  * Count the cycle as same-data while both sources have agreed from the start
  if even_one ne odd_one
    let same = 0
  end

  if cycle ge first
    let start = cycle*period + ramp
    foreach bit 0 1 2 3

      * Take the rail of the bit's data
      let one = odd_one
      if ($bit eq 0) or ($bit eq 2)
        let one = even_one
      end
      if one
        set rail = y$bit
      else
        set rail = y{$bit}_n
      end

      * Measure from PC rising to the rail rising, both from the start of evaluate
      let delay = -1
      meas tran delay trig v(pc1) val=$&half td=$&start rise=1 targ v($rail) val=$&half td=$&start rise=1 > /dev/null
      let inside = 0
      let inside = (delay gt 0) and (delay lt longest)
      if inside eq 0
        echo "error: $rail has no rise through vdd/2 before PC reaches its peak in cycle $&cycle"
        quit 1
      end

      * Store the delay. Braces end the variable's name, since $rail[n] would pick a word of rail.
      let delay_{$rail}[delays_$rail] = delay
      let delays_$rail = delays_$rail + 1
      if same
        let same_{$rail}[sames_$rail] = delay
        let sames_$rail = sames_$rail + 1
      end
    end
  end

  let cycle = cycle + 1
end

* Keep the delays that were measured, and print each output's first same-data delay
foreach rail y0 y1 y2 y3 y0_n y1_n y2_n y3_n
  if (delays_$rail lt 2) or (sames_$rail lt 1)
    echo "error: $rail rose in too few judged cycles"
    quit 1
  end
  let last = delays_$rail - 1
  let delay_$rail = delay_{$rail}[0,last]
  let last = sames_$rail - 1
  let same_$rail = same_{$rail}[0,last]
  let delay_{$rail}_ps = 1e12*same_{$rail}[0]
  print delay_{$rail}_ps
end

.include reg4_skew_spread.inc
quit
.endc
.end
