// The small ORFS test design of the wardrow platform (tests/test_orfs.py): some twenty cells and
// one flop. The flop has no reset: ORFS's dfflibmap maps it onto wr33_dfrbp with RESET_B tied
// inactive (a tie-high cell), the path ORFS's own gcd takes. Kept small and of few cell types:
// DRT's pin access (run twice by ORFS) costs about 20 s of CPU for wr33_dfrbp alone and a few
// seconds for each other placement pattern.
module orfs_small (
  input        clk,
  input  [3:0] a,
  input  [3:0] b,
  output       parity,
  output [1:0] y
);
  reg p;
  always @(posedge clk)
    p <= ^(a ^ b);
  assign parity = p;
  assign y = {~(a[3] & b[3]), a[2] ^ b[2]};
endmodule
