// Gated stage bench
// One ed_ecrl_buf_x1 on phase 1 behind one ed_pcg_tg slice, fed by an ideal dual-rail source on
// phase 0, at T = 20 ns with each phase high between the 70% points of its ramps. EN is high for
// cycles 0 to 2 and 6 to 8 and low for cycles 3 to 5, and it changes 2 ns into the wait interval of
// phase 1. In the middle of each hold the bench checks Y and Y_N: the bit of the cycle while the
// stage is enabled, and both low while it is gated. It counts every time that either output is x or
// z after cycle 0, and prints one line of totals.
`timescale 1ns/1ps
module gated_tb;
  localparam CYCLES = 9;
  reg [CYCLES-1:0] bits = 9'b110_101_101;
  reg [CYCLES-1:0] enabled = 9'b111_000_111;
  reg pc0 = 0, pc1 = 0, en = 0, a = 0, a_n = 0;
  wire pc1_gated, y, y_n;
  integer cycle, wrong = 0, unknown = 0, checks = 0;

  ed_pcg_tg slice (.PC_IN(pc1), .PC_OUT(pc1_gated), .EN(en));
  ed_ecrl_buf_x1 stage (.A(a), .A_N(a_n), .PC(pc1_gated), .Y(y), .Y_N(y_n));

  // Count every unknown level after the first cycle
  always @(y or y_n)
    if ($time > 20 && (^{y, y_n} === 1'bx)) unknown = unknown + 1;

  initial begin
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      // Set the enable in the wait interval of phase 1, and the input while phase 0 is low
      #2 en = enabled[cycle];
      #1.5 pc0 = 1;
      a = bits[cycle];
      a_n = !bits[cycle];
      #5 pc1 = 1;
      #3 a = 0;
      a_n = 0;
      #0.5 pc0 = 0;
      #0.5 checks = checks + 1;
      if (enabled[cycle] ? (y !== bits[cycle] || y_n !== !bits[cycle]) : (y !== 1'b0 || y_n !== 1'b0)) begin
        wrong = wrong + 1;
        $display("gated: cycle %0d, EN %b: Y %b Y_N %b", cycle, enabled[cycle], y, y_n);
      end
      #4 pc1 = 0;
      #3.5 ;
    end
    $display("gated: %0d of %0d checks wrong, %0d unknown levels", wrong, checks, unknown);
    $finish;
  end
endmodule
