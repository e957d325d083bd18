# ed_mix constraints
# The four phases of the power clock at T = 20 ns on the block's phase ports, in the waveform of
# doc/template.rst with each edge at the 70% point of its ramp. Phase 2 reaches its stages through
# the switch gate2. A static clock outside the block changes din after phase 0 has fallen.
create_clock -name pc0 -period 20 -waveform {3.5 11.5} [get_ports pc0]
create_clock -name pc1 -period 20 -waveform {8.5 16.5} [get_ports pc1]
create_clock -name pc2 -period 20 -waveform {13.5 21.5} [get_ports pc2]
create_clock -name pc3 -period 20 -waveform {18.5 26.5} [get_ports pc3]

# Propagate the phases through the switch, from ramps of the nominal slew at the ports
set_propagated_clock [get_clocks pc*]
set_input_transition 1.5 [get_ports pc*]

# Change en2 in the middle of the wait of phase 2, 6 ns after the phase falls
set_input_delay 6 -clock pc2 -clock_fall [get_ports en2]
set_input_transition 0.1 [get_ports en2]

create_clock -name clk -period 20 -waveform {13.5 23.5}
set_input_delay 0.5 -clock clk [get_ports {din[*]}]
set_input_transition 0.1 [get_ports {din[*]}]

# Rule S1 of ed_cmos2ecrl and the enable rule of ed_pcg_tg
source $::env(ED_FLOW_DIR)/ed_cmos2ecrl.sdc
source $::env(ED_FLOW_DIR)/ed_pcg_tg.sdc
