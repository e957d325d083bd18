* pcg_tg_switch with another load, which the on-resistance deck must not stand in for
.param vdd=1.2
.param period=20n ramp=5n
vsense line_on load_on 0
con load_on 0 100f
.end
