// Flow input: plain and resettable flip-flops (no reset, active-low asynchronous reset): both map
// onto the library's resettable flop (the plain one with its reset tied off).
module flow_dff (input clk, input rst_n, input d, output reg q, output reg r);
  always @(posedge clk) q <= d;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 1'b0;
    else r <= d;
endmodule
