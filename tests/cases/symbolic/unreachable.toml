# A strip of four gates in one diffusion run, whose last contact drifts off the Metal2 columns (design review finding R9)
[cell]
name = "ed_ecrl_buf_x1"
sites = 9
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
internal = ["N1", "N2", "N3"]

[lower]
pmos = "PC |Y_N 0.30| Y"
nmos = "VSS |A_N 0.60| N1 |A_N 0.60| N2 |A_N 0.60| N3 |A_N 0.60| Y"

[upper]
pmos = "PC |Y 0.30| Y_N"
nmos = "VSS |A 0.60| Y_N"
