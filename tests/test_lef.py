"""LEF from the generator's geometry: committed file current, every pin on its Metal1 in the
GDS (a moved pin is caught), read by OpenROAD with the kit's tech LEF without warnings."""
import re
import subprocess

from wardrow.cells import CELLS
from wardrow.env import kit_path, tool
from wardrow.views.lef import OUT, check_pins, render


def test_committed_lef_is_current(library):
    tpl, gen = library
    assert OUT.read_text() == render(tpl, gen), "lib/wr33.lef is stale: run `make lef`"


def _gds_cells(gen):
    return {n: g for n, (_, _, g) in gen.items()}


def test_every_pin_on_its_metal1(library, rules):
    tpl, gen = library
    assert check_pins(render(tpl, gen), _gds_cells(gen), rules) == []


def test_committed_lef_pins_on_metal1(library, rules):
    """The committed lib/wr33.lef itself (what users read), not only a fresh render: a pin moved
    in the file is reported as a pin off its shape, not merely as a stale file."""
    _, gen = library
    assert check_pins(OUT.read_text(), _gds_cells(gen), rules) == []


def move_first_rect(text, macro, pin, dx):
    """LEF text with the first RECT of `pin` in `macro` moved by dx."""
    start = text.index(f"MACRO {macro}\n")
    at = text.index(f"PIN {pin}\n", start)
    m = re.compile(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;").search(text, at)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    return text[:m.start()] + f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;" + text[m.end():]


def test_planted_moved_pin_is_caught(library, rules, planted):
    """Pin A of nand2_1 moved 0.5 um right in a copy of the committed LEF text."""
    _, gen = library
    committed = OUT.read_text()
    bad = move_first_rect(committed, "wr33_nand2_1", "A", 0.5)
    assert bad != committed, "the planted fault changed nothing"
    problems = check_pins(bad, _gds_cells(gen), rules)
    assert planted("pin A of wr33_nand2_1 moved 0.5 um in a copy of lib/wr33.lef", "LEF pin check",
                   any(p.startswith("pin A of wr33_nand2_1 is off its Metal1 shape") for p in problems)), problems


def test_openroad_reads_lef(tmp_path):
    tech = kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}\nread_lef {OUT}\n")
    p = subprocess.run([tool("openroad"), "-exit", "-no_init", str(script)], capture_output=True, text=True,
                       timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert f"created {len(CELLS)} library cells" in log, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log


def zero_area_rects(text):
    """Every RECT of the LEF text without area (x1 <= x0 or y1 <= y0)."""
    rects = re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", text)
    return [r for r in rects if float(r[2]) <= float(r[0]) or float(r[3]) <= float(r[1])]


def test_no_zero_area_rect(planted):
    """A zero-width pin RECT aborts OpenROAD's antenna checker (ORFS's repair_antennas after global
    routing; wr33_buf_16 Y had two); the committed LEF has none, and a planted one is seen."""
    committed = OUT.read_text()
    assert zero_area_rects(committed) == []
    bad = committed.replace("    PORT\n      LAYER Metal1 ;\n", "    PORT\n      LAYER Metal1 ;\n        RECT 1.000 0.500 1.000 0.660 ;\n", 1)
    assert planted("a zero-width RECT in a copy of lib/wr33.lef", "LEF zero-area RECT check",
                   zero_area_rects(bad) == [("1.000", "0.500", "1.000", "0.660")])
