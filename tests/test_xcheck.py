"""Independent cross-check of the committed Liberty (wardrow.xcheck): benches that share no code
with the characterizer simulate the library's Magic R+C extraction, and every entry type is
compared at a sample of cells, arcs and table points, at tt_3p30v_27c and ss_2p97v_125c:
- combinational (inv_1, a21oi_1 with its three B1->Y side states, buf_2): delay and transition
  of the default and `when` groups (the default against the worst state), timing_sense,
  internal energy, pin capacitance, leakage per state and cell leakage;
- the flop wr33_dfrbp_1: clock-to-output, clear and preset with CLK low and high (the default
  group bounds the larger), setup, hold, recovery, removal, pulse widths (the Liberty value
  moved 15 % / 20 ps to the unsafe side must fail, to the safe side pass; a clock pulse for
  D = 1 and D = 0), pin capacitance, the clock's internal energy, leakage of three states;
- the case c-flop-preset (test_flop_preset_case): the preset default group must bound the
  CLK-high delay, 14-18 % above the CLK-low one (a Liberty that held the CLK-low delay failed);
- the clock's low pulse width must hold for D = 1 as for D = 0 (a table measured with D = 0
  only was 20-36 % short: the next rise capturing a 1 came late);
- planted faults on copies of the parsed Liberty (a table x 2 or x 0.5, rise and fall swapped,
  a `when` group's table in the default group, a timing_sense flipped, a constraint x 2 / x 0.5
  and its rise and fall swapped, a clock state's group in the default one), each caught;
- the limits of each verdict, just past and just inside, on synthetic figures;
- the package imports nothing of the characterizer (a planted import is found)."""
import ast
import copy
import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from wardrow import ROOT, WardrowError
from wardrow.char import libread
from wardrow.xcheck import Runner, check, corner_of, flop, logic, read, verdict
from wardrow.xcheck import flopbench as fb
from wardrow.xcheck.__main__ import main as xcheck_main

LIB = ROOT / "lib"
CORNERS = ("tt_3p30v_27c", "ss_2p97v_125c")
COMB = ("wr33_inv_1", "wr33_a21oi_1", "wr33_buf_2")
FLOP = "wr33_dfrbp_1"
CELLS = COMB + (FLOP,)
LEAK = {FLOP: [(1, 1, 0, 1), (0, 0, 1, 1), (1, 1, 1, 1)]}      # (Q, D, CLK, RESET_B)
JOBS = int(os.environ.get("JOBS", "2"))
CASE = ROOT.parent / "shared" / "cases" / "c-flop-preset" / "case.json"
CASE_FIGURES = {                    # the case's numbers, used when its file is not on this machine
    "point": {"reset_b_transition_ns_20_80": 0.2, "load_q_n_pf": 0.005, "load_q_pf": 0.005},
    "corners": {c: {"simulated_ns": {"clk_low": {"rc_netlist": lo}, "clk_high": {"rc_netlist": hi}}}
                for c, lo, hi in (("ss_2p97v_125c", 0.809, 0.939), ("tt_3p30v_27c", 0.538, 0.622))}}


@pytest.fixture(scope="module")
def libs():
    """{corner: (Corner, {cell: entry})} of the committed files, the sample cells only."""
    return {c: read(LIB / f"wr33_{c}.lib", CELLS) for c in CORNERS}


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("xcheck"), JOBS)


@pytest.fixture(scope="module")
def xcheck(libs, extracted, runner):
    """{corner: [problem lines]} of the committed sample, simulated once per process: every test
    that takes it belongs on one pytest-xdist worker (SHARED_FIXTURES, tests/conftest.py)."""
    return {c: check(corner, data, extracted, runner, CELLS, flop_leak=LEAK) for c, (corner, data) in libs.items()}


def new_problems(libs, extracted, runner, xcheck, corner, data):
    """Problems of a planted copy `data` that the committed file does not have."""
    found = check(libs[corner][0], data, extracted, runner, CELLS, flop_leak=LEAK)
    return [p for p in found if p not in xcheck[corner]]


def about(lines, *words):
    return [l for l in lines if any(w in l for w in words)]


# ---- the committed Liberty --------------------------------------------------------------

@pytest.mark.cost(90)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_combinational_sample(xcheck, corner):
    bad = [p for p in xcheck[corner] if FLOP not in p]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_clock_to_output(xcheck, corner):
    bad = about(xcheck[corner], "rising_edge")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_clear(xcheck, corner):
    """The clear group (Q falls on RESET_B's fall) bounds both clock levels."""
    bad = about(xcheck[corner], " clear")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_setup_hold_recovery_removal(xcheck, corner):
    bad = about(xcheck[corner], "setup_rising", "hold_rising", "recovery_rising", "removal_rising")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_pulse_widths(xcheck, corner):
    """A clock high pulse, a clock low pulse (the next rise capturing D = 1 and D = 0) and a
    RESET_B low pulse as wide as the Liberty's minimum moved to the safe side must work."""
    bad = about(xcheck[corner], "min_pulse_width")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_pins_power_leakage(xcheck, corner):
    bad = about(xcheck[corner], "capacitance", "internal", "leakage")
    assert not bad, "\n".join(bad)


KINDS = ("rising_edge", " clear", " preset", "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
         "min_pulse_width", "capacitance", "internal", "leakage")


def test_committed_flop_nothing_else(xcheck):
    """Every problem of the flop belongs to one of the tests above."""
    bad = [p for c in CORNERS for p in xcheck[c] if FLOP in p and not about([p], *KINDS)]
    assert not bad, "\n".join(bad)


def _case():
    return json.loads(CASE.read_text()) if CASE.is_file() else CASE_FIGURES


def test_flop_preset_case(libs, extracted, runner):
    """c-flop-preset: RESET_B falling (0.2 ns) -> Q_N rising, 5 fF on Q and Q_N, Q = 1 stored,
    with CLK low and with CLK high, simulated here; our figures agree with the case's (same
    extraction, 3 %); the unconditional preset cell_rise is at least 0.90 x (and at most 1.10 x)
    the larger of the two clock states at each corner, and a `when` group per clock level, once
    the Liberty has them, within 10 % of its own."""
    case = _case()
    pt = case["point"]
    tr, load = pt["reset_b_transition_ns_20_80"], pt["load_q_n_pf"]
    assert pt["load_q_pf"] == load
    wrong = []
    for cname, want in case["corners"].items():
        corner, data = libs[cname]
        sims = {}
        for hi in (False, True):
            key = (corner.name, FLOP, *flop.reset_key(hi, tr, load))
            r = runner.results({key: flop.reset_job(corner, extracted[FLOP], hi, tr, load)})[key]
            sims["clk_high" if hi else "clk_low"] = r["out"]["reset"]["Q_N"]["delay"]
        entry = data[FLOP]
        lib = float(libread.interpolate(entry["checks"][("RESET_B", "Q_N", "preset")]["tables"]["cell_rise"], tr, load))
        worst = max(sims.values())
        print(f"{cname}: preset cell_rise at {tr} ns, {load} pF: CLK low {sims['clk_low']:.4f} ns, "
              f"CLK high {sims['clk_high']:.4f} ns, Liberty {lib:.4f} ns = {lib / worst:.3f} x the larger")
        for level, v in sims.items():
            ref = want["simulated_ns"][level]["rc_netlist"]
            assert abs(v - ref) <= 0.03 * ref, f"{cname} {level}: simulated {v:.4f} ns, the case's {ref} ns"
        if not (0.90 * worst <= lib <= 1.10 * worst):
            wrong.append(f"{cname}: preset cell_rise {lib:.4f} ns, the larger clock state {worst:.4f} ns "
                         f"(ratio {lib / worst:.3f}, limits 0.90 .. 1.10)")
        for when, group in entry.get("check_states", {}).get(("RESET_B", "Q_N", "preset"), {}).items():
            v = sims["clk_high" if when == "CLK" else "clk_low"]
            got = float(libread.interpolate(group.get("tables", group)["cell_rise"], tr, load))
            if abs(got - v) > 0.10 * v:
                wrong.append(f"{cname}: preset when {when} cell_rise {got:.4f} ns, simulated {v:.4f} ns")
    assert not wrong, "\n".join(wrong)


# ---- planted faults on copies of the parsed Liberty -----------------------------------------

def _scaled(t, f):
    return t[0], t[1], np.asarray(t[2]) * f


def _arc(arc, when, name, f):
    def mutate(e):
        e["arcs"][arc][when][name] = _scaled(e["arcs"][arc][when][name], f)
    return mutate


def _swap(get, a, b):
    def mutate(e):
        d = get(e)
        d[a], d[b] = d[b], d[a]
    return mutate


def _put(get, key, value):
    def mutate(e):
        get(e)[key] = value(e) if callable(value) else value
    return mutate


def _times(get, key, f):
    def mutate(e):
        d = get(e)
        d[key] = _scaled(d[key], f) if isinstance(d[key], tuple) else d[key] * f
    return mutate


B1 = ("B1", "Y")
TT, SS = CORNERS
PLANTS = [   # (fault, corner, cell, mutate(entry), words of the problem that must name it)
    ("A->Y cell_rise x 2", TT, "wr33_inv_1", _arc(("A", "Y"), "", "cell_rise", 2.0), "A->Y cell_rise"),
    ("A->Y fall_transition x 0.5", SS, "wr33_inv_1", _arc(("A", "Y"), "", "fall_transition", 0.5),
     "A->Y fall_transition"),
    ("A->Y cell_fall x 0.5", TT, "wr33_buf_2", _arc(("A", "Y"), "", "cell_fall", 0.5), "A->Y cell_fall"),
    ("B1->Y when !A1&!A2 cell_rise and cell_fall swapped", TT, "wr33_a21oi_1",
     _swap(lambda e: e["arcs"][B1]["!A1&!A2"], "cell_rise", "cell_fall"), "when !A1&!A2 cell_"),
    ("B1->Y default cell_rise = the when !A1&!A2 group's (min for max)", TT, "wr33_a21oi_1",
     _put(lambda e: e["arcs"][B1][""], "cell_rise", lambda e: e["arcs"][B1]["!A1&!A2"]["cell_rise"]),
     "B1->Y cell_rise"),
    ("B1->Y default rise_transition = the when !A1&!A2 group's (min for max)", SS, "wr33_a21oi_1",
     _put(lambda e: e["arcs"][B1][""], "rise_transition", lambda e: e["arcs"][B1]["!A1&!A2"]["rise_transition"]),
     "B1->Y rise_transition"),
    ("A->Y timing_sense negative_unate flipped to positive_unate", TT, "wr33_inv_1",
     _put(lambda e: e["sense"][("A", "Y")], "", "positive_unate"), "timing_sense"),
    ("A->Y timing_sense positive_unate flipped to negative_unate", SS, "wr33_buf_2",
     _put(lambda e: e["sense"][("A", "Y")], "", "negative_unate"), "timing_sense"),
    ("B1->Y when A1&!A2 timing_sense flipped", SS, "wr33_a21oi_1",
     _put(lambda e: e["sense"][B1], "A1&!A2", "positive_unate"), "timing_sense"),
    ("A->Y rise_power x 2", TT, "wr33_inv_1", _times(lambda e: e["energy"][("A", "Y")][""], "rise_power", 2.0),
     "rise_power"),
    ("B1->Y when !A1&A2 fall_power x 0.5", TT, "wr33_a21oi_1",
     _times(lambda e: e["energy"][B1]["!A1&A2"], "fall_power", 0.5), "fall_power"),
    ("A->Y rise_power and fall_power swapped", SS, "wr33_inv_1",
     _swap(lambda e: e["energy"][("A", "Y")][""], "rise_power", "fall_power"), "_power"),
    ("pin B1 capacitance x 2", TT, "wr33_a21oi_1", _times(lambda e: e["caps"], "B1", 2.0), "pin B1 capacitance"),
    ("pin A capacitance x 0.5", SS, "wr33_inv_1", _times(lambda e: e["caps"], "A", 0.5), "pin A capacitance"),
    ("leakage when A1&A2&!B1 x 0.5", TT, "wr33_a21oi_1", _times(lambda e: e["leakage"], "A1&A2&!B1", 0.5),
     "leakage_power when A1&A2&!B1"),
    ("cell_leakage_power x 2", SS, "wr33_inv_1", _times(lambda e: e, "cell_leakage", 2.0), "cell_leakage_power"),
    ("CLK->Q cell_rise x 2", TT, FLOP, _times(lambda e: e["checks"][("CLK", "Q", "rising_edge")]["tables"],
                                              "cell_rise", 2.0), "CLK->Q rising_edge cell_rise"),
    ("CLK->Q_N fall_transition x 0.5", SS, FLOP,
     _times(lambda e: e["checks"][("CLK", "Q_N", "rising_edge")]["tables"], "fall_transition", 0.5),
     "CLK->Q_N rising_edge fall_transition"),
    ("CLK->Q cell_rise and cell_fall swapped", TT, FLOP,
     _swap(lambda e: e["checks"][("CLK", "Q", "rising_edge")]["tables"], "cell_rise", "cell_fall"),
     "CLK->Q rising_edge cell_"),
    ("clear cell_fall x 2", SS, FLOP, _times(lambda e: e["checks"][("RESET_B", "Q", "clear")]["tables"],
                                             "cell_fall", 2.0), "clear cell_fall"),
    ("clear timing_sense flipped to negative_unate", TT, FLOP,
     _put(lambda e: e["checks"][("RESET_B", "Q", "clear")], "sense", "negative_unate"), "timing_sense"),
    ("pin D capacitance x 2", TT, FLOP, _times(lambda e: e["caps"], "D", 2.0), "pin D capacitance"),
    ("CLK rise_power x 0.5", SS, FLOP, _times(lambda e: e["pin_power"]["CLK"], "rise_power", 0.5),
     "CLK internal rise_power"),
    ("leakage when !CLK&D&RESET_B&Q x 2", TT, FLOP, _times(lambda e: e["leakage"], "!CLK&D&RESET_B&Q", 2.0),
     "leakage_power when !CLK&D&RESET_B&Q"),
    # constraints: new trials are simulated
    ("setup_rising rise_constraint x 2", TT, FLOP,
     _times(lambda e: e["checks"][("CLK", "D", "setup_rising")]["tables"], "rise_constraint", 2.0),
     "setup_rising rise_constraint"),
    ("setup_rising rise_constraint x 0.5", TT, FLOP,
     _times(lambda e: e["checks"][("CLK", "D", "setup_rising")]["tables"], "rise_constraint", 0.5),
     "setup_rising rise_constraint"),
    ("setup_rising rise_constraint and fall_constraint swapped", TT, FLOP,
     _swap(lambda e: e["checks"][("CLK", "D", "setup_rising")]["tables"], "rise_constraint", "fall_constraint"),
     "setup_rising"),
    ("removal_rising rise_constraint x 2", SS, FLOP,
     _times(lambda e: e["checks"][("CLK", "RESET_B", "removal_rising")]["tables"], "rise_constraint", 2.0),
     "removal_rising rise_constraint"),
]


@pytest.mark.parametrize("fault,corner,cell,mutate,words", PLANTS,
                         ids=[f"{p[1][:2]}-{p[2][5:]}-{p[0]}" for p in PLANTS])
def test_planted_fault_caught(libs, extracted, runner, xcheck, planted, fault, corner, cell, mutate, words):
    """One entry of one cell at one corner planted on a copy: the new problems name that entry
    of that cell only (the rest of the sample, and the other corner, pass as before)."""
    data = dict(libs[corner][1])
    data[cell] = copy.deepcopy(data[cell])
    mutate(data[cell])
    new = new_problems(libs, extracted, runner, xcheck, corner, data)
    caught = bool(new) and all(f"{corner}: {cell} " in p for p in new) and any(words in p for p in new)
    assert planted(f"{corner}: {cell} {fault}", "independent cross-check (wardrow.xcheck)", caught), \
        "\n".join(new) or "nothing found"


def test_clock_state_groups(libs, xcheck, extracted, runner, planted):
    """Clear and preset with a group per clock level (the committed Liberty: the default the
    larger point by point) pass at both corners; planted, the default holding the CLK-low group
    (min for max), the two clock groups swapped (preset: 14-18 % apart; clear's two levels are
    within 1 %), the CLK group x 0.5 or a group's timing_sense flipped are each caught."""
    fixed = {}
    for corner in CORNERS:
        c, data = libs[corner]
        assert {w for g in data[FLOP]["check_states"].values() for w in g} == {"!CLK", "CLK"}, corner
        assert not about(xcheck[corner], "RESET_B->"), xcheck[corner]
        fixed[corner] = data
    preset = ("RESET_B", "Q_N", "preset")
    plants = [("preset default cell_rise = the !CLK group's", TT,
               _put(lambda e: e["checks"][preset]["tables"], "cell_rise",
                    lambda e: e["check_states"][preset]["!CLK"]["tables"]["cell_rise"]), "preset cell_rise"),
              ("preset groups !CLK and CLK swapped", SS, _swap(lambda e: e["check_states"][preset], "!CLK", "CLK"),
               "preset when "),
              ("preset when CLK rise_transition x 0.5", TT,
               _times(lambda e: e["check_states"][preset]["CLK"]["tables"], "rise_transition", 0.5),
               "when CLK rise_transition"),
              ("preset when !CLK timing_sense flipped", SS,
               _put(lambda e: e["check_states"][preset]["!CLK"], "sense", "positive_unate"), "when !CLK: timing_sense")]
    for fault, corner, mutate, words in plants:
        data = dict(fixed[corner])
        data[FLOP] = copy.deepcopy(data[FLOP])
        mutate(data[FLOP])
        found = about(check(libs[corner][0], data, extracted, runner, CELLS, flop_leak=LEAK), "RESET_B->")
        assert planted(f"{corner}: {FLOP} {fault}", "independent cross-check (clock states)",
                       found and any(words in p for p in found)), "\n".join(found) or f"{fault}: nothing found"


# ---- limits of each verdict, on synthetic figures -----------------------------------------

def test_limit_tolerance():
    """10 % of the simulated value, either side, either sign; with a floor, 10 % of the floor."""
    for lib, sim, bad in ((1.11, 1.0, True), (1.09, 1.0, False), (0.89, 1.0, True), (0.91, 1.0, False),
                          (-1.11, -1.0, True), (-1.09, -1.0, False), (-0.89, -1.0, True), (-0.91, -1.0, False)):
        assert verdict.off(lib, sim) == bad, (lib, sim)
    assert verdict.off(0.0101, 0.0, floor=0.1) and not verdict.off(0.0099, 0.0, floor=0.1)
    assert verdict.off(-0.0101, 0.0, floor=0.1) and not verdict.off(-0.0099, 0.0, floor=0.1)


def test_limit_default_bound():
    """A default group within 0.90 .. 1.10 x the worst of its states."""
    for lib, bad in ((0.89, True), (0.91, False), (1.09, False), (1.11, True)):
        assert verdict.out_of_bound(lib * 0.8, 0.8) == bad, lib


def test_limit_constraint_moves():
    """A constraint is tried 15 % of its value to each side, at least 20 ps."""
    for value, want in ((0.4, (0.4 - 0.15 * 0.4, 0.4 + 0.15 * 0.4)), (-0.4, (-0.4 - 0.15 * 0.4, -0.4 + 0.15 * 0.4)),
                        (0.1, (0.1 - 0.020, 0.1 + 0.020)), (-0.05, (-0.05 - 0.020, -0.05 + 0.020))):
        got = flop.moved(value)
        assert abs(got[0] - want[0]) < 1e-9 and abs(got[1] - want[1]) < 1e-9, (value, got)


def _trial_meas(vdd, t50, dq, dqn, q_end=1.0, newq=1, i=0):
    """Synthetic .meas of trial i: Q and Q_N switch with delays dq, dqn (ns) after t50; Q ends
    at q_end x its new rail."""
    rise = {"va": 0.0, "vb": q_end * vdd}
    fall = {"va": vdd, "vb": (1 - q_end) * vdd}
    q, qn = (rise, fall) if newq else (fall, rise)
    m = {}
    for tag, lv, d in ((f"o{i}", q, dq), (f"n{i}", qn, dqn)):
        m.update({f"{tag}_{k}": v for k, v in lv.items()})
        t = t50 + d * 1e-9
        m.update({f"{tag}_c20": t - 2e-11, f"{tag}_c50": t, f"{tag}_c80": t + 2e-11})
    return m


def test_limit_trial_criterion():
    """A trial passes when each output's delay is at most 1.10 x its relaxed delay and both end
    within 10 % of VDD of the new rail; a removal passes while no output crosses 50 %."""
    vdd, t50, relaxed = 3.3, 20e-9, (1.0, 0.8)
    marks = [(t50, 15e-9, 30e-9, 1)]
    cases = [((1.09, 0.8 * 1.09, 1.0), True), ((1.11, 0.8, 1.0), False), ((1.0, 0.8 * 1.11, 1.0), False),
             ((1.0, 0.8, 0.91), True), ((1.0, 0.8, 0.89), False)]
    for (dq, dqn, end), ok in cases:
        got = fb.trial_verdicts(_trial_meas(vdd, t50, dq, dqn, end), marks, vdd, relaxed)
        assert got[0][0] == ok, ((dq, dqn, end), got)
    removal = [(t50, 15e-9, 30e-9, None)]
    for qmax, ok in ((0.49, True), (0.51, False)):
        m = {"o0_max": qmax * vdd, "n0_min": vdd * 0.9, "o0_vb": 0.0, "n0_vb": vdd}
        assert fb.trial_verdicts(m, removal, vdd, None)[0][0] == ok, qmax
    m = {"o0_max": 0.1 * vdd, "n0_min": 0.49 * vdd, "o0_vb": 0.0, "n0_vb": vdd}
    assert not fb.trial_verdicts(m, removal, vdd, None)[0][0]


def test_limit_pulse_width_over_data_values():
    """A clock pulse width holds for either data value: its unsafe trial must fail for one value
    at least (both passing: too large), its safe trial pass for each (one failing: too small)."""
    corner = corner_of((LIB / f"wr33_{TT}.lib").read_text()[:20000])
    i1 = np.array([0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 3.0])
    table = (i1, None, np.full((1, 7), 0.6))
    entry = {"checks": {("CLK", "CLK", "min_pulse_width"): {"tables": {"rise_constraint": table}}}}
    relaxed = {"q1": {"Q": {"delay": 1.0}, "Q_N": {"delay": 0.8}}, "q0": {"Q": {"delay": 0.6}, "Q_N": {"delay": 0.9}}}
    clock, t50 = {"out": relaxed}, 20e-9

    def found(pushout):          # pushout[(data, 0 unsafe | 1 safe)]: delay / relaxed delay
        results = {}
        for data in (1, 0):
            ref = relaxed["q1" if data else "q0"]
            m = {}
            for i in (0, 1):
                f = pushout[(data, i)]
                m.update(_trial_meas(corner.vdd, t50, f * ref["Q"]["delay"], f * ref["Q_N"]["delay"], newq=data, i=i))
            marks = [(t50, 15e-9, 30e-9, data)] * 2
            key = ("trial", "CLK", "rise_constraint", data, *flop.moved(0.6), 0.2, 0.0, 0.005)
            results[key] = dict(meas=m, marks=marks)
        return flop._trial_problems("c", corner, entry, results, clock, None, 0.005)
    ok = {(1, 0): 1.2, (0, 0): 1.0, (1, 1): 1.0, (0, 1): 1.05}
    assert not found(ok)
    assert len(found({**ok, (1, 0): 1.09})) == 1                        # both unsafe trials pass
    assert "too large" in found({**ok, (1, 0): 1.09})[0]
    bad = found({**ok, (0, 1): 1.11})                                    # one safe trial fails
    assert len(bad) == 1 and "too small" in bad[0] and "D = 0" in bad[0]


def test_limit_energy_floor():
    """Internal energy within 10 % of the simulated value, or of 10 % of the state's rise plus
    |fall| energy when that is larger (a fall energy is a small difference)."""
    from wardrow.xcheck import comb
    corner = corner_of((LIB / f"wr33_{TT}.lib").read_text()[:20000])
    sims = {"": dict(rise=dict(energy=0.1), fall=dict(energy=-0.01))}     # total 0.11: floor 0.011
    point = comb.POINTS[0]

    def found(rise, fall):
        t = lambda v: (None, None, np.full((7, 7), v))
        entry = {"energy": {("A", "Y"): {"": {"rise_power": t(rise), "fall_power": t(fall)}}}}
        return comb._energy_problems("c", corner, entry, ("A", "Y"), sims, point, (0.4, 0.005))
    assert not found(0.109, -0.0108) and not found(0.091, -0.0092)
    assert len(found(0.111, -0.01)) == 1 and len(found(0.089, -0.01)) == 1
    assert len(found(0.1, -0.0112)) == 1 and len(found(0.1, -0.0088)) == 1


def test_limit_settling():
    """A combinational output must end each window within 2 % of VDD of its rail."""
    from wardrow.xcheck import comb
    corner = corner_of((LIB / f"wr33_{TT}.lib").read_text()[:20000])
    vdd = corner.vdd
    base = {"v0": vdd, "v1": 0.0, "v2": vdd, "e1": 0.0, "e2": 0.0, "q1": 0.0, "q2": 0.0}
    base.update({f"c{lvl}_{n}": 1e-9 * n for lvl in (20, 50, 80) for n in (1, 2)})
    for v1, ok in ((0.019 * vdd, True), (0.021 * vdd, False)):
        r = comb.readings({**base, "v1": v1}, (0.5e-9, 1.5e-9), corner, 0.005)
        assert (not r["bad"]) == ok, (v1, r)


# ---- the corner from the header; no code of the characterizer ------------------------------

def test_corner_from_the_header():
    for name, vdd, temp, section in (("tt_3p30v_27c", 3.30, 27, "mos_tt"), ("ss_2p97v_125c", 2.97, 125, "mos_ss"),
                                     ("ff_3p63v_m40c", 3.63, -40, "mos_ff")):
        c = corner_of((LIB / f"wr33_{name}.lib").read_text()[:20000])
        assert (c.name, c.vdd, c.temp, c.section) == (name, vdd, temp, section)
    text = (LIB / f"wr33_{TT}.lib").read_text()[:20000]
    for bad in (text.replace("nom_voltage : 3.30 ;", "nom_voltage : 3.63 ;"),
                text.replace("nom_temperature : 27 ;", "nom_temperature : 125 ;"),
                text.replace("library (wr33_tt_3p30v_27c)", "library (wr33_nokit)")):
        assert bad != text
        with pytest.raises(WardrowError):
            corner_of(bad)


ALLOWED = {"wardrow.char.libread", "wardrow.char.liberty.CORNERS"}


def characterizer_imports(source, package="wardrow.xcheck"):
    """Names imported from wardrow.char other than the Liberty reader and the corner table."""
    out = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            names = [f"{base}.{a.name}" for a in node.names]
        else:
            continue
        for n in names:
            inside = n == "wardrow.char" or n.startswith("wardrow.char.")
            if inside and n not in ALLOWED:
                out.append(n)
    return out


def test_xcheck_imports_nothing_of_the_characterizer():
    for path in sorted((ROOT / "wardrow" / "xcheck").glob("*.py")):
        bad = characterizer_imports(path.read_text())
        assert not bad, f"{path.name} imports {bad}"
    for source in ("from ..char import nldm", "from ..char.spice import run", "import wardrow.char.seq",
                   "from wardrow.char import libread, delay", "from .. import char", "from ..char import recheck"):
        assert characterizer_imports(source), source
    assert not characterizer_imports("from ..char import libread\nfrom ..char.liberty import CORNERS")


# ---- the command line -----------------------------------------------------------------------

def _mini_liberty(path, cell, edit=lambda block: block):
    """The committed tt header and templates with one cell group, `edit`ed."""
    text = (LIB / f"wr33_{TT}.lib").read_text()
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:text.index("  cell (")] + edit(text[a:b + 1]) + "}\n")
    return path


def test_command_line(extracted, tmp_path, capsys):
    """python -m wardrow.xcheck: exit 0 and no line on the committed inv_1; one line and exit 1
    with its capacitance doubled. The netlists and build folders are given relative to the
    working folder (ngspice runs in each run's own)."""
    nets = os.path.relpath(extracted["wr33_inv_1"].parent.parent)
    good = _mini_liberty(tmp_path / "good" / f"wr33_{TT}.lib", "wr33_inv_1")
    args = ["--cells", "wr33_inv_1", "--netlists", nets, "--build", os.path.relpath(tmp_path / "b"), "--jobs", str(JOBS)]
    assert xcheck_main([str(good), *args]) == 0
    assert capsys.readouterr().out == ""

    def doubled(block):
        return re.sub(r"(\n      capacitance : )([\d.]+)", lambda m: m.group(1) + repr(2 * float(m.group(2))), block, 1)
    bad = _mini_liberty(tmp_path / "bad" / f"wr33_{TT}.lib", "wr33_inv_1", doubled)
    assert bad.read_text() != good.read_text()
    assert xcheck_main([str(bad), *args]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and "pin A capacitance" in lines[0], lines


# ---- the README's command, and the solver's ways to a DC point ------------------------------

@pytest.mark.cost(60)
def test_make_xcheck_from_the_root(tmp_path):
    """`make xcheck` as a user runs it: from the repository root, a build folder relative to it,
    every committed corner the Makefile lists. wr33_o211ai_2 at ff -40 C is a cell whose B1 arc
    reaches its operating point only by ngspice's transient op (gmin and source stepping fail
    first): the check must judge it, exit 0 on the committed files, one line per problem else."""
    import subprocess
    build = os.path.relpath(tmp_path / "b", ROOT)
    assert not os.path.isabs(build)
    p = subprocess.run(["make", "-s", "xcheck", "CELLS=wr33_o211ai_2", f"BUILD={build}", f"JOBS={JOBS}"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout == "", p.stdout + p.stderr
    assert "1 cells in 4 Liberty files" in p.stderr and ": 0 problems" in p.stderr, p.stderr
    logs = [f.read_text() for f in (tmp_path / "b" / "xcheck" / "runs" / "ff_3p63v_m40c").rglob("ngspice.log")]
    rescued = [l for l in logs if "source stepping failed" in l and "Transient op finished successfully" in l]
    assert rescued, "no run needed the transient op: this case no longer tests the verdict on it"


DC_LOGS = {             # ngspice's notes in order -> the verdict ("" = an operating point found)
    (): "",
    ("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"): "",
    ("Warning: Dynamic gmin stepping failed", "Note: Starting source stepping", "Note: source stepping completed"): "",
    ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed", "Warning: source stepping failed",
     "Note: Transient op started", "Note: Transient op finished successfully"): "",
    ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
     "Warning: source stepping failed"): "source stepping failed",
    ("Warning: Dynamic gmin stepping failed", "Warning: source stepping failed", "Note: Transient op started",
     "Error: Transient op failed, timestep too small"): "Transient op failed",
    ("Note: Dynamic gmin stepping completed", "Warning: source stepping failed"): "source stepping failed",
}


def test_limit_dc_point():
    """A DC point is found when the last of ngspice's ways it tried succeeded, whichever one
    (gmin stepping, source stepping, the transient op); a failure after every try is a problem."""
    from wardrow.xcheck.deck import dc_point_problems
    for notes, want in DC_LOGS.items():
        got = dc_point_problems("Circuit: * t\n" + "\n".join(notes) + "\nv1 = 1.0\n")
        assert (want in got[0] if want else got == []), (notes, got)


def test_limit_pin_capacitance_is_the_largest(planted):
    """A pin's capacitance is the largest over its arcs and side states: readings of a21oi_1's B1
    (three side states) with one state's charge larger, first or last, judge the Liberty value
    equal to that largest as right and one equal to the least as wrong, one line."""
    from wardrow.xcheck import comb
    corner, data = read(LIB / f"wr33_{TT}.lib", ["wr33_a21oi_1"])
    entry = data["wr33_a21oi_1"]
    arcs = [a for a in sorted(entry["arcs"]) if a[0] == "B1"]
    states = [(arc, logic.when_of(s)) for arc in arcs for s in comb.arc_states(entry, *arc)]
    assert len(states) == 3
    tr, load = (float(x) for x in (comb._first_table(entry, arcs[0])[0][comb.POINTS[0][0]],
                                   comb._first_table(entry, arcs[0])[1][comb.POINTS[0][1]]))
    ok = True
    for big in (0, len(states) - 1):                         # the largest state first, then last
        charge = [2e-3 if i == big else 1e-3 for i in range(len(states))]          # pC
        results = {("arc", *arc, w, tr, load): dict(bad="", charge=dict(rise=q, fall=q))
                   for (arc, w), q in zip(states, charge)}
        largest, least = max(charge) / corner.vdd, min(charge) / corner.vdd
        for lib, want in ((largest, 0), (least, 1)):
            e = dict(entry, caps=dict(entry["caps"], B1=lib))
            found = comb._cap_problems("wr33_a21oi_1", corner, e, arcs, results)
            ok &= len(found) == want and all("pin B1 capacitance" in f for f in found)
        ok &= comb.pin_caps([("B1", r) for r in results.values()], corner.vdd) == {"B1": pytest.approx(largest)}
    assert planted("xcheck: a pin's least state in place of its largest", "xcheck pin capacitance", ok)
