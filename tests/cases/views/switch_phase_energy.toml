# vw_switch with a phase energy, which a switch does not have

[cell]
name = "vw_switch"
sites = 4
template = "template.toml"

[nets]
pins = [
  { name = "PC_IN", direction = "INPUT", use = "CLOCK" },
  { name = "PC_OUT", direction = "OUTPUT", use = "CLOCK" },
  { name = "EN", direction = "INPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]
internal = []

[model]
capacitance = { EN = "!PC_IN & !PC_OUT", PC_IN = "!EN & !PC_OUT", PC_OUT = "!EN & PC_IN" }
leakage = ["!EN & !PC_IN & !PC_OUT", "EN & PC_IN & PC_OUT"]
verilog = '''
  // Pass the phase while EN is high
  bufif1 pass (PC_OUT, PC_IN, EN);
'''
summary = "vw_switch is a switch slice for the tests. It passes PC_IN to PC_OUT while EN is high."
pins.PC_IN = "the ungated phase"
pins.PC_OUT = "the gated phase"
pins.EN = "enable, high to pass"
phase_energy = [{ pattern = "mixed", figure = "ecrl_chain.energy_fj", about = "one slice" }]
open_items = []
