"""Every limit of the logic check and of the characterizer's own verdicts, planted just past it on
each side (must fail) and just inside (must pass); where the verdict runs over several vectors,
samples, cells, corners, arcs, outputs or points, one item is planted past while the rest sit just
inside. The limits are written here as the specification states them, never read from the code:

- logic check (wardrow.char.logic): an output sample within 0.10 x VDD of the rail the Verilog
  view gives (combinational vectors and flop samples); a tie output within 0.10 x VDD of its rail
  under its load; a tap or fill cell draws less than 1 nA between the rails;
- settling (nldm.timing, seq._sequence_results): an output ends its window within 0.02 x VDD of
  its rail;
- constraint searches (seqbench._judge): a watched delay at most 10 % over the reference, a quiet
  output within 0.10 x VDD of its level;
- flop state (seq._check_state): each output within 0.1 x VDD of the level the stored value gives;
- bisection (seqbench.run_search): a search that needs 60 halvings is refused, 59 pass.

The verdicts are pure functions fed synthetic values, or ngspice on a synthetic netlist (a
behavioural source, no transistor) of well under a second."""
from pathlib import Path
from types import SimpleNamespace

import pytest

from wardrow import WardrowError
from wardrow.cells import by_name
from wardrow.char import logic, nldm, seq, seqbench, spice

VDD = {"tt": 3.30, "ss": 2.97}          # the logic check's corners (logic.CORNERS)
FLOP = "wr33_dfrbp_1"


def test_corners_are_the_benches():
    assert {k: v for k, (v, _) in logic.CORNERS.items()} == VDD


# ---- logic check: output level against the Verilog view (0.10 x VDD) --------------------------

PAST = {0: 0.11, 1: 0.89}               # x VDD: just past the limit for an expected 0 / 1
INSIDE = {0: 0.09, 1: 0.91}             # x VDD: just inside


def _nand2_truth():
    return {v: int(not all(v)) for v in [(0, 0), (0, 1), (1, 0), (1, 1)]}


@pytest.mark.parametrize("corner", sorted(VDD))
@pytest.mark.parametrize("want", [0, 1])
def test_logic_vector_level_margin(corner, want, planted):
    """nand2 through its whole input walk, every sample just inside; then each step that expects
    `want`, one at a time, just past: exactly that step fails."""
    cell, vdd, truth = by_name("wr33_nand2_1"), VDD[corner], _nand2_truth()
    walk = logic.hypercube_walk(2)
    inside = {f"s{s}": INSIDE[truth[v]] * vdd for s, v in enumerate(walk)}
    assert logic.vector_failures(cell, corner, vdd, walk, inside, truth) == []
    steps = [s for s, v in enumerate(walk) if truth[v] == want]
    assert steps
    missed = []
    for s in steps:
        fails = logic.vector_failures(cell, corner, vdd, walk, {**inside, f"s{s}": PAST[want] * vdd}, truth)
        vec = dict(zip(cell.pins_in, walk[s]))
        if not (len(fails) == 1 and f"inputs {vec} gave" in fails[0] and f"Verilog says {want}" in fails[0]):
            missed.append((s, fails))
    assert planted(f"nand2_1 {corner}: one vector expecting {want} at {PAST[want]} VDD "
                   f"(the rest at {INSIDE[0]} / {INSIDE[1]} VDD pass)", "logic check, output level",
                   not missed), missed


def test_logic_level_ok_each_side():
    """The single-sample verdict at both corners: 0.09 / 0.91 VDD pass, 0.11 / 0.89 VDD fail."""
    for vdd in VDD.values():
        assert logic.level_ok(0.09 * vdd, 0, vdd) and not logic.level_ok(0.11 * vdd, 0, vdd)
        assert logic.level_ok(0.91 * vdd, 1, vdd) and not logic.level_ok(0.89 * vdd, 1, vdd)
        assert not logic.level_ok(None, 0, vdd) and not logic.level_ok(None, 1, vdd)


@pytest.mark.parametrize("want", [0, 1])
def test_flop_sample_level_margin(want, planted):
    """The flop sequence's samples (Q and Q_N at every sample time), every one just inside; then
    each sample of an output expecting `want`, one at a time, just past: exactly it fails."""
    cell, corner = by_name(FLOP), "ss"
    vdd = VDD[corner]
    _, samples, _ = logic.seq_events(cell)
    bits = ["10" if k % 2 else "01" for k in range(len(samples))]
    inside = {f"s{k}_{o.lower()}": INSIDE[int(b)] * vdd for k, bb in enumerate(bits) for o, b in zip(cell.outputs, bb)}
    assert logic.sample_failures(cell, corner, vdd, samples, bits, inside) == []
    missed, tried = [], 0
    for k, bb in enumerate(bits):
        for o, b in zip(cell.outputs, bb):
            if int(b) != want:
                continue
            tried += 1
            vals = {**inside, f"s{k}_{o.lower()}": PAST[want] * vdd}
            fails = logic.sample_failures(cell, corner, vdd, samples, bits, vals)
            if not (len(fails) == 1 and f"{o} = " in fails[0] and f"at {samples[k] * 1e9:.2f} ns" in fails[0]):
                missed.append((k, o, fails))
    assert tried == len(samples)
    assert planted(f"{FLOP} {corner}: one sample expecting {want} at {PAST[want]} VDD (the rest just inside)",
                   "logic check, flop sequence level", not missed), missed


# ---- logic check: tie output under load, tap/fill supply current -------------------------------

def _tie_fails(levels):
    """Failures over both tie cells at both corners; levels {(cell, corner): x VDD}."""
    return [f for (name, corner), x in levels.items()
            for f in logic.tie_failures(by_name(name), corner, VDD[corner], x * VDD[corner], int(name.endswith("hi")))]


@pytest.mark.parametrize("name", ["wr33_tiehi", "wr33_tielo"])
def test_tie_output_margin(name, planted):
    """tiehi at 0.89 VDD / tielo at 0.11 VDD fails at one corner while the other three cell-corners
    sit just inside (0.91 / 0.09 VDD), which pass."""
    want = int(name.endswith("hi"))
    items = [(c, k) for c in ("wr33_tiehi", "wr33_tielo") for k in sorted(VDD)]
    inside = {(c, k): INSIDE[int(c.endswith("hi"))] for c, k in items}
    assert _tie_fails(inside) == []
    missed = []
    for corner in sorted(VDD):
        fails = _tie_fails({**inside, (name, corner): PAST[want]})
        if not (len(fails) == 1 and fails[0].startswith(f"{name} {corner}: tie output")):
            missed.append((corner, fails))
    assert planted(f"{name}: output at {PAST[want]} VDD at one corner (the rest just inside)",
                   "logic check, tie output", not missed), missed


@pytest.mark.parametrize("sign", [1, -1])
def test_rail_current_limit(sign, planted):
    """One of tap and fills at one corner draws 1.2 nA (either direction) while every other draws
    0.8 nA: exactly it fails; at 0.8 nA everywhere nothing fails."""
    items = [(c, k) for c in ("wr33_tap", "wr33_fill_1", "wr33_fill_2", "wr33_fill_4") for k in sorted(VDD)]

    def fails(currents):
        return [f for (c, k), i in currents.items() for f in logic.rail_failures(by_name(c), k, i)]
    inside = {it: sign * 0.8e-9 for it in items}
    assert fails(inside) == []
    missed = []
    for c, k in items:
        got = fails({**inside, (c, k): sign * 1.2e-9})
        if not (len(got) == 1 and got[0].startswith(f"{c} {k}: ")):
            missed.append((c, k, got))
    assert planted(f"tap/fill: one cell-corner at {sign * 1.2:+g} nA (the rest at {sign * 0.8:+g} nA)",
                   "logic check, tap/fill supply current", not missed), missed


# ---- settling: the output ends each window within 0.02 x VDD of its rail -----------------------

def _two_input_cell(path, name, ends, vdd):
    """A netlist of `name` (ports A B Y VDD VSS) whose Y is a behavioural source interpolating
    bilinearly between the levels `ends` {(A, B): x VDD} at the four input corners."""
    def w(pin, bit):
        return f"v({pin})" if bit else f"({vdd:g}-v({pin}))"
    terms = " + ".join(f"{x * vdd:.6g}*{w('A', a)}*{w('B', b)}" for (a, b), x in ends.items())
    Path(path).write_text(f".subckt {name} A B Y VDD VSS\nBY Y VSS V = ({terms})/{vdd * vdd:.6g}\n"
                          f"RVDD VDD VSS 1e9\n.ends\n")
    return path


# output edge -> (cell, the input state where only the B arc's window of that edge ends, its rail
# x VDD, the levels at the other states): in nand2 only the B arc's rise ends at A=1 B=0 (the A
# arc's at A=0 B=1); in nor2 only the B arc's fall ends at A=0 B=1 (the A arc's at A=1 B=0).
SETTLE_CASES = {"rise": ("wr33_nand2_1", (1, 0), 1.0, {(0, 0): 1.0, (0, 1): 0.985, (1, 1): 0.015}),
                "fall": ("wr33_nor2_1", (0, 1), 0.0, {(0, 0): 0.985, (1, 0): 0.015, (1, 1): 0.0})}


def _timing(tmp_path, tag, name, ends):
    vdd = VDD["tt"]
    net = _two_input_cell(tmp_path / f"{tag}.sp", name, ends, vdd)
    return nldm.timing(by_name(name), net, "tt", "tt", vdd, 27, tmp_path / tag, [(0.05, 0.005)])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_nldm_settling_limit(edge, tmp_path, planted):
    """One arc's output ends its `edge` window 0.025 VDD short of the rail while the other arc's
    windows end 0.015 VDD short (or on the rail): the run stops naming that arc and edge; at
    0.015 VDD short it passes."""
    name, state, rail, rest = SETTLE_CASES[edge]
    short = {0.025: None, 0.015: None}
    for d in short:
        level = rail - d if rail else d
        try:
            short[d] = _timing(tmp_path, f"{edge}_{d}", name, {**rest, state: level})
        except WardrowError as e:
            short[d] = e
    past, inside = short[0.025], short[0.015]
    assert isinstance(inside, dict) and len(inside) == 2, inside
    caught = isinstance(past, WardrowError) and f"arc B->Y (output {edge})" in str(past) and "not settled" in str(past)
    assert planted(f"{name}: B->Y output {edge} ends 0.025 VDD short of its rail (0.015 VDD passes)",
                   "NLDM settling", caught), past


def _flop_tags(kind, out):
    """Tags and every measured value of one clk_q or clear point at the smallest load, each
    level tag on its rail."""
    cell = by_name(FLOP)
    loads = nldm.loads_pf(cell)
    bench = seqbench.Bench(cell, Path("unused.spice"), "tt", "tt", VDD["tt"], 27, {o: loads[0] for o in cell.outputs},
                           loaded=out)
    _, tags = seq._sequence_point(bench, kind, 0, nldm.SLEWS_NS[0], loads[0])
    vals = {t: (VDD["tt"] * extra[1] if what == "level" else 1e-10) for t, (what, _, extra) in tags.items()}
    return cell, tags, vals, (nldm.SLEWS_NS[0], loads[0])


@pytest.mark.parametrize("want", [1, 0])
def test_flop_sequence_settling_limit(want, planted):
    """Every level the clk_q and clear benches read, one at a time, 0.025 VDD short of its rail
    (output ending at `want`) while the rest sit 0.015 VDD short: exactly that window fails; all
    at 0.015 VDD short pass."""
    vdd, missed, tried = VDD["tt"], [], set()
    for kind in ("clk_q", "clear"):
        for out in ("Q", "Q_N"):
            cell, tags, vals, point = _flop_tags(kind, out)
            events = seq.sequence(cell, kind)

            def results(v):
                return seq._sequence_results(cell, "tt", kind, out, events, [point], tags, v, "", vdd, "run")

            def short(t, d):
                return vdd - d if tags[t][2][1] else d
            inside = {**vals, **{t: short(t, 0.015 * vdd) for t in tags if tags[t][0] == "level"}}
            results(inside)
            for t, (what, k, extra) in tags.items():
                if what != "level" or extra[1] != want:
                    continue
                tried.add((kind, out, extra[0]))
                try:
                    results({**inside, t: short(t, 0.025 * vdd)})
                    missed.append((kind, t, "passed"))
                except WardrowError as e:
                    if f"output {extra[0]} at" not in str(e) or f"edge {k + 1} of the bench" not in str(e):
                        missed.append((kind, t, str(e)))
    assert tried == {(k, b, o) for k in ("clk_q", "clear") for b in ("Q", "Q_N") for o in ("Q", "Q_N")}
    assert planted(f"{FLOP} clk_q/clear: one window's output ending at {want} 0.025 VDD short "
                   f"(the rest 0.015 VDD short)", "flop bench settling", not missed), missed


# ---- constraint searches: pushout 10 %, glitch 0.10 x VDD -------------------------------------

T_RESP, REF = 1e-9, 1e-9


def _switching(q_delay, qn_delay, vdd):
    """Q rises and Q_N falls, crossing mid-rail `*_delay` after T_RESP (0.2 ns ramps)."""
    waves = {"Q": seqbench.Wave(0).edge(T_RESP + q_delay, 0.2e-9, vdd),
             "Q_N": seqbench.Wave(vdd).edge(T_RESP + qn_delay, 0.2e-9, 0)}
    return seqbench.Search(waves, T_RESP, 0.5e-9, 5e-9, [("Q", 1), ("Q_N", 0)], False, 0.0, 1.0, 0.2e-9)


def _quiet(q_peak, qn_dip, vdd):
    """Q (held at 0) bumps to `q_peak` and back, Q_N (held at VDD) dips to `qn_dip` and back."""
    waves = {"Q": seqbench.Wave(0).edge(2e-9, 0.2e-9, q_peak).edge(3e-9, 0.2e-9, 0),
             "Q_N": seqbench.Wave(vdd).edge(2e-9, 0.2e-9, qn_dip).edge(3e-9, 0.2e-9, vdd)}
    return seqbench.Search(waves, T_RESP, 0.5e-9, 5e-9, [("Q", 0), ("Q_N", 1)], True, 0.0, 1.0, 0.2e-9)


def _judge_cases(vdd):
    return {"push_q": (_switching(1.11 * REF, REF, vdd), 0), "push_qn": (_switching(REF, 1.11 * REF, vdd), 0),
            "push_in": (_switching(1.09 * REF, 1.09 * REF, vdd), 1),
            "glitch_q": (_quiet(0.11 * vdd, vdd, vdd), 0), "glitch_qn": (_quiet(0.0, 0.89 * vdd, vdd), 0),
            "glitch_in": (_quiet(0.09 * vdd, 0.91 * vdd, vdd), 1)}


def test_search_pushout_and_glitch_limits(tmp_path, planted):
    """seqbench._judge's own control lines, one transient per case in one ngspice run, on outputs
    driven by sources: a delay 11 % over the reference on Q alone or on Q_N alone fails, 9 % on
    both passes; a quiet Q at 0.11 VDD or a quiet Q_N at 0.89 VDD fails, 0.09 / 0.91 VDD pass."""
    vdd = VDD["tt"]
    cell = SimpleNamespace(name="sources", pins_in=(), outputs=("Q", "Q_N"))
    bench = seqbench.Bench(cell, Path("unused.spice"), "tt", "tt", vdd, 27, {"Q": 0.005, "Q_N": 0.005})
    cases = _judge_cases(vdd)
    body = [f"let {bench.vector(f'w_ref{k}')} = {REF}" for k in range(2)]
    for name, (s, _) in cases.items():
        body += seqbench._judge(bench, s, True) + [f"let {bench.vector('ok_' + name)} = w_ok"]
        if not s.quiet:
            body += [f"let {bench.vector(f'd{k}_{name}')} = w_d{k}" for k in range(2)]
    body.append("print " + " ".join(bench.keep))
    deck = ["* outputs from sources", "V_Q n_q 0 0", "V_Q_N n_q_n 0 0", "R_Q n_q 0 1meg", "R_QN n_q_n 0 1meg"]
    vals, _ = spice.run("\n".join(deck + bench.script(body)) + "\n", tmp_path / "judge")
    assert vals["d0_push_q"] == pytest.approx(1.11 * REF, rel=1e-3)
    assert vals["d1_push_qn"] == pytest.approx(1.11 * REF, rel=1e-3)
    assert vals["d0_push_in"] == pytest.approx(1.09 * REF, rel=1e-3)
    got = {name: vals[f"ok_{name}"] for name in cases}
    right = {name: got[name] == ok for name, (_, ok) in cases.items()}
    planted("Q alone, then Q_N alone, switching 11 % later than the reference (9 % passes)",
            "constraint search pushout", right["push_q"] and right["push_qn"] and right["push_in"])
    planted("quiet Q at 0.11 VDD (0.09 passes)", "constraint search glitch", right["glitch_q"] and right["glitch_in"])
    planted("quiet Q_N at 0.89 VDD (0.91 passes)", "constraint search glitch",
            right["glitch_qn"] and right["glitch_in"])
    assert all(right.values()), got


# ---- flop state check: 0.1 x VDD from the stored value's level ---------------------------------

@pytest.mark.parametrize("shift", ["vss", "vdd"])
@pytest.mark.parametrize("want", [0, 1])
def test_flop_state_check_limit(want, shift, planted):
    """Every state, each output that should read `want` moved 0.11 VDD from its level (toward the
    other rail) while the other output sits 0.09 VDD off: the check names that output; both
    0.09 VDD off pass. Levels as the VSS- and the VDD-referenced operating points give them."""
    cell, vdd = by_name(FLOP), VDD["tt"]
    lo = 0.0 if shift == "vss" else -vdd
    r, missed, tried = seq.roles(cell), [], 0

    def level(bit, off):
        return lo + (vdd - off * vdd if bit else off * vdd)
    for st in seq.states(cell):
        lv = seq.levels(r, st[-1])
        seq._check_state(cell, st, {o: level(b, 0.09) for o, b in lv.items()}, vdd, lo, "inside")
        for o, b in lv.items():
            if b != want:
                continue
            tried += 1
            got = {p: level(bb, 0.11 if p == o else 0.09) for p, bb in lv.items()}
            try:
                seq._check_state(cell, st, got, vdd, lo, "past")
                missed.append((st, o, "passed"))
            except WardrowError as e:
                if f"output {o} at" not in str(e):
                    missed.append((st, o, str(e)))
    assert tried == len(seq.states(cell))
    assert planted(f"{FLOP}: one output showing {want} 0.11 VDD off its level in each state "
                   f"({shift}-referenced; 0.09 passes)", "flop state check", not missed), missed


# ---- bisection: a search needing 60 halvings is refused -----------------------------------------

def _follower(tmp_path, vdd):
    """A one-input 'cell' whose Q follows D through 1 ohm, and its bench."""
    cell = SimpleNamespace(name="follower", pins_in=("D",), outputs=("Q",))
    net = tmp_path / "follower.spice"
    net.write_text(".subckt follower D Q VDD VSS\nR1 D Q 1\nRVDD VDD VSS 1e9\n.ends\n")
    return seqbench.Bench(cell, net, "tt", "tt", vdd, 27, {"Q": 0.001})


def _halving_search(hi, vdd):
    """A quiet search that fails at w_x = 0 only (D pulses to VDD there; from w_x = 1e-13 s up to
    0 V), so the bracket [0, hi] halves ceil(log2(hi / 1 ps)) times: 59 for 4e5 s, 60 for 8e5 s."""
    f = "(1 - w_x/1e-13)"
    waves = {"D": seqbench.Wave(0).edge(1e-9, 0.1e-9, f"{vdd:g}*({f} + abs({f}))/2").edge(2e-9, 0.1e-9, 0)}
    return seqbench.Search(waves, 1e-9, 0.5e-9, 3e-9, [("Q", 0)], True, 0.0, hi, 0.1e-9)


def test_bisection_step_limit(tmp_path, planted):
    """run_search on a synthetic follower: a search of 59 halvings passes; the same followed by one
    of 60 halvings stops naming the second."""
    vdd = VDD["tt"]
    bench = _follower(tmp_path, vdd)
    got = seqbench.run_search(bench, [_halving_search(4e5, vdd)], tmp_path / "a", lambda n: f"point {n}")
    assert got[0][0] == pytest.approx(4e5 / 2 ** 59, rel=1e-6)
    try:
        seqbench.run_search(bench, [_halving_search(4e5, vdd), _halving_search(8e5, vdd)], tmp_path / "b",
                            lambda n: f"point {n}")
        err = ""
    except WardrowError as e:
        err = str(e)
    assert planted("a bisection needing 60 halvings after one of 59", "search step limit",
                   err.startswith("point 1: the bisection does not close")), err
