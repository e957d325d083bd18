# ed_pipe16 constraints
# The four phases of the power clock at T = 20 ns on the ungated ports, in the waveform of
# doc/template.rst with each edge at the 70% point of its ramp. Each phase reaches the lines of both
# domains through their switch slices. A static clock outside the block changes d after phase 0 has
# fallen.
set phase_edges {0 {3.5 11.5} 1 {8.5 16.5} 2 {13.5 21.5} 3 {18.5 26.5}}
foreach {phase edges} $phase_edges {
    create_clock -name pc$phase -period 20 -waveform $edges [get_ports pc$phase]
}

# Propagate the phases through the slices, from ramps of the nominal slew at the ports
set_propagated_clock [get_clocks pc*]
set_input_transition 1.5 [get_ports pc*]

# Change each enable in the middle of the wait of its phase, 6 ns after the phase falls
foreach domain {a b} {
    foreach phase {0 1 2 3} {
        set_input_delay 6 -clock pc$phase -clock_fall [get_ports en_$domain$phase]
    }
}
set_input_transition 0.1 [get_ports en_*]

create_clock -name clk -period 20 -waveform {13.5 23.5}
set_input_delay 0.5 -clock clk [get_ports {d[*]}]
set_input_transition 0.1 [get_ports {d[*]}]

# Rule S1 of ed_cmos2ecrl and the enable rule of ed_pcg_tg
source $::env(ED_FLOW_DIR)/ed_cmos2ecrl.sdc
source $::env(ED_FLOW_DIR)/ed_pcg_tg.sdc
