# Two copies of a stage whose source does not exist
[cell]
name = "ed_case_pair"
sites = 10
template = "../../../cells/template.toml"
phase = "PC"

[nets]
pins = [
  { name = "A0", direction = "INPUT" },
  { name = "A1", direction = "INPUT" },
  { name = "A0_N", direction = "INPUT" },
  { name = "A1_N", direction = "INPUT" },
  { name = "PC", direction = "INPUT", use = "CLOCK" },
  { name = "Y0", direction = "OUTPUT" },
  { name = "Y1", direction = "OUTPUT" },
  { name = "Y0_N", direction = "OUTPUT" },
  { name = "Y1_N", direction = "OUTPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]

[copies]
stage = "no_stage.toml"
count = 2
nets = { A = "A{bit}", A_N = "A{bit}_N", Y = "Y{bit}", Y_N = "Y{bit}_N" }
