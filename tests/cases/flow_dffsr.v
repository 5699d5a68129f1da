// Flow input: a flop with both asynchronous set and reset (the library's flops only reset):
// synthesis must refuse it.
module flow_dffsr (input clk, input set_b, input rst_b, input d, output reg q);
  always @(posedge clk or negedge set_b or negedge rst_b)
    if (!rst_b) q <= 1'b0;
    else if (!set_b) q <= 1'b1;
    else q <= d;
endmodule
