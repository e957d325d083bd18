// ECRL chain testbench from the entry
`timescale 1ns/1ps
module chain_tb;
  parameter CYCLES = 12;
  parameter [0:CYCLES-1] DATA = 0;

  // Phase k is high from the start of its evaluate to the start of its recover
  reg [0:3] pc = 0;
  reg d = DATA[0];
  wire [0:3] y;
  wire [0:3] y_n;

  ed_cmos2ecrl entry (.D(d), .PC(pc[0]), .Y(y[0]), .Y_N(y_n[0]));
  ed_ecrl_buf_x1 stage1 (.A(y[0]), .A_N(y_n[0]), .PC(pc[1]), .Y(y[1]), .Y_N(y_n[1]));
  ed_ecrl_buf_x1 stage2 (.A(y[1]), .A_N(y_n[1]), .PC(pc[2]), .Y(y[2]), .Y_N(y_n[2]));
  ed_ecrl_buf_x1 stage3 (.A(y[2]), .A_N(y_n[2]), .PC(pc[3]), .Y(y[3]), .Y_N(y_n[3]));

  // Step the phases every 5 ns, phase k rising as phase k + 2 falls
  integer step;
  initial begin
    for (step = 0; step < 4 * CYCLES + 4; step = step + 1) begin
      pc[step % 4] <= 1;
      pc[(step + 2) % 4] <= 0;
      #2.5;

      // Set the next bit in the wait of phase 0, as its hold rule asks
      if (step % 4 == 3 && step / 4 + 1 < CYCLES)
        d <= DATA[step / 4 + 1];
      #2.5;
    end
  end

  // Sample each stage in the middle of its hold
  integer cycle;
  integer stage;
  initial begin
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1)
      for (stage = 0; stage <= 3; stage = stage + 1) begin
        #(cycle * 20 + stage * 5 + 7.5 - $realtime);
        $display("sample %0d %0d %b %b", stage, cycle, y[stage], y_n[stage]);
      end
    $display("done");
    $finish;
  end
endmodule
