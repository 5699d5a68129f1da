"""Re-simulate a Liberty file against the extracted cells.

Timing: EVERY arc of every cell in EVERY sensitizing side state, at two points: one off the grid
(input transition and load 30 % of the way into a grid interval, read by bilinear interpolation)
and one at the table's edge (the smallest input transition at the largest load, a grid point):
each state's simulated cell_rise, cell_fall, rise/fall_transition must land within TOL of its own
timing group (the `when` group; the unconditional one for an arc with one state), and the
default (unconditional) group of a multi-state arc within TOL of the worst simulated state.
Leakage: every entry (`when`) within TOL of a second bench: the same cell with VDD (not VSS) at
the simulator's ground, the current read on VDD.
A flop (seq_problems): its clock-to-output arc of the IQ output at the same two points, and setup
of a rising and a falling D off the grid and at the table's edge where it is largest (the
slowest D, the fastest clock), each within TOL; every leakage state as above.
What needs no simulation (functions, area, pins, arcs and groups, monotonic tables, provenance)
is wardrow.char.integrity.

Usage: python -m wardrow.char.recheck LIB... [--jobs N] [--cells ...] [--build DIR]
Exit 1 and one line per problem when any entry is off."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from .. import WardrowError
from ..cli import exit_code
from . import libread, nldm
from .integrity import state_groups
from .liberty import CORNERS, when

TOL = 0.10
FRACTION = 0.3                       # position of the off-grid point inside its grid interval
INTERVAL = (2, 3)                    # slew interval index, load interval index
EDGE = (0, -1)                       # the table-edge point: smallest input transition, largest load


def off_grid(cell):
    """(slew ns, load pF, grid point (i, j) with the largest interpolation weight)."""
    s, l = nldm.SLEWS_NS, nldm.loads_pf(cell)
    i, j = INTERVAL
    return s[i] + FRACTION * (s[i + 1] - s[i]), l[j] + FRACTION * (l[j + 1] - l[j]), (i, j)


WORST = {}                           # kind -> largest relative difference seen (for the summary)


def _off(a, b, kind):
    rel = abs(a - b) / max(abs(a), abs(b)) if a or b else 0.0
    WORST[kind] = max(WORST.get(kind, 0.0), rel)
    return rel > TOL


def points(cell):
    """[(slew ns, load pF)]: the off-grid point, then the table-edge point."""
    slew, load, _ = off_grid(cell)
    return [(slew, load), (nldm.SLEWS_NS[EDGE[0]], nldm.loads_pf(cell)[EDGE[1]])]


def arc_problems(cell, netlist, corner, key, states, groups, run_dir):
    """Every state of the arc `key` simulated (one ngspice process) at points(cell) against its
    own group; the default group against the worst simulated state."""
    section, vdd, temp = CORNERS[corner]
    pts = points(cell)
    r = nldm.timing(cell, netlist, corner, section, vdd, temp, run_dir, pts, arc_ids=[k for k, _ in states])
    bad = []
    for n, (slew, load) in enumerate(pts):
        sims = {w: {"cell_rise": r[(k, n)]["delay"]["r"], "cell_fall": r[(k, n)]["delay"]["f"],
                    "rise_transition": r[(k, n)]["transition"]["r"],
                    "fall_transition": r[(k, n)]["transition"]["f"]} for k, w in states}
        named = {w: f"{key[0]}->{key[1]}" + (f" when \"{w}\"" if w else "") for w in sims}
        if len(states) > 1:
            sims[""] = {t: max(s[t] for s in sims.values()) for t in libread.TABLES}
            named[""] = f"{key[0]}->{key[1]} default"
        for w, sim in sims.items():
            if w not in groups:
                bad.append(f"{cell.name} {corner}: no timing group {named[w]} in the Liberty")
                continue
            for t, v in sim.items():
                lib = libread.interpolate(groups[w][t], slew, load)
                if _off(v, lib, "timing"):
                    bad.append(f"{cell.name} {corner}: {named[w]} {t} at {nldm.point_text(slew, load)}: "
                               f"table {lib:.4g} ns, simulated {v:.4g} ns")
    return bad


def timing_problems(cell, netlist, corner, entry, run_dir):
    """arc_problems of every arc of the cell."""
    return [b for k, (key, states) in enumerate(state_groups(cell).items())
            for b in arc_problems(cell, netlist, corner, key, states, entry["arcs"].get(key, {}),
                                  Path(run_dir) / f"timing{k}")]


def seq_points(cell):
    """Constraint points of a flop's re-check: (D transition, clock transition) off the grid
    (FRACTION into the intervals INTERVAL) and the table's edge where setup is largest (the
    slowest D, the fastest clock)."""
    s, (i, j) = nldm.SLEWS_NS, INTERVAL
    return [(s[i] + FRACTION * (s[i + 1] - s[i]), s[j] + FRACTION * (s[j + 1] - s[j])), (s[-1], s[0])]


def seq_problems(cell, netlist, corner, entry, run_dir):
    """A flop: the clock-to-output arc of the IQ output (delays and transitions at points(cell))
    and setup of a rising and a falling D (at seq_points) against their tables, and every
    leakage state with VDD at ground."""
    from . import seq
    r, bad = seq.roles(cell), []
    pts = points(cell)
    got = seq.sequence_bench(cell, netlist, corner, "clk_q", r.q, Path(run_dir) / "clk_q", points=pts)
    tables = entry["checks"].get((r.clk, r.q, "rising_edge"), {}).get("tables", {})
    for n, (slew, load) in enumerate(pts):
        for k, (_, _, switches, rising) in enumerate(seq._events(cell, "clk_q")):
            if not switches:
                continue
            e = "rise" if r.q in rising else "fall"
            for t, v in ((f"cell_{e}", got[n]["delay"][k]), (f"{e}_transition", got[n]["transition"][k])):
                lib = libread.interpolate(tables[t], slew, load) if t in tables else None
                if lib is None or _off(v * 1e9, lib, "timing"):
                    bad.append(f"{cell.name} {corner}: {r.clk}->{r.q} {t} at {nldm.point_text(slew, load)}: table "
                               f"{lib if lib is None else f'{lib:.4g}'} ns, simulated {v * 1e9:.4g} ns")
    setup = entry["checks"].get((r.clk, r.d, "setup_rising"), {}).get("tables", {})
    for edge in ("rise", "fall"):
        sp = seq_points(cell)
        res = seq.search_bench(cell, netlist, corner, "setup", edge, Path(run_dir) / f"setup-{edge}", points=sp)
        for (a, b), (x, _) in zip(sp, res):
            t = f"{edge}_constraint"
            lib = libread.interpolate(setup[t], a, b) if t in setup else None
            if lib is None or _off(x * 1e9, lib, "setup"):
                bad.append(f"{cell.name} {corner}: setup ({edge} of {r.d}) at {r.d} transition {a:g} ns, clock "
                           f"transition {b:g} ns: table {lib if lib is None else f'{lib:.4g}'} ns, simulated "
                           f"{x * 1e9:.4g} ns")
    leak = seq.leakage(cell, netlist, corner, Path(run_dir) / "leakage", reference="VDD")
    for st, w in leak.items():
        key = when(seq.state_pins(cell), st)
        lib = entry["leakage"].get(key)
        if lib is None or _off(w * 1e9, lib, "leakage"):
            bad.append(f"{cell.name} {corner}: leakage when \"{key}\": Liberty {lib} nW, simulated {w * 1e9:.4g} nW")
    return bad


def check_cell(cell, netlist, corner, entry, run_dir):
    """Problems (strings) of one cell's Liberty `entry` (libread.read()[cell]) at `corner`."""
    if cell.ff:
        return seq_problems(cell, netlist, corner, entry, run_dir)
    section, vdd, temp = CORNERS[corner]
    bad = timing_problems(cell, netlist, corner, entry, run_dir)
    # the other rail at ground: an independent reading of the same current
    leak = nldm.leakage(cell, netlist, corner, section, vdd, temp, Path(run_dir) / "leakage", reference="VDD")
    for st, w in leak.items():
        key = when(cell.pins_in, st) if cell.pins_in else ""
        lib = entry["leakage"].get(key)
        if lib is None:
            bad.append(f"{cell.name} {corner}: no leakage_power for when \"{key}\"")
        elif _off(w * 1e9, lib, "leakage"):
            bad.append(f"{cell.name} {corner}: leakage when \"{key}\": Liberty {lib:.4g} nW, "
                       f"simulated {w * 1e9:.4g} nW")
    return bad


def corner_of(path):
    m = re.match(r"wr33_(.+)\.lib$", Path(path).name)
    if not m or m.group(1) not in CORNERS:
        raise WardrowError(f"{path}: not a wr33_<corner>.lib of a known corner ({' '.join(CORNERS)})")
    return m.group(1)


def recheck(libs, names=None, build=None, jobs=2, netlists=None, progress=print):
    """Problems over the Liberty files `libs`; netlists {cell: extracted .spice} or None (extract)."""
    from ..library import BUILD, select
    cells = select(names)
    build = Path(build) if build else BUILD / "recheck"
    if netlists is None:
        from .netlists import prepare
        netlists, _ = prepare(cells, build, jobs)
    work = []
    for path in libs:
        corner = corner_of(path)
        data = libread.read(path)
        for c in cells:
            if c.name not in data:
                raise WardrowError(f"{path}: no cell {c.name}")
            work.append((corner, c, data[c.name]))

    def one(t):
        corner, c, entry = t
        return check_cell(c, netlists[c.name], corner, entry, build / corner / c.name)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        bad = [b for r in ex.map(one, work) for b in r]
    worst = ", ".join(f"{k} {v * 100:.2f} %" for k, v in sorted(WORST.items()))
    WORST.clear()
    progress(f"re-checked {len(work)} cell corners of {len(libs)} Liberty files: {len(bad)} problems "
             f"(largest difference: {worst})")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.recheck", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--build")
    a = ap.parse_args(argv)
    def body():
        bad = recheck(a.libs, a.cells or None, a.build, a.jobs)
        for b in bad:
            print(b)
        return 1 if bad else 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
