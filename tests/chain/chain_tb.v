// ECRL three-stage chain testbench
`timescale 1ns/1ps
module chain_tb;
  parameter CYCLES = 12;
  parameter [0:CYCLES-1] DATA = 0;

  // Phase k is high from the start of its evaluate to the start of its recover
  reg [0:3] pc = 0;
  reg a = 0;
  reg a_n = 0;
  wire [1:3] y;
  wire [1:3] y_n;

  ed_ecrl_buf_x1 stage1 (.A(a), .A_N(a_n), .PC(pc[1]), .Y(y[1]), .Y_N(y_n[1]));
  ed_ecrl_buf_x1 stage2 (.A(y[1]), .A_N(y_n[1]), .PC(pc[2]), .Y(y[2]), .Y_N(y_n[2]));
  ed_ecrl_buf_x1 stage3 (.A(y[2]), .A_N(y_n[2]), .PC(pc[3]), .Y(y[3]), .Y_N(y_n[3]));

  // Step the phases every 5 ns, phase k rising as phase k + 2 falls
  integer step;
  initial begin
    for (step = 0; step < 4 * CYCLES + 4; step = step + 1) begin
      pc[step % 4] <= 1;
      pc[(step + 2) % 4] <= 0;

      // Drive the source on phase 0, one bit a cycle
      if (step % 4 == 0 && step / 4 < CYCLES) begin
        a <= DATA[step / 4];
        a_n <= !DATA[step / 4];
      end else if (step % 4 == 2) begin
        a <= 0;
        a_n <= 0;
      end
      #5;
    end
  end

  // Sample each stage in the middle of its hold
  integer cycle;
  integer stage;
  initial begin
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1)
      for (stage = 1; stage <= 3; stage = stage + 1) begin
        #(cycle * 20 + stage * 5 + 7.5 - $realtime);
        $display("sample %0d %0d %b %b", stage, cycle, y[stage], y_n[stage]);
      end
    $display("done");
    $finish;
  end
endmodule
