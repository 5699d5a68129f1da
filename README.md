# wardrow

An open 3.3 V standard-cell library for the IHP SG13G2 130 nm BiCMOS kit, on the thick-oxide
`sg13_hv_nmos` / `sg13_hv_pmos`: the digital logic around an LC-VCO PLL (divider, swallow counter,
lock-detect decode). Every cell carries its own pSD substrate tap under VSS and n-well tap under
VDD. One measured sizing rule sizes every logic cell (NMOS L 0.60 um for leakage, PMOS L 0.50 um,
balanced unit devices, stacks widened up to the device band; `docs/template.md`,
`docs/reports/sizing.md`): within 1.3x of the other 3.3 V library's delay at under 0.75x its
leakage and 0.9x its area (`docs/reports/qor.md`). The rule does not size: the tie cells' channel
length (1.00 um for both devices, `ln_tie` / `lp_tie` in `rules/template.csv`, which says why;
their widths are the rule's), the Schmitt buffers' feedback devices (`feedback_ratio` of their
row's width, from the hysteresis sweep, `docs/reports/schmitt_sweep.md`), and the tap and fill
cells (no devices). Layout is generated with gdstk from the rule and template tables (no number
in the generator's code, the cell descriptions included: `tests/test_literals.py`) and checked
with the kit's own KLayout DRC and LVS decks. Every limit and target (the clock, the supply and
temperature range, the SDC, the Liberty conventions, each corner and the wire RC it is timed with,
the limit of every check) is one row of `docs/specification.md` with its source;
`tests/test_spec.py` holds the code, the flow's files and the committed views to it. What OpenSTA
applies when it times a routed block is read back from OpenSTA itself at every corner (its
`write_sdc` and each net's wire capacitance) and held to the specification before any path is
reported (`wardrow/flow/applied.py`): the clock, the I/O delays, each input's transition and each
output's load (min and max, rise and fall), no uncertainty, derate or other constraint, and every
net of the SPEF of the rules the specification pairs with the corner; `tests/test_flow.py` plants a
SPEF not read, at all corners and at one, and each constraint just past its value. Figures not yet
met are listed in `docs/unmet.md`.

## Two commands on a fresh machine

```
make          # builds the library: build/gds/wardrow33.gds (creates .venv, installs pinned packages)
make test     # all checks: rule table vs kit, generator, kit DRC, kit LVS, tap check, planted faults
```

`make test` runs pytest on `JOBS` workers (pytest-xdist, default 2); tests that share a costly
module fixture (a routed block, the planted LVS faults) stay on one worker and the costliest
tests start first (`tests/conftest.py`); each worker's OpenROAD and KLayout DRC get their share of the
CPUs (`WARDROW_THREADS`, default: every CPU the process may use). The CI log gives per test file the wall and CPU time,
the 20 slowest tests and one line per planted fault. Every gate that judges a number against a
limit has cases just past the limit on each side and for each term of its verdict, which must
fail, one item at a time among items that pass, and cases just inside it, which must pass (the
re-simulation, Liberty integrity, Schmitt thresholds, QoR targets, the logic check's levels, the
flop criteria, slack, utilisation and the list of figures not yet met: `tests/test_limits_*.py`
and the test of each); the limit is written in the case, so a loosened constant fails. Every
worst, least or greatest value that a report, a view or a check takes (the blocks' worst-state
leakage, a pin's capacitance over its states, the flop's worst state, max_capacitance's earliest
crossing, the largest difference between two Liberty files, a removal trial's Q excursion, the
PDF's column widths, ...) is tested on unequal inputs with the extreme first and last, so min for
max fails (`tests/test_extremes_char.py`, `tests/test_extremes_views.py` and the test of each).
Generated layouts are kept in
`build/cache/layouts` under a digest of the generator's code, the tables and the cell's
description (`wardrow/layoutcache.py`): a changed input is generated afresh, and processes that
need the same library at once share the work cell by cell.

The machine provides the tools (klayout, magic, netgen, ngspice, yosys, openroad, sta) and the kit
at `$PDK_ROOT/ihp-sg13g2`; `$PYTHON_EXE` must be the Python that runs the kit's `run_drc.py` /
`run_lvs.py`. A missing `PDK_ROOT`, kit file, tool or `PYTHON_EXE` stops with one line naming it.
The machine sets `PDK=sky130A`; the Makefile sets `PDK=ihp-sg13g2` for every kit script (and
refuses `make PDK=<other>`). Python packages (gdstk, numpy, jinja2, liberty-parser, pytest; pinned
in `requirements.txt`) go into `.venv`, which the Makefile makes with `python3` (or `PYTHON3=...`):
Python 3.11, 3.12 or 3.13, the versions under which the code digest of the Liberty provenance is
tested the same (`tests/test_provenance_python.py`); another is refused in one line naming them.
All output goes to the git-ignored `build/`.

## Other targets

| target | what |
|---|---|
| `make drc` | kit `run_drc.py --no_density` (extra thick-oxide rules on) on every cell alone plus the abutment array, in two runs (`JOBS` at once): the array's rows split in two parts that share their boundary row, so every pair of neighbouring rows lies in one part |
| `make lvs` | kit `run_lvs.py` (deep mode) on every cell in one run: a top holding each cell once, one CDL of every hand CDL plus a top that instantiates each cell on its own nets (every VSS on one net, as the substrate joins them) by position in the documented pin order (the Verilog module's ports, then VDD VSS: the LEF's order). Per cell the verdict is read from the run's cross-reference (`wardrow/klayout/lvs_xref.py`): the kit's compare must match the cell, every pin must pair with the CDL pin of its own name (a cell alone is the top, and the deck's `flag_missing_ports` checks exactly that), and the CDL's `.SUBCKT` line must list its ports in the documented order (a swapped pair would cross two nets wherever the cell is placed by position); a cell whose CDL holds no device (tap, fill) must extract none. CI plants a device one grid step (5 nm) wider, narrower, longer and shorter, and a swapped port pair, each alone beside unchanged cells |
| `make taps` | our tap check: every tap contacted to its rail |
| `make xor` | KLayout XOR of Activ, GatPoly, Metal1 against every kit stdcell and io cell: no cell of ours equals one |
| `make logic` | Magic extraction (R and C) of every cell, ngspice at tt 3.30 V 27 C and ss 2.97 V 125 C over every input vector and every single-input transition, against the Verilog view run in Icarus |
| `make verilog` | regenerate `lib/wr33.v` (functional model; specify delays and flop checks read from the typical Liberty `lib/wr33_tt_3p30v_27c.lib` at 0.06 ns input transition and 0.01 pF, each the arc's unconditional (worst-state) group; a test compares every figure with the Liberty, to the 0.001 ns written) |
| `make lef` | regenerate `lib/wr33.lef` (SITE `wr33site`, one MACRO per cell, from the generator's geometry; use with the kit's `sg13g2_tech.lef`) |
| `make char CORNER=ff_3p63v_125c` | Liberty of any corner by name (`tt_3p30v_27c`, `tt_3p30v_125c`, `ss_2p97v_125c`, `ff_3p63v_m40c`, `ff_3p63v_125c`; several allowed) into `lib/wr33_<corner>.lib` |
| `make libs` | regenerate the four committed Liberty corners (one extraction, one pool of `JOBS` ngspice processes) |
| `make char CORNER=ss_2p97v_125c CELLS="wr33_dfrbp_1 wr33_dfrbp_2" OUT=build/flops` | a Liberty of some cells alone (library `wr33_<corner>_subset`, read beside the committed one without a clash) |
| `make charcheck` | re-simulate the committed Liberty (every arc and side state at an off-grid and a table-edge point, every leakage entry), then its integrity (functions, area, pins, arcs, monotonic tables, provenance) |
| `make xcheck` | the committed Liberty against an independent simulation of the Magic R+C extraction (`wardrow/xcheck`: its own decks, PWL stimuli, `.meas` measurements and port reading; nothing of the characterizer but the Liberty reader): every arc and side state at two grid points (the default group against the worst state, `timing_sense` from the simulation), input capacitance, internal energy, leakage per state; the flop's clock-to-output, clear and preset at both clock levels (the unconditional group within 0.90-1.10 of the worse), each constraint and pulse width (clock pulses with D = 1 and D = 0) moved 15 % (at least 20 ps) to the unsafe side must fail its own criterion and to the safe side pass; within 10 % of the simulation; one line per problem, exit 1 on any (the four committed corners, all 58 cells: 2264 simulations, 1 min 53 s on 6 jobs, 9.6 CPU-minutes; `CELLS=".."` and `BUILD=<folder>` as for `make char`). An operating point that ngspice reaches by any of its own ways (gmin stepping, source stepping, its transient op) is judged; one it reaches by none is an error. `make test` runs `make xcheck` from the repository root on wr33_o211ai_2 at every corner (a relative build folder; at ff -40 C its B1 arc reaches its operating point only by the transient op), and a sample of every entry type at tt and ss (`tests/test_xcheck.py`), with planted faults (a table x 2 and x 0.5, rise and fall swapped, a state's table in the default group, a flipped `timing_sense`) |
| `make bench` | characterization benchmark of one corner at 2 and 4 jobs, writes `docs/reports/char_bench.md` |
| `make qor` | our 11 extracted cells under the peer's own bench (`tests/fixtures/peer_qor.csv`, copied by `make peer-fixture`, never retyped) at tt 27 C, tt 125 C, ss 125 C: per cell before (`docs/reports/qor_before.csv`, `python -m wardrow.char.qor --before`), after and peer, geo-mean targets; writes `docs/reports/qor.md` and `qor.csv` |
| `make demo` | block flow (`flow/`, `wardrow/flow/`): the M/A counter decode (`demo/ma_decode.v`), the whole counter with its registers (`demo/ma_counter.v`) and a block of every cell, synthesised by Yosys onto the slow corner `lib/wr33_ss_2p97v_125c.lib` (`abc -D` at the period; registers by `dfflibmap`), placed, repaired at ss (slew, capacitance, fanout, setup; any of our drives), for the counter a clock tree of our buffers (`clock_tree_synthesis -buf_list` wr33_buf_2..16) and hold repair, routed by OpenROAD, merged with our GDS (KLayout), kit DRC and deep LVS, Icarus simulation of the synthesised and routed netlists against `demo/ma_reference.py` (the counter: every valid M, A from reset, cycle by cycle and N = 8 M + A, in one run of `demo/tb_counter.v`); writes `docs/reports/demo_timing.md` (OpenSTA at ss, tt and ff -40 C on OpenRCX parasitics of the routed wires, each corner on the rules `docs/specification.md` section 4 pairs it with (the kit's reference rules: its min/max set does not bound them), refused unless what OpenSTA applied is what the specification asks (`wardrow/flow/applied.py`): the decode's worst path, the counter's fastest clock from its worst flop-to-flop path and its hold at every corner; leakage at ss and tt 125 C). Output in `build/flow/<block>/` |
| `make flowutil` | core sizing proof: the ~4000 um2 `tests/cases/flow_util.v` block at utilisation 0.78 and 0.85 through the flow, DRC and LVS; writes `docs/reports/flow_util.md` (about 6 min) |
| `make orfs DESIGN=gcd` | OpenROAD-flow-scripts (`$FLOW_HOME`) on its own kit design `gcd` with only the design's `PLATFORM` line changed to `wardrow` (`platform/`), to the final GDS, and the same design on the kit's `ihp-sg13g2` platform beside it; on each `6_final.gds` the kit's DRC (`--no_density`) and deep LVS (verdict from the log), OpenSTA at each platform's slow corner on OpenRCX's parasitics; writes `docs/reports/orfs.md` (`wardrow/orfs.py`; any other design of ORFS's `ihp-sg13g2` writes `build/orfs/<design>.md`). Output in `build/orfs/` |
| `make check` | all of the above checks |
| `make render CELL=wr33_inv_1` | PNG of a cell (KLayout) |
| `make datasheets` | one page per cell `docs/datasheets/<cell>.md` (function, truth table with leakage per state, CDL transistors, KLayout picture in the kit's colours, size, pin C, delay/transition/energy at tt 27 C and ss 125 C, worst-state leakage at 125 C on top; all from the committed Liberty, LEF and CDL), `docs/comparison.md` (beside the kit's 1.2 V `sg13g2_stdcell`), `docs/library.md`, and a one-page PDF per cell in `build/datasheets/`; `FF125=lib/wr33_ff_3p63v_125c.lib` adds the fast-hot corner and writes under `build/datasheets/` only (`docs/library.md` says why) |
| `make lsweep` | channel-length sweep, writes `docs/reports/l_sweep.md` |
| `make sizing` | the sizing study behind the rule (P/N ratio, PMOS length, stack gains; kit models), writes `docs/reports/sizing.md` |
| `make schmitt` | thresholds VT+ / VT- and hysteresis of the extracted Schmitt buffers at every corner (DC sweep up and down) against their limits, writes `docs/reports/schmitt.md`; fails when one is out |
| `make schmittsweep` | the feedback-width sweep behind `feedback_ratio` (schematic, five corners, delay), writes `docs/reports/schmitt_sweep.md` |
| `make leakage` | leakage and drive per cell (hand CDL, kit models), writes `docs/reports/leakage.md` |
| `python -m wardrow.rowstudy` | row-height study: candidate rows sized by the rule, routed, QoR-measured on extracted cells, ranked by area x delay at the leakage budget; writes `docs/reports/row_height.md` (`--jobs 6`: about 5 min) |

Any block: `python -m wardrow.flow --verilog F.v [F2.v ...] --top T --period NS --util U` (period in ns,
default 1.4545; utilisation 0 < U < 1 as global placement sees it, padding and taps counted, default 0.5);
the named blocks (`ma_decode`, `ma_counter`, `allcells`, `flow_util`) take `--period` / `--util` too. A
block with a clock (`Block.clock`, the counter's `clk`) is timed against a real clock at that port (its other
inputs and its outputs at a flop's clock pin, `flow/block.sdc`), gets a clock tree and hold repair; without
one a virtual clock launches its inputs and captures its outputs. Synthesis maps registers onto the library's
reset flop (a falling-edge or set flop built from it exactly) and refuses a latch, a flop with set and reset,
and a register with an initial value.

Any command takes `--rules FILE` (a different rule table, e.g. for a planted fault) and cell names.
`all` names every cell of the library (e.g. beside a cell given twice);
`python -m wardrow.views.lef OUT CELL ...` writes a LEF of the cells named.

## OpenROAD-flow-scripts platform

`platform/` is an OpenROAD-flow-scripts platform of the library, written as ORFS's own are: a design
made for ORFS's `ihp-sg13g2` platform runs on wardrow when its `config.mk` says `export PLATFORM =
wardrow` and make is given the folder, `make -C $FLOW_HOME DESIGN_CONFIG=<config.mk>
PLATFORM_DIR=<this repository>/platform WORK_HOME=<a work folder>` (ORFS looks a platform up by
name under `$FLOW_HOME/platforms` unless `PLATFORM_DIR` is given; a design whose `config.mk` finds
its SDC under `$(DESIGN_HOME)/$(PLATFORM)/` needs `DESIGN_HOME` pointed at a copy, as `make orfs`
stages it). It needs `PDK_ROOT` (the kit's tech LEF, KLayout tech, layer map and OpenRCX rules are
read from `$PDK_ROOT/ihp-sg13g2`) and `build/gds/wardrow33.gds` (run `make` first; `WARDROW_GDS`
names another build). It maps and repairs on the slow corner (`LIB_FILES` = `SLOW_LIB_FILES`, ss
2.97 V 125 C; `TYP_LIB_FILES`, `FAST_LIB_FILES` name tt 27 C and ff -40 C), places on `wr33site`
with no tap insertion (every cell carries its taps), lays followpins at the cells' own rail width
read from the LEF (`platform/pdn.tcl`, with a TopMetal1/2 ring and straps), makes tracks from the
tech LEF and takes wire RC from it (shared with `flow/`), fills with `wr33_fill_1/2/4`, ties with
`wr33_tiehi`/`wr33_tielo`, never uses the Schmitt buffers or the stand-alone tap, and maps a flop
without reset onto `wr33_dfrbp` with `RESET_B` tied high (ORFS's plain `dfflibmap`). ORFS's own `make
drc`/`make lvs` have no deck here: run the kit's `run_drc.py --no_density` and `run_lvs.py
--run_mode=deep` on `6_final.gds` against ORFS's `6_final_concat.cdl` (its `6_final.cdl` and our
hand CDL), as `make orfs` does. `make test` runs `tests/cases/orfs_small` through it
(`tests/test_orfs.py`).

## Extraction

Parasitic extraction uses **Magic** with the kit's tech (`libs.tech/magic/ihp-sg13g2.magicrc`):
`extract do resistance`, `extresist all`, `ext2spice cthresh 0 rthresh 0 extresist on`
(`wardrow/magic/extract.tcl`). It is part of the kit, recognises `sg13_hv_nmos`/`sg13_hv_pmos`,
writes devices the kit's ngspice models accept, runs in the project's own Python 3.11 and takes
about 0.5 s a cell. klayout-pex would need a separate Python 3.12 venv and carries its own copy
of the LVS deck; it brings nothing we need here. Benches read the port order from each extracted
`.subckt` header (Magic orders ports its own way).

## Liberty

`lib/wr33_<corner>.lib`, committed for tt 3.30 V 27 C, tt 3.30 V 125 C, ss 2.97 V 125 C and
ff 3.63 V -40 C (`ff_3p63v_125c` on demand), by our own characterizer (`wardrow/char/nldm.py`,
`liberty.py`, template `wardrow/views/templates/liberty.lib.j2`) on the Magic-extracted cells:

- NLDM `cell_rise/fall`, `rise/fall_transition`, `internal_power` per arc over a 7 x 7 grid:
  input transition 0.05 .. 3 ns (a fast driver up to the largest slew we allow anywhere),
  load 5 .. 160 fF times the drive (about one inv_1 input up to some 25 fanouts or a long route);
  `max_capacitance` is where the pin's slowest output transition reaches 3 ns, so a cell never
  hands the next stage a slew outside the tables. 20/80 % slews, 50 % delay, derate 1.0.
- Input capacitance from the charge the input source delivers (Miller included); that charge and
  the supply's, for the energy, are read from charge integrators in the circuit (a current-
  controlled current source into a capacitor), exact whatever the time steps; `leakage_power`
  for every input state (`when`) and `cell_leakage_power`; how leakage is read (VSS side, VSS at
  the simulator's ground, no gmin across junctions) is written in each file's header.
- Side states (honest arcs): every arc is characterised in every side-input state in
  which the output follows the input (a22oi A1: (B1,B2) in 00, 01, 10; a221oi C1: nine; inv, buf,
  nand, nor, and3: one). An arc with one state is one unconditional `timing` group. An arc with
  several is an unconditional (default) group holding, point by point, the worst (largest) delay
  and transition over its states, then one group per state with `when` and `sdf_cond`
  (`when : "A2&!B1"; sdf_cond : "A2==1'b1 && B1==1'b0";`): STA without state information times
  max paths on the worst state and min paths on the best; case analysis or SDF COND picks a
  state. `internal_power` has one group per state with `when` and no unconditional group (energy
  is averaged, not bounded). OpenSTA 3.1 ignores `when` on output internal power and weights each
  group by its pin's sensitization, so it over-weights a pin with several state groups. Each
  file's header says all this. The first-state tables published before were optimistic: at tt 27 C
  a21oi B1->Y rise at A1 A2 = 00 (both PMOS on) is 15-36 % below the worst state over the grid,
  a221oi C1->Y rise at all-zero sides 24-56 % below.
- One ngspice process per arc and side state (one instance; a transient's cost grows faster than
  the instances it holds) and one per cell for leakage, all corners in one pool of `JOBS`; the
  grid walked with `alter` and one small transient per point (reltol 1e-4, trtol 1, largest step
  one no-load hold, 10 ns: delays within 0.35 %, transitions within 1 % of a run at reltol 1e-5
  and 0.02 ns steps). A point that does not converge, never crosses 50 % or does not
  settle stops the run naming cell, arc (and state), corner and grid point; nothing is written.
- Every Liberty ends with a provenance trailer (`wardrow/char/provenance.py`): digests of the
  characterizer's code (`wardrow/char/codetext.py`: its syntax tree as one text, comments,
  docstrings and layout left out, the same under Python 3.11 to 3.13, which `ast.dump`'s is not), the kit's ngspice models and OSDI
  devices, the ngspice version, every cell's extracted netlist, and of every byte above the last
  line. Characterization is deterministic (`docs/reports/char_bench.md`: identical bytes at 2 and
  4 jobs), so matching digests prove what regenerating all four corners (45 min on 2 cores) proved.
- `make test` and `make charcheck` check each file's integrity (`wardrow/char/integrity.py`, no
  simulation): every output `function` equals the description's and the Verilog model's over all
  input states, `area` equals the LEF SIZE, the pins and arcs are exactly those the description
  implies (one group per sensitizing state, the default the point-by-point worst, the timing sense
  the function's), delay and transition grow with load along every row, a leakage entry per state,
  and the provenance against today's code, models and extraction. `make test` also characterizes
  a sample (inv_1, a21oi_1, nor3_1) afresh and requires its committed bytes, reads each file with
  OpenSTA (any warning fails) and times `tests/cases/sta_chain.v` (through a21oi B1 the max delay
  must be the default group's and the min delay the best state's), and re-simulates
  (`wardrow/char/recheck.py`) every arc of every cell in every side state at an off-grid point and
  at a table edge (each entry within 10 % of its simulation, |Liberty - simulated| <= 0.10 x
  simulated, on either side; the default group against the worst simulated state) and every
  leakage entry with VDD instead of VSS at ground (within 10 %). At every committed corner one
  entry of each kind (delay, transition, setup constraint, leakage; of nand2_1 and the flop)
  scaled by 0.88 or 1.13 at a grid point the re-simulation reads must be the one problem found,
  and scaled by 0.96 or 1.04 must pass.
  Planted faults (a leakage entry halved, a delay halved where the re-simulation does not look, a
  wrong function, a wrong area, a per-state entry above its default) are each caught by the check
  that should catch them.

### Sequential cells

The flip-flops (`cells.FLOPS`: `wr33_dfrbp_1/2`, rising-edge D, active-low asynchronous
`RESET_B`, outputs `Q` = IQ and `Q_N` = IQN) are characterized by `wardrow/char/seq.py` (benches
in `seqbench.py`, Liberty groups in `seqlib.py`, integrity in `seqcheck.py`) through the same
`make char` / `make libs` pool, on the extracted netlist (`wardrow/char/netlists.py`). Each
file's header states the method; in short:

- `ff ("IQ","IQN")` with `clocked_on`, `next_state`, `clear`; `clock : true` on `CLK`;
  `rising_edge` arcs CLK -> Q / Q_N (clock transition x load, one transient per point: reset,
  captures of 1 and 0, clock edges that change nothing), `clear` RESET_B -> Q and `preset`
  RESET_B -> Q_N (Liberty times a clear arc on the output's fall, a preset arc on its rise),
  each simulated with the clock low and with the clock high (the clock high slows the preset
  arc by 14-18 %: the master latch holds against the clear): an unconditional group holding,
  point by point, the worst of the two clock levels (STA's max delay), then one group per
  level (`when : "!CLK"` / `"CLK"`, with `sdf_cond`).
- `setup_rising` / `hold_rising` on D (rise and fall constraint), `recovery_rising` /
  `removal_rising` on RESET_B over (constrained transition x clock transition), and
  `min_pulse_width` of the clock high / low and RESET_B low over the pin's transition (the worse
  of D = 0 and D = 1: a low clock pulse before the capture of a 1 needs about 1.6 times the width
  of one before a 0): each a bisection inside ngspice to 1 ps on the smallest load, from the state the previous cycle left
  (every node `.ic` from a transient that put it there). Criterion: both outputs reach the new
  level with at most 10 % more delay than at the relaxed end (setup: D early); removal: both
  outputs stay within 10 % of VDD of their reset levels. A bracket whose failing end passes
  stops the run.
- internal power of the pins' own edges and, on Q, of the edges that switch the outputs (minus
  the pin's own and the load's C V^2); leakage per state of the inputs and the stored value
  (a transient sets each state, then a DC operating point from there).
- `make charcheck` / `make test`: the integrity check knows the ff group, the clock, the groups
  the description implies (a reset arc's unconditional group exactly the pointwise worst of its
  clock levels), growing delays and non-negative setup-hold and recovery-removal windows; the re-simulation checks clock-to-Q of Q and setup of both D edges at an off-grid and
  a table-edge point, and every leakage state.
- `lib/wr33.v`: an `always` model with the asynchronous reset and a specify block with the
  CLK -> Q/Q_N and RESET_B -> Q/Q_N paths and `$setup`, `$hold`, `$recovery`, `$removal`,
  `$width` on a notifier; a violation makes Q and Q_N unknown. Icarus ignores specify timing
  checks, so under Icarus the model makes the same checks on `$realtime` (an event in the time
  step of the clock edge is no hold or removal violation: zero-delay netlists work).
- `make logic` (once the flop is in `CELLS`): a reset, its release and a clocked sequence (both
  D values, both Q edges, a reset of a 1) at tt and ss against the model in Icarus.
- A Liberty of a subset of the cells (`make char ... CELLS="..."`) is library
  `wr33_<corner>_subset`, so that it can be read beside the whole library (OpenSTA refuses two
  libraries of one name with a warning). `python -m wardrow.char.seqsummary LIB...` prints a
  flop's key figures from any Liberty.

## Layout of the repository

- `rules/sg13g2.csv` every SG13G2 value the generator uses, named as the kit deck spells it, with
  the kit key and file it comes from; `rules/layers.csv` layer numbers; `rules/template.csv` our
  template choices (row tracks, bands, lengths, the sizing rule's unit width, P/N ratio and
  measured stack gains, the tie cells' length, every cell's drives and stage tapers, tap and fill
  widths, the stick generator's and router's search limits, names); `rules/row_candidates.csv`
  the rows of the row-height study.
- `wardrow/` `rules` (tables), `template` (row, rails, wells, taps), `layout` (columns, contacts,
  poly, routing, pins), `sizing` (the one sizing rule), `cells` (stick diagrams, drives, stage
  composition), `gds`, `library`,
  `route` (cell router: Metal1, and vertical Metal2 on the Metal2 tracks only for a cell that
  Metal1 alone does not route; `docs/template.md`), `verify/` (kit DRC, kit LVS, tap check, XOR,
  abutment array, pin access, shape identity of two GDS: `python -m wardrow.verify.same`),
  `char/` (ngspice benches: L sweep, sizing study, leakage, NLDM characterization, Liberty
  re-check, bench, QoR beside the peer), `flow/` (block flow drivers), `rowstudy` (row height).
- `cells/<name>/<name>.cdl` hand-written schematics (the LVS reference).
- `platform/` the OpenROAD-flow-scripts platform (`config.mk`, `pdn.tcl`, `make_tracks.tcl`,
  `setRC.tcl`); `wardrow/orfs.py` runs ORFS on it (`make orfs`).
- `lib/wr33.v` Verilog view (functional model and `specify` delays) and `lib/wr33.lef`, generated
  by `wardrow/views`; tests fail when either is stale.
- `docs/template.md` the row template, channel-length and height choices; `docs/reports/` short
  generated reports.
- `tests/` pytest; `tests/cases/` inputs we write.

## Cells

58 cells, one row height (5.88 um, 14 tracks), one site (`wr33site`, 0.48 um); sizes in
[`docs/reports/cells.md`](docs/reports/cells.md), leakage and drive per cell in
[`docs/reports/leakage.md`](docs/reports/leakage.md):

- `tap`, `fill_1/2/4`, `tiehi`, `tielo`
- `inv_1/2/4/8/16`, `buf_2/4/8/16`
- `nand2/3/4`, `nor2/3/4`, `and3`, `a21oi`, `a22oi`, `a211oi`, `a221oi`, `o21ai`, `o22ai`, `o211ai`,
  each at drive 1 and 2; `nand2`, `nor2`, `a21oi`, `o21ai`, `and3` also at drive 4
- `xor2` (pins A, B, X), `xnor2` (A, B, Y), `mux2` (A0, A1, S, X = S ? A1 : A0), at drive 1 and 2;
  pin names as the kit's `sg13g2_xor2` / `sg13g2_xnor2` / `sg13g2_mux2`

- `dfrbp` (CLK, D, RESET_B, Q, Q_N: positive-edge D flip-flop, active-low asynchronous reset,
  three NAND latches) at drive 1 and 2, 41 and 45 sites, the only cells with in-cell Metal2
- `schmitt` (A, X = A with hysteresis: the six-transistor stage and an output inverter,
  `docs/template.md`) at drive 1 and 2; thresholds and hysteresis at every corner in
  [`docs/reports/schmitt.md`](docs/reports/schmitt.md); never picked by synthesis or the resizer

All prefixed `wr33_`. Each has a hand-written `cells/<name>/<name>.cdl`.
