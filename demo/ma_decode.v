// ma_decode: combinational part of the PLL's pulse-swallow counter, N = 8*M + A.
// The prescaler (P = 8/9) divides by 9 while mc = 1, by 8 otherwise; this block is clocked
// by the prescaler output. State registers (mcnt, acnt) live outside: their outputs are
// inputs here and the next state is an output.
//   mcnt: 4-bit down-counter M, M-1, .., 1; at terminal count (mcnt <= 1) it reloads mprog.
//   acnt: 3-bit down-counter; reloaded with aprog together with mcnt, counts down to 0 and holds.
//   mc  = (acnt != 0): high for A prescaler clocks after each reload.
// Valid settings: 1 <= M <= 15, 0 <= A <= 7, M >= A. The tc output marks the reload cycle.
//
// Structured for 687.5 MHz at the slow corner. The reload select (tc) drives every next-state
// bit; mapped freely, ABC builds one slow nor3 behind a buffer tree. Here the select is drawn
// as cells of our library: three nor3 copies (the tc port, the mcnt muxes, the acnt muxes) and
// its complement for the acnt muxes from input inverters and a nand3, each next-state bit a
// nand-nand multiplexer. The mcnt decrement is masked by "not reload" inside one kept function
// of mcnt, so ABC sees its don't-cares; the acnt saturating decrement stays free RTL.
module ma_decode (
  input  [3:0] mprog,
  input  [2:0] aprog,
  input  [3:0] mcnt,
  input  [2:0] acnt,
  output [3:0] mcnt_nxt,
  output [2:0] acnt_nxt,
  output       mc,
  output       tc
);
  wire       tc_m, tc_a, ld_a;
  wire [3:1] mcnt_n;
  wr33_nor3_1  u_tc   (.A(mcnt[3]), .B(mcnt[2]), .C(mcnt[1]), .Y(tc));
  wr33_nor3_2  u_tc_m (.A(mcnt[3]), .B(mcnt[2]), .C(mcnt[1]), .Y(tc_m));
  wr33_nor3_2  u_tc_a (.A(mcnt[3]), .B(mcnt[2]), .C(mcnt[1]), .Y(tc_a));
  wr33_inv_1   u_n1   (.A(mcnt[1]), .Y(mcnt_n[1]));
  wr33_inv_1   u_n2   (.A(mcnt[2]), .Y(mcnt_n[2]));
  wr33_inv_1   u_n3   (.A(mcnt[3]), .Y(mcnt_n[3]));
  wr33_nand3_2 u_ld_a (.A(mcnt_n[3]), .B(mcnt_n[2]), .C(mcnt_n[1]), .Y(ld_a));   // = !tc

  wire [3:0] mdec = mcnt - 4'd1;
  assign mc = (acnt != 3'd0);
  wire [2:0] adec = mc ? acnt - 3'd1 : 3'd0;
  (* keep *) wire [3:0] mkeep_n = ~(mdec & {4{|mcnt[3:1]}});

  wire [3:0] mload_n;
  wire [2:0] aload_n, akeep_n;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : m
      wr33_nand2_1 u_l (.A(tc_m), .B(mprog[i]), .Y(mload_n[i]));
      wr33_nand2_1 u_o (.A(mload_n[i]), .B(mkeep_n[i]), .Y(mcnt_nxt[i]));
    end
    for (i = 0; i < 3; i = i + 1) begin : a
      wr33_nand2_1 u_l (.A(tc_a), .B(aprog[i]), .Y(aload_n[i]));
      wr33_nand2_1 u_k (.A(ld_a), .B(adec[i]), .Y(akeep_n[i]));
      wr33_nand2_1 u_o (.A(aload_n[i]), .B(akeep_n[i]), .Y(acnt_nxt[i]));
    end
  endgenerate
endmodule
