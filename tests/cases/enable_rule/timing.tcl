# Gating checks of ed_mix at gate2
# Reads ED_LIB, ED_KIT_LIB, ED_NETLIST and ED_CONSTRAINTS, moves the change of en2 to ED_CHANGE ns,
# or drops its input delay where ED_CHANGE is "none", and prints the worst gating setup and hold
# slack at EN of gate2.

# Read the ed Liberty first, as flow/block.tcl does, so that the ports take its thresholds
read_liberty $::env(ED_LIB)
read_liberty $::env(ED_KIT_LIB)
read_verilog $::env(ED_NETLIST)
link_design ed_mix
read_sdc $::env(ED_CONSTRAINTS)

# Replace the input delay of en2 from the fall of pc2, keeping it within one period
set clock [get_clocks pc2]
set enable [get_ports en2]
if {$::env(ED_CHANGE) eq "none"} {
    unset_input_delay -clock pc2 -clock_fall $enable
    puts "enable rule: en2 has no input delay"
} else {
    set period [get_property $clock period]
    set fall [sta::time_sta_ui [lindex [$clock waveform] 1]]
    set delay [expr {$::env(ED_CHANGE) - $fall}]
    set delay [expr {$delay - $period * floor($delay / $period)}]
    set_input_delay $delay -clock pc2 -clock_fall $enable
    puts [format "enable rule: en2 changes at %.3f ns, %.3f ns after pc2 falls" $::env(ED_CHANGE) $delay]
}

# Report the gating paths in full for the run folder
set switch_enable [get_pins gate2/EN]
report_checks -path_delay min_max -to $switch_enable -format full_clock_expanded

# Print the worst gating slack of each kind, or say that none is timed
foreach {kind name} {max setup min hold} {
    set worst ""
    foreach path [find_timing_paths -path_delay $kind -to $switch_enable -group_path_count 10 -endpoint_path_count 10] {
        if {![$path is_gated_clock]} continue
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} {
        puts "enable rule: gate2 has no gating $name check"
    } else {
        puts [format "enable rule: worst gating %s slack %.3f ns" $name $worst]
    }
}
