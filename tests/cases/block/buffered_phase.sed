# Deliberate test fault: a kit buffer drives phase 1 of ed_mix from its port
s/^  wire \[3:0\] d,/  wire pc1_buffered;\n  sg13g2_buf_1 phase_buffer (.A(pc1), .X(pc1_buffered));\n  wire [3:0] d,/
s/\.PC(pc1)/.PC(pc1_buffered)/
