# A clock gate with an arc that its function cannot show, EN lowering OUT
[cell]
name = "ed_case_gate"
sites = 5
template = "../../../cells/template.toml"

[nets]
pins = [
  { name = "IN", direction = "INPUT", use = "CLOCK" },
  { name = "OUT", direction = "OUTPUT", use = "CLOCK" },
  { name = "EN", direction = "INPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]

[model]
functions = { OUT = "IN & EN" }
arcs = [
  { pin = "OUT", related = "IN", type = "combinational", sense = "positive_unate", edge = "rise" },
  { pin = "OUT", related = "IN", type = "combinational", sense = "positive_unate", edge = "fall" },
  { pin = "OUT", related = "EN", type = "combinational", sense = "positive_unate", edge = "rise" },
  { pin = "OUT", related = "EN", type = "combinational", sense = "negative_unate", edge = "fall" },
]
loads_pf = [0.005, 0.02, 0.05, 0.1, 0.2]
settle_ns = 10
nominal_load_pf = 0.05
capacitance = { EN = "!IN & !OUT", IN = "!EN & !OUT", OUT = "!EN & !IN" }
leakage = ["!EN & !IN", "EN & IN"]
verilog = '''
  and gate (OUT, IN, EN);
'''
