# Checks of a placed and routed block

# Returns the distance between two rectangles {x0 y0 x1 y1}, 0 where they touch or overlap
proc ed_gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# Returns the stretches {x0 x1} of the span {low high} that no interval covers
proc ed_uncovered {low high intervals} {
    set gaps {}
    set reached $low
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval x0 x1
        if {$x0 > $reached} { lappend gaps [list $reached [expr {min($x0, $high)}]] }
        set reached [expr {max($reached, $x1)}]
        if {$reached >= $high} break
    }
    if {$reached < $high} { lappend gaps [list $reached $high] }
    return $gaps
}

# Returns the ed cells that a structural netlist instantiates, each once, in order of name
proc ed_netlist_cells {text} {
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^\s*(ed_\w+)\s+\S+\s*\(} $text] { lappend cells $cell }
    return [lsort -unique $cells]
}

# Tells whether a net is a phase net, one where any ed cell's CLOCK pin is. PINS holds one
# {instance master pin use direction} a pin.
proc ed_is_phase_net {pins} {
    foreach pin $pins {
        lassign $pin instance master name use
        if {[string match ed_* $master] && $use eq "CLOCK"} { return 1 }
    }
    return 0
}

# Returns a failure for each pin on a phase net that is no ed cell's phase pin
proc ed_phase_net_failures {net pins} {
    if {![ed_is_phase_net $pins]} { return {} }
    set failures {}
    foreach pin $pins {
        lassign $pin instance master name use
        if {![string match ed_* $master] || $use ne "CLOCK"} {
            lappend failures "the phase net $net reaches $instance/$name of $master"
        }
    }
    return $failures
}

# Tells whether a net is a gated phase line, one that an ed cell drives from a phase pin such as
# PC_OUT of ed_pcg_tg. PINS holds one {instance master pin use direction} a pin.
proc ed_is_gated_line {pins} {
    foreach pin $pins {
        lassign $pin instance master name use direction
        if {[string match ed_* $master] && $use eq "CLOCK" && $direction eq "OUTPUT"} { return 1 }
    }
    return 0
}

# Tells how a slack that get_property prints reads: a time, INF where no check reaches the pin, or
# garbled
proc ed_slack_reading {slack} {
    if {$slack eq "INF"} { return unconstrained }
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $slack]} { return time }
    return garbled
}

# Returns a failure for each input of an ed cell that OpenSTA leaves untimed: a phase pin that
# carries no clock, or a data input with no setup or no hold check. PINS holds one
# {instance master pin use direction clocks setup_slack hold_slack} a pin, with the clocks' names
# and the slacks as get_property prints them. The unclocked phase pins come first.
proc ed_untimed_input_failures {pins} {
    set unclocked {}
    set untimed {}
    foreach pin $pins {
        lassign $pin instance master name use direction clocks setup hold
        if {![string match ed_* $master] || $direction ne "INPUT" || $use ni {SIGNAL CLOCK}} continue
        set where "$instance/$name of $master"
        if {$use eq "CLOCK"} {
            if {[llength $clocks] == 0} { lappend unclocked "the phase pin $where carries no clock" }
            continue
        }

        # Read both slacks, and name a garbled one as it reads
        set missing {}
        foreach {limit slack} [list setup $setup hold $hold] {
            switch [ed_slack_reading $slack] {
                unconstrained { lappend missing $limit }
                garbled { lappend untimed "the input $where has the $limit slack '$slack', which is no time" }
            }
        }
        if {[llength $missing] == 2} {
            lappend untimed "the input $where is an unconstrained endpoint"
        } elseif {[llength $missing] == 1} {
            lappend untimed "the input $where has no $missing check"
        }
    }
    return [concat [lsort -dictionary $unclocked] [lsort -dictionary $untimed]]
}

# Returns one {instance master pin use direction} for each instance pin of an OpenDB net
proc ed_net_pins {net} {
    set pins {}
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        lappend pins [list [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName] \
                          [$iterm getSigType] [$iterm getIoType]]
    }
    return $pins
}

# Prints one check's verdict in the line that flow/judge.sh reads, and stops the flow at a failure,
# since the steps after it would work on a faulty block
proc ed_report {name failures passed} {
    if {[llength $failures] == 0} {
        puts "check: $name: pass: $passed"
        return
    }
    puts "check: $name: fail: [llength $failures] found: [join [lrange $failures 0 9] {; }]"
    exit 1
}

# Returns a rectangle of a master's geometry as an instance in a row places it
proc ed_placed {inst box} {
    set bbox [$inst getBBox]
    set master [$inst getMaster]
    set x [$bbox xMin]
    set y [$bbox yMin]
    set width [$master getWidth]
    set height [$master getHeight]
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] x0 y0 x1 y1

    # Mirror about the master's middle lines as the orientation asks
    switch [$inst getOrient] {
        R0 { return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]] }
        MX { return [list [expr {$x + $x0}] [expr {$y + $height - $y1}] [expr {$x + $x1}] [expr {$y + $height - $y0}]] }
        MY { return [list [expr {$x + $width - $x1}] [expr {$y + $y0}] [expr {$x + $width - $x0}] [expr {$y + $y1}]] }
        R180 {
            return [list [expr {$x + $width - $x1}] [expr {$y + $height - $y1}] [expr {$x + $width - $x0}] \
                        [expr {$y + $height - $y0}]]
        }
    }
    error "[$inst getName] has the orientation [$inst getOrient], which no row gives"
}

# Lists the stretches of each kit row that no instance covers, in microns
proc ed_check_fill {} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set failures {}
    set rows 0
    foreach row [$block getRows] {
        if {[[$row getSite] getName] ne "CoreSite"} continue
        incr rows
        set box [$row getBBox]
        set intervals {}
        foreach inst [$block getInsts] {
            set bbox [$inst getBBox]
            if {[$bbox yMin] < [$box yMax] && [$bbox yMax] > [$box yMin]} {
                lappend intervals [list [$bbox xMin] [$bbox xMax]]
            }
        }
        foreach gap [ed_uncovered [$box xMin] [$box xMax] $intervals] {
            lassign $gap x0 x1
            lappend failures [format "%s empty from x = %.2f to %.2f" [$row getName] \
                [expr {double($x0) / $dbu}] [expr {double($x1) / $dbu}]]
        }
    }
    if {$rows == 0} { lappend failures "the block has no CoreSite row" }
    ed_report fill $failures "$rows rows filled from end to end"
}

# Lists the signal pins that the detailed router found no access point on
proc ed_check_access {} {
    set failures {}
    set pins 0
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            if {[$iterm getNet] eq "NULL" || [$iterm getSigType] in {POWER GROUND}} continue
            incr pins
            if {[llength [$iterm getPrefAccessPoints]] == 0} {
                lappend failures "[$inst getName]/[[$iterm getMTerm] getName] ([[$inst getMaster] getName])"
            }
        }
    }
    if {$pins == 0} { lappend failures "the block has no signal pin" }
    ed_report access $failures "$pins signal pins, each with an access point"
}

# Lists the grid vias whose metal comes closer to a cell's metal of another net than the layer's
# spacing, which neither the detailed router nor the kit's DRC reports as a short
proc ed_check_grid_vias {} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set failures {}
    set vias 0
    foreach net {VDD VSS} {
        foreach wire [[$block findNet $net] getSWires] {
            foreach box [$wire getWires] {
                if {![$box isVia]} continue
                incr vias
                lassign [$box getViaXY] vx vy
                foreach part [[ed_via_of $box] getBoxes] {
                    set layer [$part getTechLayer]
                    if {[$layer getType] ne "ROUTING"} continue
                    set pad [list [expr {$vx + [$part xMin]}] [expr {$vy + [$part yMin]}] \
                                 [expr {$vx + [$part xMax]}] [expr {$vy + [$part yMax]}]]
                    foreach clash [ed_clashes $block $pad $layer $net] {
                        lappend failures [format "%s via at (%.2f, %.2f): %s" $net \
                            [expr {double($vx) / $dbu}] [expr {double($vy) / $dbu}] $clash]
                    }
                }
            }
        }
    }
    if {$vias == 0} { lappend failures "the power grid has no via" }

    # Name each clash once, though the stacked vias give a pad on Metal2 from below and from above
    ed_report grid_vias [lsort -unique $failures] "$vias grid vias clear of every cell's metal"
}

# Lists the cell shapes on a layer, of nets other than the given one, too close to a pad
proc ed_clashes {block pad layer net} {
    set spacing [$layer getSpacing]
    set name [$layer getName]
    set found {}
    foreach inst [$block getInsts] {
        set bbox [$inst getBBox]
        if {[ed_gap $pad [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]] >= $spacing} continue
        set master [$inst getMaster]

        # Compare the pins of other nets, then the obstructions
        foreach iterm [$inst getITerms] {
            set pin_net [$iterm getNet]
            if {$pin_net ne "NULL" && [$pin_net getName] eq $net} continue
            foreach mpin [[$iterm getMTerm] getMPins] {
                foreach shape [$mpin getGeometry] {
                    if {[$shape getTechLayer] ne $layer} continue
                    if {[ed_gap $pad [ed_placed $inst $shape]] < $spacing} {
                        lappend found "$name of [$inst getName]/[[$iterm getMTerm] getName] ([$master getName])"
                    }
                }
            }
        }
        foreach shape [$master getObstructions] {
            if {[$shape getTechLayer] ne $layer} continue
            if {[ed_gap $pad [ed_placed $inst $shape]] < $spacing} {
                lappend found "$name obstruction of [$inst getName] ([$master getName])"
            }
        }
    }
    return [lsort -unique $found]
}

# Lists the nets that OpenSTA takes for clock nets but that neither start a clock of the
# constraints nor are a gated phase line, and prints how many clock nets there are for
# flow/judge.sh to compare with global_route's count
proc ed_check_clock_nets {} {
    set sources {}
    foreach clock [all_clocks] {
        foreach source [get_property $clock sources] {
            set name [get_full_name $source]
            set pin [get_pins -quiet $name]
            if {[llength $pin] > 0} { set name [get_full_name [get_nets -of_objects $pin]] }
            lappend sources $name
        }
    }
    set block [ord::get_db_block]
    set failures {}
    set clock_nets {}
    foreach net [get_nets *] {
        set clocked 0
        foreach pin [get_pins -of_objects $net] {
            if {[sta::is_clock $pin]} { set clocked 1 }
        }
        if {!$clocked} continue
        set name [get_full_name $net]
        lappend clock_nets $name
        if {$name in $sources} continue
        set db_net [$block findNet $name]
        if {$db_net eq "NULL" || ![ed_is_gated_line [ed_net_pins $db_net]]} { lappend failures "$name is a data net" }
    }
    if {[llength $sources] == 0} { lappend failures "the constraints define no clock" }
    puts "clock nets: [llength $clock_nets]: [lsort $clock_nets]"
    ed_report clock_nets $failures "[llength $clock_nets] clock nets, each a clock's source or a gated phase line: [lsort $clock_nets]"
}

# Returns the violations that the detailed router's report lists, one line each; a missing report
# is an error
proc ed_routing_violations {report} {
    if {![file exists $report]} { error "$report is missing" }
    set file [open $report]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text "\n"] {
        if {[string match "violation type:*" [string trim $line]]} { lappend found [string trim $line] }
    }
    return $found
}

# Checks the detailed router's report, and that every signal net with two or more pins has a wire
proc ed_check_routing {report} {
    if {[catch {ed_routing_violations $report} failures]} { set failures [list $failures] }
    set nets 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        incr nets
        if {[$net getWire] eq "NULL"} { lappend failures "[$net getName] has no wire" }
    }
    ed_report routing $failures "$nets nets routed with no violation"
}

# Checks that every phase pin of an ed cell carries a clock, that every data input of an ed cell
# has a setup and a hold check, and that setup, hold, data and gating checks all hold at the corner
# read
proc ed_check_timing {} {
    set pins {}
    set unknown {}
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        if {![string match ed_* $master]} continue
        foreach iterm [$inst getITerms] {
            set name [$inst getName]/[[$iterm getMTerm] getName]
            set pin [get_pins -quiet $name]
            if {[llength $pin] != 1} {
                lappend unknown "OpenSTA finds no pin $name of $master"
                continue
            }

            # Add the pin's clocks and slacks to what OpenDB knows of it
            set clocks {}
            foreach clock [get_property $pin clocks] { lappend clocks [get_name $clock] }
            lappend pins [list [$inst getName] $master [[$iterm getMTerm] getName] [$iterm getSigType] \
                              [$iterm getIoType] $clocks [get_property $pin slack_max] [get_property $pin slack_min]]
        }
    }
    set failures [concat $unknown [ed_untimed_input_failures $pins]]
    if {[llength $pins] == 0} { lappend failures "the block has no ed cell" }

    set worst {}
    foreach {kind limit} {max setup min hold} {
        set slack [sta::worst_slack_cmd $kind]

        # OpenSTA gives a slack of 1e30 where it times no path at all
        if {$slack > 1e29} {
            lappend failures "no $limit check is timed"
            continue
        }
        if {$slack < 0} { lappend failures [format "worst %s slack %.3f ns" $limit [sta::time_sta_ui $slack]] }
        lappend worst [format "%s %.3f ns" $limit [sta::time_sta_ui $slack]]
    }

    # Give the gating checks' own worst slacks, which the worst slacks above include
    set gating {}
    if {"gated clock" in [sta::path_group_names]} {
        foreach {kind limit} {max setup min hold} {
            set ends [find_timing_paths -path_group [list {gated clock}] -path_delay $kind -sort_by_slack]
            if {[llength $ends] > 0} { lappend gating [format "%s %.3f ns" $limit [get_property [lindex $ends 0] slack]] }
        }
    }
    if {[llength $gating] > 0} { lappend worst "gating [join $gating {, }]" }
    ed_report timing $failures "every ed input timed, worst slack [join $worst {, }]"
}

# Checks that every phase net joins only the phase pins of ed cells and the block's ports, so that
# no buffer or other cell stands on a phase line
proc ed_check_phase_nets {} {
    set failures {}
    set phase_nets 0
    foreach net [[ord::get_db_block] getNets] {
        set pins [ed_net_pins $net]
        if {![ed_is_phase_net $pins]} { continue }
        incr phase_nets
        set failures [concat $failures [ed_phase_net_failures [$net getName] $pins]]
    }
    if {$phase_nets == 0} { lappend failures "the block has no phase net" }
    ed_report phase_nets $failures "$phase_nets phase nets, each joining only phase pins and ports"
}
