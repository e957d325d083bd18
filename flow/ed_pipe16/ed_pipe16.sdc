# ed_pipe16 constraints
# Each domain line is a clock at the outputs of its switch slices, in the waveform of
# doc/template.rst at T = 20 ns with each edge at the 70% point of its ramp. A static clock outside
# the block changes d after phase 0 has fallen.
set phase_edges {0 {3.5 11.5} 1 {8.5 16.5} 2 {13.5 21.5} 3 {18.5 26.5}}
foreach domain {a b} {
    foreach {phase edges} $phase_edges {
        create_clock -name pc_$domain$phase -period 20 -waveform $edges \
            [get_pins -of_objects [get_nets pc_$domain$phase] -filter "lib_pin_name == PC_OUT"]
    }
}
set_clock_transition 1.5 [all_clocks]
create_clock -name clk -period 20 -waveform {13.5 23.5}
set_input_delay 0.5 -clock clk [get_ports {d[*]}]
set_input_transition 0.1 [get_ports {d[*]}]

# Rule S1 of ed_cmos2ecrl
source $::env(ED_FLOW_DIR)/ed_cmos2ecrl.sdc
