# A buffer stage whose template names a file that does not exist
[cell]
name = "ed_case_stage"
sites = 5
template = "no_template.toml"
phase = "PC"

[nets]
pins = [
  { name = "A", direction = "INPUT" },
  { name = "A_N", direction = "INPUT" },
  { name = "PC", direction = "INPUT", use = "CLOCK" },
  { name = "Y", direction = "OUTPUT" },
  { name = "Y_N", direction = "OUTPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]
internal = []

[lower]
pmos = "PC |Y_N 0.30| Y"
nmos = "VSS |A_N 0.60| Y"

[upper]
pmos = "PC |Y 0.30| Y_N"
nmos = "VSS |A 0.60| Y_N"
