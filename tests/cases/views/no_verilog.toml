# vw_stage without a verilog body in [model]

[cell]
name = "vw_stage"
sites = 4
template = "template.toml"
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

[model]
statetable = { inputs = "PC A A_N", nodes = "IQ", rows = [
  "R H L : - : H",
  "R L H : - : L",
  "R L L : - : X",
  "R H H : - : X",
  "~R - - : - : N",
] }
functions = { Y = "IQ & PC", Y_N = "!IQ & PC" }
summary = "vw_stage is a small dual-rail stage for the tests. Its outputs are low while PC is low."
phase_energy = [{ pattern = "mixed", figure = "ecrl_chain.energy_fj", about = "one stage of the test chain" }]
pins.A = "true rail of the input"
pins.A_N = "complement rail of the input"
pins.PC = "the phase"
pins.Y = "true rail of the output"
pins.Y_N = "complement rail of the output"
open_items = []
