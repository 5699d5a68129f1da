"""docs/unmet.md, the one list of figures not yet met, agrees with the generated reports."""
import re
from pathlib import Path

import pytest

from wardrow import WardrowError, unmet
from wardrow.unmet import rows

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "docs" / "unmet.md"
QOR = ROOT / "docs" / "reports" / "qor.md"
DEMO = ROOT / "docs" / "reports" / "demo_timing.md"


def qor_misses(text):
    """Target labels of the 'After' verdict table of qor.md that are NOT MET."""
    after = text.split("After:")[1].split("Before:")[0]
    return [m.group(1).strip() for m in re.finditer(r"^\| ([^|]+) \|[^|]+\|[^|]+\| NOT MET", after, re.M)]


def test_rows_are_complete_and_commands_exist():
    assert unmet.problems() == []


@pytest.mark.parametrize("row, why", [
    ("| 10 | x | <= 1 | 2 | `make no_such_target` |", "make target 'no_such_target'"),
    ("| 10 | x | <= 1 | 2 | `python -m wardrow.nothing` |", "python module 'wardrow.nothing'"),
    ("| 10 | x | <= 1 | 2 | `nosuchprogram --x` |", "not on PATH"),
    ("| 10 | x | <= 1 |  | `make qor` |", "no measured"),
    ("| 10 | x | <= 1 | none | `make qor` |", "no measured figure"),
    ("| 10 | x | <= 1 | 2 | make qor |", "no command in backquotes"),
])
def test_planted_bad_rows_caught(row, why):
    table = "| specification | figure | target | measured | command |\n|---|---|---|---|---|\n" + row + "\n"
    found = unmet.problems(table)
    assert len(found) == 1 and why in found[0], found


def test_good_commands_pass():
    for cmd in ("`make demo`", "`python -m wardrow.char.qor`", "`time taskset -c 0,1 .ci/run`"):
        assert unmet.command_exists(cmd) == "", cmd


def test_release_refused_while_a_row_stands(tmp_path):
    if not rows():
        pytest.fail("docs/unmet.md holds no row: replace this test by one that plants a row")
    with pytest.raises(WardrowError, match="release refused: docs/unmet.md holds"):
        unmet.release("9.9", out=tmp_path)
    assert not list(tmp_path.iterdir())


def test_every_qor_miss_is_listed():
    listed = " ".join(r["figure"] for r in rows())
    for label in qor_misses(QOR.read_text()):
        assert f"qor: {label}" in listed, f"qor.md misses '{label}' but docs/unmet.md has no row for it"


def test_listed_qor_figures_still_missed():
    misses = qor_misses(QOR.read_text())
    for r in rows():
        if r["figure"].startswith("qor: "):
            assert r["figure"][5:] in misses, f"docs/unmet.md lists '{r['figure']}', which qor.md now meets"


def test_decode_slack_listed_when_negative():
    assert unmet.decode_slack_problem(DEMO.read_text(), rows()) == ""


def test_counter_fastest_clock_listed_when_slower():
    assert unmet.counter_clock_problem(DEMO.read_text(), rows()) == ""


def test_decode_leakage_listed_when_above_target():
    assert unmet.decode_leakage_problem(DEMO.read_text(), rows()) == ""


HEAD = "| specification | figure | target | measured | command |\n|---|---|---|---|---|\n"


def unmet_rows(*figures):
    """Parsed docs/unmet.md rows for (figure, target) pairs."""
    return rows(HEAD + "".join(f"| 10 | {f} (planted) | {target} | 1 | `make demo` |\n" for f, target in figures))


def decode_text(slack="0.090", leak="3.667"):
    """A demo_timing.md with a decode section (its ss slack and leakage rows), then a counter's."""
    return ("# Timing of the routed `ma_decode`\n\n"
            "| corner | worst path | arrival (ns) | required (ns) | slack (ns) |\n|---|---|---|---|---|\n"
            f"| ss_2p97v_125c | a -> b | 1.400 | 1.454 | {slack} |\n\n## Leakage\n\n"
            f"| corner | mean (nW) | worst state (nW) |\n|---|---|---|\n| ss_2p97v_125c | {leak} | 9.427 |\n\n"
            "# Timing of the routed `ma_counter`\n\n## Leakage\n\n| ss_2p97v_125c | 1.000 | 2.000 |\n")


def counter_text(fastest):
    return ("| corner | fastest clock (ns) | MHz | against 1.4545 ns | path |\n"
            f"| ss_2p97v_125c | {fastest} | 687 | met | x |\n")


SLACK = ("decode slack at ss", ">= 0 ns")
CLOCK = ("counter fastest clock at ss", "<= 1.4545 ns")
LEAK = ("decode leakage at ss", "<= 1.91 nW")

# gate -> term -> [(figure, rows, must fail)]: just past the limit fails, just inside passes
LIMIT_CASES = {
    "decode slack (>= 0 ns)": (unmet.decode_slack_problem, lambda x: decode_text(slack=x), {
        "missed, no row": [("-0.001", [], True), ("0.000", [], False), ("0.001", [], False)],
        "met, a row": [("0.000", [SLACK], True), ("0.001", [SLACK], True), ("-0.001", [SLACK], False)]}),
    "counter fastest clock (<= 1.4545 ns)": (unmet.counter_clock_problem, counter_text, {
        "missed, no row": [("1.455", [], True), ("1.454", [], False), ("1.4545", [], False)],
        "met, a row": [("1.454", [CLOCK], True), ("1.4545", [CLOCK], True), ("1.455", [CLOCK], False)]}),
    "decode leakage (<= 1.91 nW)": (unmet.decode_leakage_problem, lambda x: decode_text(leak=x), {
        "missed, no row": [("1.920", [], True), ("1.911", [], True), ("1.910", [], False), ("1.900", [], False)],
        "met, a row": [("1.900", [LEAK], True), ("1.910", [LEAK], True), ("1.911", [LEAK], False),
                       ("1.920", [LEAK], False)],
        "row's target not the limit": [("1.920", [(LEAK[0], "<= 2.5 nW")], True),
                                       ("1.920", [(LEAK[0], "<= 1.9 nW")], True), ("1.920", [LEAK], False)]}),
}


def describe(figure, tab):
    return figure + (f" with a row '{tab[0][1]}'" if tab else " with no row")


@pytest.mark.parametrize("gate, term", [(g, t) for g, (_, _, terms) in LIMIT_CASES.items() for t in terms])
def test_listing_limit_cases(gate, term, planted):
    """Each comparison of demo_timing.md's figures with docs/unmet.md, on small texts: a figure
    just past its limit with no row fails, a row for a figure just inside fails; their twins pass."""
    problem, text, terms = LIMIT_CASES[gate]
    wrong = [(fig, tab, found) for fig, tab, fails in terms[term]
             if bool(found := problem(text(fig), unmet_rows(*tab))) != fails]
    fails = [describe(fig, tab) for fig, tab, f in terms[term] if f]
    passes = [describe(fig, tab) for fig, tab, f in terms[term] if not f]
    assert planted(f"{gate}, {term}: {' / '.join(fails)} (passing: {' / '.join(passes)})",
                   "docs/unmet.md in step with demo_timing.md", not wrong), wrong


def test_parsers_refuse_a_report_without_the_row():
    for parse in (unmet.decode_slack, unmet.counter_fastest, unmet.decode_leakage):
        with pytest.raises(WardrowError, match="demo_timing.md has no"):
            parse("# Timing of the routed `ma_decode`\n")


def test_checks_catch_a_stale_list():
    """Planted: a NOT MET verdict with no row, and a row for a figure that is met."""
    qor = "After:\n| area | 0.95 | 0.9 | NOT MET (0.95) |\nBefore:\n"
    assert qor_misses(qor) == ["area"]
    table = "| specification | figure | target | measured | command |\n|---|---|---|---|---|\n"
    assert rows(table) == []
    stale = table + "| 10 | qor: area | <= 0.9 | 0.85 | make qor |\n"
    assert rows(stale)[0]["figure"][5:] not in qor_misses("After:\n| area | 0.85 | 0.9 | met |\nBefore:\n")
    head = "| corner | fastest clock (ns) | MHz | against 1.4545 ns | path |\n"
    assert unmet.counter_fastest(head + "| ss_2p97v_125c | 2.873 | 348 | not met (+1.419 ns) | x |\n") == (2.873, 1.4545)
    assert unmet.counter_fastest(head + "| ss_2p97v_125c | 1.400 | 714 | met | x |\n") == (1.4, 1.4545)


def test_a_skip_fails_the_run(tmp_path):
    """conftest.py turns a skipped or xfailed test into a failed run (planted: one of each)."""
    import os
    import shutil
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    shutil.copy(root / "tests" / "conftest.py", tmp_path / "conftest.py")
    for kind in ("skip", "xfail"):
        (tmp_path / "test_probe.py").write_text(f"import pytest\n\ndef test_probe():\n    pytest.{kind}('planted')\n")
        p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                           cwd=tmp_path, capture_output=True, text=True,
                           env=dict(os.environ, PYTHONPATH=str(root)))
        assert p.returncode == 1 and "that fails the run" in p.stdout, (kind, p.stdout[-400:])


@pytest.mark.parametrize("target,spec_row,ok", [("<= 1.91 nW (half the peer's)", "decode leakage", True),
                                                ("<= 1.92 nW", "decode leakage", False),
                                                ("<= 1.9 nW", "decode leakage", False),
                                                ("<= 19.1 nW", "decode leakage", False),
                                                ("<= 1.91 nW", "decode leakage at ss", False),
                                                ("<= 20 min", "CI time", True), ("<= 21 min", "CI time", False),
                                                ("<= 1.4545 ns", "clock period", True),
                                                ("<= 1.455 ns", "clock period", False)])
def test_row_target_is_the_specifications(target, spec_row, ok):
    """A row's target is the value of the specification row it names, to the digit: one just past
    it (or a row naming no specification row) is a problem."""
    from wardrow.unmet import problems
    row = f"| {spec_row} | a figure | {target} | 3 | `make demo` |\n"
    found = problems("| specification | figure | target | measured | command |\n|---|---|---|---|---|\n" + row)
    assert (found == []) == ok, found
