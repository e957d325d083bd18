* A netlist that holds another cell only
.subckt other A Y VDD VSS
C1 Y VDD 2.0e-16
.ends other
