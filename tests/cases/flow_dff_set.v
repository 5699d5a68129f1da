// Flow input: a flip-flop of a kind the library lacks (asynchronous set; the library's flops
// only reset): synthesis must refuse it rather than build it from other cells.
module flow_dff_set (input clk, input set_b, input d, output reg q);
  always @(posedge clk or negedge set_b)
    if (!set_b) q <= 1'b1;
    else q <= d;
endmodule
