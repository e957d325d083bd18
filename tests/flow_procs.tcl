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
set stage {reg1 ed_ecrl_reg4 PC CLOCK}
set slice {sw_a0_0 ed_pcg_tg PC_OUT CLOCK}
set buffer {phase_buffer sg13g2_buf_1 X SIGNAL}
expect "a phase line of ed phase pins" [ed_phase_net_failures pc_a0 [list $slice $stage]] {}
expect "a buffer driving a phase line" [ed_phase_net_failures pc1 [list $buffer $stage]] {{the phase net pc1 reaches phase_buffer/X of sg13g2_buf_1}}
expect "the same in the other order" [ed_phase_net_failures pc1 [list $stage $buffer]] {{the phase net pc1 reaches phase_buffer/X of sg13g2_buf_1}}
expect "a data pin of an ed cell on a phase line" [ed_phase_net_failures pc1 [list $stage {reg2 ed_ecrl_reg4 A0 SIGNAL}]] {{the phase net pc1 reaches reg2/A0 of ed_ecrl_reg4}}
expect "a kit clock pin with no ed phase pin is no phase net" [ed_phase_net_failures clk [list {flop sg13g2_dfrbpq_1 CLK CLOCK} $buffer]] {}

puts "flow procs: $passed passed, $failed failed"
exit [expr {$failed > 0}]
