"""Verilog view lib/wr33.v: yosys reads it cleanly, Icarus simulates the functional models to the
cells' truth tables, the committed file equals the generator's output, and every specify figure
is the typical Liberty's at the point the header states (input transition 0.06 ns, the 20-80 %
of a 100 ps ramp, load 0.01 pF), read here on its own from the Liberty: a figure x 2, x 0.5 or a
swapped rise and fall is found."""
import itertools
import re
import shutil
import subprocess

import numpy as np
import pytest

from wardrow import ROOT
from wardrow.cells import CELLS, by_name
from wardrow.char import libread
from wardrow.char.delay import evaluate
from wardrow.views.verilog import OUT, figures, render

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
    """Placeholder figures for render(): path delays, or a flop's figures."""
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


def test_committed_is_the_generators_output():
    assert TEXT == render(CELLS, figures(CELLS)), f"{OUT} is stale: run make verilog"


LIBERTY = ROOT / "lib" / "wr33_tt_3p30v_27c.lib"
SLEW, LOAD = 0.06, 0.01              # ns (20-80 % of the header's 100 ps ramp), pF (its 10 fF)


def _value(table, x1, x2=None):
    i1, i2, v = table
    if x2 is None:                                       # a pulse-width table: one index
        return float(np.interp(x1, i1, np.ravel(v)))
    return float(libread.interpolate(table, x1, x2, extrapolate=True))


def expected(data):
    """{cell: {figure name: ns as written (3 decimals, at least 0)}} straight from the Liberty."""
    out = {}
    for name, e in data.items():
        got = {}
        for (i, o), groups in e["arcs"].items():
            g = groups[""]
            got[f"({i} => {o})"] = tuple(_value(g[t], SLEW, LOAD) for t in ("cell_rise", "cell_fall"))
        c = e["checks"]
        for (rel, pin, kind), grp in c.items():
            t = grp["tables"]
            if kind == "rising_edge":
                got[f"(posedge {rel} => ({pin}"] = (_value(t["cell_rise"], SLEW, LOAD), _value(t["cell_fall"], SLEW, LOAD))
            elif kind in ("clear", "preset"):
                d = _value(t["cell_fall" if kind == "clear" else "cell_rise"], SLEW, LOAD)
                got[f"(negedge {rel} => ({pin}"] = (d, d)
        if c:
            both = lambda k: max(_value(c[("CLK", "D", k)]["tables"][n], SLEW, SLEW) for n in ("rise_constraint", "fall_constraint"))
            got.update({"$setup": (both("setup_rising"),), "$hold": (both("hold_rising"),),
                        "$recovery": (_value(c[("CLK", "RESET_B", "recovery_rising")]["tables"]["rise_constraint"], SLEW, SLEW),),
                        "$removal": (_value(c[("CLK", "RESET_B", "removal_rising")]["tables"]["rise_constraint"], SLEW, SLEW),),
                        "$width(posedge CLK": (_value(c[("CLK", "CLK", "min_pulse_width")]["tables"]["rise_constraint"], SLEW),),
                        "$width(negedge CLK": (_value(c[("CLK", "CLK", "min_pulse_width")]["tables"]["fall_constraint"], SLEW),),
                        "$width(negedge RESET_B": (_value(c[("RESET_B", "RESET_B", "min_pulse_width")]["tables"]["fall_constraint"], SLEW),)})
        out[name] = {k: tuple(f"{max(x, 0.0):.3f}" for x in v) for k, v in got.items()}
    return out


def written(text):
    """{cell: {figure name: numbers as written}} of the specify blocks of a Verilog view."""
    out = {}
    for name, mod in modules(text).items():
        got = {}
        for i, o, r, f in re.findall(r"^\s*\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", mod, re.M):
            got[f"({i} => {o})"] = (r, f)
        for edge, pin, o, r, f in re.findall(r"^\s*\((posedge|negedge) (\w+) => \((\w+) [^)]*\)\) = "
                                             r"\(([\d.]+), ([\d.]+)\);", mod, re.M):
            got[f"({edge} {pin} => ({o}"] = (r, f)
        for check, args in re.findall(r"^\s*(\$\w+)\((.*), notifier\);", mod, re.M):
            parts = [x.strip() for x in args.split(",")]
            key = f"{check}({parts[0]}" if check == "$width" else check
            got[key] = (parts[1] if check == "$width" else parts[-1],)
        out[name] = got
    return out


def specify_problems(text, data):
    """['cell figure: written x, Liberty y'] for every specify figure of every cell."""
    want, got = expected(data), written(text)
    out = []
    for cell, figs in want.items():
        for k, v in figs.items():
            if got.get(cell, {}).get(k) != v:
                out.append(f"{cell} {k}: written {got.get(cell, {}).get(k)}, Liberty {v}")
        out += [f"{cell} {k}: written, not in the Liberty" for k in got.get(cell, {}) if k not in figs]
    return out


@pytest.fixture(scope="module")
def liberty_data():
    return libread.read(LIBERTY)


def test_every_specify_figure_is_the_liberty(liberty_data):
    """Every path delay and flop check of every cell against the Liberty at the stated point,
    to the rounding written (0.001 ns), including the case wr33_a221oi_2 C1 -> Y."""
    assert len(written(TEXT)) == len(CELLS)
    assert sum(len(v) for v in expected(liberty_data).values()) > 130
    assert specify_problems(TEXT, liberty_data) == []
    assert written(TEXT)["wr33_a221oi_2"]["(C1 => Y)"][0] == "0.223"      # 0.2234 in the Liberty


@pytest.mark.parametrize("edit", ["x2", "x0.5", "swap"])
def test_planted_specify_figure_caught(liberty_data, planted, edit):
    """One path of one cell doubled, halved, or its rise and fall swapped (a221oi_2 C1 -> Y: 0.223
    and 0.092): that one path is the one problem."""
    line = re.search(r"^(\s*\(C1 => Y\) = \()([\d.]+), ([\d.]+)(\);)", modules(TEXT)["wr33_a221oi_2"], re.M)
    r, f = float(line.group(2)), float(line.group(3))
    new = {"x2": (2 * r, f), "x0.5": (r / 2, f), "swap": (f, r)}[edit]
    bad_mod = modules(TEXT)["wr33_a221oi_2"].replace(line.group(0), f"{line.group(1)}{new[0]:.3f}, {new[1]:.3f}{line.group(4)}")
    bad = TEXT.replace(modules(TEXT)["wr33_a221oi_2"], bad_mod)
    found = specify_problems(bad, liberty_data)
    assert planted(f"lib/wr33.v wr33_a221oi_2 C1 -> Y {edit}", "specify against the Liberty",
                   len(found) == 1 and found[0].startswith("wr33_a221oi_2 (C1 => Y)")), found


def test_delay_error_names_cell_arc_corner(tmp_path):
    """A load the cell cannot swing in the bench window is an error, never a number."""
    need("ngspice")
    from wardrow import WardrowError
    from wardrow.char.delay import arc_delays
    with pytest.raises(WardrowError, match=r"wr33_inv_1 at tt .*arc A->Y"):
        arc_delays(by_name("wr33_inv_1"), tmp_path, load=1e-9)
