// Behavioural P = 8/9 prescaler, shared by the divider benches (`include inside the bench
// module, which declares vco, clk, mc, tc, vcount, tc_seen, mc_seen). The VCO runs at a 4 ns
// period; each prescaler cycle samples mc and tc 7 VCO cycles in (time for clock-to-output
// plus the decode), then counts 8 VCO cycles, or 9 while mc is high, and gives clk a pulse.
  always #2 vco = ~vco;
  always @(posedge vco) vcount = vcount + 1;

  task prescaler_cycle;
    begin
      repeat (7) @(posedge vco);
      tc_seen = tc;
      mc_seen = mc;
      if (mc) @(posedge vco);
      @(posedge vco);
      #0.1 clk = 1;
      #1 clk = 0;
    end
  endtask

  // The VCO cycles between successive tc cycles, written after the line's head: four tc cycles
  // (three intervals), or fewer when none comes within `limit` more counter cycles. Uses
  // cyc, k, last, vcount of the bench.
  task write_divide_ratios(input integer limit);
    begin
      while (k < 4 && cyc < limit) begin
        cyc = cyc + 1;
        prescaler_cycle;
        if (tc_seen === 1) begin
          if (last >= 0) $write(" %0d", vcount - last);
          last = vcount;
          k = k + 1;
        end
      end
      $write("\n");
    end
  endtask
