"""Liberty per corner from the extracted cells (wardrow.char.liberty), issue 5:
- every committed corner is regenerated here and must equal the committed file byte for byte;
- OpenSTA reads every committed Liberty without a warning and times a small netlist;
- liberty-parser reads it back: 7 x 7 tables, a leakage entry per input state, sane capacitances;
- re-simulation (wardrow.char.recheck): one arc per cell at an off-grid point within 10 % of the
  table interpolation, every leakage entry within 10 % of an independent bench;
- planted faults (one leakage entry halved, one delay halved) are caught by that re-check;
- a point that cannot be measured stops the run naming cell, arc, corner and grid point, and no
  Liberty is written."""
import os
import re
import shutil
import subprocess

import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS, by_name
from wardrow.char import libread, liberty, nldm, recheck

COMMITTED = ("tt_3p30v_27c", "tt_3p30v_125c", "ss_2p97v_125c", "ff_3p63v_m40c")
LIB = ROOT / "lib"
CASES = ROOT / "tests" / "cases"
JOBS = int(os.environ.get("JOBS", "2"))
STA_BAD = re.compile(r"warning|error|not found|black box|no table models|table template", re.I)


@pytest.fixture(scope="session")
def regenerated(tmp_path_factory):
    """All committed corners characterized afresh: (build folder, {corner: path})."""
    root = tmp_path_factory.mktemp("liberty")
    paths, dt = liberty.characterize(COMMITTED, None, root / "lib", root / "build", jobs=JOBS,
                                     progress=lambda m: print(m, flush=True))
    print(f"characterized {len(COMMITTED)} corners in {dt:.1f} s")
    return root / "build", paths


@pytest.fixture(scope="session")
def netlists(regenerated):
    build, _ = regenerated
    return {c.name: build / "extract" / c.name / f"{c.name}.spice" for c in CELLS}


@pytest.mark.parametrize("corner", COMMITTED)
def test_committed_equals_regenerated(regenerated, corner):
    _, paths = regenerated
    new, old = paths[corner].read_text().splitlines(), (LIB / f"wr33_{corner}.lib").read_text().splitlines()
    diff = [(k + 1, a, b) for k, (a, b) in enumerate(zip(old, new)) if a != b]
    assert len(old) == len(new) and not diff, \
        f"lib/wr33_{corner}.lib is stale (run make char CORNER={corner}); first differences: {diff[:3]}"


def run_sta(tmp_path, lib, body):
    script = tmp_path / "sta.tcl"
    script.write_text(f"read_liberty {lib}\n{body}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", COMMITTED)
def test_opensta_reads_and_times(corner, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("sta not on PATH")
    lib = LIB / f"wr33_{corner}.lib"
    rc, log = run_sta(tmp_path, lib, f"read_verilog {CASES / 'sta_chain.v'}\nlink_design sta_chain\n"
                                     f"read_sdc {CASES / 'sta_chain.sdc'}\n"
                                     "puts WR-MAX\nreport_checks -path_delay max -fields {slew cap}\n"
                                     "puts WR-MIN\nreport_checks -path_delay min\nputs WR-END\n"
                                     "foreach c [get_lib_cells wr33_*] { report_lib_cell [get_full_name $c] }\n")
    bad = [l for l in log.splitlines() if STA_BAD.search(l)]
    assert rc == 0 and not bad, log
    for c in CELLS:
        assert f"Cell {c.name}" in log, c.name
    arrivals = [float(re.search(r"^\s*(-?[\d.]+)\s+data arrival time", log[log.index(a):], re.M).group(1))
                for a in ("WR-MAX", "WR-MIN")]
    assert 0 < arrivals[1] < arrivals[0] < 20, log
    for u in ("u1/Y", "u2/Y", "u3/Y", "u4/Y"):
        assert u in log, f"path does not run through {u}"


@pytest.mark.parametrize("corner", COMMITTED)
def test_parser_tables(corner):
    data = libread.read(LIB / f"wr33_{corner}.lib")
    assert sorted(data) == sorted(c.name for c in CELLS)
    for cell in CELLS:
        d = data[cell.name]
        assert len(d["leakage"]) == 2 ** len(cell.pins_in), cell.name
        assert all(v >= 0 for v in d["leakage"].values())
        if cell.pins_in:
            assert all(v > 0 for v in d["leakage"].values()), cell.name
        assert sorted(d["caps"]) == sorted(cell.pins_in)
        assert all(0.0005 < v < 0.1 for v in d["caps"].values()), (cell.name, d["caps"])
        arcs = nldm.arcs_of(cell)
        assert sorted(d["arcs"]) == sorted((p, o) for p, o, _, _ in arcs), cell.name
        for (p, o), tabs in d["arcs"].items():
            for n, (_, _, v) in tabs.items():
                assert v.shape == (7, 7), (cell.name, p, n)
                if "transition" in n:
                    assert (v > 0).all(), (cell.name, p, n)
                else:          # delay grows with load along every row
                    assert (v[:, 1:] > v[:, :-1]).all(), (cell.name, p, n, v)


def test_recheck_committed(netlists, tmp_path):
    bad = recheck.recheck([LIB / f"wr33_{c}.lib" for c in COMMITTED], build=tmp_path, jobs=JOBS,
                          netlists=netlists, progress=print)
    assert not bad, "\n".join(bad)


CELL = "wr33_nand2_1"


def _cell_block(text, name):
    a = text.index(f"  cell ({name}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    return a, b


def plant(text, cell, anchor, row, col):
    """Halve entry [row][col] of the first `values` table after `anchor` inside `cell`'s block
    (row None: the `value : x` line after the anchor)."""
    a, b = _cell_block(text, cell)
    k = text.index(anchor, a, b)
    if row is None:
        m = re.compile(r"value : ([-\d.e]+) ;").search(text, k, b)
        return text[:m.start(1)] + repr(float(m.group(1)) / 2) + text[m.end(1):]
    v = text.index("values (", k, b)
    rows = list(re.finditer(r'"([^"]+)"', text[v:b]))
    m = rows[row]
    vals = [x.strip() for x in m.group(1).split(",")]
    vals[col] = repr(float(vals[col]) / 2)
    s, e = v + m.start(1), v + m.end(1)
    return text[:s] + ", ".join(vals) + text[e:]


@pytest.mark.parametrize("fault", ["leakage", "delay"])
def test_planted_fault_caught(fault, netlists, tmp_path):
    corner = COMMITTED[0]
    text = (LIB / f"wr33_{corner}.lib").read_text()
    cell = by_name(CELL)
    pin = nldm.arcs_of(cell)[-1][0]                       # the arc the re-check simulates
    if fault == "leakage":
        bad_text = plant(text, CELL, 'when : "A&B"', None, None)
    else:
        _, _, (i, j) = recheck.off_grid(cell)
        bad_text = plant(text, CELL, f'related_pin : "{pin}"', i, j)   # cell_rise, largest weight
    assert bad_text != text
    path = tmp_path / f"wr33_{corner}.lib"
    path.write_text(bad_text)
    bad = recheck.recheck([path], [CELL], build=tmp_path / "b", jobs=1, netlists=netlists, progress=print)
    want = "leakage when \"A&B\"" if fault == "leakage" else f"{pin}->Y cell_rise"
    assert any(want in b for b in bad), bad
    assert len(bad) == 1, bad


def test_stuck_output_names_cell_arc_corner_point(netlists, tmp_path):
    """An output that never follows its input: an error naming it all, never a table entry."""
    cell = by_name("wr33_inv_1")
    text = netlists[cell.name].read_text()
    stuck = re.sub(r"^(R\d+) A A\.t0 ", r"\1 VSS A.t0 ", text, flags=re.M)   # gate tied low
    assert stuck != text
    net = tmp_path / "stuck.spice"
    net.write_text(stuck)
    with pytest.raises(WardrowError) as e:
        nldm.characterize(cell, net, COMMITTED[0], "tt", 3.3, 27, tmp_path / "run")
    msg = str(e.value)
    assert all(s in msg for s in (cell.name, COMMITTED[0], "A->Y", "input transition", "load")), msg


def test_failed_point_writes_no_liberty(monkeypatch, tmp_path):
    """Input edges far too close for the output to settle: the run stops, no file is written."""
    monkeypatch.setattr(nldm, "HOLD", 1e-12)
    monkeypatch.setattr(nldm, "HOLD_PER_PF", 0.0)
    with pytest.raises(WardrowError) as e:
        liberty.characterize(COMMITTED[0], ["wr33_inv_1"], tmp_path / "lib", tmp_path / "build", jobs=1,
                             progress=lambda m: None)
    msg = str(e.value)
    assert all(s in msg for s in ("wr33_inv_1", COMMITTED[0], "A->Y", "input transition", "load")), msg
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


def test_unknown_corner_is_one_line_error():
    with pytest.raises(WardrowError, match="unknown corner 'tt_9v'"):
        liberty.characterize("tt_9v", ["wr33_inv_1"])
