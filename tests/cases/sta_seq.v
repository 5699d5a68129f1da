// A register-to-register path of wardrow cells for OpenSTA: flop -> inv -> nand2 -> flop, one
// clock, an asynchronous reset from an input.
module sta_seq (clk, rst_n, d, e, q);
  input clk, rst_n, d, e;
  output q;
  wire q1, q1n, n1, n2, q2n;
  wr33_dfrbp_1 f1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1), .Q_N(q1n));
  wr33_inv_1   u1 (.A(q1), .Y(n1));
  wr33_nand2_1 u2 (.A(n1), .B(e), .Y(n2));
  wr33_dfrbp_1 f2 (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(q), .Q_N(q2n));
endmodule
