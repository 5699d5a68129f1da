"""Limits of the Liberty integrity gates (wardrow.char.integrity, wardrow.char.seqcheck) on the four
committed corners, read once (libread.read); each case is a copy with one entry changed, so it costs
milliseconds. A case just past a limit must be the one problem over every cell of the four corners
(and one of its cell's problems through integrity.cell_problems); a case just inside must leave the
four corners clean and its cell without a problem. Per term:
- tables grow with load: a value equal to its left neighbour fails, 1e-6 ns above it passes;
  transitions are positive: 0 and -1e-6 ns fail, 1e-6 ns passes (a combinational cell and the flop);
- the default group equals the pointwise worst state: one entry x 1.0001 fails, on the worst state
  (a state above the default) or on the default (above every state), x 0.9999 on the default too,
  on each of the four tables; another state raised to the default passes;
- area equals the LEF SIZE and cell_leakage_power the mean of the states within 1e-5 (x (1 +- 2e-5)
  fails, x (1 +- 5e-6) passes; below 1e-9 nW the tolerance is 1e-5 of 1e-9 nW); leakage entries
  positive (a cell without inputs: not negative);
- the flop's setup + hold (both D edges) and recovery + removal windows not negative (-1e-6 ns
  fails, 0 passes) and its minimum pulse widths positive (each table);
- max_capacitance: the load at which the slowest output transition of one arc (state) first
  reaches 3 ns, the largest input transition, linear between loads, else the largest load; a
  transition above 3 ns at the smallest load is a problem; the attribute within 1e-5."""
import copy

import numpy as np
import pytest

from wardrow import ROOT
from wardrow.cells import CELLS, by_name
from wardrow.char import integrity, libread, seqcheck

COMMITTED = ("tt_3p30v_27c", "tt_3p30v_125c", "ss_2p97v_125c", "ff_3p63v_m40c")
TT, HOT, SS, FF = COMMITTED
LIB = ROOT / "lib"
REL = 1e-5              # a number written with 6 significant digits
EXACT = 1.0001          # the smallest change an exact comparison must see
STEP = 1e-6             # ns or nW: one step past a limit at zero
LIMIT_NS = 3.0          # max_capacitance: the largest input transition of the tables
FLOOR_NW = 1e-9         # cell_leakage_power: below it the tolerance is REL of this


@pytest.fixture(scope="module")
def libs():
    return {corner: libread.read(LIB / f"wr33_{corner}.lib") for corner in COMMITTED}


@pytest.fixture(scope="module")
def sizes():
    return integrity.lef_sizes(integrity.LEF.read_text())


def edited(libs, corner, cell, change):
    """`libs` with a deep copy of one cell's entry at one corner, changed in place by `change`. A
    flop's reset arc has a group per clock level whose pointwise worst is its unconditional
    group: each level's tables follow a changed unconditional group, so a case tests only the
    term it is for (the groups per level have their own cases in tests/test_seq.py)."""
    entry = copy.deepcopy(libs[corner][cell])
    change(entry)
    for key, levels in entry.get("check_states", {}).items():
        for group in levels.values():
            group["tables"] = copy.deepcopy(entry["checks"][key]["tables"])
    return {**libs, corner: {**libs[corner], cell: entry}}


def over_all(libs, term):
    return [b for corner, data in libs.items() for c in CELLS for b in term(c, corner, data[c.name])]


@pytest.fixture(scope="module")
def gate(libs, sizes):
    """gate(cases, term): what went wrong with the cases (what, corner, cell, change, must fail,
    words of the problem), `term(cell, corner, entry)` run over every cell of every corner."""
    verilog = integrity.verilog_functions(integrity.VERILOG.read_text())

    def check(cases, term):
        wrong = []
        for what, corner, cell, change, fail, words in cases:
            copied = edited(libs, corner, cell, change)
            bad = over_all(copied, term)
            whole = integrity.cell_problems(by_name(cell), corner, copied[corner][cell], sizes, verilog)
            ok = (len(bad) == 1 and all(w in bad[0] for w in (cell, corner, *words)) and bad[0] in whole
                  if fail else not bad and not whole)
            if not ok:
                wrong.append(f"{cell} {corner} {what} ({'must fail' if fail else 'must pass'}): "
                             f"{bad or whole or 'passed'}")
        return wrong
    return check


def tables(entry, where):
    """The tables of a group: `where` (pin, out, when) of a combinational arc or (related pin,
    pin, timing_type) of a sequential group."""
    return entry["checks"][where]["tables"] if where in entry["checks"] else entry["arcs"][where[:2]][where[2]]


def table(entry, where, name):
    return tables(entry, where)[name][2]


def put(where, name, i, j, value):
    """A change setting [i][j] of a table to value(values array)."""
    def change(entry):
        v = table(entry, where, name)
        v[i, j] = value(v)
    return change


def monotonic(c, corner, entry):
    return (seqcheck.physics_problems if c.ff else integrity.monotonic_problems)(c, corner, entry)


def dip_cases(corner, cell, where, name, i, j):
    """Entry [i][j] equal to its left neighbour (fails) and 1e-6 ns above it (passes)."""
    return [("equal to its left neighbour", corner, cell, put(where, name, i, j, lambda v: v[i, j - 1]),
             True, (name, "never faster")),
            ("1e-6 ns above its left neighbour", corner, cell,
             put(where, name, i, j, lambda v: v[i, j - 1] + STEP), False, ())]


def positive_cases(corner, cell, where, name, i):
    """Transition [i][0] at 0 and -1e-6 ns (fail), 1e-6 ns (passes)."""
    return [(f"{name}[{i}][0] = {x:g} ns", corner, cell, put(where, name, i, 0, lambda v, x=x: x), x <= 0,
             (name, "transition")) for x in (0.0, -STEP, STEP)]


def test_tables_grow_with_load(gate, planted):
    cases = (dip_cases(SS, "wr33_nand2_1", ("A", "Y", ""), "cell_fall", 3, 4)
             + dip_cases(HOT, "wr33_inv_1", ("A", "Y", ""), "rise_transition", 6, 1))
    wrong = gate(cases, monotonic)
    assert planted("an entry equal to its left neighbour (1e-6 ns above passes), delay and transition",
                   "Liberty integrity (monotonic)", not wrong), "\n".join(wrong)


def test_transitions_positive(gate, planted):
    wrong = gate(positive_cases(FF, "wr33_nor2_1", ("B", "Y", ""), "fall_transition", 0), monotonic)
    assert planted("a transition of 0 / -1e-6 ns (1e-6 ns passes)", "Liberty integrity (transition > 0)",
                   not wrong), "\n".join(wrong)


def test_flop_tables_grow_with_load_and_transitions_positive(gate, planted):
    flop = "wr33_dfrbp_1"
    cases = (dip_cases(FF, flop, ("CLK", "Q", "rising_edge"), "cell_fall", 2, 3)
             + dip_cases(TT, flop, ("CLK", "Q_N", "rising_edge"), "rise_transition", 5, 6))
    wrong = gate(cases, monotonic)
    assert planted(f"{flop} an entry equal to its left neighbour (1e-6 ns above passes)",
                   "Liberty integrity (flop monotonic)", not wrong), "\n".join(wrong)
    wrong = gate(positive_cases(SS, flop, ("RESET_B", "Q", "clear"), "fall_transition", 4), monotonic)
    assert planted(f"{flop} clear transition of 0 / -1e-6 ns (1e-6 ns passes)",
                   "Liberty integrity (flop transition > 0)", not wrong), "\n".join(wrong)


def worst(c, corner, entry):
    """The default-group term of integrity.arc_problems over every arc with state groups."""
    return [] if c.ff else [b for (p, o), groups in sorted(entry["arcs"].items()) if len(groups) > 1
                            for b in integrity.worst_problems(f"{c.name} {corner}: {p}->{o}", groups)]


def worst_cases(groups, corner, cell, arc, name, i, j):
    """At [i][j] of table `name`: the worst state x 1.0001, the default x 1.0001 and x 0.9999 (fail);
    the lowest state raised to the default (passes)."""
    at = {w: t[name][2][i, j] for w, t in groups.items() if w}
    top, low = max(at, key=at.get), min(at, key=at.get)
    assert at[top] > 0 and sorted(at.values())[-2] < at[top], f"{cell} {arc} {name}: no unique positive worst"
    default = groups[""][name][2][i, j]

    def scale(w, f):
        return put((*arc, w), name, i, j, lambda v: v[i, j] * f)
    words = (name, "not the worst state")
    return [(f"{name} worst state {top} x {EXACT}", corner, cell, scale(top, EXACT), True, words),
            (f"{name} default x {EXACT}", corner, cell, scale("", EXACT), True, words),
            (f"{name} default x {2 - EXACT:g}", corner, cell, scale("", 2 - EXACT), True, words),
            (f"{name} state {low} raised to the default", corner, cell,
             put((*arc, low), name, i, j, lambda v: default), False, ())]


def test_default_is_the_worst_state(libs, gate, planted):
    cell, arc = "wr33_a21oi_1", ("B1", "Y")
    groups = libs[HOT][cell]["arcs"][arc]
    cases = [c for n in libread.TABLES for c in worst_cases(groups, HOT, cell, arc, n, 3, 6)]
    wrong = gate(cases, worst)
    assert planted(f"{cell} B1->Y one entry of the worst state or of the default x {EXACT} / x {2 - EXACT:g}, "
                   "each table (a state raised to the default passes)", "Liberty integrity (default = worst)",
                   not wrong), "\n".join(wrong)


def setter(key, value):
    def change(entry):
        entry[key] = value
    return change


def relative_cases(corner, cell, key, base, words):
    """`key` set to base x (1 +- 2e-5) (fail) and x (1 +- 5e-6) (pass)."""
    return [(f"{key} x (1 {s:+g} x {k:g} REL)", corner, cell, setter(key, base * (1 + s * k * REL)), k > 1, words)
            for k in (2, 0.5) for s in (1, -1)]


def test_area_is_the_lef_size(sizes, gate, planted):
    cases = [c for corner, cell in ((FF, "wr33_nor2_1"), (TT, "wr33_dfrbp_2"))
             for c in relative_cases(corner, cell, "area", sizes[cell], ("area", "LEF SIZE"))]
    wrong = gate(cases, lambda c, corner, entry: integrity.area_problems(c, corner, entry, sizes))
    assert planted("area x (1 +- 2e-5) (x (1 +- 5e-6) passes), a cell and the flop",
                   "Liberty integrity (area = LEF SIZE)", not wrong), "\n".join(wrong)


def leakage(c, corner, entry):
    return (seqcheck.leakage_problems if c.ff else integrity.leakage_problems)(c, corner, entry)


def one_leakage(when, value):
    """A change setting one state's leakage, cell_leakage_power kept the mean of the states."""
    def change(entry):
        entry["leakage"][when] = value
        entry["cell_leakage"] = sum(entry["leakage"].values()) / len(entry["leakage"])
    return change


def sign_cases(corner, cell, when, failing, passing):
    return [(f"leakage when {when} = {x:g} nW", corner, cell, one_leakage(when, x), x in failing,
             (f'leakage when "{when}"',)) for x in failing + passing]


def test_leakage_positive(gate, planted):
    with_inputs = sign_cases(HOT, "wr33_nand2_1", "A&B", (0.0, -STEP), (STEP,)) + \
        sign_cases(SS, "wr33_dfrbp_1", "CLK&D&RESET_B&Q", (0.0, -STEP), (STEP,))
    wrong = gate(with_inputs, leakage)
    assert planted("a leakage entry of 0 / -1e-6 nW (1e-6 nW passes), a cell and the flop",
                   "Liberty integrity (leakage > 0)", not wrong), "\n".join(wrong)
    wrong = gate(sign_cases(SS, "wr33_tiehi", "", (-STEP,), (0.0, STEP)), leakage)
    assert planted("leakage -1e-6 nW of a cell without inputs (0 passes)",
                   "Liberty integrity (leakage >= 0 without inputs)", not wrong), "\n".join(wrong)


def test_cell_leakage_is_the_mean(libs, gate, planted):
    def mean(corner, cell):
        leak = libs[corner][cell]["leakage"]
        return sum(leak.values()) / len(leak)
    cases = [c for corner, cell in ((FF, "wr33_a21oi_1"), (HOT, "wr33_dfrbp_2"))
             for c in relative_cases(corner, cell, "cell_leakage", mean(corner, cell), ("cell_leakage_power",))]
    wrong = gate(cases, leakage)
    assert planted("cell_leakage_power = mean x (1 +- 2e-5) (x (1 +- 5e-6) passes), a cell and the flop",
                   "Liberty integrity (cell_leakage = mean)", not wrong), "\n".join(wrong)
    assert mean(TT, "wr33_fill_1") == 0
    floor = [(f"cell_leakage_power {x:g} nW of a mean 0", TT, "wr33_fill_1", setter("cell_leakage", x),
              abs(x) > REL * FLOOR_NW, ("cell_leakage_power",))
             for x in (2 * REL * FLOOR_NW, -2 * REL * FLOOR_NW, REL / 2 * FLOOR_NW, -REL / 2 * FLOOR_NW)]
    wrong = gate(floor, leakage)
    assert planted("cell_leakage_power +-2e-14 nW of a zero mean (+-5e-15 nW passes)",
                   "Liberty integrity (cell_leakage = mean, below 1e-9 nW)", not wrong), "\n".join(wrong)


def physics(c, corner, entry):
    return seqcheck.physics_problems(c, corner, entry) if c.ff else []


def window(fixed, moved, name, i, j, width):
    """A change setting [i][j] of `moved` so that it and `fixed` add up to `width` ns."""
    def change(entry):
        table(entry, moved, name)[i, j] = width - table(entry, fixed, name)[i, j]
    return change


def window_cases(corner, cell, fixed, moved, name, i, j):
    return [(f"{fixed[2]} + {moved[2]} {name}[{i}][{j}] = {w:g} ns", corner, cell,
             window(fixed, moved, name, i, j, w), w < 0, (name, "negative window"))
            for w in (-STEP, 0.0, STEP)]


def test_flop_windows_not_negative(gate, planted):
    setup, hold = ("CLK", "D", "setup_rising"), ("CLK", "D", "hold_rising")
    recovery, removal = ("CLK", "RESET_B", "recovery_rising"), ("CLK", "RESET_B", "removal_rising")
    checks = {"setup + hold": window_cases(FF, "wr33_dfrbp_2", setup, hold, "rise_constraint", 2, 3)
              + window_cases(SS, "wr33_dfrbp_1", hold, setup, "fall_constraint", 4, 1),
              "recovery + removal": window_cases(HOT, "wr33_dfrbp_1", recovery, removal, "rise_constraint", 1, 5)}
    for what, cases in checks.items():
        wrong = gate(cases, physics)
        assert planted(f"{what} = -1e-6 ns at one point{', D rise and fall' if 'hold' in what else ''} (0 passes)",
                       f"Liberty integrity (flop {what} >= 0)", not wrong), "\n".join(wrong)


def test_flop_pulse_widths_positive(gate, planted):
    cases = [(f"{where[0]} min_pulse_width {name}[0][{j}] = {x:g} ns", corner, "wr33_dfrbp_1",
              put(where, name, 0, j, lambda v, x=x: x), x <= 0, (f"{where[0]} min_pulse_width {name}",))
             for corner, where, name, j in ((TT, ("CLK", "CLK", "min_pulse_width"), "rise_constraint", 3),
                                            (SS, ("CLK", "CLK", "min_pulse_width"), "fall_constraint", 0),
                                            (FF, ("RESET_B", "RESET_B", "min_pulse_width"), "fall_constraint", 6))
             for x in (0.0, -STEP, STEP)]
    wrong = gate(cases, physics)
    assert planted("a minimum pulse width of 0 / -1e-6 ns, each table (1e-6 ns passes)",
                   "Liberty integrity (flop min_pulse_width > 0)", not wrong), "\n".join(wrong)


def test_max_capacitance_committed(libs):
    """Every output with a timing arc carries max_capacitance, and the four committed corners agree
    with their own tables; the four are every committed Liberty of the library."""
    assert sorted(p.name for p in LIB.glob("wr33_*.lib")) == sorted(f"wr33_{c}.lib" for c in COMMITTED)
    for corner, data in libs.items():
        text = (LIB / f"wr33_{corner}.lib").read_text()
        assert sum(len(e["max_cap"]) for e in data.values()) == text.count("      max_capacitance : ")
        assert {(c, o) for c, e in data.items() for o in e["max_cap"]} == \
            {(c, o) for c, e in data.items() for (_, o) in e["arcs"]} | \
            {(c, o) for c, e in data.items() for (_, o, t) in e["checks"] if e["pins"][o] == "output"}
    assert over_all(libs, integrity.max_capacitance_problems) == []


def crossing(where, name, j, before, after, slew=-1):
    """A change giving table `name` a slowest row (input transition `slew`) at `before` ns at load
    j-1 and `after` ns at load j (j 0: `after` at the smallest load), growing by 0.5 ns a load
    beyond and halving below; the other input transitions at half of it."""
    def change(entry):
        v = table(entry, where, name)
        row = np.empty(v.shape[1])
        row[j] = after
        if j:
            row[j - 1] = before
        for k in range(j - 2, -1, -1):
            row[k] = row[k + 1] / 2
        for k in range(j + 1, len(row)):
            row[k] = row[k - 1] + 0.5
        v[:] = row / 2
        v[slew] = row
    return change


def both(*changes):
    def change(entry):
        for c in changes:
            c(entry)
    return change


def cap(out, value):
    """A change setting the max_capacitance of `out` (None: removing it)."""
    def change(entry):
        if value is None:
            del entry["max_cap"][out]
        else:
            entry["max_cap"][out] = value
    return change


def loads(libs, corner, cell, where, name):
    return tables(libs[corner][cell], where)[name][1]


def around(corner, cell, out, change, value, what):
    """max_capacitance of `out` at `value` x (1 +- 2e-5) (fail) and x 1, x (1 +- 5e-6) (pass),
    after `change`."""
    return [(f"{what}, max_capacitance {value:g} x {f:.6g}", corner, cell, both(change, cap(out, value * f)),
             abs(f - 1) > REL, ("max_capacitance", out))
            for f in (1 + 2 * REL, 1 - 2 * REL, 1, 1 + REL / 2, 1 - REL / 2)]


def test_max_capacitance_between_loads(libs, gate, planted):
    """A transition crossing 3 ns halfway between the two largest loads (from 1.5 ns to 4.5 ns): the
    midpoint passes, within 5e-6, also when the slowest row is the fastest input's; the largest
    load, the midpoint x (1 +- 2e-5) fail. Of a combinational cell and the flop's clear arc."""
    cases = []
    for corner, cell, where, name, out in ((SS, "wr33_inv_1", ("A", "Y", ""), "rise_transition", "Y"),
                                           (FF, "wr33_dfrbp_1", ("RESET_B", "Q", "clear"), "fall_transition", "Q")):
        i2 = loads(libs, corner, cell, where, name)
        assert libs[corner][cell]["max_cap"][out] == i2[-1]
        mid, j = (i2[-2] + i2[-1]) / 2, len(i2) - 1
        cross = crossing(where, name, j, LIMIT_NS - 1.5, LIMIT_NS + 1.5)
        cases += around(corner, cell, out, cross, mid, f"{name} crossing at the midpoint")
        cases += [(f"{name} crossing at the midpoint, max_capacitance the largest load", corner, cell,
                   both(cross, cap(out, i2[-1])), True, ("max_capacitance", out)),
                  (f"{name} crossing at the midpoint at the fastest input", corner, cell,
                   both(crossing(where, name, j, LIMIT_NS - 1.5, LIMIT_NS + 1.5, slew=0), cap(out, mid)), False, ())]
    wrong = gate(cases, integrity.max_capacitance_problems)
    assert planted("max_capacitance with a transition crossing 3 ns between two loads: the largest load and "
                   "the crossing x (1 +- 2e-5) (x (1 +- 5e-6) passes), a cell and the flop",
                   "Liberty integrity (max_capacitance)", not wrong), "\n".join(wrong)


def test_max_capacitance_at_the_largest_load(libs, gate, planted):
    """No transition above 3 ns: the largest load, within 1e-5 (x (1 +- 2e-5) fails, x (1 +- 5e-6)
    passes); a transition of exactly 3 ns at the largest load keeps it, 3.0003 ns does not."""
    cases = [c for corner, cell, out in ((TT, "wr33_inv_1", "Y"), (HOT, "wr33_dfrbp_1", "Q_N"))
             for c in around(corner, cell, out, both(), libs[corner][cell]["max_cap"][out], "no crossing")]
    cell, where, name = "wr33_nor2_1", ("B", "Y", ""), "fall_transition"
    i2 = loads(libs, HOT, cell, where, name)
    cases += [(f"{name} {x:g} ns at the largest load, max_capacitance the largest load", HOT, cell,
               crossing(where, name, len(i2) - 1, LIMIT_NS - 1.5, x), x > LIMIT_NS,
               ("max_capacitance", f"{i2[-1]:g} pF")) for x in (LIMIT_NS, LIMIT_NS + 3e-4)]
    wrong = gate(cases, integrity.max_capacitance_problems)
    assert planted("max_capacitance of the largest load x (1 +- 2e-5) (x (1 +- 5e-6) passes); a transition "
                   "3.0003 ns at the largest load (3 ns passes)", "Liberty integrity (max_capacitance, "
                   "no crossing)", not wrong), "\n".join(wrong)


def test_max_capacitance_at_the_smallest_load(libs, gate, planted):
    """A transition of 3.0003 ns at the smallest load is a problem whatever the attribute; exactly
    3 ns there sets max_capacitance to the smallest load."""
    cell, where, name = "wr33_nor2_1", ("A", "Y", ""), "rise_transition"
    low = loads(libs, TT, cell, where, name)[0]
    early = crossing(where, name, 0, None, LIMIT_NS + 3e-4)
    cases = [("3.0003 ns at the smallest load", TT, cell, early, True, (name, "at the smallest load")),
             ("3.0003 ns at the smallest load, max_capacitance the smallest load", TT, cell,
              both(early, cap("Y", low)), True, (name, "at the smallest load")),
             ("3 ns at the smallest load, max_capacitance the smallest load", TT, cell,
              both(crossing(where, name, 0, None, LIMIT_NS), cap("Y", low)), False, ())]
    wrong = gate(cases, integrity.max_capacitance_problems)
    assert planted("an output transition of 3.0003 ns at the smallest load (3 ns passes)",
                   "Liberty integrity (max_capacitance, smallest load)", not wrong), "\n".join(wrong)


def test_max_capacitance_over_the_states(libs, gate, planted):
    """An arc with state groups counts by its states: one state crossing 3 ns two thirds of the way
    between the two largest loads, another halfway, their default (pointwise worst) a sixth of the
    way. max_capacitance is the midpoint; the default's crossing fails."""
    cell, arc, name = "wr33_a21oi_1", ("B1", "Y"), "rise_transition"
    i2 = loads(libs, TT, cell, (*arc, ""), name)
    j = len(i2) - 1

    def states(entry):
        crossing((*arc, "!A1&!A2"), name, j, LIMIT_NS - 1.0, LIMIT_NS + 0.5)(entry)
        crossing((*arc, "!A1&A2"), name, j, LIMIT_NS - 0.1, LIMIT_NS + 0.1)(entry)
        groups = entry["arcs"][arc]
        groups[""][name][2][:] = np.max([t[name][2] for w, t in groups.items() if w], axis=0)
    cases = [(f"max_capacitance at {what}", TT, cell, both(states, cap("Y", x)), fail, ("max_capacitance",))
             for what, x, fail in (("the midpoint", (i2[-2] + i2[-1]) / 2, False),
                                   ("the default's crossing", i2[-2] + (i2[-1] - i2[-2]) / 6, True))]
    wrong = gate(cases, integrity.max_capacitance_problems)
    assert planted(f"{cell} max_capacitance at the default group's crossing instead of the states'",
                   "Liberty integrity (max_capacitance per state)", not wrong), "\n".join(wrong)


def test_max_capacitance_where_an_arc_sets_it(gate, planted):
    cases = [("max_capacitance removed", FF, "wr33_nand2_1", cap("Y", None), True, ("without max_capacitance",)),
             ("max_capacitance 0.16 pF on a tie output", HOT, "wr33_tiehi", cap("Y", 0.16), True,
              ("without a timing arc",))]
    wrong = gate(cases, integrity.max_capacitance_problems)
    assert planted("an output with arcs and no max_capacitance; a tie output with one",
                   "Liberty integrity (max_capacitance present)", not wrong), "\n".join(wrong)
