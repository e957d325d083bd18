# A switch slice for the characteriser's tests. IN passes to OUT while EN is high. switch.spice
# holds it as capacitors and resistors, whose charge and leakage have a closed form.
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
leakage = ["!EN & !IN & !OUT", "EN & IN & OUT", "!EN & IN & !OUT"]
verilog = '''
  bufif1 pass (OUT, IN, EN);
'''
