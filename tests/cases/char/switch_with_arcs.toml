# A switch whose model holds an arc and no function for it to follow
[cell]
name = "ed_case_switch"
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
capacitance = { EN = "!IN & !OUT", IN = "!EN & !OUT", OUT = "!EN & IN" }
arcs = [{ pin = "OUT", related = "IN", type = "combinational", sense = "positive_unate", edge = "rise" }]
