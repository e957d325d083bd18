# Deliberate test fault: a switch slice whose two straps share one column

[cell]
name = "ed_pcg_tg"
sites = 15
template = "../../../cells/template.toml"
straps = { PC_IN = 5, PC_OUT = 5 }

[nets]
pins = [
  { name = "PC_IN", direction = "INPUT", use = "CLOCK" },
  { name = "PC_OUT", direction = "OUTPUT", use = "CLOCK" },
  { name = "EN", direction = "INPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]
internal = ["EN_N"]

[lower]
pmos = "PC_IN |EN_N 0.56| PC_OUT |EN_N 0.56| PC_IN || PC_IN |EN_N 0.56| PC_OUT |EN_N 0.56| PC_IN"
nmos = "PC_IN |EN 0.56| PC_OUT |EN 0.56| PC_IN"

[upper]
pmos = "VDD |EN 0.56| EN_N || PC_IN |EN_N 0.56| PC_OUT |EN_N 0.56| PC_IN || PC_IN |EN_N 0.56| PC_OUT |EN_N 0.56| PC_IN"
nmos = "VSS |EN 0.6| EN_N || PC_IN |EN 0.56| PC_OUT |EN 0.56| PC_IN"

# Behaviour for Liberty and Verilog. The switch has no logic, so its Liberty gives each pin's
# capacitance and the leakage states, and no arc. Each pin's capacitance is measured with the other
# pins held as the table says: the phase pins with the switch off, and EN with both phase pins low.
[model]
capacitance = { EN = "!PC_IN & !PC_OUT", PC_IN = "!EN & !PC_OUT", PC_OUT = "!EN & !PC_IN" }
leakage = [
  "!EN & !PC_IN & !PC_OUT",
  "EN & !PC_IN & !PC_OUT",
  "EN & PC_IN & PC_OUT",
]
verilog = '''
  // Pass the phase while EN is high
  bufif1 pass (PC_OUT, PC_IN, EN);
'''
summary = """\
ed_pcg_tg is one slice of a transmission-gate switch between an ungated phase line and the line \
of one domain. While EN is high it passes the phase from PC_IN to PC_OUT. While EN is low the \
domain's line floats and its stages see no phase. Slices of one width abut, and a domain gets the \
width that it needs from several slices in parallel."""
pins.PC_IN = "the ungated phase"
pins.PC_OUT = "the domain's phase line"
pins.EN = "static CMOS enable, high to pass the phase; it changes only in the wait interval of its phase"
