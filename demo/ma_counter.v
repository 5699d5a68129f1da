// ma_counter: the PLL's pulse-swallow counter with its registers, N = 8*M + A (P = 8/9),
// clocked by the prescaler output. It behaves cycle for cycle as demo/ma_reference.py (the
// decode with its registers mcnt, acnt): after each reload cycle (tc = 1) come M counter
// cycles, the last of them the next reload cycle, and mc = 1 in the first A of them (the
// prescaler divides by 9 while mc is high, by 8 otherwise). Settings: 1 <= M <= 15, 0 <= A <= 7,
// M >= A (M = 0 counts as 1). reset_b (active low, asynchronous) puts the counter in a reload
// cycle with mc = 0: the first clock after it loads M and A. mc and tc come straight from flops.
//
// Built for 687.5 MHz at the slow corner, where one flop's clock-to-output and setup take most
// of the period: every register input is ONE inverting gate of flop outputs (Q or Q_N, so no
// inverter) and of signals decoded from the static settings. That is why the counts are not
// binary (a binary decrement with reload is three gates deep) but shift registers whose feedback
// is one gate, found by search (demo/ma_encoding.py: every nand2 / nor2 feedback of two bits and
// every end state, for a long enough run of distinct states that the reload folds into one gate):
//   s[4:0]: M count. Shifts s' = {s[3:0], s3 | s4}; from the reload value LM(M) it runs M - 1
//           steps to the end state T = 11011 (15 distinct states end there). tc (its own flop)
//           is 1 exactly while s = T; its next value is (tc & M <= 1) | (s2 & s4), s2 & s4
//           being true in the state before T only.
//   r[3:0]: A count. Shifts r' = {r[2:0], r0 | ~r3}; from the reload value RA(A) it runs A
//           steps to the end state E = 1111, which it keeps. mc = (r != E) one cycle ahead:
//           mc' = (tc & A != 0) | ~(r0 & r2), r0 & r2 being true only in E and the state before.
// "Folding": a reload mux tc ? load : next is one gate only if next is known when tc = 1. In a
// reload cycle s = T and r is E or the state before it (M = A), so each mux drops its tc_n
// term, e.g. s3' = tc ? L3 : s2 = (tc & L3) | s2 because s2 = 0 in T. For this the reset
// puts s at T and r at E: a flop resets to 0, so a register bit that is 1 in T (or E) stores its
// complement (the gate gives it) and is read from whichever output is wanted.
// The tc flop is tripled, so that no flop output drives more than three gates (a flop's Q rises
// slowly, and slower with every load): tc_m drives the M count's muxes, tc_a three of the A
// count's, tc_b the other A mux, mc's gate and the tc port.
module ma_counter (
  input        clk,
  input        reset_b,
  input  [3:0] mprog,
  input  [2:0] aprog,
  output       mc,
  output       tc
);
  // ---- the static settings, decoded (free RTL: mapped by ABC) -------------------------------
  reg [4:0] lm;                                  // LM(M): the s state M - 1 steps before T
  always @*
    case (mprog)
      4'd0, 4'd1: lm = 5'd27;  4'd2: lm = 5'd29;  4'd3: lm = 5'd14;  4'd4: lm = 5'd7;
      4'd5: lm = 5'd19;  4'd6: lm = 5'd25;  4'd7: lm = 5'd12;  4'd8: lm = 5'd6;  4'd9: lm = 5'd3;
      4'd10: lm = 5'd17; 4'd11: lm = 5'd8;  4'd12: lm = 5'd4;  4'd13: lm = 5'd2; 4'd14: lm = 5'd1;
      default: lm = 5'd16;
    endcase
  reg [3:0] ra;                                  // RA(A): the r state A steps before E
  always @*
    case (aprog)
      3'd0: ra = 4'd15; 3'd1: ra = 4'd7;  3'd2: ra = 4'd3;  3'd3: ra = 4'd1;
      3'd4: ra = 4'd0;  3'd5: ra = 4'd8;  3'd6: ra = 4'd12; default: ra = 4'd14;
    endcase
  wire m1 = mprog <= 4'd1;                       // M = 1: every cycle a reload cycle
  wire a0 = aprog == 3'd0;                       // A = 0: mc stays low

  // ---- registers (wr33_dfrbp_1: Q = stored bit, Q_N its complement; reset stores 0) ---------
  wire [4:0] s_d, s_q, s_qn;                     // stored: ~s0 ~s1 s2 ~s3 ~s4 (T = 11011)
  wire [3:0] r_d, r_q, r_qn;                     // stored: ~r0 ~r1 ~r2 ~r3 (E = 1111)
  wire tcn_d, tcm_n, tcm, tca_n, tca, tcb_n, tcb, mc_d, mc_n;
  genvar i;
  generate
    for (i = 0; i < 5; i = i + 1) begin : sf
      wr33_dfrbp_1 u (.CLK(clk), .D(s_d[i]), .RESET_B(reset_b), .Q(s_q[i]), .Q_N(s_qn[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : rf
      wr33_dfrbp_1 u (.CLK(clk), .D(r_d[i]), .RESET_B(reset_b), .Q(r_q[i]), .Q_N(r_qn[i]));
    end
  endgenerate
  wr33_dfrbp_1 u_tcm (.CLK(clk), .D(tcn_d), .RESET_B(reset_b), .Q(tcm_n), .Q_N(tcm));   // stores ~tc
  wr33_dfrbp_1 u_tca (.CLK(clk), .D(tcn_d), .RESET_B(reset_b), .Q(tca_n), .Q_N(tca));
  wr33_dfrbp_1 u_tcb (.CLK(clk), .D(tcn_d), .RESET_B(reset_b), .Q(tcb_n), .Q_N(tcb));
  wr33_dfrbp_1 u_mcq (.CLK(clk), .D(mc_d), .RESET_B(reset_b), .Q(mc), .Q_N(mc_n));
  assign tc = tcb;

  // the true bits of the counts, from the stored ones
  wire s0 = s_qn[0], s1n = s_q[1], s2 = s_q[2], s3 = s_qn[3], s4 = s_qn[4];
  wire r0 = r_qn[0], r1 = r_qn[1], r2 = r_qn[2], r3n = r_q[3];

  // ---- next state: one gate each ---------------------------------------------------------
  // M count (T = 11011), folded muxes; the comment gives the value the gate writes
  wr33_o22ai_1 u_s0 (.A1(s3), .A2(s4), .B1(tcm_n), .B2(lm[0]), .Y(s_d[0]));  // ~(tc ? L0 : s3 | s4)
  wr33_o21ai_1 u_s1 (.A1(tcm_n), .A2(lm[1]), .B1(s0), .Y(s_d[1]));           // ~(tc ? L1 : s0)
  wr33_a21oi_1 u_s2 (.A1(tcm), .A2(~lm[2]), .B1(s1n), .Y(s_d[2]));           //   tc ? L2 : s1
  wr33_a21oi_1 u_s3 (.A1(tcm), .A2(lm[3]), .B1(s2), .Y(s_d[3]));             // ~(tc ? L3 : s2)
  wr33_o21ai_1 u_s4 (.A1(tcm_n), .A2(lm[4]), .B1(s3), .Y(s_d[4]));           // ~(tc ? L4 : s3)
  wr33_a22oi_1 u_tc (.A1(tcm), .A2(m1), .B1(s2), .B2(s4), .Y(tcn_d));        // ~((tc & M1) | (s2 & s4))
  // A count (E = 1111), folded muxes, and mc one cycle ahead
  wr33_o22ai_1 u_r0 (.A1(r0), .A2(r3n), .B1(tcb_n), .B2(ra[0]), .Y(r_d[0])); // ~(tc ? RA0 : r0 | ~r3)
  wr33_o21ai_1 u_r1 (.A1(tca_n), .A2(ra[1]), .B1(r0), .Y(r_d[1]));           // ~(tc ? RA1 : r0)
  wr33_o21ai_1 u_r2 (.A1(tca_n), .A2(ra[2]), .B1(r1), .Y(r_d[2]));           // ~(tc ? RA2 : r1)
  wr33_o21ai_1 u_r3 (.A1(tca_n), .A2(ra[3]), .B1(r2), .Y(r_d[3]));           // ~(tc ? RA3 : r2)
  wr33_o211ai_1 u_mcd (.A1(tcb_n), .A2(a0), .B1(r0), .C1(r2), .Y(mc_d));      // (tc & A != 0) | ~(r0 & r2)
endmodule
