# A cell whose arc names a pin that it does not have
[cell]
name = "ed_case"
sites = 5
template = "../../../cells/template.toml"
phase = "PC"

[nets]
pins = [
  { name = "A", direction = "INPUT" },
  { name = "PC", direction = "INPUT", use = "CLOCK" },
  { name = "Y", direction = "OUTPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]

[model]
statetable = { inputs = "PC A", nodes = "IQ", rows = ["R H : - : H", "R L : - : L", "~R - : - : N"] }
functions = { Y = "IQ & PC" }
arcs = [{ pin = "Z", related = "PC", type = "rising_edge", sense = "non_unate", edge = "rise" }]
