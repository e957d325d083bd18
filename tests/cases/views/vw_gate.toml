# vw_gate, a clock-gating switch slice of the views tests; gate_typ.lib and gate_slow.lib hold its
# Liberty, vw_gate.lef its size and gate_figures.txt its bench figures

[cell]
name = "vw_gate"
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
functions = { PC_OUT = "PC_IN & EN" }
arcs = [
  { pin = "PC_OUT", related = "PC_IN", type = "combinational", sense = "positive_unate", edge = "rise" },
  { pin = "PC_OUT", related = "PC_IN", type = "combinational", sense = "positive_unate", edge = "fall" },
  { pin = "PC_OUT", related = "EN", type = "combinational", sense = "positive_unate", edge = "rise" },
  { pin = "PC_OUT", related = "EN", type = "combinational", sense = "positive_unate", edge = "fall" },
]
loads_pf = [0.01, 0.1]
settle_ns = 10
nominal_load_pf = 0.05
capacitance = { EN = "!PC_IN & !PC_OUT", PC_IN = "!EN & !PC_OUT", PC_OUT = "!EN & !PC_IN" }
leakage = ["!EN & !PC_IN", "EN & PC_IN"]
verilog = '''
  // Pass the phase while EN is high
  and gate (PC_OUT, PC_IN, EN);
'''
summary = "vw_gate is a clock-gating switch slice for the tests. It passes PC_IN to PC_OUT while EN is high."
pins.PC_IN = "the ungated phase"
pins.PC_OUT = "the gated phase"
pins.EN = "enable, high to pass"
switch_figures = [
  { figure = "vw_bench.on_resistance_ohm", unit = "ohm", about = "on-resistance" },
  { figure = "vw_load.slices", unit = "", about = "slices in front of the load" },
]
open_items = []
