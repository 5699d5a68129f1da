"""docs/unmet.md, the one list of figures not yet met, agrees with the generated reports."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "docs" / "unmet.md"
QOR = ROOT / "docs" / "reports" / "qor.md"
DEMO = ROOT / "docs" / "reports" / "demo_timing.md"


def rows(text=None):
    """[{issue, figure, target, measured, command}] of the table in docs/unmet.md."""
    text = UNMET.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 5 and cells[0] not in ("issue", "---"):
            out.append(dict(zip(("issue", "figure", "target", "measured", "command"), cells)))
    return out


def qor_misses(text):
    """Target labels of the 'After' verdict table of qor.md that are NOT MET."""
    after = text.split("After:")[1].split("Before:")[0]
    return [m.group(1).strip() for m in re.finditer(r"^\| ([^|]+) \|[^|]+\|[^|]+\| NOT MET", after, re.M)]


def decode_slack(text):
    m = re.search(r"^\| ss_2p97v_125c \| [^|]+ \| [\d.]+ \| [\d.]+ \| (-?[\d.]+)", text, re.M)
    assert m, "demo_timing.md has no ss row"
    return float(m.group(1))


def test_rows_are_complete():
    for r in rows():
        assert all(r.values()), f"docs/unmet.md row lacks a field: {r}"
        assert re.search(r"\d", r["measured"]), f"no measured figure: {r}"
        assert re.search(r"`[^`]+`", r["command"]), f"no command (in backquotes): {r}"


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


def test_checks_catch_a_stale_list():
    """Planted: a NOT MET verdict with no row, and a row for a figure that is met."""
    qor = "After:\n| area | 0.95 | 0.9 | NOT MET (0.95) |\nBefore:\n"
    assert qor_misses(qor) == ["area"]
    table = "| issue | figure | target | measured | command |\n|---|---|---|---|---|\n"
    assert rows(table) == []
    stale = table + "| 10 | qor: area | <= 0.9 | 0.85 | make qor |\n"
    assert rows(stale)[0]["figure"][5:] not in qor_misses("After:\n| area | 0.85 | 0.9 | met |\nBefore:\n")
