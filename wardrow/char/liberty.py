"""Liberty view per corner from ngspice on the EXTRACTED netlists (wardrow.char.nldm).

Usage: python -m wardrow.char.liberty CORNER... [--out lib/] [--jobs N] [--cells ...] [--build DIR]
writes <out>/wr33_<CORNER>.lib (atomically) for each corner. Steps: generate the layouts, write one GDS, extract
every cell with Magic (wardrow.verify.extract.extract_many), then one ngspice process per cell
(jobs in parallel), then the jinja2 template wardrow/views/templates/liberty.lib.j2."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from .. import ROOT, WardrowError
from ..cli import exit_code, write_text_atomic
from . import nldm

CORNERS = {                       # name -> (kit model section, VDD, temp C)
    "tt_3p30v_27c": ("tt", 3.30, 27),
    "tt_3p30v_125c": ("tt", 3.30, 125),
    "ss_2p97v_125c": ("ss", 2.97, 125),
    "ff_3p63v_m40c": ("ff", 3.63, -40),
    "ff_3p63v_125c": ("ff", 3.63, 125),
}
LIB_PREFIX = "wr33_"
TEMPLATES = ROOT / "wardrow" / "views" / "templates"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                         undefined=jinja2.StrictUndefined)


def num(v):
    """Fixed float text: 6 significant digits, no negative zero."""
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0") else s


def liberty_function(fn):
    return fn                      # our syntax (!, &, |, parentheses) is Liberty syntax


def when(pins, state):
    return "&".join(p if v else f"!{p}" for p, v in zip(pins, state))


def max_capacitance(loads, arcs):
    """Largest load at which every output transition of `arcs` (at every input transition of
    the grid) stays within the largest input-transition index: a cell never hands the next stage a
    slew beyond the tables (linear interpolation between load points)."""
    limit, best = max(nldm.SLEWS_NS), loads[-1]
    for a in arcs:
        for t in ("rise_transition", "fall_transition"):
            row = [max(a[t][i][j] for i in range(len(a[t]))) for j in range(len(loads))]
            if row[-1] <= limit:
                continue
            j = next(j for j, v in enumerate(row) if v > limit)
            if j == 0:
                raise WardrowError(f"{a['pin']}->{a['out']}: {t} {row[0]:g} ns at the smallest load "
                                   f"exceeds {limit:g} ns")
            x = loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1])
            best = min(best, x)
    return best


def cell_context(cell, area, res):
    d = nldm.drive(cell)
    loads = res["loads"]
    leak = res["leakage"]
    ctx = dict(name=cell.name, area=num(area), filler=cell.kind in ("tap", "fill"),
               leakage=num(sum(leak.values()) / len(leak) * 1e9),
               leakages=[dict(when=when(cell.pins_in, st) if cell.pins_in else "", value=num(leak[st] * 1e9))
                         for st in sorted(leak)],
               inputs=[], outputs=[])
    for p in sorted(cell.pins_in):
        r, f = res["cap"][p]
        ctx["inputs"].append(dict(name=p, cap=num((r + f) / 2), rise=num(r), fall=num(f)))
    for o in cell.outputs:
        arcs = []
        for a in sorted((a for a in res["arcs"] if a["out"] == o), key=lambda a: a["pin"]):
            tabs = [dict(name=n, rows=[", ".join(num(v) for v in row) for row in a[n]])
                    for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
            pw = [dict(name=n, rows=[", ".join(num(v) for v in row) for row in a[n]])
                  for n in ("rise_power", "fall_power")]
            arcs.append(dict(pin=a["pin"], sense="positive_unate" if a["positive"] else "negative_unate",
                             delay_template=f"delay_7x7_x{d}", power_template=f"power_7x7_x{d}",
                             tables=tabs, power=pw))
        ctx["outputs"].append(dict(name=o, function=liberty_function(cell.function),
                                   max_cap=num(max_capacitance(loads, [a for a in res["arcs"] if a["out"] == o]))
                                   if arcs else "", arcs=arcs))
    return ctx


def render(corner, cells, areas, results):
    section, vdd, temp = CORNERS[corner]
    drives = sorted({nldm.drive(c) for c in cells if c.pins_in and c.outputs})
    templates = [dict(delay=f"delay_7x7_x{d}", power=f"power_7x7_x{d}",
                      index_1=", ".join(num(s) for s in nldm.SLEWS_NS),
                      index_2=", ".join(num(round(l * d, 6)) for l in nldm.LOADS_PF_X1)) for d in drives]
    caps = [float(p["cap"]) for c in cells for p in cell_context(c, areas[c.name], results[c.name])["inputs"]]
    ctxs = [cell_context(c, areas[c.name], results[c.name]) for c in sorted(cells, key=lambda c: c.name)]
    return ENV.get_template("liberty.lib.j2").render(
        lib=f"{LIB_PREFIX}{corner}", corner=corner, section=section, vdd=f"{vdd:.2f}", temp=num(temp),
        slews=", ".join(num(s) for s in nldm.SLEWS_NS), loads1=", ".join(num(l) for l in nldm.LOADS_PF_X1),
        cap_slew=num(nldm.SLEWS_NS[nldm.CAP_POINT[0]]), cap_load=num(nldm.LOADS_PF_X1[nldm.CAP_POINT[1]]),
        default_cap=num(sum(caps) / len(caps)) if caps else "0.0", max_slew=num(max(nldm.SLEWS_NS)),
        templates=templates, cells=ctxs)


def characterize(corners, names=None, out="lib", build=None, jobs=2, progress=print):
    """Write <out>/wr33_<corner>.lib for every corner of `corners` (a name or a list) over the
    cells `names` (default all): one extraction, then one pool of (corner, cell) simulations,
    largest first. Return ({corner: path}, seconds). Nothing is written unless every cell of a
    corner succeeded."""
    from ..gds import write_library
    from ..library import BUILD, generate_all, select
    from ..rules import Rules
    from ..verify.extract import extract_many
    corners = [corners] if isinstance(corners, str) else list(corners)
    for corner in corners:
        if corner not in CORNERS:
            raise WardrowError(f"unknown corner {corner!r}; known: {' '.join(CORNERS)}")
    t0 = time.time()
    build = Path(build) if build else BUILD / "char"
    rules = Rules()
    cells = select(names)
    tpl, gen = generate_all(cells, rules)
    gds = build / "gds" / "wardrow33_char.gds"
    write_library(gds, [g for _, _, g in gen.values()], rules)
    nets = extract_many(gds, [c.name for c in cells], build / "extract", jobs=jobs, progress=None)
    progress(f"extracted {len(nets)} cells in {time.time() - t0:.1f} s")
    areas = {n: lay.width * tpl.height for n, (_, lay, _) in gen.items()}
    work = sorted(((corner, c) for corner in corners for c in cells),
                  key=lambda t: (-len(nldm.arcs_of(t[1])) * areas[t[1].name], t[0], t[1].name))
    done = {corner: 0 for corner in corners}

    def one(task):
        corner, c = task
        section, vdd, temp = CORNERS[corner]
        t = time.time()
        r = nldm.characterize(c, nets[c.name], corner, section, vdd, temp, build / corner / c.name)
        done[corner] += 1
        progress(f"[{corner} {done[corner]}/{len(cells)}] {c.name}: {len(r['arcs'])} arcs, "
                 f"{len(r['leakage'])} states, {time.time() - t:.1f} s")
        return (corner, c.name), r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = dict(ex.map(one, work))
    paths = {}
    for corner in corners:
        paths[corner] = Path(out) / f"{LIB_PREFIX}{corner}.lib"
        write_text_atomic(paths[corner], render(corner, cells, areas, {n: results[(corner, n)] for n in areas}))
    return paths, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.liberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("corner", nargs="+", help=f"corner names: {' '.join(CORNERS)}")
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    ap.add_argument("--cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--build", help="work folder (default build/char)")
    a = ap.parse_args(argv)
    def body():
        paths, dt = characterize(a.corner, a.cells or None, a.out, a.build, a.jobs,
                                 progress=lambda m: print(m, flush=True))
        print(f"wrote {' '.join(str(p) for p in paths.values())} in {dt:.1f} s", flush=True)
        return 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
