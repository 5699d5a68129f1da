// Every input vector of ma_decode (2^14), one line each: inputs and outputs in hex.
`timescale 1ns/1ps
module tb_exhaustive;
  reg  [13:0] v;
  wire [3:0] mcnt_nxt;
  wire [2:0] acnt_nxt;
  wire mc, tc;
  ma_decode dut (.mprog(v[13:10]), .aprog(v[9:7]), .mcnt(v[6:3]), .acnt(v[2:0]),
                 .mcnt_nxt(mcnt_nxt), .acnt_nxt(acnt_nxt), .mc(mc), .tc(tc));
  integer i;
  initial begin
    for (i = 0; i < 16384; i = i + 1) begin
      v = i;
      #20;
      $display("VEC %h %h %h %h %h %h %b %b", v[13:10], v[9:7], v[6:3], v[2:0], mcnt_nxt, acnt_nxt, mc, tc);
    end
    $display("DONE");
    $finish;
  end
endmodule
