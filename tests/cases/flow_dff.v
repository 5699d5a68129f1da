// Flow input: a flip-flop, which the library does not have yet: synthesis must refuse it.
module flow_dff (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
