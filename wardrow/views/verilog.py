"""Verilog view lib/wr33.v: one module per cell (inputs, then outputs; no power pins), a
continuous-assign functional model and a specify block whose figures are the typical Liberty's
(LIBERTY) at POINT: each path delay the unconditional timing group of its arc (the worst side
state), each flop check its constraint table, read as STA reads them (bilinear, linear beyond a
table's edge). Regenerated whenever that Liberty changes (a test holds every figure to it).
Usage: python -m wardrow.views.verilog [OUT] [--liberty LIB]"""
import argparse
import sys
from pathlib import Path

import jinja2
import numpy as np

from .. import ROOT, WardrowError
from ..cells import CELLS
from ..cli import guarded, write_text_atomic

OUT = ROOT / "lib" / "wr33.v"
LIBERTY = ROOT / "lib" / "wr33_tt_3p30v_27c.lib"
# input transition (ns, 20-80 %: a 100 ps 0-100 % ramp) and load (pF) of every specify figure
POINT = dict(transition=0.06, load=0.01)
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                         keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def conditions(lib=LIBERTY):
    return (f"{Path(lib).name} at input transition {POINT['transition']:g} ns (20-80 %, a 100 ps 0-100 % "
            f"ramp) and load {POINT['load']:g} pF")


def expression(cell):
    """Our function syntax (!, &, |) as a Verilog expression; tie cells as constants."""
    if cell.function in ("0", "1"):
        return f"1'b{cell.function}"
    return cell.function.replace("!", "~")


def _ns(v):
    return f"{max(v, 0.0):.3f}"


def at(table, x1, x2=None):
    """A Liberty table (libread) at (x1, x2) as STA reads it; a one-index table at x1."""
    from ..char.libread import interpolate
    i1, i2, v = table
    if i2 is None or np.ndim(i2) == 0:                # libread keeps a missing index_2 as array(None)
        return float(np.interp(x1, i1, np.ravel(v))) if x1 <= i1[-1] else float(np.ravel(v)[-1])
    return float(interpolate(table, x1, x2, extrapolate=True))


def arc_figures(entry):
    """{(input, output): (rise ns, fall ns)} of a combinational cell's unconditional groups."""
    out = {}
    for key, groups in entry["arcs"].items():
        g = groups[""]
        out[key] = tuple(at(g[f"cell_{e}"], POINT["transition"], POINT["load"]) for e in ("rise", "fall"))
    return out


def flop_figures(cell, entry):
    """dict(paths {(pin, output): (rise ns, fall ns)}, checks {setup, hold, recovery, removal,
    width_high, width_low, width_rst: ns}) of a flop: the clock arcs' rise and fall; a reset arc,
    which makes its output only fall (clear) or only rise (preset), that delay twice; a D check the
    larger of a rising and a falling D; constraints at POINT's transition on both pins."""
    from ..char.seq import roles
    r, c = roles(cell), entry["checks"]
    s, load = POINT["transition"], POINT["load"]
    paths = {}
    for o in cell.outputs:
        t = c[(r.clk, o, "rising_edge")]["tables"]
        paths[(r.clk, o)] = (at(t["cell_rise"], s, load), at(t["cell_fall"], s, load))
        kind = next(k for k in ("clear", "preset") if (r.rst, o, k) in c)
        t = c[(r.rst, o, kind)]["tables"]
        d = at(t["cell_fall" if kind == "clear" else "cell_rise"], s, load)
        paths[(r.rst, o)] = (d, d)

    def check(pin, rel, kind, tables):
        t = c[(rel, pin, kind)]["tables"]
        return max(at(t[n], s, s) for n in tables)
    checks = dict(setup=check(r.d, r.clk, "setup_rising", ("rise_constraint", "fall_constraint")),
                  hold=check(r.d, r.clk, "hold_rising", ("rise_constraint", "fall_constraint")),
                  recovery=check(r.rst, r.clk, "recovery_rising", ("rise_constraint",)),
                  removal=check(r.rst, r.clk, "removal_rising", ("rise_constraint",)),
                  width_high=at(c[(r.clk, r.clk, "min_pulse_width")]["tables"]["rise_constraint"], s),
                  width_low=at(c[(r.clk, r.clk, "min_pulse_width")]["tables"]["fall_constraint"], s),
                  width_rst=at(c[(r.rst, r.rst, "min_pulse_width")]["tables"]["fall_constraint"], s))
    return dict(paths=paths, checks=checks)


def figures(cells, lib=LIBERTY):
    """{cell name: figures} of every cell with timing: arc_figures or, a flop, flop_figures."""
    from ..char.libread import read
    data = read(lib)
    missing = [c.name for c in cells if c.name not in data]
    if missing:
        raise WardrowError(f"{lib}: no cell {missing[0]} (regenerate the Liberty: make libs)")
    return {c.name: flop_figures(c, data[c.name]) if c.ff else arc_figures(data[c.name]) for c in cells}


def seq_module(cell, timing):
    """Template context of a flop; `timing` from flop_figures (ns). A negative check limit (the
    flop tolerates the edge on the other side of the clock) is written as 0: Verilog's
    $setup/$hold take no negative limit, and 0 checks a window at least as wide."""
    from ..char.seq import roles
    r = roles(cell)
    paths = [(f"posedge {r.clk}", o, f"{'+' if f == 'IQ' else ''}: {r.d}", *(_ns(v) for v in timing["paths"][(r.clk, o)]))
             for o, f in cell.functions.items()]
    paths += [(f"negedge {r.rst}", o, f"{'+' if f == 'IQ' else ''}: {r.rst}",
               *(_ns(v) for v in timing["paths"][(r.rst, o)])) for o, f in cell.functions.items()]
    ck = {k: _ns(v) for k, v in timing["checks"].items()}
    return dict(name=cell.name, inputs=cell.pins_in, outputs=cell.outputs, ports=list(cell.pins_in) + list(cell.outputs),
                assigns=[], paths=[], seq=dict(r=r, paths=paths, checks=ck,
                                               outs=[(o, "IQ" if f == "IQ" else "~IQ") for o, f in cell.functions.items()]))


def module(cell, delays):
    """Template context of one cell; `delays` {(input, output): (rise ns, fall ns)} in the order of
    the cell's arcs, or a flop's flop_figures."""
    if cell.ff:
        return seq_module(cell, delays)
    order = [(i, o) for o in cell.outputs for i in cell.pins_in if (i, o) in delays]
    paths = [(i, o, _ns(delays[i, o][0]), _ns(delays[i, o][1])) for i, o in order]
    return dict(name=cell.name, inputs=cell.pins_in, outputs=cell.outputs,
                ports=list(cell.pins_in) + list(cell.outputs),
                assigns=[(o, expression(cell)) for o in cell.outputs] if cell.kind == "logic" else [],
                paths=paths, seq=None)


def render(cells, delays, lib=LIBERTY):
    """The file text; `delays` {cell name: figures}."""
    mods = [module(c, delays.get(c.name, {})) for c in cells]
    return ENV.get_template("wr33.v.j2").render(modules=mods, conditions=conditions(lib),
                                                flops=any(c.ff for c in cells))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=str(OUT))
    ap.add_argument("--liberty", default=str(LIBERTY), help="the Liberty the figures come from")
    a = ap.parse_args(argv)

    def body():
        write_text_atomic(a.out, render(CELLS, figures(CELLS, a.liberty), a.liberty))
        return f"wrote {a.out} ({len(CELLS)} cells, figures from {a.liberty})"
    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
