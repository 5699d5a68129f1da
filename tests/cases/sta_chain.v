// A small combinational netlist of wardrow cells for OpenSTA: a -> inv -> nand2 -> a21oi -> buf -> y.
module sta_chain (a, b, c, d, y);
  input a, b, c, d;
  output y;
  wire n1, n2, n3;
  wr33_inv_1   u1 (.A(a), .Y(n1));
  wr33_nand2_1 u2 (.A(n1), .B(b), .Y(n2));
  wr33_a21oi_1 u3 (.A1(n2), .A2(c), .B1(d), .Y(n3));
  wr33_buf_2   u4 (.A(n3), .Y(y));
endmodule
