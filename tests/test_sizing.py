"""The one sizing rule (wardrow.sizing): stack depths read from sticks, widths from the template,
the measured gains in rules/template.csv agree with docs/reports/sizing.md, and the hand CDLs
carry the widths the rule gives."""
import re
from pathlib import Path

import pytest

from wardrow import WardrowError
from wardrow.cells import CELLS, by_name
from wardrow.char import sizing as study
from wardrow.library import cdl_path
from wardrow.sizing import stack_depths, widths
from wardrow.template import Template

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("row, rail, outs, want", [
    ("VSS B n1 A Y", "VSS", {"Y"}, [2, 2]),                          # nand2 pull-down
    ("VDD B Y A VDD", "VDD", {"Y"}, [1, 1]),                         # nand2 pull-up
    ("Y A1 n1 A2 VSS B1 Y", "VSS", {"Y"}, [2, 2, 1]),                # a21oi pull-down
    ("p1 A1 VDD A2 p1 B1 Y", "VDD", {"Y"}, [2, 2, 2]),               # a21oi pull-up
    ("VDD C p2 B p1 A Y", "VDD", {"Y"}, [3, 3, 3]),                  # nor3 pull-up
    ("Y x VSS C n2 B n1 A x", "VSS", {"Y", "x"}, [1, 3, 3, 3]),      # and3: inverter, then nand3
])
def test_stack_depths(row, rail, outs, want):
    assert stack_depths(row, rail, outs) == want


def test_device_off_every_path_is_an_error():
    with pytest.raises(WardrowError, match="lies on no path"):
        stack_depths("VSS A n1 B n2", "VSS", {"Y"})


def test_rule_widths(rules):
    tpl = Template(rules)
    wn_unit = rules.snap(tpl.wp_unit / tpl.pn_ratio)
    for c in CELLS:
        if c.kind != "logic":
            continue
        wn, wp = widths(c, tpl)
        assert wn <= tpl.wn_max + 1e-9 and wp <= tpl.wp_max + 1e-9, c.name
        assert wn >= min(wn_unit, tpl.wn_max) - 1e-9 and wp >= min(tpl.wp_unit, tpl.wp_max) - 1e-9, c.name
    # a PMOS stack is wider than a single PMOS whenever the band leaves room
    assert widths(by_name("nor2_1"), tpl)[1] > widths(by_name("nand2_1"), tpl)[1]


def test_gains_agree_with_report(rules):
    """stack_gain_n/p in rules/template.csv are the report's measured gains rounded to 0.1."""
    text = (ROOT / "docs" / "reports" / "sizing.md").read_text()
    for kind in ("n", "p"):
        measured = study.report_gains(text, kind)
        table = [float(x) for x in rules.param(f"stack_gain_{kind}").split()]
        assert measured and study.gain_problems(kind, measured, table) == []


GAINS = [1.0, 1.5, 2.0, 2.5]          # a stack_gain row (k = 1..4); the report's gains are k = 2..4


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_gain_limit_cases(side, planted):
    """One measured gain 0.06 off its template entry (above, then below) is the one problem while
    the others pass; 0.04 and 0.05 off pass (the template rounds the report's gains to 0.1)."""
    wrong = []
    for k in (2, 3, 4):
        for off, fails in ((0.06, True), (0.05, False), (0.04, False)):
            measured = [g + (side * off if i == k else 0) for i, g in enumerate(GAINS, start=1)][1:]
            found = study.gain_problems("n", measured, GAINS)
            if not (len(found) == 1 and f"stack_gain_n[{k}]" in found[0] if fails else found == []):
                wrong.append((k, off, found))
    assert study.gain_problems("n", GAINS[1:], [1.1] + GAINS[1:]) == ["stack_gain_n[1] = 1.1, not 1"]
    assert "report lists 2 n gains" in study.gain_problems("n", GAINS[1:3], GAINS)[0]
    sign = "+" if side > 0 else "-"
    assert planted(f"one stack gain {sign}0.06 off the report ({sign}0.05, {sign}0.04 pass)",
                   "stack gains agree with the sizing report", not wrong), wrong


def test_report_unit_is_balanced(rules):
    """The wp_unit row of the P/N sweep has rise and fall within 20 % (tt, 50 fF)."""
    text = (ROOT / "docs" / "reports" / "sizing.md").read_text()
    assert study.balanced(study.report_unit_imbalance(text))


def unit_row(percent):
    return f"| 1.80 **(wp_unit)** | 2.14 | 451 | 407 | {percent} % | 29.8 |\n"


def test_report_unit_limit_cases(planted):
    """The report's wp_unit row at 21 % fails; at 20 % and 19 % it passes."""
    verdicts = {p: study.balanced(study.report_unit_imbalance(unit_row(p))) for p in (21, 20, 19)}
    assert planted("sizing report's wp_unit row at 21 % (20 %, 19 % pass)", "rule: rise/fall within 20 %",
                   verdicts == {21: False, 20: True, 19: True}), verdicts
    with pytest.raises(WardrowError, match="no wp_unit row"):
        study.report_unit_imbalance(unit_row(11).replace("**(wp_unit)** ", ""))


def test_hand_cdl_widths_follow_rule(rules):
    """Every device of every hand CDL has the width and length the rule gives its cell (the CDL is
    written by hand; this catches a CDL left at an old size)."""
    tpl = Template(rules)
    for c in CELLS:
        if c.kind != "logic":
            continue
        wn, wp = widths(c, tpl)
        ln, lp = tpl.lengths(c.length)
        for line in cdl_path(c.name).read_text().splitlines():
            m = re.search(r"sg13_hv_(n|p)mos w=([\d.]+)u l=([\d.]+)u", line)
            if not m:
                continue
            w, l = float(m.group(2)), float(m.group(3))
            want = (wn, ln) if m.group(1) == "n" else (wp, lp)
            assert (abs(w - want[0]) < 1e-9, abs(l - want[1]) < 1e-9) == (True, True), \
                f"{c.name}: {line.strip()} (rule: w={want[0]} l={want[1]})"


def test_extracted_inverter_balanced():
    """The rule's aim on the extracted cell: inv_1's rise and fall delays at 50 fF (0.5 ns input
    transition, tt 3.30 V 27 C, from the committed Liberty) differ by at most 20 %."""
    from wardrow.char import libread
    arc = libread.read(ROOT / "lib" / "wr33_tt_3p30v_27c.lib")["wr33_inv_1"]["arcs"][("A", "Y")][""]
    rise, fall = (libread.interpolate(arc[t], 0.5, 0.05) for t in ("cell_rise", "cell_fall"))
    assert study.balanced(study.imbalance(rise, fall)), f"inv_1 rise {rise:.3f} ns, fall {fall:.3f} ns"


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_inverter_balance_limit_cases(slower, planted):
    """Rise (then fall) 21 % slower than the other fails; 20 % and 19 % pass."""
    verdicts = {}
    for pct in (21, 20, 19):
        fast, slow = 0.400, 0.400 * (1 + pct / 100)
        rise, fall = (slow, fast) if slower == "rise" else (fast, slow)
        verdicts[pct] = study.balanced(study.imbalance(rise, fall))
    assert planted(f"inverter {slower} 21 % slower than the other (20 %, 19 % pass)",
                   "rule: rise/fall within 20 %", verdicts == {21: False, 20: True, 19: True}), verdicts
