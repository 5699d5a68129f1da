"""The netlist the characterizer simulates for each cell, and the cell's area.

A cell in cells.CELLS is generated, written to one GDS and extracted by Magic (R and C:
wardrow.verify.extract); its area is the layout's. A cell outside CELLS (the flip-flops until
their layout routes) has no layout yet: it is simulated on its hand CDL as an ngspice subcircuit
(wardrow.char.leakage.subckt: the kit's device models, junction areas from the kit's defaults, no
wiring R or C), written where its extraction would be, and its area is estimated from its stick:
sites = a x gate columns + b x diffusion breaks + c, fitted by least squares over every logic
cell of lib/wr33.lef (within about one site of each), rounded to a whole site. The same code path
takes the extracted netlist as soon as the cell is in CELLS."""
import functools
import re
from pathlib import Path

import numpy as np

from .. import ROOT, WardrowError
from ..cells import CELLS
from ..library import cdl_path

LEF = ROOT / "lib" / "wr33.lef"


def has_layout(cell):
    return any(c.name == cell.name for c in CELLS)


def schematic(cell, folder):
    """Write <folder>/<cell>/<cell>.spice from the hand CDL; return its path."""
    from ..cli import write_text_atomic
    from .leakage import subckt
    _, _, _, text = subckt(cdl_path(cell.name))
    path = Path(folder) / cell.name / f"{cell.name}.spice"
    write_text_atomic(path, f"* {cell.name}: hand CDL (schematic, no extraction)\n{text}\n")
    return path


def _stick(cell):
    """(gate columns, diffusion breaks) of a cell's stick."""
    return len(cell.n.split()[1::2]), sum(t.count("|") for t in cell.n.split() + cell.p.split())


@functools.lru_cache(maxsize=None)
def _fit(lef_text):
    sizes = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY", lef_text, re.M | re.S)}
    site = re.search(r"^SITE \S+.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.M | re.S)
    rows = [(c, sizes[c.name]) for c in CELLS if c.kind == "logic" and c.pins_in and c.name in sizes]
    if not site or len(rows) < 3:
        raise WardrowError(f"{LEF}: no SITE or too few logic MACROs to estimate an area")
    x = np.array([(*_stick(c), 1.0) for c, _ in rows])
    y = np.array([w / float(site.group(1)) for _, w in rows])
    coef = np.linalg.lstsq(x, y, rcond=None)[0]
    return tuple(float(v) for v in coef), float(site.group(1)), float(site.group(2))


def estimated_area(cell, lef_text=None):
    """um2 of a cell without layout (see the module doc)."""
    (a, b, c), site, height = _fit(LEF.read_text() if lef_text is None else lef_text)
    g, k = _stick(cell)
    return round(a * g + b * k + c) * site * height


def area_note():
    (a, b, c), _, _ = _fit(LEF.read_text())
    return f"sites = {a:.2f} x gate columns + {b:.2f} x diffusion breaks + {c:.2f}, fitted on lib/wr33.lef"


def prepare(cells, build, jobs=2, rules=None, progress=None):
    """({cell: netlist path}, {cell: area um2}) for `cells`: extracted where a layout exists,
    the hand CDL elsewhere (see the module doc)."""
    from ..gds import write_library
    from ..library import generate_all
    from ..rules import Rules
    from ..verify.extract import extract_many
    build = Path(build)
    laid = [c for c in cells if has_layout(c)]
    nets, areas = {}, {}
    if laid:
        rules = rules or Rules()
        tpl, gen = generate_all(laid, rules)
        gds = build / "gds" / "wardrow33_char.gds"
        write_library(gds, [g for _, _, g in gen.values()], rules)
        nets = extract_many(gds, [c.name for c in laid], build / "extract", jobs=jobs, progress=progress)
        areas = {n: lay.width * tpl.height for n, (_, lay, _) in gen.items()}
    for c in cells:
        if not has_layout(c):
            nets[c.name] = schematic(c, build / "extract")
            areas[c.name] = estimated_area(c)
    return nets, areas
