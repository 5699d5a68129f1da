# Figures not yet met

Every target of an issue or timing goal that is not reached yet, with the figure measured and
the command that measures it. CI prints this list (`.ci/run`); no release is cut while it holds
a row. `tests/test_unmet.py` keeps it in step with the generated reports: each NOT MET verdict
of `docs/reports/qor.md` and a negative decode slack in `docs/reports/demo_timing.md` must have
a row, and a row that names one of those figures must still be missed there.

| issue | figure | target | measured | command |
|---|---|---|---|---|
| 10 | decode leakage at ss 125 C (Liberty mean, summed over the routed `ma_decode`) | <= 1.91 nW (half the 3.81 nW of the decode on the peer's cells) | 3.67 nW (timing met, ss slack +0.095 ns) | `make demo` (docs/reports/demo_timing.md) |
| 13 | CI time of `.ci/run` on a clean clone, 2 cores | <= 20 min | 30.5 min (1831 s, 204 tests, 54 cells; was 52-66 min: the four-corner regeneration, 1927 s, is replaced by provenance, integrity, a 3-cell sample and re-simulation of every arc, 282 s in all). Largest now: kit DRC of the abutment array (every ordered pair of 54 cells, twice) and kit LVS, tests/test_kit.py 632 s; block flows 437 s; logic 164 s; library generation 163 s | `time taskset -c 0,1 .ci/run` |
| 13 | characterization of one corner (tt_3p30v_27c, whole library, Magic extraction included) at 2 parallel jobs | <= 60 s | 817 s for 54 cells, every arc in every side state (docs/reports/char_bench.md; the 177 s of the issue was 44 cells at the first side state only). `make test` no longer regenerates the four corners: it checks their provenance and integrity, characterizes a 3-cell sample and re-simulates every arc at two points | `make bench` |
