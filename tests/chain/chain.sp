* ECRL chain from the entry
* ed_cmos2ecrl on phase 0 takes a static bit D and feeds three ed_ecrl_buf_x1 stages on phases 1,
* 2 and 3 at T = 20 ns, each interval 5 ns long. tests/chain/run.sh writes corner.spice and
* source.spice into the run folder, and reads the sample lines that this deck prints in the middle
* of each stage's hold, every cycle.
.include corner.spice
.include ed_cmos2ecrl.spice
.include ed_ecrl_buf_x1.spice
.include source.spice

vsupply vdd 0 {vdd}

* Phase k starts its evaluate ramp at k times 5 ns
vpc0 pc0 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=0 r=0
vpc1 pc1 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=5n r=0
vpc2 pc2 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=10n r=0
vpc3 pc3 0 pwl(0 0 5n {vdd} 10n {vdd} 15n 0 20n 0) td=15n r=0

x0 d pc0 y0 y0_n vdd 0 ed_cmos2ecrl
x1 y0 y0_n pc1 y1 y1_n vdd 0 ed_ecrl_buf_x1
x2 y1 y1_n pc2 y2 y2_n vdd 0 ed_ecrl_buf_x1
x3 y2 y2_n pc3 y3 y3_n vdd 0 ed_ecrl_buf_x1
cload3 y3 0 2f
cload3_n y3_n 0 2f

.tran 10p {cycles*20n + 5n}

.control
run

* Resample on the transient step, so that a time maps to an index
linearize y0 y0_n y1 y1_n y2 y2_n y3 y3_n
let step = time[1] - time[0]
let last = (cycles - 1)*20n + 3*5n + 7.5n
if time[length(time) - 1] lt last
  echo "error: the transient stopped before the last sample"
  quit 1
end

* Print both rails of every stage in the middle of its hold
let cycle = 0
while cycle lt cycles
  foreach stage 0 1 2 3
    let k = floor((cycle*20n + $stage*5n + 7.5n)/step + 0.5)
    let y = v(y$stage)[k]
    let y_n = v(y{$stage}_n)[k]
    echo sample $stage $&cycle $&y $&y_n
  end
  let cycle = cycle + 1
end
quit
.endc
.end
