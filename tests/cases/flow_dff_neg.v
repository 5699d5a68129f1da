// Flow input: a flip-flop of a kind the library lacks (falling-edge clock; the library's flops
// take the rising edge): synthesis must refuse it rather than build it from other cells.
module flow_dff_neg (input clk, input d, output reg q);
  always @(negedge clk) q <= d;
endmodule
