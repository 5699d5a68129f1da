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


def test_every_pin_on_its_metal1(library, rules):
    tpl, gen = library
    cells = {n: g for n, (_, _, g) in gen.items()}
    assert check_pins(render(tpl, gen), cells, rules) == []


def test_planted_moved_pin_is_caught(library, rules):
    tpl, gen = library
    text = render(tpl, gen)
    start = text.index("MACRO wr33_nand2_1")
    pin = text.index("PIN A", start)
    m = re.compile(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;").search(text, pin)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f} ;"
    bad = text[:m.start()] + moved + text[m.end():]
    cells = {n: g for n, (_, _, g) in gen.items()}
    problems = check_pins(bad, cells, rules)
    assert any("wr33_nand2_1" in p and "pin A" in p for p in problems), problems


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
