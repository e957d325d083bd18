# ed_mix constraints
# The four phases of the power clock at T = 20 ns in the waveform of doc/template.rst, each edge at
# the 70% point of its ramp and phase 2 at the output of its switch, and a static clock outside the
# block that changes din after phase 0 has fallen
create_clock -name pc0 -period 20 -waveform {3.5 11.5} [get_ports pc0]
create_clock -name pc1 -period 20 -waveform {8.5 16.5} [get_ports pc1]
create_clock -name pc2 -period 20 -waveform {13.5 21.5} [get_pins gate2/PC_OUT]
create_clock -name pc3 -period 20 -waveform {18.5 26.5} [get_ports pc3]
set_clock_transition 1.5 [get_clocks {pc0 pc1 pc2 pc3}]
create_clock -name clk -period 20 -waveform {13.5 23.5}
set_input_delay 0.5 -clock clk [get_ports {din[*]}]
set_input_transition 0.1 [get_ports {din[*]}]

# Rule S1 of ed_cmos2ecrl
source $::env(ED_FLOW_DIR)/ed_cmos2ecrl.sdc
