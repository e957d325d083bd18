* a netlist whose subcircuit header runs over two lines
.subckt other X Y
.ends other
.subckt ed_case A A_N PC
+ Y Y_N VDD VSS
X0 Y_N A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ed_case
