# A cell whose constraint has a type that ed-char does not know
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
constraints = [{ pin = "A", related = "PC", type = "hold_sideways", edge = "rise" }]
