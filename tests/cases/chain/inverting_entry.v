// Wrong model of ed_cmos2ecrl for the chain test
// It stores the complement of D where the cell stores D, so the chain test must find every bit
// inverted from the entry on.
`timescale 1ns/1ps
module ed_cmos2ecrl (D, PC, Y, Y_N);
  input D, PC;
  output Y, Y_N;
  reg stored;

  always @(posedge PC)
    stored <= ~D;

  assign Y = stored & PC;
  assign Y_N = ~stored & PC;
endmodule
