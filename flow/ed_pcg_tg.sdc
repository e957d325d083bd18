# Enable rule of ed_pcg_tg for OpenSTA

# Ask each enable to keep still from the start of its phase's evaluate ramp to the end of its
# recover ramp. In the waveform of doc/template.rst the phase is off the ground for 0.75 T and above
# its 70% point for the clock's high time, so each ramp reaches half the difference past its edge.
foreach slice [get_cells -hierarchical -filter "ref_name == ed_pcg_tg" *] {
    set clocks [get_property [get_pins -of_objects $slice -filter "lib_pin_name == PC_IN"] clocks]

    # Leave a slice with no clock on PC_IN to the flow's timing check, which names it
    if {[llength $clocks] == 0} continue

    # Take the longest ramp of its clocks. get_property gives no waveform, and the clock's own
    # waveform is in seconds, so only its share of the period is used.
    set ramps {}
    foreach clock $clocks {
        lassign [$clock waveform] rise fall
        set high [expr {($fall - $rise) / [$clock period]}]
        lappend ramps [expr {(0.75 - $high) / 2 * [get_property $clock period]}]
    }
    set ramp [tcl::mathfunc::max {*}$ramps]
    set_clock_gating_check -setup $ramp -hold $ramp $slice
}
