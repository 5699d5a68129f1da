# Figures not yet met

Every target of the specification (`docs/specification.md`) that is not reached yet, with the
figure measured and the command that measures it; each row names its row of the specification,
whose value is its target (`python -m wardrow.unmet check` holds the two to one). CI prints this
list (`.ci/run`); no release is cut while it holds a row. `tests/test_unmet.py` keeps it in step with the generated reports: each NOT MET verdict
of `docs/reports/qor.md`, a negative decode slack, a decode leakage above 1.91 nW and a counter
fastest clock slower than its period in `docs/reports/demo_timing.md` must have a row, and a row
that names one of those figures must still be missed there.

| specification | figure | target | measured | command |
|---|---|---|---|---|
| decode leakage | decode leakage at ss 125 C (Liberty mean, summed over the routed `ma_decode`) | <= 1.91 nW (half the 3.81 nW of the decode on the peer's cells) | 3.67 nW (timing met, ss slack +0.090 ns) | `make demo` (docs/reports/demo_timing.md) |
| characterization time | characterization of one corner (tt_3p30v_27c, whole library, Magic extraction included) at 2 parallel jobs | <= 60 s | 2129 s wall, 2669 s CPU for 54 cells, every arc in every side state, on a machine at load 15-18 of 8 cores (docs/reports/char_bench.md; 817 s before was measured on a quieter machine). At equal load the characterizer is 1.13-1.16x faster than before (5 cells on one core: 203 -> 179 s CPU). Profile: 238 arc states x 49 transients of about 195 time points and 590 Newton iterations each, 85 % of the time in the PSP103 device evaluation at reltol 1e-4 / trtol 1 (looser settings lose accuracy against a converged run); ngspice start-up and model parsing 0.1 s a process (1 %) | `make bench` |
| clock period | counter fastest clock at ss (routed `ma_counter`, worst flop-to-flop path: clock to output + logic + setup) | <= 1.4545 ns (687.5 MHz, the prescaler output at 5.5 GHz) | 2.880 ns (347 MHz): u_tcm/Q rising 2.052 ns (31 fF) -> u_s0 o22ai_1 0.484 ns -> sf[0].u setup 0.343 ns; tt_3p30v_27c 1.802 ns (555 MHz), same path; ff_3p63v_m40c 1.227 ns (met). The flop alone (clock to output + setup, 2.395 ns) exceeds the period with one gate between flops; its minimum clock pulse (0.935 ns low at ss, before a capture of either value) also needs 2.016 ns at 50 % duty. Would close it: a flop with clock to output + setup <= 0.97 ns at ss (a faster rising Q: 1.7-2.0 ns today against 0.9-1.0 ns falling) and a shorter minimum pulse | `make demo` (docs/reports/demo_timing.md) |
| CI time | CI time of `.ci/run` on a clean clone, 2 cores | <= 20 min | 23.1 min (1387 s wall), 17.9 min (1074 s) and 20.8 min (1245 s) in three runs of the same 603 tests (212 planted faults caught), each with `taskset -c 0,1` on a machine otherwise quiet; the landing CI of the release before took 1234 s. Run to run the same tests differ by up to half (kit DRC of the abutment array, 2 parts: 628, 425 and 317 s; re-simulation of the committed Liberty, 4 corners: 549, 438 and 582 s), so 20 min holds only on a fast run | `.ci/run` (the README's `make test`) |
