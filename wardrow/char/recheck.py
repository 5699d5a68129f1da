"""Re-simulate a Liberty file against the extracted cells, and check its per-state arcs.

Timing: for every cell one arc (the last with several sensitizing side states, else the last) in
EVERY side state, at an off-grid point (input transition and load 30 % of the way into a grid
interval): each state's simulated cell_rise, cell_fall, rise/fall_transition must land within TOL
of its own timing group's bilinear interpolation (the `when` group; the unconditional one for an
arc with one state), and the default (unconditional) group of a multi-state arc within TOL of the
worst simulated state.
Tables: every arc has exactly one timing group per sensitizing state (`when`, `sdf_cond` the same
condition) plus, when it has several, an unconditional group equal point by point to the largest
value over its states in every table (the default is the worst); internal_power one group per
state (`when`), one unconditional group for a single-state arc.
Leakage: every entry (`when`) within TOL of a second bench: the same cell with VDD (not VSS) at
the simulator's ground, the current read on VDD.

Usage: python -m wardrow.char.recheck LIB... [--jobs N] [--cells ...] [--build DIR]
Exit 1 and one line per problem when any entry is off."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import WardrowError
from ..cli import exit_code
from . import libread, nldm
from .liberty import CORNERS, sdf_cond, when

TOL = 0.10
FRACTION = 0.3                       # position of the off-grid point inside its grid interval
INTERVAL = (2, 3)                    # slew interval index, load interval index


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


def state_groups(cell):
    """{(pin, out): [(arc index into nldm.arcs_of, when)]}: "" when the arc has one state."""
    todo = nldm.arcs_of(cell)
    out = {}
    for k, (pin, out_pin, side, _) in enumerate(todo):
        out.setdefault((pin, out_pin), []).append((k, when(list(side), list(side.values()))))
    return {key: [(k, w if len(g) > 1 else "") for k, w in g] for key, g in out.items()}


def checked_arc(cell):
    """The (pin, out) the re-check simulates: the last with several states, else the last arc."""
    groups = state_groups(cell)
    multi = [key for key, g in groups.items() if len(g) > 1]
    return (multi or list(groups))[-1] if groups else None


def table_problems(cell, corner, entry):
    """Groups of every arc against its sensitizing states; the default is the worst state."""
    bad = []
    for (pin, out), g in state_groups(cell).items():
        at = f"{cell.name} {corner}: {pin}->{out}"
        groups, whens = entry["arcs"].get((pin, out), {}), [w for _, w in g]
        want = sorted(set(whens) | ({""} if len(g) > 1 else set()))
        if sorted(groups) != want:
            bad.append(f"{at}: timing groups when {sorted(groups)}, sensitizing states {want}")
            continue
        for k, w in g:
            side, got = nldm.arcs_of(cell)[k][2], entry["sdf_cond"][(pin, out)][w]
            if got != (sdf_cond(list(side), list(side.values())) if w else ""):
                bad.append(f"{at}: sdf_cond \"{got}\" does not match when \"{w}\"")
        if sorted(entry["power"].get((pin, out), [])) != sorted(whens):
            bad.append(f"{at}: internal_power groups when {entry['power'].get((pin, out))}, states {whens}")
        if len(g) > 1:
            bad += worst_problems(at, groups)
    return bad


def worst_problems(at, groups):
    """The default group must equal, point by point, the largest value over the state groups."""
    bad = []
    for n in libread.TABLES:
        worst = np.max([t[n][2] for w, t in groups.items() if w], axis=0)
        default = groups[""][n][2]
        off = np.argwhere(default != worst)
        if len(off):
            i, j = off[0]
            bad.append(f"{at} {n}: the default group is not the worst state at point [{i}][{j}]: "
                       f"default {default[i, j]:.6g} ns, worst state {worst[i, j]:.6g} ns")
    return bad


def timing_problems(cell, netlist, corner, entry, run_dir):
    """Every state of checked_arc(cell) simulated at the off-grid point against its own group;
    the default group against the worst simulated state."""
    key = checked_arc(cell)
    if key is None:
        return []
    section, vdd, temp = CORNERS[corner]
    slew, load, _ = off_grid(cell)
    g = state_groups(cell)[key]
    groups = entry["arcs"].get(key, {})
    r = nldm.timing(cell, netlist, corner, section, vdd, temp, Path(run_dir) / "timing", [(slew, load)],
                    arc_ids=[k for k, _ in g])
    sims = {w: {"cell_rise": r[(k, 0)]["delay"]["r"], "cell_fall": r[(k, 0)]["delay"]["f"],
                "rise_transition": r[(k, 0)]["transition"]["r"], "fall_transition": r[(k, 0)]["transition"]["f"]}
            for k, w in g}
    named = {w: f"{key[0]}->{key[1]}" + (f" when \"{w}\"" if w else "") for w in sims}
    if len(g) > 1:                           # the default group against the worst state
        sims[""] = {n: max(s[n] for s in sims.values()) for n in libread.TABLES}
        named[""] = f"{key[0]}->{key[1]} default"
    bad = []
    for w, sim in sims.items():
        if w not in groups:
            bad.append(f"{cell.name} {corner}: no timing group {named[w]} in the Liberty")
            continue
        for n, v in sim.items():
            t = libread.interpolate(groups[w][n], slew, load)
            if _off(v, t, "timing"):
                bad.append(f"{cell.name} {corner}: {named[w]} {n} at {nldm.point_text(slew, load)}: "
                           f"table {t:.4g} ns, simulated {v:.4g} ns")
    return bad


def check_cell(cell, netlist, corner, entry, run_dir):
    """Problems (strings) of one cell's Liberty `entry` (libread.read()[cell]) at `corner`."""
    section, vdd, temp = CORNERS[corner]
    bad = table_problems(cell, corner, entry) + timing_problems(cell, netlist, corner, entry, run_dir)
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
        from ..gds import write_library
        from ..library import generate_all
        from ..rules import Rules
        from ..verify.extract import extract_many
        rules = Rules()
        _, gen = generate_all(cells, rules)
        gds = build / "gds" / "wardrow33_recheck.gds"
        write_library(gds, [g for _, _, g in gen.values()], rules)
        netlists = extract_many(gds, [c.name for c in cells], build / "extract", jobs=jobs, progress=None)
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
