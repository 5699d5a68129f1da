"""Every worst, least or greatest figure the characterization reports and checks take, on unequal
inputs in both orders (the extreme first and the extreme last): the figure is the true worst
(largest) or least, never the other end. Synthetic values or the committed Liberty, no simulation:
- integrity (max_capacitance): the problem names the slowest transition at the smallest load
  against the largest input transition, and the earliest crossing load over the output's tables;
- recheck: the summary's largest difference of a kind; the table-edge points it re-simulates (the
  smallest input transition at the largest load; a flop's slowest D at the fastest clock);
- compare: the largest relative difference (relative to the larger magnitude) over entries and
  points, and where it is; energy also relative to the largest magnitude of its two tables;
- seqsummary: a flop's worst-state leakage;
- leakreport: the worst-state leakage before and after, and the worst state;
- lsweep: the worst of the two leakage states per channel length;
- sizing: an inverter's worst-state leakage in the P/N sweep; the factor range of a stack sweep
  that never reaches the unit's delay."""
import copy

import numpy as np
import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import by_name
from wardrow.char import compare, integrity, leakreport, libread, lsweep, nldm, recheck, seqsummary
from wardrow.char import sizing as study
from wardrow.rules import Rules
from wardrow.template import Template

ORDERS = ("first", "last")              # where the extreme value stands among its peers
LIB = ROOT / "lib" / "wr33_tt_3p30v_27c.lib"
FLOP = "wr33_dfrbp_1"


def ordered(items, order):
    """`items` (the extreme first) as given for "first", reversed for "last"."""
    return list(items) if order == "first" else list(reversed(items))


# ---- integrity: max_capacitance problems ----------------------------------------------------

SLEWS = np.array([0.1, 1.0, 3.0])           # ns: the largest input transition, 3 ns, is the limit
LOADS = np.array([0.01, 0.1, 0.2])          # pF


def _output_entry(tables, max_cap):
    """A one-output cell entry: arc A->Y with the given transition tables {name: values}."""
    return {"pins": {"A": "input", "Y": "output"}, "checks": {}, "max_cap": {"Y": max_cap},
            "arcs": {("A", "Y"): {"": {n: (SLEWS, LOADS, np.array(v, float)) for n, v in tables.items()}}}}


@pytest.mark.parametrize("order", ORDERS)
def test_transition_at_the_smallest_load_names_the_slowest(order, planted):
    """Transitions beyond 3 ns already at the smallest load, 4 / 3.5 / 3.2 ns by input transition
    (the slowest first or last): the problem gives the slowest, 4 ns, at the smallest load, 0.01 pF,
    against the largest input transition, 3 ns."""
    first = ordered([4.0, 3.5, 3.2], order)
    v = [[x, x + 1, x + 2] for x in first]
    bad = integrity.max_capacitance_problems(by_name("wr33_inv_1"), "tt", _output_entry({"rise_transition": v}, 0.2))
    want = "A->Y rise_transition 4 ns at the smallest load 0.01 pF exceeds the largest input transition 3 ns"
    assert planted(f"transitions above 3 ns at the smallest load, the slowest (4 ns) {order}",
                   "Liberty integrity (max_capacitance, smallest load): the figures named",
                   len(bad) == 1 and want in bad[0]), bad


@pytest.mark.parametrize("order", ORDERS)
def test_max_capacitance_problem_names_the_earliest_crossing(order, planted):
    """Two transition tables of one output: one crosses 3 ns at 0.15 pF (2 ns at 0.1 pF, 4 ns at
    0.2 pF), the other never (largest load, 0.2 pF). A wrong max_capacitance is reported against
    the earliest, 0.15 pF, and its table, whichever table reads first."""
    early, never = [[1.0, 2.0, 4.0]] * 3, [[0.5, 1.0, 3.0]] * 3
    names = ("fall_transition", "rise_transition")           # the order the check reads them
    crossing = names[0] if order == "first" else names[1]
    tables = {crossing: early, (set(names) - {crossing}).pop(): never}
    bad = integrity.max_capacitance_problems(by_name("wr33_inv_1"), "tt", _output_entry(tables, 0.3))
    want = f"Y max_capacitance 0.3 pF, its slowest transition (A->Y {crossing}) reaches the largest input " \
           "transition at 0.15 pF"
    assert planted(f"max_capacitance 0.3 pF, the earliest crossing (0.15 pF) read {order}",
                   "Liberty integrity (max_capacitance): the crossing named",
                   len(bad) == 1 and bad[0].endswith(want)), bad


# ---- seqsummary: the flop from the committed Liberty ------------------------------------------

@pytest.fixture(scope="module")
def flop():
    return libread.read(LIB, cells=[FLOP])[FLOP]


@pytest.mark.parametrize("order", ORDERS)
def test_flop_summary_worst_leakage(flop, order, monkeypatch):
    """Every leakage state 0.002 nW but one at 0.005 nW (the first state or the last): the
    summary's worst is 5 pW."""
    entry = copy.deepcopy(flop)
    states = ordered(list(entry["leakage"]), order)
    entry["leakage"] = {w: 0.002 for w in entry["leakage"]}
    entry["leakage"][states[0]] = 0.005
    monkeypatch.setattr(seqsummary.libread, "read", lambda path: {FLOP: entry})
    (cell, _, fig), = seqsummary.rows(LIB)
    assert cell == FLOP and fig["leakage mean / worst (pW)"].endswith(" / 5")


# ---- recheck ---------------------------------------------------------------------------------

def _leak_reading(when, value):
    return recheck.Reading("wr33_inv_1", "tt_3p30v_27c", "leakage", ("leakage", when), (), value,
                           f'leakage when "{when}"')


@pytest.mark.parametrize("order", ORDERS)
def test_recheck_summary_keeps_the_largest_difference(order, monkeypatch):
    """Two leakage entries 5 % and 2 % off their simulation: the summary's largest difference is
    5 %, whichever entry is compared first."""
    monkeypatch.setattr(recheck, "WORST", {})
    lib = dict(zip(ordered(["!A", "A"], order), (1.05, 1.02)))
    assert recheck.compare([_leak_reading("!A", 1.0), _leak_reading("A", 1.0)],
                           {"wr33_inv_1": {"leakage": lib}}) == []
    assert recheck.WORST["leakage"] == pytest.approx(0.05)


@pytest.mark.parametrize("name", ["wr33_inv_1", "wr33_inv_2"])
def test_recheck_edge_point_is_the_smallest_transition_at_the_largest_load(name):
    """The table-edge point re-simulated is the grid's smallest input transition at its largest
    load (a drive-1 and a drive-2 cell: the loads scale with drive)."""
    cell = by_name(name)
    assert recheck.points(cell)[1] == (min(nldm.SLEWS_NS), max(nldm.loads_pf(cell)))


def test_recheck_setup_edge_point_is_the_slowest_d_at_the_fastest_clock():
    """A flop's setup is re-simulated at the table's edge where it is largest: the slowest D
    transition at the fastest clock transition."""
    assert recheck.seq_points(by_name(FLOP))[1] == (max(nldm.SLEWS_NS), min(nldm.SLEWS_NS))


# ---- compare: the largest difference between two Liberty files --------------------------------

def _cell(caps=None, table=None, energy=None):
    """A libread cell dict with input caps {pin: pF}, one cell_rise table of A->Y and one
    rise_power table of A->Y."""
    arcs = {("A", "Y"): {"": {"cell_rise": (None, None, np.array(table, float))}}} if table is not None else {}
    power = {("A", "Y"): {"": {"rise_power": (None, None, np.array(energy, float))}}} if energy is not None else {}
    return {"caps": caps or {}, "leakage": {}, "arcs": arcs, "energy": power}


def _differences(monkeypatch, new, old):
    monkeypatch.setattr(compare.libread, "read", lambda path: {"new": new, "old": old}[path])
    return compare.differences("new", "old")


@pytest.mark.parametrize("order", ORDERS)
def test_compare_keeps_the_largest_over_cells(order, monkeypatch):
    """Input capacitance of two cells: 1.0 pF against 0.5 pF (50 % of the larger) and 1.0 pF
    against 0.9 pF (10 %); the larger difference is reported, whichever cell reads first."""
    cells = ordered(["wr33_inv_1", "wr33_inv_2"], order)        # cells[0]: 50 % off
    new = {c: _cell(caps={"A": 1.0}) for c in cells}
    old = {cells[0]: _cell(caps={"A": 0.5}), cells[1]: _cell(caps={"A": 0.9})}
    worst = _differences(monkeypatch, new, old)
    assert worst["capacitance"] == (pytest.approx(0.5), f"{cells[0]} A")


@pytest.mark.parametrize("order", ORDERS)
def test_compare_largest_point_of_a_table(order, monkeypatch):
    """cell_rise equal but at two points: 1.5 ns against 1 ns (1/3 of the larger) and 1.1 ns
    against 1 ns (1/11); the 1/3 point is reported and named, first or last in the table."""
    big, small = ordered([(0, 0), (1, 1)], order)
    new = np.ones((2, 2))
    new[big], new[small] = 1.5, 1.1
    worst = _differences(monkeypatch, {"c": _cell(table=new)}, {"c": _cell(table=np.ones((2, 2)))})
    rel, where = worst["delay"]
    assert rel == pytest.approx(1 / 3) and where == f"c A->Y default cell_rise{list(big)}"


@pytest.mark.parametrize("order", ORDERS)
def test_compare_energy_relative_to_the_largest_magnitude(order, monkeypatch):
    """Energy [1, -4] against [1, 2]: the largest difference is 6 at the second point and the
    largest magnitude of either table 4, so 150 % of the table max (and of the point's larger
    magnitude); the same with the files the other way round."""
    a, b = ordered([[[1.0, -4.0]], [[1.0, 2.0]]], order)
    worst = _differences(monkeypatch, {"c": _cell(energy=a)}, {"c": _cell(energy=b)})
    assert worst["energy (of table max)"][0] == pytest.approx(1.5)
    assert worst["energy"] == (pytest.approx(1.5), "c A->Y default rise_power[0, 1]")


# ---- leakreport, lsweep, sizing: worst-state leakage ---------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_leakage_report_worst_state(order, monkeypatch):
    """nand2_1 with one state at 9 pA (after) / 30 pA (before), the others at 1 / 3 pA: the worst
    state is that one, first or last of the states."""
    states = ordered([(0, 0), (0, 1), (1, 0), (1, 1)], order)

    def leakage(cdl, run_dir, lmin=False):
        return {s: (30e-12 if lmin else 9e-12) if s == states[0] else (3e-12 if lmin else 1e-12)
                for s in sorted(states)}, None
    monkeypatch.setattr(leakreport, "cdl_path", lambda name: f"{name}.cdl")
    monkeypatch.setattr(leakreport, "leakage", leakage)
    monkeypatch.setattr(leakreport, "on_current", lambda cdl, run_dir: (1e-4, -1e-4))
    cell = by_name("wr33_nand2_1")
    got = leakreport.measure(cell, ROOT / "build" / "unused")
    assert got[:4] == (cell, 30e-12, 9e-12, states[0])


def test_lsweep_worst_of_the_two_states():
    """Each channel length with one state at 7 pA and the other at 2 pA, in=0 the larger on even
    rows and in=1 on odd rows: every worst column reads 7 pA."""
    res = {}
    for c, _, t in lsweep.LEAK:
        res[(c, t, "leak")] = {}
        for i in range(len(lsweep.LN)):
            lo, hi = (7e-12, 2e-12) if i % 2 == 0 else (2e-12, 7e-12)
            res[(c, t, "leak")].update({f"vddlo{i}#branch": -lo, f"vddhi{i}#branch": -hi})
    for c, _, t in lsweep.DELAY:
        res[(c, t, "delay")] = {f"t{x}{i}": 1e-10 for x in "fr" for i in range(len(lsweep.LN))}
    text = lsweep.report(res)
    rows = [l for l in text.split("## Delay")[0].splitlines() if l.startswith("| 0.") or l.startswith("| 1.")]
    assert len(rows) == len(lsweep.LN)
    for row in rows:
        cols = [x.strip() for x in row.strip("|").split("|")]
        assert cols[3::3] == ["7 pA"] * len(lsweep.LEAK), row


def test_sizing_pn_sweep_worst_state_leakage(monkeypatch):
    """Inverters of the P/N sweep whose input-high and input-low leakage differ (5 pA against 2 pA,
    the larger on the input-high state at even rows, input-low at odd rows): each row's worst-state
    leakage is 5 pA."""
    n = len(study.WP_SWEEP)

    def run(out, name, deck):
        if name == "pn_tt":
            return {f"{e}i{i}": 1e-10 for e in "rf" for i in range(n)}
        return {f"v{s}{i}#branch": -(5e-12 if (s == "h") == (i % 2 == 0) else 2e-12) for s in "hl" for i in range(n)}
    monkeypatch.setattr(study, "_run", run)
    rows = study.pn_sweep(Template(Rules()), "unused")
    assert [r[5] for r in rows] == [5e-12] * n


def test_stack_gain_sweep_without_crossing_names_its_range():
    """A stack whose delay never falls to the unit's over the factor sweep: the error names the
    sweep from its smallest factor to its largest."""
    assert list(study.GAIN_SWEEP) == sorted(study.GAIN_SWEEP) and len(set(study.GAIN_SWEEP)) > 1
    pts = [(f, 2e-10 - f * 1e-11) for f in study.GAIN_SWEEP]          # 190 ps .. 162 ps, the unit 100 ps
    with pytest.raises(WardrowError) as e:
        study._crossing(pts, 1e-10)
    assert f"over f = {min(study.GAIN_SWEEP)}..{max(study.GAIN_SWEEP)}" in str(e.value)
