// ed_mix, a small block of every ed row cell beside kit cells
// Kit buffers drive four ed_cmos2ecrl on phase 0, then ed_ecrl_reg4 takes the bits on phase 1, four
// ed_ecrl_buf_x1 on phase 2 behind an ed_pcg_tg slice and ed_ecrl_reg4 on phase 3, whose outputs
// drive kit buffers and inverters.
module ed_mix (pc0, pc1, pc2, pc3, en2, din, dout, dout_n);
  input pc0, pc1, pc2, pc3, en2;
  input [3:0] din;
  output [3:0] dout, dout_n;
  wire pc2_gated;
  wire [3:0] d, e, e_n, r, r_n, b, b_n, s, s_n;
  sg13g2_buf_1 in0 (.A(din[0]), .X(d[0]));
  sg13g2_buf_1 in1 (.A(din[1]), .X(d[1]));
  sg13g2_buf_1 in2 (.A(din[2]), .X(d[2]));
  sg13g2_buf_1 in3 (.A(din[3]), .X(d[3]));
  ed_cmos2ecrl entry0 (.D(d[0]), .PC(pc0), .Y(e[0]), .Y_N(e_n[0]));
  ed_cmos2ecrl entry1 (.D(d[1]), .PC(pc0), .Y(e[1]), .Y_N(e_n[1]));
  ed_cmos2ecrl entry2 (.D(d[2]), .PC(pc0), .Y(e[2]), .Y_N(e_n[2]));
  ed_cmos2ecrl entry3 (.D(d[3]), .PC(pc0), .Y(e[3]), .Y_N(e_n[3]));
  ed_ecrl_reg4 reg1 (.A0(e[0]), .A0_N(e_n[0]), .A1(e[1]), .A1_N(e_n[1]), .A2(e[2]), .A2_N(e_n[2]), .A3(e[3]), .A3_N(e_n[3]), .PC(pc1),
    .Y0(r[0]), .Y0_N(r_n[0]), .Y1(r[1]), .Y1_N(r_n[1]), .Y2(r[2]), .Y2_N(r_n[2]), .Y3(r[3]), .Y3_N(r_n[3]));
  ed_pcg_tg gate2 (.PC_IN(pc2), .PC_OUT(pc2_gated), .EN(en2));
  ed_ecrl_buf_x1 stage0 (.A(r[0]), .A_N(r_n[0]), .PC(pc2_gated), .Y(b[0]), .Y_N(b_n[0]));
  ed_ecrl_buf_x1 stage1 (.A(r[1]), .A_N(r_n[1]), .PC(pc2_gated), .Y(b[1]), .Y_N(b_n[1]));
  ed_ecrl_buf_x1 stage2 (.A(r[2]), .A_N(r_n[2]), .PC(pc2_gated), .Y(b[2]), .Y_N(b_n[2]));
  ed_ecrl_buf_x1 stage3 (.A(r[3]), .A_N(r_n[3]), .PC(pc2_gated), .Y(b[3]), .Y_N(b_n[3]));
  ed_ecrl_reg4 reg3 (.A0(b[0]), .A0_N(b_n[0]), .A1(b[1]), .A1_N(b_n[1]), .A2(b[2]), .A2_N(b_n[2]), .A3(b[3]), .A3_N(b_n[3]), .PC(pc3),
    .Y0(s[0]), .Y0_N(s_n[0]), .Y1(s[1]), .Y1_N(s_n[1]), .Y2(s[2]), .Y2_N(s_n[2]), .Y3(s[3]), .Y3_N(s_n[3]));
  sg13g2_buf_1 out0 (.A(s[0]), .X(dout[0]));
  sg13g2_buf_1 out1 (.A(s[1]), .X(dout[1]));
  sg13g2_buf_1 out2 (.A(s[2]), .X(dout[2]));
  sg13g2_buf_1 out3 (.A(s[3]), .X(dout[3]));
  sg13g2_inv_1 outn0 (.A(s_n[0]), .Y(dout_n[0]));
  sg13g2_inv_1 outn1 (.A(s_n[1]), .Y(dout_n[1]));
  sg13g2_inv_1 outn2 (.A(s_n[2]), .Y(dout_n[2]));
  sg13g2_inv_1 outn3 (.A(s_n[3]), .Y(dout_n[3]));
endmodule
