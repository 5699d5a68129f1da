"""Schmitt-trigger buffers: switching thresholds and hysteresis.

VT+ is the input at which the output crosses VDD / 2 while the input sweeps up from 0 V, VT-
the same while it sweeps down from VDD; the hysteresis is VT+ - VT-. Each comes from an
ngspice DC sweep (1 mV steps; every point starts from the previous one's solution, so the
sweep follows the stage's state), up and then down, of one instance with its output unloaded.

Two uses:
  sweep    the feedback width (rules/template.csv feedback_ratio, wardrow.sizing) swept on the
           schematic built from the cell's sticks by the sizing rule: thresholds at every corner
           and delay at 50 fF; writes docs/reports/schmitt_sweep.md (`make schmittsweep`);
  report   the extracted cells (Magic, R and C) at every corner against the limits below;
           writes docs/reports/schmitt.md (`make schmitt`) and fails when a threshold is out.
Usage: python -m wardrow.char.schmitt {sweep,report} REPORT.md [--jobs N] [--build DIR]"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import WardrowError
from ..cli import guarded, write_text_atomic
from ..library import BUILD
from ..rules import Rules
from ..template import Template
from . import spice
from .liberty import CORNERS

# The limits every Schmitt cell is held to, at every corner, as fractions of that corner's VDD:
# VT+ at most VT_HIGH_MAX and VT- at least VT_LOW_MIN, so a driver at CMOS input levels (VIH
# 0.7 VDD, VIL 0.3 VDD) is read right; hysteresis at least HYST_MIN, the noise margin the cell
# is for (supply and substrate bounce beside the VCO's inductor, slow edges): a feedback half
# as wide as the rule's already misses it (docs/reports/schmitt_sweep.md).
VT_HIGH_MAX = 0.70
VT_LOW_MIN = 0.30
HYST_MIN = 0.20
# A sweep is read only when the output reached its rails at both ends (below RAIL_LOW and above
# RAIL_HIGH, of VDD): otherwise the stage did not switch fully and its thresholds mean nothing.
RAIL_LOW = 0.10
RAIL_HIGH = 0.90
CHOICE_MARGIN = 0.03              # of VDD: the sweep's chosen ratio keeps this inside every limit
STEP = 1e-3                       # V, DC sweep step
RATIOS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LOAD = 50e-15                     # sweep: delay load (the sizing study's)
RAMP = 0.5e-9 / 0.6               # 0-100 % ramp of a 0.5 ns 20-80 % input transition
T0, T1, TSTOP = 1e-9, 11e-9, 22e-9
SCHMITTS = ("wr33_schmitt_1", "wr33_schmitt_2")


def thresholds(name, ports, text, corner, run_dir, delay=False):
    """{vt_rise, vt_fall (V), lo_up, hi_up, hi_dn, lo_dn (V at the sweep ends)} of one cell
    (subcircuit `text`, ports `ports`: A, X, VDD, VSS) at one corner; with `delay`, also the
    A->X rise and fall delays (s) at LOAD."""
    model, vdd, temp = CORNERS[corner]
    conn = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "0"}
    unknown = [p for p in ports if p not in conn]
    if unknown:
        raise WardrowError(f"{name}: port {unknown[0]} is not a Schmitt buffer's (A, X, VDD, VSS)")
    deck = [f"* schmitt thresholds {name} {corner}", spice.models(model), f".temp {temp}", text,
            f"VDD vdd 0 {vdd}", f"X1 {' '.join(conn[p] for p in ports)} {name}"]
    h = vdd / 2
    if delay:
        deck.append(f"VA a 0 PWL(0 0 {T0:g} 0 {T0 + RAMP:g} {vdd} {T1:g} {vdd} {T1 + RAMP:g} 0)")
        deck.append(f"CL x 0 {LOAD:g}")
        ctl = [".control", f"tran 2p {TSTOP:g}",
               f"meas tran tr trig v(a) val={h} rise=1 targ v(x) val={h} rise=1",
               f"meas tran tf trig v(a) val={h} fall=1 targ v(x) val={h} fall=1", "print tr tf"]
    else:
        deck.append("VA a 0 0")
        ctl = [".control", f"dc VA 0 {vdd} {STEP:g}", "wrdata up.data v(x)", f"dc VA {vdd} 0 {-STEP:g}",
               "wrdata down.data v(x)"]
    vals, _ = spice.run("\n".join(deck + ctl + ["quit", ".endc", ".end"]) + "\n", run_dir)
    if delay:
        return {"tr": vals.get("tr"), "tf": vals.get("tf")}
    up, down = _curve(Path(run_dir) / "up.data"), _curve(Path(run_dir) / "down.data")
    return {"vt_rise": _crossing(up, h, name, corner, "up"), "vt_fall": _crossing(down, h, name, corner, "down"),
            "lo_up": up[0][1], "hi_up": up[-1][1], "hi_dn": down[0][1], "lo_dn": down[-1][1]}


def _curve(path):
    """[(input, output)] of a wrdata file (one scale and one value column), in sweep order."""
    if not path.is_file():
        raise WardrowError(f"ngspice wrote no {path.name} in {path.parent}")
    pts = []
    for line in path.read_text().split("\n"):
        t = line.split()
        if len(t) >= 2:
            pts.append((float(t[0]), float(t[1])))
    if len(pts) < 2:
        raise WardrowError(f"{path}: no sweep points")
    return pts


def _crossing(pts, level, name, corner, way):
    """The input at which the output first passes `level` along the sweep (linear between
    points); an output that never passes it is an error naming cell, corner and direction."""
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x0 + (x1 - x0) * (level - y0) / (y1 - y0)
    raise WardrowError(f"{name} {corner}: the output never crosses {level:.3f} V sweeping {way}")


def verdict(res, corner, margin=0.0):
    """Problems (text) of one corner's thresholds against the limits (each tightened by
    `margin` x VDD); [] when inside."""
    vdd = CORNERS[corner][1]
    hi, lo, hyst = VT_HIGH_MAX - margin, VT_LOW_MIN + margin, HYST_MIN + margin
    out = []
    if res["vt_rise"] > hi * vdd:
        out.append(f"VT+ {res['vt_rise']:.3f} V above {hi:g} VDD ({hi * vdd:.3f} V)")
    if res["vt_fall"] < lo * vdd:
        out.append(f"VT- {res['vt_fall']:.3f} V below {lo:g} VDD ({lo * vdd:.3f} V)")
    if res["vt_rise"] - res["vt_fall"] < hyst * vdd:
        out.append(f"hysteresis {1e3 * (res['vt_rise'] - res['vt_fall']):.0f} mV below {hyst:g} VDD "
                   f"({1e3 * hyst * vdd:.0f} mV)")
    ends = (res["lo_up"], res["lo_dn"]), (res["hi_up"], res["hi_dn"])
    if max(ends[0]) > RAIL_LOW * vdd or min(ends[1]) < RAIL_HIGH * vdd:
        out.append(f"output does not reach its rails at the sweep ends (below {RAIL_LOW:g} VDD, above "
                   f"{RAIL_HIGH:g} VDD)")
    return out


def problems(res):
    """{(cell, corner): [problem]} of every cell and corner of `res` ({(cell, corner):
    thresholds}) that is outside a limit; {} when every one is inside."""
    return {k: v for k, v in ((k, verdict(r, k[1])) for k, r in res.items()) if v}


# ---- the feedback-width sweep (schematic) ------------------------------------------------

def stick_subckt(cell, tpl):
    """The cell's schematic as an ngspice subcircuit, straight from its sticks and the sizing
    rule (wardrow.sizing.device_widths): ports A X VDD VSS."""
    from ..cells import _devices
    from ..sizing import device_widths
    lines = [f".subckt {cell.name} {' '.join(cell.pins_in + cell.outputs)} VDD VSS"]
    ln, lp = tpl.lengths(cell.length)
    for kind, row, ws, l, bulk in (("n", cell.n, device_widths(cell, tpl)[0], ln, "VSS"),
                                   ("p", cell.p, device_widths(cell, tpl)[1], lp, "VDD")):
        for i, ((a, g, b), w) in enumerate(zip(_devices(row), ws)):
            lines.append(f"X{kind}{i} {a} {g} {b} {bulk} sg13_hv_{kind}mos w={w:.3f}u l={l:.3f}u ng=1")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def sweep(build, jobs, progress=print):
    """{(ratio, corner): thresholds} and {(ratio, corner): delays} of wr33_schmitt_1's
    schematic over RATIOS, every corner; delays at tt 27 C and ss 125 C."""
    from ..cells import by_name
    cell = by_name(SCHMITTS[0])
    tasks = []
    for ratio in RATIOS:
        tpl = Template(Rules().with_template(feedback_ratio=ratio))
        text = stick_subckt(cell, tpl)
        ports = list(cell.pins_in + cell.outputs) + ["VDD", "VSS"]
        for corner in CORNERS:
            tasks.append((ratio, corner, text, ports, False))
        for corner in ("tt_3p30v_27c", "ss_2p97v_125c"):
            tasks.append((ratio, corner, text, ports, True))

    def one(t):
        ratio, corner, text, ports, delay = t
        run = Path(build) / f"r{ratio:g}_{corner}{'_tran' if delay else ''}"
        res = thresholds(cell.name, ports, text, corner, run, delay)
        progress(f"feedback_ratio {ratio:g} {corner}: {'delay' if delay else 'thresholds'} done")
        return t[:2] + (delay,), res
    with ThreadPoolExecutor(jobs) as ex:
        res = dict(ex.map(one, tasks))
    progress(f"swept {len(RATIOS)} feedback ratios at {len(CORNERS)} corners")
    return cell, res


def choose(res):
    """The widest feedback whose thresholds stay CHOICE_MARGIN inside every limit at every
    corner: hysteresis is what the cell is for, and the sweep shows what each step costs in
    delay. None when no ratio does."""
    ok = [r for r in RATIOS if not any(verdict(res[(r, c, False)], c, CHOICE_MARGIN) for c in CORNERS)]
    return max(ok) if ok else None


def sweep_report(cell, res, chosen):
    L = ["# Schmitt trigger: feedback width sweep", "",
         f"Generated by `make schmittsweep` (`python -m wardrow.char.schmitt sweep`): {cell.name}'s "
         "schematic from its sticks and the sizing rule, kit HV models, the feedback devices (from "
         "the middle of each stack to the opposite rail) at `feedback_ratio` x their row's width, "
         f"everything else as the rule gives it. Thresholds from a DC sweep up and down ({STEP * 1e3:g} mV "
         f"steps, output at VDD / 2); delay A->X at {LOAD * 1e15:g} fF with a 0.5 ns (20-80 %) input "
         "ramp, 50 % to 50 %.", "",
         f"Limits at every corner (as `make schmitt` holds the extracted cells to): VT+ <= {VT_HIGH_MAX:g} VDD, "
         f"VT- >= {VT_LOW_MIN:g} VDD, hysteresis >= {HYST_MIN:g} VDD.", "",
         f"Choice (`choose`): the widest feedback whose thresholds stay {CHOICE_MARGIN:g} VDD inside every "
         "limit at every corner, since hysteresis is what the cell is for; the delay columns show what each "
         f"step costs. Chosen: **{chosen:g}**; the device band caps the ratio at 1 (the feedback device as "
         "wide as the stack it feeds). `rules/template.csv` holds it (`feedback_ratio`), and "
         "`tests/test_schmitt.py` checks that the two agree.", "",
         "| ratio | " + " | ".join(f"{c} VT+ / VT- / hyst (V)" for c in CORNERS) +
         " | tt rise / fall (ps) | ss rise / fall (ps) | inside limits |",
         "|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for ratio in RATIOS:
        cells, ok = [], True
        for corner in CORNERS:
            r = res[(ratio, corner, False)]
            ok &= not verdict(r, corner)
            cells.append(f"{r['vt_rise']:.2f} / {r['vt_fall']:.2f} / {r['vt_rise'] - r['vt_fall']:.2f}")
        d = [res[(ratio, c, True)] for c in ("tt_3p30v_27c", "ss_2p97v_125c")]
        mark = " **(feedback_ratio)**" if abs(ratio - chosen) < 1e-9 else ""
        L.append(f"| {ratio:g}{mark} | " + " | ".join(cells) + " | " +
                 " | ".join(f"{x['tr'] * 1e12:.0f} / {x['tf'] * 1e12:.0f}" for x in d) +
                 f" | {'yes' if ok else 'no'} |")
    L.append("")
    return "\n".join(L)


# ---- the extracted cells ---------------------------------------------------------------

def extracted(names, build, jobs, progress=print):
    """{(cell, corner): thresholds} of the extracted cells (Magic, R and C) at every corner."""
    from ..gds import write_library
    from ..library import generate_all, select
    from ..verify.extract import extract_many
    rules = Rules()
    _, gen = generate_all(select(names), rules)
    gds = write_library(Path(build) / "schmitt.gds", [g for _, _, g in gen.values()], rules)
    nets = extract_many(gds, list(gen), Path(build) / "extract", jobs=jobs, progress=progress)
    return measure_netlists(nets, build, jobs)


def measure_netlists(nets, build, jobs):
    """{(cell, corner): thresholds} of extracted netlists {cell: .spice path}."""
    from ..verify.extract import read_subckt

    def one(t):
        cell, corner = t
        name, ports, text = read_subckt(nets[cell])
        return t, thresholds(name, ports, text, corner, Path(build) / "dc" / f"{cell}_{corner}")
    with ThreadPoolExecutor(jobs) as ex:
        return dict(ex.map(one, [(c, k) for c in nets for k in CORNERS]))


def report(res):
    L = ["# Schmitt-trigger buffers: switching thresholds and hysteresis", "",
         "Generated by `make schmitt` (`python -m wardrow.char.schmitt report`): each cell extracted "
         f"by Magic (R and C), one instance with its output unloaded, an ngspice DC sweep of A up from "
         f"0 V and then down from VDD in {STEP * 1e3:g} mV steps (each point starts from the previous "
         "one's solution, so the sweep follows the stage's state); VT+ and VT- are the inputs at which X "
         "crosses VDD / 2 on the way up and down, the hysteresis their difference.", "",
         f"Limits held at every corner (`wardrow/char/schmitt.py`, checked by `tests/test_schmitt.py`): "
         f"VT+ <= {VT_HIGH_MAX:g} VDD and VT- >= {VT_LOW_MIN:g} VDD (a driver at CMOS levels, VIH "
         f"{VT_HIGH_MAX:g} VDD and VIL {VT_LOW_MIN:g} VDD, is read right), hysteresis >= {HYST_MIN:g} VDD; "
         f"the output below {RAIL_LOW:g} VDD and above {RAIL_HIGH:g} VDD at the sweep ends.", "",
         "| cell | corner | VDD (V) | VT+ (V) | VT- (V) | VT+ / VDD | VT- / VDD | hysteresis (mV) | "
         "limits: VT+ max / VT- min (V) / hysteresis min (mV) | within limits |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, corner), r in sorted(res.items(), key=lambda kv: (kv[0][0], list(CORNERS).index(kv[0][1]))):
        vdd = CORNERS[corner][1]
        bad = verdict(r, corner)
        L.append(f"| {cell} | {corner} | {vdd:.2f} | {r['vt_rise']:.3f} | {r['vt_fall']:.3f} | "
                 f"{r['vt_rise'] / vdd:.2f} | {r['vt_fall'] / vdd:.2f} | "
                 f"{1e3 * (r['vt_rise'] - r['vt_fall']):.0f} | {VT_HIGH_MAX * vdd:.3f} / {VT_LOW_MIN * vdd:.3f} / "
                 f"{1e3 * HYST_MIN * vdd:.0f} | {'yes' if not bad else 'NO: ' + '; '.join(bad)} |")
    L.append("")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.schmitt", description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["sweep", "report"])
    ap.add_argument("out", help="report (markdown)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", default=str(BUILD / "schmitt"))
    ap.add_argument("--cells", nargs="*", default=list(SCHMITTS))
    a = ap.parse_args(argv)

    def body():
        t0 = time.time()
        if a.what == "sweep":
            cell, res = sweep(Path(a.build) / "sweep", a.jobs)
            chosen = choose(res)
            if chosen is None:
                raise WardrowError(f"no feedback ratio of {RATIOS} keeps the thresholds inside the limits")
            write_text_atomic(a.out, sweep_report(cell, res, chosen))
            return f"wrote {a.out} ({time.time() - t0:.0f} s)"
        res = extracted(a.cells, a.build, a.jobs)
        write_text_atomic(a.out, report(res))
        bad = [f"{c} {k}: {'; '.join(v)}" for (c, k), v in problems(res).items()]
        if bad:
            raise WardrowError(f"thresholds outside the limits: {bad[0]} ({len(bad)} in all; {a.out})")
        return f"wrote {a.out} ({len(res)} cell-corners, all within limits, {time.time() - t0:.0f} s)"
    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
