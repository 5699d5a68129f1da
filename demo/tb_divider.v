// ma_decode with its state registers and a behavioural P = 8/9 prescaler (prescaler.vh): for every
// setting (M 1..15, A 0..7, M >= A) prints the VCO cycles between successive reloads (tc).
// The prescaler samples mc 7 VCO cycles into each of its cycles (time for clock-to-output
// plus the decode), then counts 8 or 9 cycles in all.
`timescale 1ns/1ps
module tb_divider;
  reg  [3:0] mprog, mcnt;
  reg  [2:0] aprog, acnt;
  wire [3:0] mcnt_nxt;
  wire [2:0] acnt_nxt;
  wire mc, tc;
  reg  vco = 0, clk = 0, rst = 0;
  integer vcount, last, k, m, a, tc_seen, mc_seen, cyc;
  ma_decode dut (.mprog(mprog), .aprog(aprog), .mcnt(mcnt), .acnt(acnt),
                 .mcnt_nxt(mcnt_nxt), .acnt_nxt(acnt_nxt), .mc(mc), .tc(tc));
  `include "prescaler.vh"
  always @(posedge clk or posedge rst)           // register model
    if (rst) begin mcnt <= 4'd0; acnt <= 3'd0; end
    else begin mcnt <= mcnt_nxt; acnt <= acnt_nxt; end

  initial begin
    for (m = 1; m < 16; m = m + 1)
      for (a = 0; a < 8 && a <= m; a = a + 1) begin
        mprog = m; aprog = a;
        rst = 1; #5 rst = 0;
        @(negedge vco);
        vcount = 0; last = -1; k = 0;
        $write("DIV %0d %0d", m, a);
        cyc = 0;
        write_divide_ratios(600);
      end
    $display("DONE");
    $finish;
  end
endmodule
