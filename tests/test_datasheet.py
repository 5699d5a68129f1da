"""Datasheets, from committed files only, no characterization:
- every page, plot, docs/comparison.md and docs/library.md regenerated from the committed
  Liberty, LEF and CDL equals the committed file (a planted stale Liberty value and a hand-edited
  page are caught; a page of no cell is caught);
- every committed picture equals a fresh KLayout render of the generated GDS, byte for byte;
- every PDF is one page (a planted overlong page is refused);
- the fast-hot corner appears only when given, never in docs/; bad input is one line."""
import copy
import re

import gdstk
import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS, by_name
from wardrow.datasheet import __main__ as ds
from wardrow.datasheet import facts, pdf
from wardrow.datasheet.pictures import ROW_NAME, pictures
from wardrow.gds import write_library

DOCS = ROOT / "docs"
SHEETS = DOCS / "datasheets"


@pytest.fixture(scope="module")
def data():
    return facts.read_corners()


@pytest.fixture(scope="module")
def expected(data):
    return ds.texts(CELLS, data, full=True)


def committed():
    """{path relative to docs/: text} of every generated text file there."""
    files = [*SHEETS.glob("*.md"), *SHEETS.glob("img/*.svg"), DOCS / "comparison.md", DOCS / "library.md"]
    return {str(p.relative_to(DOCS)): p.read_text() for p in files}


def stale(expected, found):
    """Paths whose committed text differs from the regenerated one, or that exist on one side only."""
    return sorted(p for p in set(expected) | set(found) if expected.get(p) != found.get(p))


def test_committed_pages_are_current(expected):
    assert stale(expected, committed()) == [], "datasheets are stale: run `make datasheets`"


def test_planted_stale_liberty_value_is_caught(data):
    planted = copy.deepcopy(data)
    entry = planted["tt_3p30v_125c"]["wr33_inv_1"]["leakage"]
    entry["A"] /= 2                               # inv_1's worst state at 125 C
    found = stale(ds.texts(CELLS, planted, full=True), committed())
    assert found == ["datasheets/wr33_inv_1.md", "library.md"], found


def test_planted_hand_edit_and_orphan_page_are_caught(expected):
    found = committed()
    page = found["datasheets/wr33_nand2_1.md"]
    value = re.search(r"\| (\d+\.\d+) \|", page).group(1)
    found["datasheets/wr33_nand2_1.md"] = page.replace(f"| {value} |", f"| {float(value) * 1.1:.2f} |", 1)
    found["datasheets/wr33_gone_1.md"] = "# wr33_gone_1\n"
    assert stale(expected, found) == ["datasheets/wr33_gone_1.md", "datasheets/wr33_nand2_1.md"]


def test_pictures_equal_a_fresh_render(library, rules, tmp_path):
    _, gen = library
    gds = write_library(tmp_path / "lib.gds", [g for _, _, g in gen.values()], rules)
    fresh = pictures(gds, list(gen))
    on_disk = {p.name: p.read_bytes() for p in SHEETS.glob("img/*.png")}
    assert sorted(fresh) == sorted(on_disk)
    differ = [n for n in fresh if fresh[n] != on_disk[n]]
    assert not differ, f"pictures stale (`make datasheets`): {differ}"
    assert f"{ROW_NAME}.png" in fresh


def test_planted_layout_change_changes_the_picture(library, rules, tmp_path):
    _, gen = library
    cell = gen["wr33_inv_1"][2].copy("wr33_inv_1")
    ly, dt = rules.layer("Metal1")
    cell.add(gdstk.rectangle((0.2, 2.0), (0.8, 2.3), layer=ly, datatype=dt))
    gds = write_library(tmp_path / "planted.gds", [cell], rules)
    fresh = pictures(gds, ["wr33_inv_1"], row=False)
    assert list(fresh) == ["wr33_inv_1.png"]
    assert fresh["wr33_inv_1.png"] != (SHEETS / "img" / "wr33_inv_1.png").read_bytes()


def test_every_pdf_is_one_page():
    for c in CELLS:
        data = pdf.one_page((SHEETS / f"{c.name}.md").read_text(), SHEETS, c.name)
        assert pdf.pages(data) == 1


def test_planted_overlong_page_is_refused():
    md = (SHEETS / "wr33_a221oi_2.md").read_text()
    truth = md[md.index("## Truth table"):md.index("## Transistors")]
    long = md + "\n" + 3 * truth.replace("## Truth table", "## More truth table")
    assert pdf.pages(pdf.build(long, SHEETS)) == 2
    with pytest.raises(WardrowError, match="wr33_a221oi_2: datasheet PDF runs to 2 pages, not one"):
        pdf.one_page(long, SHEETS, "wr33_a221oi_2")


def test_fast_hot_corner_only_when_given(data, expected):
    assert "ff 3.63 V: not built here" in expected["datasheets/wr33_inv_1.md"]
    stand_in = {**data, facts.FF_HOT: data["tt_3p30v_125c"]}   # any Liberty stands in for the file
    page = ds.texts([by_name("inv_1")], stand_in, full=False)["datasheets/wr33_inv_1.md"]
    worst = facts.worst_leakage(data["tt_3p30v_125c"]["wr33_inv_1"]) * 1e3
    assert f"ff 3.63 V: **{worst:.0f} pW**" in page


def test_fast_hot_pages_never_written_into_docs(capsys):
    assert ds.main(["--ff125", "lib/wr33_ff_3p63v_125c.lib"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "give --out under build/" in err[0]


@pytest.mark.parametrize("args, message", [
    (["wr33_nope_1"], "unknown cell 'wr33_nope_1'"),
    (["wr33_inv_1", "--ff125", "nowhere.lib", "--out", "build/x"], "Liberty nowhere.lib not found"),
])
def test_bad_input_is_one_line(args, message, capsys):
    assert ds.main(args) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and message in err[0], err


def test_missing_liberty_is_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(facts, "LIB", tmp_path)
    assert ds.main(["wr33_inv_1", "--out", str(tmp_path / "docs")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "wr33_tt_3p30v_27c.lib not found" in err[0], err
    assert not (tmp_path / "docs").exists()


def test_committed_corners_are_the_makefiles():
    line = re.search(r"^LIB_CORNERS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1)
    assert tuple(line.split()) == facts.COMMITTED
    assert all(facts.liberty_path(c).is_file() for c in facts.COMMITTED)
