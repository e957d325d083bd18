* Ideal switches in place of a clock gate, for the characteriser's tests
* s_pass joins IN to OUT through 1 kohm while EN is above vdd/2 at 1.2 V, and s_clamp joins OUT to
* VSS through 1 kohm while EN is below it. OUT carries 10 fF, IN 3 fF and EN 2 fF. r_leak draws
* 1200 pW from VDD in every state.
.subckt ed_case_gate IN OUT EN VDD VSS
s_pass IN OUT EN VSS ed_case_pass
s_clamp OUT VSS VSS EN ed_case_clamp
c_out OUT VSS 10f
c_in IN VSS 3f
c_en EN VSS 2f
r_leak VDD VSS 1.2g
.model ed_case_pass sw vt=0.6 vh=0 ron=1k roff=1e15
.model ed_case_clamp sw vt=-0.6 vh=0 ron=1k roff=1e15
.ends ed_case_gate
