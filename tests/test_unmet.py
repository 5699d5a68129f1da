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


def decode_slack(text):
    m = re.search(r"^\| ss_2p97v_125c \| [^|]+ \| [\d.]+ \| [\d.]+ \| (-?[\d.]+)", text, re.M)
    assert m, "demo_timing.md has no ss row"
    return float(m.group(1))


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
    table = "| issue | figure | target | measured | command |\n|---|---|---|---|---|\n" + row + "\n"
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
    slack = decode_slack(DEMO.read_text())
    listed = any(r["figure"].startswith("decode slack at ss") for r in rows())
    assert listed == (slack < 0), f"decode ss slack {slack} ns, listed in docs/unmet.md: {listed}"


def counter_fastest(text):
    """The routed counter's fastest clock at ss (ns) and the period it is held against, from the
    fastest-clock table of demo_timing.md."""
    m = re.search(r"^\| ss_2p97v_125c \| ([\d.]+) \| \d+ \| (?:met|not met[^|]*) \|", text, re.M)
    assert m, "demo_timing.md has no counter fastest-clock row at ss"
    period = re.search(r"\| fastest clock \(ns\) \| MHz \| against ([\d.]+) ns \|", text)
    return float(m.group(1)), float(period.group(1))


def test_counter_fastest_clock_listed_when_slower():
    fastest, period = counter_fastest(DEMO.read_text())
    listed = any(r["figure"].startswith("counter fastest clock at ss") for r in rows())
    assert listed == (fastest > period), f"counter fastest clock {fastest} ns against {period} ns, listed: {listed}"


def test_checks_catch_a_stale_list():
    """Planted: a NOT MET verdict with no row, and a row for a figure that is met."""
    qor = "After:\n| area | 0.95 | 0.9 | NOT MET (0.95) |\nBefore:\n"
    assert qor_misses(qor) == ["area"]
    table = "| issue | figure | target | measured | command |\n|---|---|---|---|---|\n"
    assert rows(table) == []
    stale = table + "| 10 | qor: area | <= 0.9 | 0.85 | make qor |\n"
    assert rows(stale)[0]["figure"][5:] not in qor_misses("After:\n| area | 0.85 | 0.9 | met |\nBefore:\n")
    head = "| corner | fastest clock (ns) | MHz | against 1.4545 ns | path |\n"
    assert counter_fastest(head + "| ss_2p97v_125c | 2.873 | 348 | not met (+1.419 ns) | x |\n") == (2.873, 1.4545)
    assert counter_fastest(head + "| ss_2p97v_125c | 1.400 | 714 | met | x |\n") == (1.4, 1.4545)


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
