"""The library checks as functions: build the check GDS, kit DRC, kit LVS, tap check."""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from ..gds import write_library
from . import arrays, drc, lvs, taps

DRC_TOP = "wr33_drc_all"
DRC_PARTS = 2                 # the abutment array is checked in this many parts (one kit run each)


def check_gds(path, tpl, gen, rules, part=0, parts=1):
    """Write a GDS holding the library cells, part `part` of `parts` of the abutment array
    (arrays.split_rows: neighbouring rows always share a part) and a top that holds both; part 0
    also holds each cell alone, spaced, in a row below the array. Returns {cell: bbox of its
    lone copy}."""
    cells = {n: g for n, (_, _, g) in gen.items()}
    desc = {n: d for n, (d, _, _) in gen.items()}
    logic = [cells[n] for n, d in desc.items() if d.kind != "fill"]
    fills = [cells[n] for n, d in desc.items() if d.kind == "fill"]
    tap = next((cells[n] for n, d in desc.items() if d.kind == "tap"), None)
    n_rows = len(arrays.abutment_rows(logic + fills, fills, tap))
    arr = arrays.abutment_array("wr33_abut", logic + fills, tpl.height, fills=fills, tap=tap,
                                rows=arrays.split_rows(n_rows, parts)[part])
    top = gdstk.Cell(DRC_TOP)
    top.add(gdstk.Reference(arr, (0, 0)))
    spacing = tpl.height * 2                  # far beyond every well/implant overhang
    x, y, where = 0, -2 * tpl.height - spacing, {}
    for n, c in cells.items() if part == 0 else ():
        w = arrays.cell_width(c)
        top.add(gdstk.Reference(c, (x, y)))
        where[n] = (x - spacing / 2, y - spacing / 2, x + w + spacing / 2, y + tpl.height + spacing / 2)
        x += w + spacing
    write_library(path, list(cells.values()) + [arr, top], rules)
    return where


def run_drc(gds, where, run_dir):
    """Kit DRC of the check top; returns (violations [(category, place)], seconds)."""
    found, dt = drc.run_drc(gds, DRC_TOP, run_dir)
    out = []
    for cat, pts in sorted(found.items()):
        for x, y, cell in pts:
            if cell in where:
                place = cell                         # reported inside a library cell
            else:
                place = next((n for n, (x0, y0, x1, y1) in where.items() if x0 <= x <= x1 and y0 <= y <= y1),
                             "abutment array")
            out.append((cat, place, x, y))
    return out, dt


def drc_library(gds_dir, run_dir, tpl, gen, rules, parts=DRC_PARTS, jobs=DRC_PARTS):
    """Kit DRC of every cell alone and of the whole abutment array, in `parts` kit runs (`jobs`
    at once): ([(category, place, x, y)], seconds)."""
    t0 = time.time()

    def one(k):
        gds = Path(gds_dir) / f"checks_{k}.gds"
        where = check_gds(gds, tpl, gen, rules, k, parts)
        return run_drc(gds, where, Path(run_dir) / f"part{k}")[0]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        found = [v for vs in ex.map(one, range(parts)) for v in vs]
    return found, time.time() - t0


def run_taps(gen, rules):
    problems = []
    for n, (d, _, g) in gen.items():
        problems += taps.check_cell(g, rules, need_taps=d.kind != "fill")
    return problems


def pin_order(desc):
    """The documented pin order of a cell (the Verilog module's ports, then VDD and VSS: the LEF's
    and the hand CDL's order)."""
    return [*desc.pins_in, *desc.outputs, "VDD", "VSS"]


def run_lvs(gen, cdl_for, run_dir, rules, progress=print):
    """Kit LVS of every cell of `gen` against `cdl_for(name)` (a CDL path), in one run:
    ({cell: (matched, why)}, log path, seconds)."""
    res, log, dt = lvs.run_cells([g for _, _, g in gen.values()],
                                 {n: Path(cdl_for(n)).read_text() for n in gen},
                                 {n: pin_order(d) for n, (d, _, _) in gen.items()}, run_dir, rules)
    for n, (ok, why) in res.items():
        progress(f"lvs {n}: {'match' if ok else 'MISMATCH: ' + why}")
    return res, log, dt
