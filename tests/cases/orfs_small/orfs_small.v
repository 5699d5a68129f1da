// The small ORFS test design of the wardrow platform (tests/test_orfs.py): tens of cells and
// one flop. The flop has no reset: ORFS's dfflibmap maps it onto wr33_dfrbp with RESET_B tied
// inactive (a tie-high cell), the path ORFS's own gcd takes. One flop keeps the test cheap:
// DRT's pin access costs about 15 s of CPU for each placement pattern of wr33_dfrbp.
module orfs_small (
  input        clk,
  input        en,
  input  [3:0] a,
  input  [3:0] b,
  output       parity,
  output [1:0] y
);
  reg p;
  always @(posedge clk)
    if (en)
      p <= ^(a & b);
  assign parity = p;
  assign y = {a[3] | b[3], a[2] ^ b[2]};
endmodule
