// Wrong model of ed_ecrl_buf_x1 for the chain test
// It stores A_N where the cell stores A, so the chain test must find every bit inverted.
`timescale 1ns/1ps
module ed_ecrl_buf_x1 (A, A_N, PC, Y, Y_N);
  input A, A_N, PC;
  output Y, Y_N;
  reg stored;

  always @(posedge PC)
    stored <= (A ^ A_N) ? A_N : 1'bx;

  assign Y = stored & PC;
  assign Y_N = ~stored & PC;
endmodule
