* ed_cmos2ecrl inverter sizing
* One ed_cmos2ecrl at the typical corner with 2 fF on each output and 5 ns phase ramps. D toggles
* in each wait, so that each rise follows a toggled bit. run.sh writes cell.spice, the extracted
* netlist with the inverter's widths changed.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include cell.spice
vdd vdd 0 1.2
vpc pc 0 pwl(0 0 5n 1.2 10n 1.2 15n 0 20n 0) r=0
vd d 0 pwl(0 0 17.45n 0 17.55n 1.2 37.45n 1.2 37.55n 0 57.45n 0 57.55n 1.2)
x1 d pc y y_n vdd 0 ed_cmos2ecrl
cy y 0 2f
cyn y_n 0 2f
.option klu method=gear
.control
tran 5p 80n
meas tran rise_y trig v(pc) val=0.84 rise=2 targ v(y) val=0.84 rise=1
meas tran rise_y_n trig v(pc) val=0.84 rise=3 targ v(y_n) val=0.84 rise=2
meas tran fall_y trig v(pc) val=0.84 fall=2 targ v(y) val=0.84 fall=1
quit
.endc
.end
