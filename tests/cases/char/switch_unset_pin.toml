# A switch whose capacitance state leaves a pin unset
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
capacitance = { EN = "!IN & !OUT", IN = "!EN", OUT = "!EN & IN" }
