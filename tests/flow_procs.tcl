# Tests of the block flow's plain procedures
# Runs in tclsh, with no OpenROAD, and prints a line for each case and a count at the end.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/power.tcl
source $root/flow/checks.tcl

set passed 0
set failed 0
proc expect {name got want} {
    global passed failed
    if {$got eq $want} {
        incr passed
        puts "flow procs: pass: $name"
    } else {
        incr failed
        puts "flow procs: FAIL: $name: got {$got}, want {$want}"
    }
}

# Distances between rectangles, in both orders
expect "touching rectangles are 0 apart" [ed_gap {0 0 10 10} {10 0 20 10}] 0.0
expect "overlapping rectangles are 0 apart" [ed_gap {0 0 10 10} {5 5 20 20}] 0.0
expect "a gap across x" [ed_gap {0 0 10 10} {220 0 230 10}] 210.0
expect "the same gap in the other order" [ed_gap {220 0 230 10} {0 0 10 10}] 210.0
expect "a gap across y" [ed_gap {0 0 10 10} {0 -219 10 -209}] 209.0
expect "a corner gap is the diagonal" [ed_gap {0 0 10 10} {40 50 60 70}] 50.0

# A pad 210 nm from a shape clears a spacing of 210, and 209 nm does not
expect "at the spacing" [expr {[ed_gap {0 0 10 10} {220 0 230 10}] < 210}] 0
expect "1 nm inside the spacing" [expr {[ed_gap {0 0 10 10} {219 0 229 10}] < 210}] 1

# Stretches of a row that no interval covers, from intervals in any order
expect "a row covered end to end" [ed_uncovered 0 100 {{0 40} {40 100}}] {}
expect "the same cover in the other order" [ed_uncovered 0 100 {{40 100} {0 40}}] {}
expect "overlapping intervals" [ed_uncovered 0 100 {{0 60} {30 100}}] {}
expect "a gap in the middle" [ed_uncovered 0 100 {{60 100} {0 40}}] {{40 60}}
expect "one site short at the end" [ed_uncovered 0 100 {{0 99}}] {{99 100}}
expect "one site short at the start" [ed_uncovered 0 100 {{1 100}}] {{0 1}}
expect "an empty row" [ed_uncovered 0 100 {}] {{0 100}}
expect "an interval past the row's end" [ed_uncovered 0 100 {{0 120}}] {}

# Violations of the detailed router's report, and a missing report
expect "three violations" [llength [ed_routing_violations $root/tests/cases/block/routing/three.rpt]] 3
expect "an empty report" [ed_routing_violations $root/tests/cases/block/routing/none_found.rpt] {}
expect "a missing report fails" [catch {ed_routing_violations $root/tests/cases/block/routing/none.rpt}] 1

# Template numbers, and a missing key or file
expect "the rail width" [ed_template_number $root/cells/template.toml rail_width] 0.44
expect "a key of another table is not read" [catch {ed_template_number $root/cells/template.toml nmos_gate_row}] 1
expect "a missing key fails" [catch {ed_template_number $root/cells/template.toml nokey}] 1
expect "a missing file fails" [catch {ed_template_number $root/tests/cases/block/none.toml rail_width}] 1

# The ed cells of a netlist, each once, and a kit cell or a comment that names one
set netlist "  ed_ecrl_reg4 r1 (.PC(pc1));\n  sg13g2_buf_1 b (.A(a));\n// ed_nothing here (x)\n  ed_cmos2ecrl e (.D(d));\n  ed_ecrl_reg4 r2 (.PC(pc2));"
expect "two ed cells, each once" [ed_netlist_cells $netlist] {ed_cmos2ecrl ed_ecrl_reg4}
expect "a netlist of kit cells alone" [ed_netlist_cells "  sg13g2_buf_1 b (.A(a));"] {}

# Phase nets that join only phase pins, and a buffer on either side of one
set stage {reg1 ed_ecrl_reg4 PC CLOCK INPUT}
set slice {sw_a0_0 ed_pcg_tg PC_OUT CLOCK OUTPUT}
set buffer {phase_buffer sg13g2_buf_1 X SIGNAL OUTPUT}
expect "a phase line of ed phase pins" [ed_phase_net_failures pc_a0 [list $slice $stage]] {}
expect "a buffer driving a phase line" [ed_phase_net_failures pc1 [list $buffer $stage]] {{the phase net pc1 reaches phase_buffer/X of sg13g2_buf_1}}
expect "the same in the other order" [ed_phase_net_failures pc1 [list $stage $buffer]] {{the phase net pc1 reaches phase_buffer/X of sg13g2_buf_1}}
expect "a data pin of an ed cell on a phase line" [ed_phase_net_failures pc1 [list $stage {reg2 ed_ecrl_reg4 A0 SIGNAL INPUT}]] {{the phase net pc1 reaches reg2/A0 of ed_ecrl_reg4}}
expect "a kit clock pin with no ed phase pin is no phase net" [ed_phase_net_failures clk [list {flop sg13g2_dfrbpq_1 CLK CLOCK INPUT} $buffer]] {}

# Gated phase lines, which a slice drives from PC_OUT, and lines that an ed data output or a kit
# cell drives
expect "a line behind a slice is gated" [ed_is_gated_line [list $stage $slice]] 1
expect "an ungated phase line is not" [ed_is_gated_line [list {sw_a0_0 ed_pcg_tg PC_IN CLOCK INPUT} $stage]] 0
expect "a stage's output is not" [ed_is_gated_line [list {entry0 ed_cmos2ecrl Y SIGNAL OUTPUT} {reg1 ed_ecrl_reg4 A0 SIGNAL INPUT}]] 0
expect "a kit cell's clock output is not" [ed_is_gated_line [list {gate sg13g2_and2_1 X CLOCK OUTPUT} $stage]] 0

# Slacks as get_property prints them
expect "a slack reads as a time" [ed_slack_reading 4.250000] time
expect "a negative slack reads as a time" [ed_slack_reading -0.125] time
expect "INF reads as no check" [ed_slack_reading INF] unconstrained
expect "a slack with a stray letter is garbled" [ed_slack_reading 4.2x] garbled
expect "an empty slack is garbled" [ed_slack_reading {}] garbled
expect "NaN is garbled" [ed_slack_reading NaN] garbled

# Inputs of ed cells that OpenSTA leaves untimed, one rule at a time
set clocked {stage0 ed_ecrl_buf_x1 PC CLOCK INPUT pc2 4.7 4.6}
set timed {stage0 ed_ecrl_buf_x1 A SIGNAL INPUT {} 4.77 4.52}
set enable {gate2 ed_pcg_tg EN SIGNAL INPUT {} 2.5 2.5}
set unclocked {reg3 ed_ecrl_reg4 PC CLOCK INPUT {} INF INF}
set unconstrained {reg3 ed_ecrl_reg4 A0 SIGNAL INPUT {} INF INF}
set no_hold {entry0 ed_cmos2ecrl D SIGNAL INPUT {} 8.4 INF}
set garbled {stage1 ed_ecrl_buf_x1 A_N SIGNAL INPUT {} 4.7x 4.5}
set timed_pins [list $clocked $timed $enable {gate2 ed_pcg_tg PC_IN CLOCK INPUT pc2 4.7 4.6}]
expect "every input timed" [ed_untimed_input_failures $timed_pins] {}
expect "outputs and kit inputs are not asked" [ed_untimed_input_failures [list {stage0 ed_ecrl_buf_x1 Y SIGNAL OUTPUT {} INF INF} \
    {gate2 ed_pcg_tg PC_OUT CLOCK OUTPUT pc2 INF INF} {out0 sg13g2_buf_1 A SIGNAL INPUT {} INF INF} {stage0 ed_ecrl_buf_x1 VDD POWER INOUT {} INF INF}]] {}
expect "a phase pin with no clock" [ed_untimed_input_failures [concat $timed_pins [list $unclocked]]] \
    {{the phase pin reg3/PC of ed_ecrl_reg4 carries no clock}}
expect "a data input with no check" [ed_untimed_input_failures [concat $timed_pins [list $unconstrained]]] \
    {{the input reg3/A0 of ed_ecrl_reg4 is an unconstrained endpoint}}
expect "a data input with no hold check" [ed_untimed_input_failures [concat $timed_pins [list $no_hold]]] \
    {{the input entry0/D of ed_cmos2ecrl has no hold check}}
expect "a garbled slack fails" [ed_untimed_input_failures [concat $timed_pins [list $garbled]]] \
    {{the input stage1/A_N of ed_ecrl_buf_x1 has the setup slack '4.7x', which is no time}}

# Two failures, given in both orders, come out the same with the unclocked phase pin first
set both {{the phase pin reg3/PC of ed_ecrl_reg4 carries no clock} {the input reg3/A0 of ed_ecrl_reg4 is an unconstrained endpoint}}
expect "two failures" [ed_untimed_input_failures [list $unconstrained $clocked $unclocked]] $both
expect "the two in the other order" [ed_untimed_input_failures [list $unclocked $clocked $unconstrained]] $both

puts "flow procs: $passed passed, $failed failed"
exit [expr {$failed > 0}]
