// Flow input: a register with an initial value (a flop has no power-up state, only its reset):
// synthesis must refuse it rather than drop the value.
module flow_init (input clk, input d, output reg q);
  initial q = 1'b1;
  always @(posedge clk) q <= d;
endmodule
