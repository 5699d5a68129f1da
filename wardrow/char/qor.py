"""QoR bench: our 11 extracted cells beside the peer's figures (`make qor`).

The peer's bench (tests/fixtures/peer_qor.csv, copied from ../shared/peer_qor.csv by
`make peer-fixture`) is reproduced exactly on our Magic-extracted cells of build/gds/wardrow33.gds:
  input ramp 0.5 ns 20-80 % (nldm.timing), lumped load 10 and 50 fF (not scaled by drive), 50 %
  delay, worst arc and edge; side inputs at the first sensitizing state (delay.sensitize);
  leakage I(VDD) at the DC point of every input state (nldm.leakage with VDD at the simulator's
  ground, no junction gmin); reltol 1e-5 (OPTIONS); cin = input charge over a full edge / VDD (nldm.timing, at the 10 fF
  point), mean of rise and fall, mean over the input pins; area = prBoundary of the GDS cell.
Corners: tt 3.3 V 27 C, tt 3.3 V 125 C, ss 2.97 V 125 C. One task per cell and corner (its
leakage and its transient ngspice run), `--jobs` tasks in parallel.

Usage: python -m wardrow.char.qor [--jobs N] [--cells inv_1 ...]    (writes docs/reports/qor.csv and qor.md)
       python -m wardrow.char.qor --before                           (writes docs/reports/qor_before.csv)"""
import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from .. import ROOT, WardrowError, proc
from ..cells import by_name
from ..cli import exit_code, write_text_atomic
from ..library import BUILD
from ..verify.arrays import boundary
from ..verify.extract import extract_many
from . import nldm
from .liberty import CORNERS

CELLS = ("inv_1", "inv_2", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "and3_1", "a21oi_1", "a22oi_1",
         "o21ai_1", "buf_2")
OURS, PEER = "wr33_", "sg13g2_hv_"
QOR_CORNERS = {"tt_3.3V_27C": "tt_3p30v_27c", "tt_3.3V_125C": "tt_3p30v_125c",
               "ss_2.97V_125C": "ss_2p97v_125c"}     # the peer's corner label -> ours
SLEW_NS = 0.5
LOADS_FF = (10, 50)
# 10x tighter than the Liberty's: delays within 0.05 %, transitions 0.2 % of reltol 1e-6 (inv_1, a22oi_1
# at ss); at the Liberty's 1e-4 inv_1 ss 50 fF reads 1091 ps against 1088.6 ps converged.
OPTIONS = ".options reltol=1e-5 trtol=1"
FIELDS = ("area_um2", "leak_mean_pA", "leak_max_pA", "tpd_worst_ps_10fF", "trans_worst_ps_10fF",
          "tpd_worst_ps_50fF", "trans_worst_ps_50fF", "cin_mean_fF")
DIGITS = {"area_um2": 4, "leak_mean_pA": 4, "leak_max_pA": 4, "cin_mean_fF": 3}   # others: 1 (ps)
BENCH = ("ngspice-45, kit cornerMOShv.lib; input ramp 0.5 ns (20-80 %), lumped load, 50 % delay, worst arc, "
         "side inputs at the first sensitizing state; leakage = I(VDD) at the DC point of every input state, "
         "no junction gmin; cin = input charge over a full edge / VDD")
FIXTURE = ROOT / "tests" / "fixtures" / "peer_qor.csv"
REPORTS = ROOT / "docs" / "reports"
# target: (label, corner, field, limit) on the geometric mean of ours / peer over the cells
TARGETS = (("ss delay 50 fF", "ss_2.97V_125C", "tpd_worst_ps_50fF", 1.3),
           ("ss delay 10 fF", "ss_2.97V_125C", "tpd_worst_ps_10fF", 1.3),
           ("worst-state leakage ss 125 C", "ss_2.97V_125C", "leak_max_pA", 0.75),
           ("area", "ss_2.97V_125C", "area_um2", 0.9))
TRANS_LIMIT_PS = ("ss_2.97V_125C", "trans_worst_ps_50fF", 1500.0)   # drive-1 cells only


def base(cell):
    """'inv_1' from 'wr33_inv_1' or 'sg13g2_hv_inv_1'."""
    for prefix in (OURS, PEER):
        if cell.startswith(prefix):
            return cell[len(prefix):]
    raise WardrowError(f"cell {cell!r}: neither {OURS}* nor {PEER}*")


# ---- measurement -------------------------------------------------------------------------

def areas(gds, names):
    """{cell: um^2} from the prBoundary of each cell in the GDS."""
    if not Path(gds).is_file():
        raise WardrowError(f"GDS {gds} missing (run make)")
    lib = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    out = {}
    for n in names:
        if n not in lib:
            raise WardrowError(f"{gds}: no cell {n} (run make)")
        (x0, y0), (x1, y1) = boundary(lib[n])
        out[n] = (x1 - x0) * (y1 - y0)
    return out


def measure(cell, netlist, label, area, run_dir, loads_ff=LOADS_FF):
    """{field: value} of one cell at one peer corner label, the peer's bench on our netlist."""
    section, vdd, temp = CORNERS[QOR_CORNERS[label]]
    leak = nldm.leakage(cell, netlist, label, section, vdd, temp, run_dir / "leakage", reference="VDD")
    amps = [w / vdd * 1e12 for w in leak.values()]
    points = [(SLEW_NS, load * 1e-3) for load in loads_ff]
    sim = nldm.timing(cell, netlist, label, section, vdd, temp, run_dir / "timing", points,
                      arc_ids=first_states(cell), options=OPTIONS)
    res = dict(area_um2=area, leak_mean_pA=sum(amps) / len(amps), leak_max_pA=max(amps))
    for n, load in enumerate(LOADS_FF):
        here = [r for (_, p), r in sim.items() if p == n]
        res[f"tpd_worst_ps_{load}fF"] = max(d * 1e3 for r in here for d in r["delay"].values())
        res[f"trans_worst_ps_{load}fF"] = max(t * 1e3 for r in here for t in r["transition"].values())
    res["cin_mean_fF"] = cin_mean(cell, sim)
    return res


def first_states(cell):
    """Indices (into nldm.arcs_of) of each arc at its first sensitizing side state: the peer's
    bench does not walk the other states."""
    seen, ids = set(), []
    for i, arc in enumerate(nldm.arcs_of(cell)):
        if arc[:2] not in seen:
            seen.add(arc[:2])
            ids.append(i)
    return ids


def cin_mean(cell, sim):
    """Mean over input pins of (rise + fall) / 2 at the 10 fF point, each pin from its first arc."""
    arcs = nldm.arcs_of(cell)
    caps = []
    for pin in cell.pins_in:
        a = next(i for i, arc in enumerate(arcs) if arc[0] == pin)
        c = sim[(a, 0)]["cap"]
        caps.append((c["rise"] + c["fall"]) / 2 * 1e3)
    return sum(caps) / len(caps)


def run_bench(names, gds, build, jobs=2, loads_ff=LOADS_FF, progress=print):
    """{(our cell, peer corner label): {field: value}}: extract `names` from `gds`, then one
    task per cell and corner in a pool of `jobs`."""
    cells = [by_name(n) for n in names]
    area = areas(gds, names)
    t0 = time.time()
    nets = extract_many(gds, names, Path(build) / "extract", jobs=jobs, progress=None)
    progress(f"qor: extracted {len(nets)} cells in {time.time() - t0:.1f} s")
    work = [(c, label) for label in QOR_CORNERS for c in cells]

    def one(task):
        c, label = task
        t = time.time()
        r = measure(c, nets[c.name], label, area[c.name], Path(build) / label / c.name, loads_ff)
        progress(f"qor: {c.name} {label}: {time.time() - t:.1f} s")
        return (c.name, label), r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, work))


# ---- figures files -----------------------------------------------------------------------

def fmt(field, v):
    return f"{v:.{DIGITS.get(field, 1)}f}"


def figures_csv(figs, header):
    """CSV text in the peer file's format: '# ' header lines, then cell, corner, FIELDS."""
    lines = [f"# {h}" for h in header] + [",".join(("cell", "corner") + FIELDS)]
    for (cell, label) in sorted(figs, key=lambda k: (CELLS.index(base(k[0])), list(QOR_CORNERS).index(k[1]))):
        lines.append(",".join([cell, label] + [fmt(f, figs[(cell, label)][f]) for f in FIELDS]))
    return "\n".join(lines) + "\n"


def read_figures(path):
    """({(base cell, corner label): {field: float}}, [header lines]) from a figures CSV."""
    path = Path(path)
    if not path.is_file():
        raise WardrowError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = [l[1:].strip() for l in lines if l.startswith("#")]
    rows = csv.DictReader(l for l in lines if not l.startswith("#"))
    out = {}
    for n, r in enumerate(rows, 2 + len(header)):
        try:
            out[(base(r["cell"]), r["corner"])] = {f: float(r[f]) for f in FIELDS}
        except (KeyError, TypeError, ValueError) as e:
            raise WardrowError(f"{path}:{n}: bad row ({e})") from None
    return out, header


def differences(a, b, rel=1e-3):
    """['cell corner field: x != y'] where two figure sets differ by more than `rel` and one unit
    of the printed last digit (keys of `a` missing from `b` count too)."""
    out = []
    for key, fa in sorted(a.items()):
        if key not in b:
            out.append(f"{' '.join(key)}: missing")
            continue
        for f in FIELDS:
            x, y = fa[f], b[key][f]
            if abs(x - y) > rel * abs(y) + 10 ** -DIGITS.get(f, 1):
                out.append(f"{' '.join(key)} {f}: {fmt(f, x)} != {fmt(f, y)}")
    return out


def library_commit():
    """Short HEAD commit; an error when the library sources differ from it."""
    def git(*args):
        return proc.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short=7", "HEAD")
    if not head:
        raise WardrowError("--before needs a git checkout")
    sources = ["rules", "cells"] + [str(p.relative_to(ROOT)) for p in (ROOT / "wardrow").glob("*.py")]
    dirty = git("status", "--porcelain", "--", *sources)
    if dirty:
        raise WardrowError(f"library sources differ from {head}: {dirty.splitlines()[0].strip()} (commit first)")
    return head


# ---- targets and report --------------------------------------------------------------------

def geomean(xs):
    return math.exp(sum(math.log(x) for x in xs) / len(xs))


def ratio(ours, peer, cell, label, field):
    try:
        return ours[(cell, label)][field] / peer[(cell, label)][field]
    except KeyError as e:
        raise WardrowError(f"no figures for {e.args[0]}") from None


def verdicts(ours, peer, cells=CELLS):
    """[(label, geo-mean of ours/peer over cells, limit, met)] for every target, plus the drive-1
    transition check as ('drive-1 transition ...', worst ps, limit, met)."""
    out = []
    for label, corner, field, limit in TARGETS:
        g = geomean([ratio(ours, peer, c, corner, field) for c in cells])
        out.append((label, g, limit, g <= limit))
    corner, field, limit = TRANS_LIMIT_PS
    drive1 = [(ours[(c, corner)][field], c) for c in cells if c.endswith("_1")]
    if drive1:
        worst, cell = max(drive1)
        out.append((f"drive-1 output transition ss 50 fF (ps, worst: {cell})", worst, limit, worst <= limit))
    return out


def verdict_lines(ours, peer, cells):
    lines = ["| target | geo-mean ours/peer (transition: worst ps) | limit | verdict |", "|---|---:|---:|---|"]
    for label, g, limit, ok in verdicts(ours, peer, cells):
        val, lim = (f"{g:.0f}", f"{limit:.0f}") if "transition" in label else (f"{g:.2f}", f"{limit:g}")
        lines.append(f"| {label} | {val} | {lim} | {'met' if ok else f'NOT MET ({val})'} |")
    return lines


COLUMNS = (("area (um2)", "tt_3.3V_27C", "area_um2"), ("cin (fF), tt 27 C", "tt_3.3V_27C", "cin_mean_fF"),
           ("worst leakage ss 125 C (pA)", "ss_2.97V_125C", "leak_max_pA"),
           ("worst leakage tt 125 C (pA)", "tt_3.3V_125C", "leak_max_pA"))
COLUMNS += tuple((f"{what} {load} fF {cn} (ps)", label, f"{field}_worst_ps_{load}fF")
                 for cn, label in (("tt 27 C", "tt_3.3V_27C"), ("ss 125 C", "ss_2.97V_125C"))
                 for what, field in (("tpd", "tpd"), ("transition", "trans")) for load in LOADS_FF)


def figure_table(title, label, field, before, after, peer, cells):
    lines = [f"### {title}", "", "| cell | before | after | peer | after/peer |", "|---|---:|---:|---:|---:|"]
    for c in cells:
        b = fmt(field, before[(c, label)][field]) if (c, label) in before else "-"
        lines.append(f"| {c} | {b} | {fmt(field, after[(c, label)][field])} | "
                     f"{fmt(field, peer[(c, label)][field])} | {ratio(after, peer, c, label, field):.2f} |")
    return lines + [""]


def report(before, after, peer, before_header, cells=CELLS):
    text = ["# QoR: wardrow beside the peer", "",
            "Generated by `make qor` (`python -m wardrow.char.qor`): our Magic-extracted cells under the peer's "
            f"own bench ({BENCH}); cin at the 10 fF point; ngspice reltol 1e-5; area from the GDS prBoundary. Peer: "
            "`tests/fixtures/peer_qor.csv` (copied by `make peer-fixture`). *Before*: "
            f"`docs/reports/qor_before.csv` ({'; '.join(h for h in before_header if 'library' in h) or 'no header'}); "
            "*after*: the current build, also in `docs/reports/qor.csv`.", "",
            "## Targets (geometric mean over the cells, ours/peer)", "", "After:", ""]
    text += verdict_lines(after, peer, cells)
    if all((c, label) in before for c in cells for label in QOR_CORNERS):
        text += ["", "Before:", ""] + verdict_lines(before, peer, cells)
    text += ["", "## Per cell", ""]
    for title, label, field in COLUMNS:
        text += figure_table(title, label, field, before, after, peer, cells)
    return "\n".join(text)


# ---- command line --------------------------------------------------------------------------

def ours_by_base(figs):
    return {(base(c), label): v for (c, label), v in figs.items()}


def run(a):
    names = [n if n.startswith(OURS) else OURS + n for n in (a.cells or CELLS)]
    unknown = [n for n in names if base(n) not in CELLS]
    if unknown:
        raise WardrowError(f"{unknown[0]}: not one of the peer's cells ({' '.join(CELLS)})")
    if a.jobs < 1:
        raise WardrowError(f"--jobs {a.jobs}: give 1 or more")
    peer, _ = read_figures(a.peer)
    t0 = time.time()
    figs = run_bench(names, a.gds, a.build, a.jobs, progress=lambda m: print(m, flush=True))
    header = [f"wardrow qor bench (python -m wardrow.char.qor) on the Magic-extracted cells of {Path(a.gds).name}",
              f"bench: {BENCH}; cin at the 10 fF point; ngspice reltol 1e-5, one thread"]
    if a.before:
        header.insert(1, f"library: git {library_commit()} (before)")
        write_text_atomic(a.before_csv, figures_csv(figs, header))
        return print(f"wrote {a.before_csv} in {time.time() - t0:.0f} s") or 0
    write_text_atomic(a.csv, figures_csv(figs, header + ["library: current build (after)"]))
    before, bhead = read_figures(a.before_csv) if Path(a.before_csv).is_file() else ({}, [])
    cells = [base(n) for n in names]
    write_text_atomic(a.report, report(before, ours_by_base(figs), peer, bhead, cells))
    print(f"wrote {a.csv} and {a.report} in {time.time() - t0:.0f} s", flush=True)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.qor", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", nargs="*", help=f"cells (default the 11: {' '.join(CELLS)})")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    ap.add_argument("--gds", default=str(BUILD / "gds" / "wardrow33.gds"))
    ap.add_argument("--build", default=str(BUILD / "qor"), help="work folder")
    ap.add_argument("--peer", default=str(FIXTURE))
    ap.add_argument("--before", action="store_true", help="write the before CSV (names the git commit)")
    ap.add_argument("--before-csv", default=str(REPORTS / "qor_before.csv"))
    ap.add_argument("--csv", default=str(REPORTS / "qor.csv"))
    ap.add_argument("--report", default=str(REPORTS / "qor.md"))
    return exit_code(lambda: run(ap.parse_args(argv)))


if __name__ == "__main__":
    sys.exit(main())
