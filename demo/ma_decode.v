// ma_decode: combinational part of the PLL's pulse-swallow counter, N = 8*M + A.
// The prescaler (P = 8/9) divides by 9 while mc = 1, by 8 otherwise; this block is clocked
// by the prescaler output. State registers (mcnt, acnt) live outside: their outputs are
// inputs here and the next state is an output.
//   mcnt: 4-bit down-counter M, M-1, .., 1; at terminal count (mcnt <= 1) it reloads mprog.
//   acnt: 3-bit down-counter; reloaded with aprog together with mcnt, counts down to 0 and holds.
//   mc  = (acnt != 0): high for A prescaler clocks after each reload.
// Valid settings: 1 <= M <= 15, 0 <= A <= 7, M >= A. The tc output marks the reload cycle.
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
  assign tc       = (mcnt[3:1] == 3'd0);
  assign mc       = (acnt != 3'd0);
  assign mcnt_nxt = tc ? mprog : mcnt - 4'd1;
  assign acnt_nxt = tc ? aprog : (mc ? acnt - 3'd1 : 3'd0);
endmodule
