// ma_counter (a gate-level netlist) clocked by a behavioural P = 8/9 prescaler: for every
// setting (M 1..15, A 0..7, M >= A) after a reset, one SEQ line with mc and tc of the first
// 40 counter cycles, then one DIV line with the VCO cycles between successive tc cycles. The
// prescaler samples mc and tc 7 VCO cycles into each of its cycles, then counts 8 or 9 cycles.
// A setting that shows no four tc cycles in 600 counter cycles ends its DIV line early.
`timescale 1ns/1ps
module tb_counter;
  reg  [3:0] mprog;
  reg  [2:0] aprog;
  reg  vco = 0, clk = 0, reset_b = 1;
  wire mc, tc;
  integer vcount, last, k, m, a, tc_seen, mc_seen, cyc;
  ma_counter dut (.clk(clk), .reset_b(reset_b), .mprog(mprog), .aprog(aprog), .mc(mc), .tc(tc));
  `include "prescaler.vh"

  initial begin
    for (m = 1; m < 16; m = m + 1)
      for (a = 0; a < 8 && a <= m; a = a + 1) begin
        mprog = m; aprog = a;
        #1 reset_b = 0; #5 reset_b = 1;           // a falling edge: the flops see the reset
        @(negedge vco);
        vcount = 0; last = -1; k = 0;
        $write("SEQ %0d %0d ", m, a);
        for (cyc = 0; cyc < 40; cyc = cyc + 1) begin
          prescaler_cycle;
          $write("%b%b", mc_seen[0], tc_seen[0]);
        end
        $write("\nDIV %0d %0d", m, a);
        cyc = 0;
        write_divide_ratios(600);
      end
    $display("DONE");
    $finish;
  end
endmodule
