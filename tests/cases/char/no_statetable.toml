# A cell whose model has no statetable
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
]

[model]
functions = { Y = "A & PC" }
