"""Liberty view per corner from ngspice on the EXTRACTED netlists (wardrow.char.nldm).

Usage: python -m wardrow.char.liberty CORNER... [--out lib/] [--jobs N] [--cells ...] [--build DIR]
writes <out>/wr33_<CORNER>.lib (atomically) for each corner. Steps: generate the layouts, write one GDS, extract
every cell with Magic (wardrow.verify.extract.extract_many), then per cell one ngspice process for
leakage and one per timing arc and side state (jobs in parallel), then the jinja2 template
wardrow/views/templates/liberty.lib.j2, and at the end the provenance trailer (wardrow.char.provenance: digests of the characterizer, the models, every netlist)."""
import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from .. import ROOT, WardrowError
from ..cli import exit_code, write_text_atomic
from . import nldm, provenance, seq, seqlib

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


def sdf_cond(pins, state):
    """The SDF condition of a `when` state: "A2==1'b1 && B1==1'b0"."""
    return " && ".join(f"{p}==1'b{v}" for p, v in zip(pins, state))


def rows(table):
    return [", ".join(num(v) for v in row) for row in table]


def worst(states, name):
    """Point by point the largest value of table `name` over the arcs `states`."""
    return [[max(a[name][i][j] for a in states) for j in range(len(row))]
            for i, row in enumerate(states[0][name])]


def sense(states):
    """timing_sense of a group over the side states it covers: non_unate when their senses differ
    (xor A->X; its default group then bounds an output edge caused by either input edge)."""
    senses = {a["positive"] for a in states}
    return "non_unate" if len(senses) > 1 else "positive_unate" if senses.pop() else "negative_unate"


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def arc_groups(states, d):
    """(timing groups, internal_power groups) of one arc from its per-state results `states`:
    one state: one unconditional group each; several: an unconditional timing group holding the
    worst over the states point by point, then one timing and one power group per state (when,
    sdf_cond); no unconditional power group (see the header)."""
    base = dict(pin=states[0]["pin"], delay_template=f"delay_7x7_x{d}", power_template=f"power_7x7_x{d}")

    def group(a, names, conditional):
        pins, vals = list(a["side"]), list(a["side"].values())
        return dict(base, sense=sense([a] if conditional else states), when=when(pins, vals) if conditional else "",
                    sdf_cond=sdf_cond(pins, vals) if conditional else "",
                    tables=[dict(name=n, rows=rows(a[n])) for n in names])
    many = len(states) > 1
    timings = [group(a, DELAY_TABLES, many) for a in states]
    if many:
        timings.insert(0, group(dict(side={}, **{n: worst(states, n) for n in DELAY_TABLES}),
                                DELAY_TABLES, False))
    return timings, [group(a, ("rise_power", "fall_power"), many) for a in states]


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
        arcs = [a for a in res["arcs"] if a["out"] == o]
        timings, powers = [], []
        for p in sorted({a["pin"] for a in arcs}):
            t, w = arc_groups([a for a in arcs if a["pin"] == p], d)
            timings += t
            powers += w
        ctx["outputs"].append(dict(name=o, function=liberty_function(cell.function),
                                   max_cap=num(max_capacitance(loads, arcs)) if arcs else "",
                                   timings=timings, powers=powers))
    return ctx


def context(cell, area, res):
    """Template context of one cell: a flop's (seqlib) or a combinational cell's."""
    return seqlib.cell_context(cell, area, res) if cell.ff else cell_context(cell, area, res)


def seq_header(cells, schematic):
    """Header facts of the sequential cells (None without any) and of cells simulated on their
    hand CDL (names, or '')."""
    from .seqbench import GLITCH, PUSHOUT, RESOLUTION
    from .netlists import area_note
    flops = [c.name for c in cells if c.ff]
    facts = dict(cells=", ".join(flops), other_load=num(nldm.LOADS_PF_X1[0]), resolution=num(RESOLUTION * 1e12),
                 pushout=num(PUSHOUT * 100), glitch=num(GLITCH * 100), fixed=num(seq.FIXED),
                 wide=num(seq.WIDE * 1e9)) if flops else None
    return facts, ", ".join(schematic), area_note() if schematic else ""


def library_name(corner, cells):
    """wr33_<corner> for the library (every cell of CELLS), wr33_<corner>_subset for a subset:
    a subset read beside the library (the flops before they are in CELLS) must not share its
    name (OpenSTA: "library ... already exists")."""
    from ..cells import CELLS
    whole = {c.name for c in CELLS} <= {c.name for c in cells}
    return f"{LIB_PREFIX}{corner}" + ("" if whole else "_subset")


def render(corner, cells, areas, results, schematic=()):
    """The Liberty text of `cells` at `corner`; `schematic`: names simulated on the hand CDL."""
    section, vdd, temp = CORNERS[corner]
    drives = sorted({nldm.drive(c) for c in cells if c.pins_in and c.outputs})
    templates = [dict(delay=f"delay_7x7_x{d}", power=f"power_7x7_x{d}",
                      index_1=", ".join(num(s) for s in nldm.SLEWS_NS),
                      index_2=", ".join(num(round(l * d, 6)) for l in nldm.LOADS_PF_X1)) for d in drives]
    caps = [float(p["cap"]) for c in cells for p in context(c, areas[c.name], results[c.name])["inputs"]]
    ctxs = [context(c, areas[c.name], results[c.name]) for c in sorted(cells, key=lambda c: c.name)]
    facts, names, note = seq_header(cells, sorted(schematic))
    return ENV.get_template("liberty.lib.j2").render(
        lib=library_name(corner, cells), corner=corner, section=section, vdd=f"{vdd:.2f}", temp=num(temp),
        slews=", ".join(num(s) for s in nldm.SLEWS_NS), loads1=", ".join(num(l) for l in nldm.LOADS_PF_X1),
        cap_slew=num(nldm.SLEWS_NS[nldm.CAP_POINT[0]]), cap_load=num(nldm.LOADS_PF_X1[nldm.CAP_POINT[1]]),
        default_cap=num(sum(caps) / len(caps)) if caps else "0.0", max_slew=num(max(nldm.SLEWS_NS)),
        templates=templates, cells=ctxs, seq=facts, schematic=names, area_note=note,
        seq_templates=seqlib.templates() if facts else [])


def tasks_of(cell):
    """The ngspice runs of one cell at one corner: a flop's (seq.tasks), or leakage (None) and
    one per arc and side state."""
    return seq.tasks(cell) if cell.ff else [None] + list(range(len(nldm.arcs_of(cell))))


def run_task(cell, netlist, corner, where, task):
    section, vdd, temp = CORNERS[corner]
    if cell.ff:
        return seq.run_task(cell, netlist, corner, where, task)
    return (nldm.leakage(cell, netlist, corner, section, vdd, temp, where / "leakage") if task is None
            else nldm.arc_timing(cell, netlist, corner, section, vdd, temp, where, task))


def assemble(cell, corner, runs):
    """A cell's result from {task: result} (seq.assemble or nldm.assemble)."""
    if cell.ff:
        return seq.assemble(cell, corner, runs)
    sims = {}
    for task, r in runs.items():
        if task is not None:
            sims.update(r)
    return nldm.assemble(cell, runs[None], sims)


def simulate(corners, cells, nets, areas, build, jobs, progress):
    """{(corner, cell name): nldm result}: one pool of `jobs` ngspice processes over every
    (corner, cell) leakage run and every (corner, cell, arc and side state) timing run, the
    largest cells first."""
    tasks = sorted(((corner, c, k, a) for corner in corners for c in cells for k, a in enumerate(tasks_of(c))),
                   key=lambda t: (-areas[t[1].name], t[0], t[1].name, t[2]))
    left = {(corner, c.name): len(tasks_of(c)) for corner in corners for c in cells}
    done = {corner: 0 for corner in corners}
    spent, lock = {}, threading.Lock()

    def one(task):
        corner, c, _, a = task
        t = time.time()
        r = run_task(c, nets[c.name], corner, build / corner / c.name, a)
        key = (corner, c.name)
        with lock:
            spent[key] = spent.get(key, 0.0) + time.time() - t
            left[key] -= 1
            if left[key]:
                return task, r
            done[corner] += 1
            what = (f"{len(tasks_of(c))} sequential benches" if c.ff else
                    f"{len(nldm.arcs_of(c))} arcs and side states, {2 ** len(c.pins_in)} input states")
            progress(f"[{corner} {done[corner]}/{len(cells)}] {c.name}: {what}, {spent[key]:.1f} s")
        return task, r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        runs = list(ex.map(one, tasks))
    by_cell = {}
    for (corner, c, _, a), r in runs:
        by_cell.setdefault((corner, c.name), {})[a] = r
    return {(corner, c.name): assemble(c, corner, by_cell[(corner, c.name)]) for corner in corners for c in cells}


def characterize(corners, names=None, out="lib", build=None, jobs=2, progress=print):
    """Write <out>/wr33_<corner>.lib for every corner of `corners` (a name or a list) over the
    cells `names` (default all): one extraction, then one pool of ngspice runs (simulate),
    largest cells first. Return ({corner: path}, seconds). Nothing is written unless every cell of a
    corner succeeded."""
    from ..library import BUILD, select
    from .netlists import has_layout, prepare
    corners = [corners] if isinstance(corners, str) else list(corners)
    for corner in corners:
        if corner not in CORNERS:
            raise WardrowError(f"unknown corner {corner!r}; known: {' '.join(CORNERS)}")
    t0 = time.time()
    provenance.characterizer()             # the digest of the code that runs (see there)
    build = Path(build) if build else BUILD / "char"
    cells = select(names)
    nets, areas = prepare(cells, build, jobs)
    schematic = [c.name for c in cells if not has_layout(c)]
    progress(f"extracted {len(nets) - len(schematic)} cells in {time.time() - t0:.1f} s"
             + (f"; on the hand CDL (no layout yet): {' '.join(schematic)}" if schematic else ""))
    t1 = time.time()
    results = simulate(corners, cells, nets, areas, build, jobs, progress)
    progress(f"simulated in {time.time() - t1:.1f} s")
    paths = {}
    for corner in corners:
        paths[corner] = Path(out) / f"{LIB_PREFIX}{corner}.lib"
        body = render(corner, cells, areas, {n: results[(corner, n)] for n in areas}, schematic)
        write_text_atomic(paths[corner], provenance.trailer(body, {n: Path(p).read_text() for n, p in nets.items()}))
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
