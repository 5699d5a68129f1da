"""Verilog view lib/wr33.v: yosys reads it cleanly, Icarus simulates the functional models to the
cells' truth tables, and the committed file equals the generator's output (delays regenerated
with ngspice for a few cells, twice, to show they are deterministic)."""
import itertools
import re
import shutil
import subprocess

import pytest

from wardrow.cells import CELLS, by_name
from wardrow.char.delay import evaluate
from wardrow.views.verilog import OUT, measure, render

TEXT = OUT.read_text() if OUT.exists() else ""


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} not on PATH")


def modules(text):
    """{name: module text} of a Verilog file."""
    return {m.group(1): m.group(0) for m in re.finditer(r"^module (\w+).*?^endmodule$", text, re.M | re.S)}


def test_file_committed():
    assert TEXT, f"{OUT} missing: run python -m wardrow.views.verilog"


def test_yosys_reads_without_warnings():
    need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_verilog -lib {OUT}"], capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log[-2000:]
    assert "warning" not in log.lower(), [l for l in log.splitlines() if "arning" in l]
    declared = set(re.findall(r"representation for module `\\(\w+)'", log))
    assert declared == {c.name for c in CELLS}


@pytest.mark.parametrize("name", ["wr33_a21oi_1", "wr33_and3_2", "wr33_o22ai_1", "wr33_tiehi", "wr33_tielo"])
def test_icarus_truth_table(tmp_path, name):
    need("iverilog")
    cell = by_name(name)
    ins, out = cell.pins_in, cell.outputs[0]
    vec = "{" + ", ".join(ins) + "}" if ins else ""
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {out};",
           f"  {name} dut ({', '.join(f'.{p}({p})' for p in ins + (out,))});",
           "  integer i;", "  initial begin"]
    tb += [f"    for (i = 0; i < {2 ** len(ins)}; i = i + 1) begin {vec} = i; #10 $display(\"%b %b\", {vec}, {out}); end"
           if ins else f"    #10 $display(\"- %b\", {out});", "    $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    c = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(OUT), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    sim = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    got = dict(l.split() for l in sim.stdout.splitlines() if re.fullmatch(r"[-01]+ [01xz]", l))
    want = {"".join(map(str, s)) or "-": str(evaluate(cell.function, dict(zip(ins, s))))
            for s in itertools.product((0, 1), repeat=len(ins))}
    assert got == want


def mask(text):
    """The view without its figures: path delays, and a flop's check limits (in its specify
    block and in the same checks under Icarus)."""
    text = re.sub(r"= \([0-9.]+, [0-9.]+\);", "= (d, d);", text)
    text = re.sub(r", [0-9.]+(, 0)?, notifier\);", ", t, notifier);", text)
    return re.sub(r"< [0-9.]+", "< t", text)


def dummy_figures(cells):
    """Placeholder figures for render(): path delays, or a flop's view_timing."""
    from wardrow.char.seq import roles
    out = {}
    for c in cells:
        if c.ff:
            r = roles(c)
            out[c.name] = dict(paths={(p, o): (1.0, 1.0) for p in (r.clk, r.rst) for o in c.outputs},
                               checks=dict.fromkeys(("setup", "hold", "recovery", "removal", "width_high",
                                                     "width_low", "width_rst"), 1.0))
        else:
            out[c.name] = {(i, o): (1e-9, 1e-9) for i in c.pins_in for o in c.outputs}
    return out


def test_functional_part_matches_render():
    assert mask(TEXT) == mask(render(CELLS, dummy_figures(CELLS)))


def test_delays_deterministic_and_committed(tmp_path):
    need("ngspice")
    cells = [by_name(n) for n in ("wr33_inv_1", "wr33_a21oi_1", "wr33_and3_2")]
    first = render(cells, measure(cells, tmp_path / "a", jobs=3))
    second = render(cells, measure(cells, tmp_path / "b", jobs=3))
    assert first == second
    committed, fresh = modules(TEXT), modules(first)
    assert set(fresh) == {c.name for c in cells}
    for name, text in fresh.items():
        assert committed.get(name) == text, name
    head = TEXT[:TEXT.index("module ")]
    whole = render(CELLS, dummy_figures(CELLS))           # the header names the whole library's conditions
    assert head == whole[:whole.index("module ")]


def test_delay_error_names_cell_arc_corner(tmp_path):
    """A load the cell cannot swing in the bench window is an error, never a number."""
    need("ngspice")
    from wardrow import WardrowError
    from wardrow.char.delay import arc_delays
    with pytest.raises(WardrowError, match=r"wr33_inv_1 at tt .*arc A->Y"):
        arc_delays(by_name("wr33_inv_1"), tmp_path, load=1e-9)
