# Four ECRL stages on one phase, the cross-half routing case of design review finding R1
[cell]
name = "four_stage"
sites = 17
template = "../../cells/template.toml"
phase = "PC"

[nets]
pins = [
  { name = "A0", direction = "INPUT" }, { name = "A0_N", direction = "INPUT" },
  { name = "A1", direction = "INPUT" }, { name = "A1_N", direction = "INPUT" },
  { name = "A2", direction = "INPUT" }, { name = "A2_N", direction = "INPUT" },
  { name = "A3", direction = "INPUT" }, { name = "A3_N", direction = "INPUT" },
  { name = "PC", direction = "INPUT", use = "CLOCK" },
  { name = "Y0", direction = "OUTPUT" }, { name = "Y0_N", direction = "OUTPUT" },
  { name = "Y1", direction = "OUTPUT" }, { name = "Y1_N", direction = "OUTPUT" },
  { name = "Y2", direction = "OUTPUT" }, { name = "Y2_N", direction = "OUTPUT" },
  { name = "Y3", direction = "OUTPUT" }, { name = "Y3_N", direction = "OUTPUT" },
  { name = "VDD", direction = "INOUT", use = "POWER" },
  { name = "VSS", direction = "INOUT", use = "GROUND" },
]

[lower]
pmos = "PC |Y0_N 0.30| Y0 || PC |Y1_N 0.30| Y1 || PC |Y2_N 0.30| Y2 || PC |Y3_N 0.30| Y3"
nmos = "VSS |A0_N 0.60| Y0 || VSS |A1_N 0.60| Y1 || VSS |A2_N 0.60| Y2 || VSS |A3_N 0.60| Y3"

[upper]
pmos = "PC |Y0 0.30| Y0_N || PC |Y1 0.30| Y1_N || PC |Y2 0.30| Y2_N || PC |Y3 0.30| Y3_N"
nmos = "VSS |A0 0.60| Y0_N || VSS |A1 0.60| Y1_N || VSS |A2 0.60| Y2_N || VSS |A3 0.60| Y3_N"
