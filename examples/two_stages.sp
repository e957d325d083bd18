* Two ed_ecrl_buf_x1 stages
* An ideal dual-rail source on phase 0 feeds stage 1 on phase 1, which feeds stage 2 on phase 2.
* Stage 2 drives 2 fF on each rail. The period is 20 ns and each interval of a phase 5 ns. The
* deck prints each bit at the end of each stage's hold and counts the wrong ones.

* SPICE view of the cell, from the repository's spice folder
.include ../spice/ed_ecrl_buf_x1.spice

* Corner typ_1p20V_25C: the kit's lv MOS models, the temperature and the supply
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.csparam vdd={vdd}

* Phase k starts its evaluate k quarters of a period after phase 0
vpc1 pc1 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=5n r=0
vpc2 pc2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0
vsupply vdd 0 {vdd}

* Bits 1 0 0 1 1 1 0 1 on phase 0, one a cycle; the rail of each bit follows phase 0 for a cycle
va a 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 60n 0 65n {vdd} 70n {vdd} 75n 0 80n 0 85n {vdd} 90n {vdd}
+ 95n 0 100n 0 105n {vdd} 110n {vdd} 115n 0 140n 0 145n {vdd} 150n {vdd} 155n 0)
van a_n 0 pwl(0 0 20n 0 25n {vdd} 30n {vdd} 35n 0 40n 0 45n {vdd} 50n {vdd} 55n 0 120n 0 125n {vdd}
+ 130n {vdd} 135n 0)

x1 a a_n pc1 y1 y1_n vdd 0 ed_ecrl_buf_x1
x2 y1 y1_n pc2 y2 y2_n vdd 0 ed_ecrl_buf_x1
cload y2 0 2f
cload_n y2_n 0 2f

.tran 10p 170n

.control
run
linearize a y1 y1_n y2 y2_n
let step = time[1] - time[0]

* Judge each bit half a nanosecond before the hold of each stage ends
let wrong = 0
let cycle = 0
while cycle lt 8
  let one = v(a)[floor((cycle*20n + 7.5n)/step + 0.5)] gt vdd/2
  foreach stage 1 2
    let at = floor((cycle*20n + $stage*5n + 9.5n)/step + 0.5)
    let true_rail = v(y$stage)[at]
    let false_rail = v(y{$stage}_n)[at]

    * Read a 1 above 95% of vdd and a 0 below 45%
    if one
      let right = (true_rail gt 0.95*vdd) and (false_rail lt 0.45*vdd)
    else
      let right = (false_rail gt 0.95*vdd) and (true_rail lt 0.45*vdd)
    end
    let bit = one
    echo "bit $&cycle stage $stage: sent $&bit, Y $&true_rail V, Y_N $&false_rail V"
    if right eq 0
      echo "wrong: bit $&cycle at stage $stage"
      let wrong = wrong + 1
    end
  end
  let cycle = cycle + 1
end

echo "two_stages: $&wrong of 16 bits wrong"
if wrong gt 0
  quit 1
end
quit 0
.endc
.end
