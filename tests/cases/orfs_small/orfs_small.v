// A small ORFS test design for the wardrow platform (tests/test_orfs.py): a 4-bit loadable
// up-counter with an active-low asynchronous reset (wr33_dfrbp as drawn) and a registered
// terminal-count flag without reset (a plain flop: mapped onto wr33_dfrbp with RESET_B tied high).
module orfs_small (
  input        clk,
  input        rst_n,
  input        en,
  input        load,
  input  [3:0] d,
  output [3:0] q,
  output reg   tc
);
  reg [3:0] count;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 4'd0;
    else if (load)
      count <= d;
    else if (en)
      count <= count + 4'd1;
  always @(posedge clk)
    tc <= en & (count == 4'hf);
  assign q = count;
endmodule
