"""The flow's gates on synthetic figures and small report texts (no place and route, no STA run):
the decode's setup slack, the counter's hold per corner, the counter's fastest clock against its
period (the report's verdict and docs/unmet.md's check on one rule), the ORFS block's worst
slack, the core-sizing block's global placement utilisation and DRT count, what OpenSTA applied
against the specification, the block's worst-state leakage. A case just past each limit fails,
one just inside passes; a worst value taken from unequal inputs, in both orders."""
import re

import pytest

from wardrow import ROOT, orfs, unmet
from wardrow.flow import applied, blocks, run, timing, utilreport

SS, TT = "ss_2p97v_125c", "tt_3p30v_27c"
CORNERS = timing.CORNERS                 # every timing corner (ss, tt, ff): one fails, the rest pass


def sta_text(slack, required="1.454"):
    """A minimal OpenSTA `full` max path report of a port-to-port path with `slack` (ns, text)."""
    arrival = f"{float(required) - float(slack):.3f}"
    return ("Startpoint: a (input port clocked by vclk)\nEndpoint: y (output port clocked by vclk)\n"
            "Path Type: max\n\n"
            f"                              {arrival}   data arrival time\n\n"
            f"                              {required}   data required time\n"
            f"                             -{arrival}   data arrival time\n"
            f"                              {slack}   slack\n")


def test_decode_slack_limit_cases(tmp_path, planted):
    """The decode's ss slack from a parsed report: -0.001 ns fails, 0.000 and +0.001 pass; the
    report marks the ss row violated exactly then, while the other corners (+0.582) stay unmarked."""
    verdicts, marked = {}, {}
    for slack in ("-0.001", "0.000", "0.001"):
        res = {c: timing.parse(sta_text(slack if c == SS else "0.582")) for c in CORNERS}
        verdicts[slack] = timing.slack_met(res[SS]["slack"])
        text = timing.report(run.Run(blocks.demo(), tmp_path), res)
        rows = {c: next(ln for ln in text.splitlines() if ln.startswith(f"| {c} |")) for c in CORNERS}
        marked[slack] = tuple("(violated)" in rows[c] for c in CORNERS)
    others = (False,) * (len(CORNERS) - 1)
    ok = verdicts == {"-0.001": False, "0.000": True, "0.001": True} and \
        marked == {"-0.001": (True, *others), "0.000": (False, *others), "0.001": (False, *others)}
    assert planted("decode ss slack -0.001 ns (0.000, +0.001 pass)", "decode meets its clock at ss",
                   ok), (verdicts, marked)


def hold_paths(slacks):
    """sta_paths' hold part, corners in their order whichever fails (the gate must read them all)."""
    return {c: {"min": dict(start="reset_b", end="u_mcq", slack=slacks.get(c, 0.079))} for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_counter_hold_limit_cases(corner, planted):
    """Hold slack -0.001 ns at one corner while the others pass: that corner alone is named;
    0.000 and +0.001 at every corner pass."""
    other = "the other corners"
    found = timing.hold_problems(hold_paths({corner: -0.001}))
    inside = [timing.hold_problems(hold_paths({c: s for c in CORNERS})) for s in (0.0, 0.001)]
    ok = len(found) == 1 and found[0].startswith(f"{corner}: ") and inside == [[], []]
    assert planted(f"counter hold slack -0.001 ns at {corner}, {other} met (0.000, +0.001 pass)",
                   "counter hold met at every corner", ok), (found, inside)


def test_orfs_slack_limit_cases(planted):
    """The ORFS block's worst slack from a parsed OpenSTA summary: -0.001 fails, 0.000 and +0.001 pass."""
    verdicts = {ws: timing.slack_met(orfs.parse_sta(f"clock core_clock period 10.000\nworst slack max {ws}\n"
                                                    f"tns max 0.000\n")["ws"]) for ws in ("-0.001", "0.000", "0.001")}
    assert planted("ORFS worst slack -0.001 ns (0.000, +0.001 pass)", "ORFS block meets its clock at ss",
                   verdicts == {"-0.001": False, "0.000": True, "0.001": True}), verdicts


# ---- the counter's fastest clock: one rule for the report and docs/unmet.md -----------------------

FLOP_CELLS = [("u_a/CLK", "wr33_dfrbp_1", 0.0, "^"), ("u_a/Q", "wr33_dfrbp_1", 1.0, "^"),
              ("u_g/Y", "wr33_o22ai_1", 0.3, "v"), ("u_b/D", "wr33_dfrbp_1", 0.0, "v")]


def reg_path(slack, period=blocks.PERIOD):
    """A flop-to-flop setup path with `slack` at `period`: launch and capture 0.3 ns, clock to
    output 1.0 ns, setup 0.2 ns, the logic what is left."""
    launch, clk_to_q, setup = 0.3, 1.0, 0.2
    logic = period - slack - clk_to_q - setup
    return dict(start="u_a", end="u_b", slack=slack, arrival=launch + clk_to_q + logic, launch=launch,
                capture=launch, clk_to_q=clk_to_q, check=setup, cells=FLOP_CELLS, path="(path)")


@pytest.mark.parametrize("period, fail, passes", [
    (blocks.PERIOD, (-0.001, -1e-6), (0.0, 1e-6, 0.001)),
    (2.5, (-0.001,), (0.0, 0.001))], ids=["1.4545ns", "2.5ns"])
def test_fastest_clock_limit_cases(period, fail, passes, planted):
    """The fastest clock from a path's slack against the period: a slack of -0.001 ns (and at
    1.4545 ns, -1e-6) fails; 0, +1e-6, +0.001 pass; the report's cell says the same."""
    got = {s: (timing.clock_met(timing.fastest_clock(reg_path(s, period), period)["period"], period),
               timing.clock_verdict(timing.fastest_clock(reg_path(s, period), period)["period"], period))
           for s in fail + passes}
    wrong = {s: v for s, v in got.items() if v[0] != (s in passes) or (v[1] == "met") != (s in passes)}
    assert planted(f"counter fastest clock at slack {' / '.join(map(str, fail))} ns against {period} ns "
                   f"({' / '.join(map(str, passes))} pass)", "counter fastest clock against the period",
                   not wrong), wrong


def counter_text(tmp_path, slacks, period=blocks.PERIOD):
    """timing.counter_report of a made-up routed counter with flop-to-flop slack {corner: ns}."""
    b = blocks.counter()
    b.period = period
    r = run.Run(b, tmp_path)
    r.path(".routed.v").write_text("module ma_counter (clk);\n  wr33_dfrbp_1 u_a (.CLK(clk));\n"
                                   "  wr33_buf_2 clkbuf_0_clk (.A(clk));\nendmodule\n")
    pulse = dict(pin="u_a/CLK", level="high", required=0.6, actual=0.7, slack=0.1)
    paths = {c: dict(reg=reg_path(s, period), max=reg_path(s, period), min=dict(start="a", end="b", slack=0.1),
                     pulse=pulse) for c, s in {**dict.fromkeys(CORNERS, 0.3), **slacks}.items()}
    return timing.counter_report(r, paths)


def verdict_cell(text, corner):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} |")).split(" | ")[3]


ROW = "| clock period | counter fastest clock at ss (planted) | <= 1.4545 ns | 2 | `make demo` |\n"
TABLE = "| specification | figure | target | measured | command |\n|---|---|---|---|---|\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_counter_report_and_unmet_agree(corner, tmp_path, planted):
    """The counter report of a path with slack -0.001 ns (or -1e-6) at one corner while the other
    meets: that row alone says not met, and at ss docs/unmet.md's check on the report's text
    wants a row exactly then; at 0, +1e-6, +0.001 ns the row says met and a row is stale."""
    other = TT if corner == SS else SS
    wrong = []
    for slack in (-0.001, -1e-6, 0.0, 1e-6, 0.001):
        text = counter_text(tmp_path, {corner: slack})
        missed = slack < 0
        cells = (verdict_cell(text, corner).startswith("not met"), verdict_cell(text, other).startswith("not met"))
        closing = "## What would close it" in text
        if cells != (missed, False) or closing != (missed and corner == SS):
            wrong.append((slack, cells, closing))
        if corner == SS:
            listed = unmet.rows(TABLE + (ROW if missed else ""))
            stale = unmet.rows(TABLE + ("" if missed else ROW))
            if unmet.counter_clock_problem(text, listed) or not unmet.counter_clock_problem(text, stale):
                wrong.append((slack, "unmet check disagrees with the report"))
    assert planted(f"counter flop-to-flop slack -0.001 / -1e-6 ns at {corner}, {other} met (0, +1e-6, +0.001 pass)",
                   "counter report's fastest-clock verdict and docs/unmet.md", not wrong), wrong


@pytest.mark.parametrize("period", [blocks.PERIOD, 2.5])
def test_counter_report_and_unmet_read_one_rule(period, tmp_path):
    """Below OpenSTA's 1 ps step too (slack -1.0 .. +1.0 ps by 0.1 ps): the report's ss verdict is
    not met exactly when docs/unmet.md's check on the report's text wants a row."""
    wrong = []
    for tenth in range(-10, 11):
        text = counter_text(tmp_path, {SS: tenth * 1e-4, TT: 0.3}, period)
        says_missed = verdict_cell(text, SS).startswith("not met")
        wants_row = unmet.counter_clock_problem(text, []) != ""
        if says_missed != wants_row:
            wrong.append((tenth * 1e-4, verdict_cell(text, SS)))
    assert not wrong, wrong


# ---- core sizing: global placement utilisation and DRT ---------------------------------------------

def pnr_log(tmp_path, percent, drt=0):
    """A pnr.log with the lines utilreport.pnr_figures reads: GPL-0019 at `percent`, `drt` violations."""
    log = tmp_path / f"pnr_{percent}_{drt}.log"
    log.write_text("wardrow-flow: floorplan: 203 cells 5021.0 um2; placement utilisation 0.850 (asked 0.850, "
                   f"2 rounds) (3 s)\n[INFO GPL-0019] Utilization:            {percent} %\n"
                   f"wardrow-flow: detailed routing: {drt} violations (40 s)\n")
    return log


UTIL_CASES = {   # term: [(GPL-0019 percent, DRT violations, must fail)] at 0.85 asked
    "above the asked": [("85.100", 0, True), ("85.001", 0, True), ("85.000", 0, False), ("84.900", 0, False)],
    "far below the asked": [("79.000", 0, True), ("79.999", 0, True), ("80.000", 0, False), ("80.100", 0, False)],
    "a DRT violation": [("84.800", 1, True), ("84.800", 0, False)],
}


@pytest.mark.parametrize("term", list(UTIL_CASES))
def test_util_limit_cases(term, tmp_path, planted):
    """Asked 0.85: global placement at 0.851 or 0.85001 fails, 0.85 passes; at 0.79 or 0.79999
    fails, 0.80 passes; one DRT violation fails. A failing case is one problem, the others pass."""
    wrong = []
    for percent, drt, fails in UTIL_CASES[term]:
        _, gpl, n = utilreport.pnr_figures(pnr_log(tmp_path, percent, drt))
        found = utilreport.util_problems(gpl, n, 0.85)
        if len(found) != (1 if fails else 0):
            wrong.append((percent, drt, found))
    fails = [f"{p} %{f' + {d} DRT' if d else ''}" for p, d, f in UTIL_CASES[term] if f]
    passes = [f"{p} %" for p, d, f in UTIL_CASES[term] if not f]
    assert planted(f"core-sizing block {term}: {' / '.join(fails)} (passing: {' / '.join(passes)})",
                   "utilisation 0.80..0.85 at 0.85 asked, no DRT violation", not wrong), wrong


# ---- what OpenSTA applied against the specification (wardrow.flow.applied) -------------------

PORTS = {"a": "input", "b[0]": "input", "clk": "input", "y": "output", "VDD": "inout"}


def sdc_text(registered=False, edits=()):
    """A write_sdc text as OpenSTA writes the specified constraints for PORTS (a virtual clock, or
    `clk` on its port, propagated, the ports at a flop's clock pin), then `edits` lines added or
    (old, new) replaced."""
    ref = " -reference_pin [get_pins {r.u/CLK}]" if registered else ""
    clk = "clk" if registered else "vclk"
    lines = ["current_design t", f"create_clock -name {clk} -period 1.454499960" + (" [get_ports {clk}]" if registered else "")]
    lines += ["set_propagated_clock [get_clocks {clk}]"] if registered else []
    data_in = [p for p, d in PORTS.items() if d != "output" and not (registered and p == "clk")]
    lines += [f"set_input_delay 0.000000000 -clock [get_clocks {{{clk}}}] -add_delay{ref} [get_ports {{{p}}}]" for p in data_in]
    lines += [f"set_output_delay 0.000000000 -clock [get_clocks {{{clk}}}] -add_delay{ref} [get_ports {{{p}}}]"
              for p, d in PORTS.items() if d != "input"]
    lines += [f"set_load -pin_load 0.010000000 [get_ports {{{p}}}]" for p, d in PORTS.items() if d != "input"]
    lines += [f"set_input_transition 0.200000000 [get_ports {{{p}}}]" for p, d in PORTS.items() if d != "output"]
    text = "\n".join(lines) + "\n"
    for e in edits:
        text = text.replace(*e, 1) if isinstance(e, tuple) else text + e + "\n"
    return text


def sdc_found(registered=False, edits=()):
    block = blocks.counter() if registered else blocks.demo()
    if registered:
        block.clock = "clk"
    want = applied.wanted(block)
    return applied.sdc_problems("t at ss", applied.read_sdc(sdc_text(registered, edits)), PORTS, want)


JUST = {"past": 1 + 2 * applied.REL_SDC, "inside": 1 + applied.REL_SDC / 2}
SDC_CASES = [        # (what, edits for a factor f, words of the one problem)
    ("period", lambda f: [("-period 1.454499960", f"-period {1.4545 * f:.9f}")], "period"),
    ("one port's max rise load", lambda f: [f"set_load -pin_load -max -rise {0.01 * f:.9f} [get_ports {{y}}]"],
     "load of port y: max rise"),
    ("one port's min fall input transition", lambda f: [f"set_input_transition -min -fall {0.2 * f:.9f} [get_ports {{b[0]}}]"],
     "input transition of port b[0]: min fall"),
    ("one port's input delay", lambda f: [("add_delay [get_ports {a}]", "add_delay [get_ports {a}]\nset_input_delay "
                                           f"{f - 1:.9f} -clock [get_clocks {{vclk}}] -max [get_ports {{a}}]")],
     "input delay of port a: max rise"),
    ("one port's output delay", lambda f: [f"set_output_delay {1 - f:.9f} -clock [get_clocks {{vclk}}] -min [get_ports {{y}}]"],
     "output delay of port y: min rise"),
    ("clock uncertainty", lambda f: [f"set_clock_uncertainty {f - 1:.9f} vclk"], "clock uncertainty"),
    ("timing derate", lambda f: [f"set_timing_derate -early {2 - f:.9f}"], "timing derate"),
]


@pytest.mark.parametrize("what, edits, words", SDC_CASES, ids=[c[0] for c in SDC_CASES])
def test_applied_constraint_limit(what, edits, words, planted):
    """Each constraint OpenSTA holds, moved just past the specified value (2 x the precision), on
    each side, is the one problem; moved half the precision it passes."""
    ok = sdc_found() == []
    for side in (1, -1):
        past = sdc_found(edits=edits(1 + side * (JUST["past"] - 1)))
        ok &= len(past) == 1 and words in past[0]
        ok &= sdc_found(edits=edits(1 + side * (JUST["inside"] - 1))) == []
    assert planted(f"applied {what} just past the specification, each side", "what OpenSTA applied", ok), what


def test_applied_clock_and_ports():
    """A registered block's clock on its port, propagated, its data ports at a flop's clock pin;
    a virtual clock on no port and ideal; a port without its load; a constraint the specification
    does not name: each the one problem."""
    assert sdc_found(True) == []
    cases = {
        "on ['a']": (True, [("[get_ports {clk}]", "[get_ports {a}]")]),
        "ideal": (True, [("set_propagated_clock [get_clocks {clk}]", "")]),
        "not at a flop's clock pin": (True, [("-reference_pin [get_pins {r.u/CLK}] [get_ports {a}]", "[get_ports {a}]")]),
        "the specification's is a virtual clock": (False, [("-period 1.454499960", "-period 1.454499960 [get_ports {clk}]")]),
        "load of port y: min rise none": (False, [("set_load -pin_load 0.010000000 [get_ports {y}]", "")]),
        "set_max_delay": (False, ["set_max_delay 1.0 -to [get_ports {y}]"]),
        "2 clocks": (False, ["create_clock -name c2 -period 1.454499960"]),
    }
    for words, (registered, edits) in cases.items():
        found = sdc_found(registered, edits)
        assert len(found) == 1 and words in found[0], (words, found)


def test_applied_sdc_reading():
    """write_sdc's forms: a command continued on the next line, names in braces with brackets,
    -min/-max and -rise/-fall apart, pin and wire load summed."""
    sdc = applied.read_sdc("set_false_path\\\n    -to [get_ports {y}]\nset_load -pin_load 0.004 [get_ports {q[1]}]\n"
                           "set_load -wire_load -max 0.006 [get_ports {q[1]}]\n")
    assert sdc["unknown"] == ["set_false_path"]
    assert sdc["values"][("load", "q[1]")] == {("min", "rise"): 0.004, ("min", "fall"): 0.004,
                                               ("max", "rise"): 0.01, ("max", "fall"): 0.01}


def test_applied_ports(tmp_path):
    """Every bit of a bus is a port of its own; an inout is an input and an output to OpenSTA."""
    v = tmp_path / "t.v"
    v.write_text("module t (a, q, VDD);\n input [2:1] a;\n output q;\n inout VDD;\nendmodule\n")
    assert applied.ports(v) == {"a[1]": "input", "a[2]": "input", "q": "output", "VDD": "inout"}


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 FF
*NAME_MAP
*1 n1
*2 q\\[1\\]
*PORTS
q\\[1\\] O
*D_NET *1 2.5
*CONN
*END
*D_NET *2 1.25
*END
"""


def test_applied_wire_limit(tmp_path, planted):
    """Every net's wire capacitance in OpenSTA against its SPEF total: one net, max or min, 2 x
    the precision off at one corner is the one problem, at that corner; half the precision off
    passes; a net of the SPEF missing, or one outside it with wire capacitance, is a problem; the
    supplies (no wires, in no SPEF) are not."""
    totals = applied.spef_totals(tmp_path.joinpath("t.spef").write_text(SPEF) and tmp_path / "t.spef")
    assert totals == {"n1": pytest.approx(0.0025), "q[1]": pytest.approx(0.00125)}
    good = {"n1": (2.5e-3, 2.5e-3), "q[1]": (1.25e-3, 1.25e-3), "VDD": (0.0, 0.0)}
    rel = applied.REL_WIRE
    assert applied.wire_problems("t", good, totals, rel) == []
    ok = True
    for k in (0, 1):
        for side in (1, -1):
            for f, n in ((1 + side * 2 * rel, 1), (1 + side * rel / 2, 0)):
                v = list(good["n1"])
                v[k] *= f
                found = applied.wire_problems("t", dict(good, n1=tuple(v)), totals, rel)
                ok &= len(found) == n and all("net n1" in p for p in found)
    ok &= len(applied.wire_problems("t", {k: v for k, v in good.items() if k != "n1"}, totals, rel)) == 1
    ok &= len(applied.wire_problems("t", dict(good, VDD=(1e-6, 0.0)), totals, rel)) == 1
    assert planted("a net's wire capacitance in OpenSTA 2 x the precision off", "what OpenSTA applied", ok)


def test_applied_one_corner_of_three(tmp_path, planted):
    """applied.problems over every timing corner: one corner's constraint or one net's wires
    wrong while the others are right gives problems at that corner alone."""
    b = blocks.demo()
    r = run.Run(b, tmp_path)
    r.path(".routed.v").write_text("module t (a, y);\n input a;\n output y;\nendmodule\n")
    spef = tmp_path / "t.spef"
    spef.write_text(SPEF)
    prefix = tmp_path / "applied"
    base = "\n".join(l for l in sdc_text().splitlines() if not any(f"{{{p}}}" in l for p in ("b[0]", "clk", "VDD")))

    def write(bad_sdc=None, bad_wire=None):
        for c in CORNERS:
            sdc_file, wire_file = applied.files(prefix, c)
            sdc_file.write_text(base + ("\nset_load -max 0.0101 [get_ports {y}]\n" if c == bad_sdc else "\n"))
            n1 = 2.5e-15 * (1.001 if c == bad_wire else 1.0)
            wire_file.write_text(f"n1 {n1!r} {n1!r}\nq\\[1\\] 1.25e-15 1.25e-15\nVDD 0.0 0.0\n")
        return applied.problems(r, CORNERS, prefix, lambda rules: spef)
    ok = write() == []
    for c in CORNERS:
        for kind in ("sdc", "wire"):
            found = write(**{f"bad_{kind}": c})
            ok &= len(found) == 1 and f" at {c}:" in found[0]
    assert planted("one corner's load or one net's wires wrong, the others right", "what OpenSTA applied", ok)


# ---- the block's leakage: mean and worst state ------------------------------------------------

def liberty_leakage(text, cell):
    """(cell_leakage_power, [each leakage_power value]) of one cell, read from the Liberty text
    by pattern (no Liberty reader of the library's); a cell without states (tap, filler) has one
    group with no `when`."""
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 1)]
    mean = float(re.search(r"cell_leakage_power : ([\d.eE+-]+) ;", body).group(1))
    groups = re.findall(r"leakage_power \(\) \{(.*?)\}", body, re.S)
    return mean, [float(re.search(r"value : ([\d.eE+-]+) ;", g).group(1)) for g in groups]


def test_block_leakage_worst_state_is_the_largest(planted):
    """Each cell's worst state is its largest leakage_power, whichever order the states come in
    and whichever cell holds the larger: the sum takes that, not the least (nor the mean)."""
    a = {"cell_leakage": 2.0, "leakage": {"!A": 1.0, "A": 3.0}}           # largest state last
    b = {"cell_leakage": 3.5, "leakage": {"!A": 5.0, "A": 2.0}}           # largest state first
    ok = True
    for lib in ({"a": a, "b": b}, {"a": dict(a, leakage=dict(reversed(a["leakage"].items()))), "b": b}):
        for count in ({"a": 2, "b": 1}, {"b": 1, "a": 2}):
            mean, worst = timing.leakage_sums(count, lib)
            ok &= mean == pytest.approx(2 * 2.0 + 3.5) and worst == pytest.approx(2 * 3.0 + 5.0)
    assert planted("block leakage: a cell's least state in place of its worst", "worst-state leakage sum", ok)


def test_block_leakage_against_the_liberty(tmp_path):
    """A routed block of one wr33_nand2_1 and one wr33_nor2_1 at ss 125 C: the worst-state sum is
    the larger state of each read from the committed Liberty by pattern, unlike the least-state
    sum; the mean sum is their cell_leakage_power."""
    r = run.Run(blocks.Block("two", "two", []), tmp_path)
    r.path(".routed.v").write_text("module two (a, b, y, z);\n input a;\n input b;\n output y;\n output z;\n"
                                   " wr33_nand2_1 u1 (.A(a), .B(b), .Y(y));\n wr33_nor2_1 u2 (.A(a), .B(b), .Y(z));\n"
                                   "endmodule\n")
    text = (ROOT / "lib" / f"wr33_{SS}.lib").read_text()
    (m1, s1), (m2, s2) = liberty_leakage(text, "wr33_nand2_1"), liberty_leakage(text, "wr33_nor2_1")
    assert len(s1) == len(s2) == 4 and min(s1) + min(s2) < 0.5 * (max(s1) + max(s2))
    mean, worst = timing.leakage(r, corners=(SS,))[SS]
    assert worst == pytest.approx(max(s1) + max(s2), rel=1e-6)
    assert mean == pytest.approx(m1 + m2, rel=1e-6)
