"""The key figures of the flip-flops in Liberty files, as a Markdown table: clock-to-output,
reset-to-output, setup, hold, recovery, removal, minimum pulse widths (at one input transition
and load, read from the tables by bilinear interpolation) and leakage (mean and worst state).

Usage: python -m wardrow.char.seqsummary LIB... [--slew NS] [--load PF]"""
import argparse
import sys

import numpy as np

from ..cli import exit_code
from ..cells import CELLS
from . import libread
from .recheck import corner_of
from .seq import roles

SLEW, LOAD = 0.1, 0.01           # ns, pF x drive: a fast edge and about two unit inputs


def rows(path, slew=SLEW, load=LOAD):
    """[(cell, corner, {figure: text})] of every flop in one Liberty."""
    from . import nldm
    data, corner, out = libread.read(path), corner_of(path), []
    for c in (c for c in CELLS if c.ff and c.name in data):
        r, d, ld = roles(c), data[c.name], load * nldm.drive(c)
        ck = d["checks"]

        def at(key, table, a=slew, b=ld):
            return libread.interpolate(ck[key]["tables"][table], a, b, extrapolate=True)

        def pair(key, t1, t2, b=ld):
            return f"{at(key, t1, b=b):.3f} / {at(key, t2, b=b):.3f}"
        fig = {"CLK->Q rise / fall": pair((r.clk, r.q, "rising_edge"), "cell_rise", "cell_fall"),
               "CLK->Q_N rise / fall": pair((r.clk, r.qn, "rising_edge"), "cell_rise", "cell_fall"),
               "RESET_B->Q fall, ->Q_N rise": f"{at((r.rst, r.q, 'clear'), 'cell_fall'):.3f} / "
                                              f"{at((r.rst, r.qn, 'preset'), 'cell_rise'):.3f}"}
        for name, key in (("setup", "setup_rising"), ("hold", "hold_rising")):
            fig[f"{name} D rise / fall"] = pair((r.clk, r.d, key), "rise_constraint", "fall_constraint", b=slew)
        for name, key in (("recovery", "recovery_rising"), ("removal", "removal_rising")):
            fig[name] = f"{at((r.clk, r.rst, key), 'rise_constraint', b=slew):.3f}"
        width = ck[(r.clk, r.clk, "min_pulse_width")]["tables"]
        fig["CLK high / low width"] = f"{_one(width['rise_constraint'], slew):.3f} / {_one(width['fall_constraint'], slew):.3f}"
        rst = ck[(r.rst, r.rst, "min_pulse_width")]["tables"]["fall_constraint"]
        fig["RESET_B low width"] = f"{_one(rst, slew):.3f}"
        leak = d["leakage"]
        fig["leakage mean / worst (pW)"] = f"{d['cell_leakage'] * 1e3:.3g} / {max(leak.values()) * 1e3:.3g}"
        out.append((c.name, corner, fig))
    return out


def _one(table, x):
    """A one-dimensional table at x (linear, extrapolated from the end intervals)."""
    i1, _, v = table
    k = min(max(int(np.searchsorted(i1, x, side="right")) - 1, 0), len(i1) - 2)
    return float(v[0][k] + (x - i1[k]) * (v[0][k + 1] - v[0][k]) / (i1[k + 1] - i1[k]))


def table(paths, slew=SLEW, load=LOAD):
    got = [r for p in paths for r in rows(p, slew, load)]
    if not got:
        return "no flip-flop in these Liberty files\n"
    keys = list(got[0][2])
    lines = [f"Times in ns at {slew:g} ns input transition and {load * 1e3:g} fF x drive "
             f"(constraints at {slew:g} ns on both pins; widths at {slew:g} ns).", "",
             "| figure | " + " | ".join(f"{c} {k}" for c, k, _ in got) + " |",
             "|---|" + "---|" * len(got)]
    lines += [f"| {k} | " + " | ".join(f[k] for _, _, f in got) + " |" for k in keys]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.seqsummary", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--slew", type=float, default=SLEW)
    ap.add_argument("--load", type=float, default=LOAD, help="pF per unit of drive")
    a = ap.parse_args(argv)

    def body():
        print(table(a.libs, a.slew, a.load), end="")
        return 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
