"""Verilog view lib/wr33.v: one module per cell (inputs, then outputs; no power pins), a
continuous-assign functional model and a specify block whose path delays come from
wardrow.char.delay (ngspice on the hand CDL) at the conditions in COND.
Usage: python -m wardrow.views.verilog [OUT] [--jobs N]"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from .. import ROOT
from ..cells import CELLS
from ..cli import guarded, write_text_atomic
from ..char.delay import arc_delays, arcs
from ..library import BUILD, check_cdls

COND = dict(corner="tt", vdd=3.3, temp=27, load=10e-15, slew=100e-12)
OUT = ROOT / "lib" / "wr33.v"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                         keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def conditions():
    c = COND
    return (f"{c['corner']} {c['vdd']:.2f} V {c['temp']} C, load {c['load'] * 1e15:g} fF, "
            f"input slew {c['slew'] * 1e12:g} ps (0-100 % ramp time)")


def expression(cell):
    """Our function syntax (!, &, |) as a Verilog expression; tie cells as constants."""
    if cell.function in ("0", "1"):
        return f"1'b{cell.function}"
    return cell.function.replace("!", "~")


def _ns(v):
    return f"{max(v, 0.0):.3f}"


def seq_module(cell, timing):
    """Template context of a flop; `timing` from wardrow.char.seq.view_timing (ns). A negative
    check limit (the flop tolerates the edge on the other side of the clock) is written as 0:
    Verilog's $setup/$hold take no negative limit, and 0 checks a window at least as wide."""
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
    """Template context of one cell; `delays` {(input, output): (rise_s, fall_s)}, or a flop's
    view_timing."""
    if cell.ff:
        return seq_module(cell, delays)
    pairs = dict.fromkeys((i, o) for i, o, _, _ in (arcs(cell) if cell.pins_in and cell.outputs else []))
    paths = [(i, o, f"{delays[i, o][0] * 1e9:.3f}", f"{delays[i, o][1] * 1e9:.3f}") for i, o in pairs]
    return dict(name=cell.name, inputs=cell.pins_in, outputs=cell.outputs,
                ports=list(cell.pins_in) + list(cell.outputs),
                assigns=[(o, expression(cell)) for o in cell.outputs] if cell.kind == "logic" else [],
                paths=paths, seq=None)


def render(cells, delays):
    """The file text; `delays` {cell name: arc delays}."""
    mods = [module(c, delays.get(c.name, {})) for c in cells]
    return ENV.get_template("wr33.v.j2").render(modules=mods, conditions=conditions(), flops=any(c.ff for c in cells))


def _corner():
    """The characterizer's corner that is COND (a flop's figures come from wardrow.char.seq)."""
    from ..char.liberty import CORNERS
    return next(n for n, v in CORNERS.items() if v == (COND["corner"], COND["vdd"], COND["temp"]))


def measure(cells, out_dir, jobs=2, progress=None):
    """{cell name: arc delays (a flop: seq.view_timing)} at COND, `jobs` ngspice runs in parallel."""
    def one(c):
        if c.ff:
            from ..char import nldm
            from ..char.seq import view_timing
            slew = COND["slew"] * 1e9 * (nldm.HI - nldm.LO)          # COND's ramp is 0-100 %
            d = view_timing(c, Path(out_dir) / c.name, _corner(), slew, COND["load"] * 1e12)
            if progress:
                progress(f"{c.name}: sequential")
            return c.name, d
        d = arc_delays(c, out_dir, **COND)
        if progress:
            progress(f"{c.name}: {len(d)} arcs")
        return c.name, d
    with ThreadPoolExecutor(jobs) as ex:
        return dict(ex.map(one, cells))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=str(OUT))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--work", default=str(BUILD / "delay"))
    a = ap.parse_args(argv)
    t = time.monotonic()

    def body():
        check_cdls(CELLS)                    # the delays are simulated on the hand CDL
        delays = measure(CELLS, Path(a.work), a.jobs, progress=lambda m: print(m, flush=True))
        write_text_atomic(a.out, render(CELLS, delays))
        return f"wrote {a.out} ({len(CELLS)} cells, {time.monotonic() - t:.0f} s)"
    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
