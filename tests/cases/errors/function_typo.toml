# A dual-rail stage whose function of Y_N reads PCC where it means PC. Only the tables that
# ed-char and ed-views read are here.
[cell]
name = "ed_case_stage"
sites = 5
template = "../../../cells/template.toml"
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

[model]
statetable = { inputs = "PC A A_N", nodes = "IQ", rows = [
  "R H L : - : H",
  "R L H : - : L",
  "~R - - : - : N",
] }
functions = { Y = "IQ & PC", Y_N = "!IQ & PCC" }
leakage = ["!PC & !A & !A_N & !Y & !Y_N"]
