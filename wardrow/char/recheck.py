"""Re-simulate a Liberty file against the extracted cells.

Every figure is a Reading: simulated once (`simulate`), then held to its Liberty entry by
`compare`, so the same readings serve any number of files (the committed one and planted copies).
An entry passes when |Liberty - simulated| <= TOL x |simulated| (10 %, on either side).

Timing: EVERY arc of every cell in EVERY sensitizing side state, at two points: one off the grid
(input transition and load 30 % of the way into a grid interval, read by bilinear interpolation)
and one at the table's edge (the smallest input transition at the largest load, a grid point):
each state's simulated cell_rise, cell_fall, rise/fall_transition is held to its own timing group
(the `when` group; the unconditional one for an arc with one state), and the default
(unconditional) group of a multi-state arc to the worst simulated state.
Leakage: every entry (`when`) against a second bench: the same cell with VDD (not VSS) at the
simulator's ground, the current read on VDD.
A flop (seq_readings): its clock-to-output arc of the IQ output at the same two points, and setup
of a rising and a falling D off the grid and at the table's edge where it is largest (the
slowest D, the fastest clock); every leakage state as above.
What needs no simulation (functions, area, pins, arcs and groups, monotonic tables, provenance)
is wardrow.char.integrity.

Usage: python -m wardrow.char.recheck LIB... [--jobs N] [--cells ...] [--build DIR]
Exit 1 and one line per problem when any entry is off."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import WardrowError
from ..cli import exit_code
from . import libread, nldm
from .integrity import state_groups
from .liberty import CORNERS, when

TOL = 0.10                           # largest |Liberty - simulated| / |simulated| of any entry
FRACTION = 0.3                       # position of the off-grid point inside its grid interval
INTERVAL = (2, 3)                    # slew interval index, load interval index
EDGE = (0, -1)                       # the table-edge point: smallest input transition, largest load
KINDS = ("delay", "transition", "constraint", "leakage")


@dataclass(frozen=True)
class Reading:
    """One simulated figure and the Liberty entry it is held to. `where` is the entry's path in
    libread's cell dict: ("arcs", (pin, out), when, table), ("checks", (related, pin, type),
    table) or ("leakage", when); `point` the table coordinates read by bilinear interpolation
    ((index_1, index_2); () for a value); `value` in the Liberty's units (ns, nW)."""
    cell: str
    corner: str
    kind: str                        # one of KINDS
    where: tuple
    point: tuple
    value: float
    name: str                        # the entry as a problem names it
    at: str = ""                     # the point as a problem names it


def off_grid(cell):
    """(slew ns, load pF, grid point (i, j) with the largest interpolation weight)."""
    s, l = nldm.SLEWS_NS, nldm.loads_pf(cell)
    i, j = INTERVAL
    return s[i] + FRACTION * (s[i + 1] - s[i]), l[j] + FRACTION * (l[j + 1] - l[j]), (i, j)


WORST = {}                           # kind -> largest relative difference seen (for the summary)


def difference(lib, sim):
    """|Liberty - simulated| relative to the simulation (the reference): a table scaled by f
    is off by |f - 1| whatever its size."""
    if lib == sim:
        return 0.0
    return abs(lib - sim) / abs(sim) if sim else float("inf")


def points(cell):
    """[(slew ns, load pF)]: the off-grid point, then the table-edge point."""
    slew, load, _ = off_grid(cell)
    return [(slew, load), (nldm.SLEWS_NS[EDGE[0]], nldm.loads_pf(cell)[EDGE[1]])]


def lookup(entry, reading):
    """The Liberty's value of `reading` in a libread cell dict; None when the entry is missing."""
    head, *path = reading.where
    node = entry.get(head, {})
    if head == "checks":
        node = node.get(path[0], {}).get("tables", {})
        path = path[1:]
    for key in path:
        if not isinstance(node, dict) or key not in node:
            return None
        node = node[key]
    return libread.interpolate(node, *reading.point) if reading.point else node


def compare(readings, data):
    """Problems (text) of the readings against the Liberty's cells `data` (libread.read): a
    missing entry, or one off by more than TOL."""
    bad = []
    for r in readings:
        lib = lookup(data.get(r.cell, {}), r)
        at = f" at {r.at}" if r.at else ""
        if lib is None:
            bad.append(f"{r.cell} {r.corner}: {r.name}{at}: no such entry in the Liberty")
            continue
        rel = difference(lib, r.value)
        WORST[r.kind] = max(WORST.get(r.kind, 0.0), rel)
        if rel > TOL:
            unit = "nW" if r.kind == "leakage" else "ns"
            bad.append(f"{r.cell} {r.corner}: {r.name}{at}: Liberty {lib:.4g} {unit}, simulated {r.value:.4g} {unit}"
                       f" ({100 * rel:.1f} % off)")
    return bad


def arc_readings(cell, netlist, corner, key, states, run_dir):
    """Every state of the arc `key` simulated (one ngspice process) at points(cell), each held to
    its own group; the default group of a multi-state arc held to the worst simulated state."""
    section, vdd, temp = CORNERS[corner]
    pts = points(cell)
    r = nldm.timing(cell, netlist, corner, section, vdd, temp, run_dir, pts, arc_ids=[k for k, _ in states])
    out = []
    for n, pt in enumerate(pts):
        sims = {w: {"cell_rise": r[(k, n)]["delay"]["r"], "cell_fall": r[(k, n)]["delay"]["f"],
                    "rise_transition": r[(k, n)]["transition"]["r"],
                    "fall_transition": r[(k, n)]["transition"]["f"]} for k, w in states}
        named = {w: f"{key[0]}->{key[1]}" + (f" when \"{w}\"" if w else "") for w in sims}
        if len(states) > 1:
            sims[""] = {t: max(s[t] for s in sims.values()) for t in libread.TABLES}
            named[""] = f"{key[0]}->{key[1]} default"
        for w, sim in sims.items():
            for t, v in sim.items():
                out.append(Reading(cell.name, corner, "delay" if t.startswith("cell_") else "transition",
                                   ("arcs", key, w, t), pt, v, f"{named[w]} {t}", nldm.point_text(*pt)))
    return out


def seq_points(cell):
    """Constraint points of a flop's re-check: (D transition, clock transition) off the grid
    (FRACTION into the intervals INTERVAL) and the table's edge where setup is largest (the
    slowest D, the fastest clock)."""
    s, (i, j) = nldm.SLEWS_NS, INTERVAL
    return [(s[i] + FRACTION * (s[i + 1] - s[i]), s[j] + FRACTION * (s[j + 1] - s[j])), (s[-1], s[0])]


def seq_readings(cell, netlist, corner, run_dir):
    """A flop: the clock-to-output arc of the IQ output (delays and transitions at points(cell))
    and setup of a rising and a falling D (at seq_points), and every leakage state with VDD at
    ground."""
    from . import seq
    r, out = seq.roles(cell), []
    pts = points(cell)
    got = seq.sequence_bench(cell, netlist, corner, "clk_q", r.q, Path(run_dir) / "clk_q", points=pts)
    for n, pt in enumerate(pts):
        for k, (_, _, switches, rising) in enumerate(seq._events(cell, "clk_q")):
            if not switches:
                continue
            e = "rise" if r.q in rising else "fall"
            for t, v, kind in ((f"cell_{e}", got[n]["delay"][k], "delay"),
                               (f"{e}_transition", got[n]["transition"][k], "transition")):
                out.append(Reading(cell.name, corner, kind, ("checks", (r.clk, r.q, "rising_edge"), t), pt,
                                   v * 1e9, f"{r.clk}->{r.q} {t}", nldm.point_text(*pt)))
    for edge in ("rise", "fall"):
        sp = seq_points(cell)
        res = seq.search_bench(cell, netlist, corner, "setup", edge, Path(run_dir) / f"setup-{edge}", points=sp)
        for pt, (x, _) in zip(sp, res):
            out.append(Reading(cell.name, corner, "constraint", ("checks", (r.clk, r.d, "setup_rising"),
                                                                 f"{edge}_constraint"), pt, x * 1e9,
                               f"setup ({edge} of {r.d}) {edge}_constraint",
                               f"{r.d} transition {pt[0]:g} ns, clock transition {pt[1]:g} ns"))
    leak = seq.leakage(cell, netlist, corner, Path(run_dir) / "leakage", reference="VDD")
    return out + _leakage_readings(cell, corner, seq.state_pins(cell), leak)


def _leakage_readings(cell, corner, pins, leak):
    """{state: W} -> readings of the leakage_power entries (nW)."""
    out = []
    for st, w in leak.items():
        key = when(pins, st) if pins else ""
        out.append(Reading(cell.name, corner, "leakage", ("leakage", key), (), w * 1e9, f"leakage when \"{key}\""))
    return out


def cell_readings(cell, netlist, corner, run_dir):
    """Every reading of one cell at `corner`: each arc in each side state (arc_readings) and every
    leakage state with the other rail (VDD) at ground, an independent reading of the same
    current; a flop's seq_readings."""
    if cell.ff:
        return seq_readings(cell, netlist, corner, run_dir)
    section, vdd, temp = CORNERS[corner]
    out = [x for k, (key, states) in enumerate(state_groups(cell).items())
           for x in arc_readings(cell, netlist, corner, key, states, Path(run_dir) / f"timing{k}")]
    leak = nldm.leakage(cell, netlist, corner, section, vdd, temp, Path(run_dir) / "leakage", reference="VDD")
    return out + _leakage_readings(cell, corner, cell.pins_in, leak)


def check_cell(cell, netlist, corner, entry, run_dir):
    """Problems (strings) of one cell's Liberty `entry` (libread.read()[cell]) at `corner`."""
    return compare(cell_readings(cell, netlist, corner, run_dir), {cell.name: entry})


def corner_of(path):
    m = re.match(r"wr33_(.+)\.lib$", Path(path).name)
    if not m or m.group(1) not in CORNERS:
        raise WardrowError(f"{path}: not a wr33_<corner>.lib of a known corner ({' '.join(CORNERS)})")
    return m.group(1)


def simulate(corners, names=None, build=None, jobs=2, netlists=None):
    """Every reading (cell_readings) of the cells `names` (default all) at `corners`, `jobs` cell
    corners at once; netlists {cell: extracted .spice} or None (extract). No Liberty is read:
    the same readings serve any number of files."""
    from ..library import BUILD, select
    cells = select(names)
    build = Path(build) if build else BUILD / "recheck"
    if netlists is None:
        from .netlists import prepare
        netlists, _ = prepare(cells, build, jobs)
    work = [(corner, c) for corner in corners for c in cells]

    def one(t):
        corner, c = t
        return cell_readings(c, netlists[c.name], corner, build / corner / c.name)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return [x for r in ex.map(one, work) for x in r]


def recheck(libs, names=None, build=None, jobs=2, netlists=None, progress=print):
    """Problems over the Liberty files `libs` (simulate, then compare with each file)."""
    corners = [corner_of(p) for p in libs]
    datas = {c: libread.read(p) for c, p in zip(corners, libs)}
    from ..library import select
    for c, p in zip(corners, libs):
        missing = [x.name for x in select(names) if x.name not in datas[c]]
        if missing:
            raise WardrowError(f"{p}: no cell {missing[0]}")
    readings = simulate(corners, names, build, jobs, netlists)
    bad = [b for c in corners for b in compare([r for r in readings if r.corner == c], datas[c])]
    worst = ", ".join(f"{k} {v * 100:.2f} %" for k, v in sorted(WORST.items()))
    WORST.clear()
    progress(f"re-checked {len(readings)} entries of {len(names or select())} cells in {len(libs)} Liberty files: "
             f"{len(bad)} problems (largest difference: {worst})")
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
