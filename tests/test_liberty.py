"""Liberty from the extracted netlists (wardrow.char.liberty): a 3-cell library at the tt corner
is read by OpenSTA without warnings, read back by liberty-parser with every arc table 7 x 7 of
positive numbers, and regenerated to identical bytes; a bench that cannot measure raises
WardrowError naming cell, arc, corner and grid point."""
import re
import shutil
import subprocess

import pytest

from wardrow import WardrowError
from wardrow.cells import by_name
from wardrow.char import liberty, nldm

CORNER = "tt_3p30v_27c"
CELLS = ["wr33_inv_1", "wr33_nand2_1", "wr33_a21oi_1"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    root = tmp_path_factory.mktemp("liberty")
    out = []
    for k in (1, 2):
        path, _ = liberty.characterize(CORNER, CELLS, root / f"lib{k}", root / f"build{k}", jobs=2,
                                       progress=lambda m: None)
        out.append(path)
    return root, out


def test_name_and_bytes_identical(libs):
    _, (a, b) = libs
    assert a.name == f"wr33_{CORNER}.lib"
    assert a.read_bytes() == b.read_bytes()


def test_opensta_reads_without_warnings(libs, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("sta not on PATH")
    path = libs[1][0]
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {c}\n" for c in CELLS) + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=120)
    log = p.stdout + p.stderr
    bad = [l for l in log.splitlines() if re.search(r"warning|error|not found|no table models|table template",
                                                     l, re.I)]
    assert p.returncode == 0 and not bad, log
    for c in CELLS:
        assert f"Cell {c}" in log


def test_parser_tables(libs):
    from liberty.parser import parse_liberty
    lib = parse_liberty(libs[1][0].read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert sorted(cells) == sorted(CELLS)
    for name, c in cells.items():
        cell = by_name(name)
        assert float(c["area"]) > 0
        leak = c.get_groups("leakage_power")
        assert len(leak) == 2 ** len(cell.pins_in)
        out = c.get_groups("pin")
        pins = {str(p.args[0]).strip('"'): p for p in out}
        for p in cell.pins_in:
            assert 0 < float(pins[p]["capacitance"]) < 0.1, (name, p)
        y = pins["Y"]
        timings = y.get_groups("timing")
        assert sorted(str(t["related_pin"]).strip('"') for t in timings) == sorted(cell.pins_in)
        for t in timings:
            sense = str(t["timing_sense"])
            assert sense == "negative_unate", (name, sense)
            for n in TABLES:
                a = t.get_group(n).get_array("values")
                assert a.shape == (7, 7), (name, n)
                assert (a > 0).all(), (name, str(t["related_pin"]), n, a)
        assert len(y.get_groups("internal_power")) == len(cell.pins_in)


def test_unmeasurable_point_names_it(libs, monkeypatch, tmp_path):
    """Input edges far too close for the output to follow: an error, never a placeholder."""
    root, _ = libs
    cell = by_name("wr33_inv_1")
    net = root / "build1" / "extract" / cell.name / f"{cell.name}.spice"
    monkeypatch.setattr(nldm, "HOLD", 1e-12)
    with pytest.raises(WardrowError) as e:
        nldm.characterize(cell, net, CORNER, "tt", 3.3, 27, tmp_path / "bad")
    msg = str(e.value)
    assert cell.name in msg and CORNER in msg and "A->Y" in msg and "input transition" in msg and "load" in msg
