* Capacitors and resistors in place of a switch slice, for the characteriser's tests
* With the other pins held, EN sees 2.5 fF, IN 4.5 fF and OUT 5 fF. r_leak draws 1200 pW from VDD,
* r_in 600 pW from IN while IN is high, and r_out 1440 pW from IN while IN is high and OUT is held
* low. ed_case_switch_open leaves EN unconnected.
.subckt ed_case_switch IN OUT EN VDD VSS
c_en_vss EN VSS 2f
c_en_in EN IN 0.5f
c_in_vdd IN VDD 3f
c_in_out IN OUT 1f
c_out_vss OUT VSS 4f
r_out OUT IN 1g
r_in IN VSS 2.4g
r_leak VDD VSS 1.2g
.ends ed_case_switch

.subckt ed_case_switch_open IN OUT EN VDD VSS
c_in_out IN OUT 1f
c_out_vss OUT VSS 4f
r_out OUT IN 1g
r_leak VDD VSS 1.2g
.ends ed_case_switch_open
