"""Abutment array: every cell beside every other (each ordered pair once, an Eulerian circuit
of the complete digraph), in normal and flipped rows and mirrored in x, plus tapless fill
between tap cells. Built from the library's own GDS cells."""
import math

import gdstk

from ..graph import euler_circuit


def pair_sequence(names, new=None):
    """A sequence in which every ordered pair (a, b), a == b included, is adjacent once; with
    `new` (names), only the pairs that hold a new cell (every in-degree still equals its
    out-degree, so the circuit exists)."""
    n = len(names)
    if n == 0:
        return []
    fresh = set(range(n)) if new is None else {i for i, nm in enumerate(names) if nm in set(new)}
    if not fresh:
        return []
    edges = {i: [j for j in range(n) if i in fresh or j in fresh] for i in range(n)}
    return [names[i] for i in euler_circuit(edges, min(fresh))]


def place(top, cell, x, y, height, flip_x=False, mirror_y=False):
    """Place `cell` with its lower-left corner of the boundary at (x, y)."""
    (bx0, _), (bx1, _) = cell.bounding_box()
    w = cell_width(cell)
    if not flip_x and not mirror_y:
        ref = gdstk.Reference(cell, (x, y))
    elif flip_x and not mirror_y:
        ref = gdstk.Reference(cell, (x, y + height), x_reflection=True)
    elif mirror_y and not flip_x:
        ref = gdstk.Reference(cell, (x + w, y), rotation=math.pi, x_reflection=True)
    else:
        ref = gdstk.Reference(cell, (x + w, y + height), rotation=math.pi)
    top.add(ref)
    return w


def boundary(cell):
    """((x0, y0), (x1, y1)) of the prBoundary rectangle (layer 189)."""
    for p in cell.polygons:
        if p.layer == 189:
            return p.bounding_box()
    raise ValueError(f"{cell.name}: no prBoundary")


def cell_width(cell):
    """Width from the prBoundary rectangle (layer 189)."""
    (x0, _), (x1, _) = boundary(cell)
    return x1 - x0


def abutment_array(name, cells, height, fills=(), tap=None, row_len=24, new=None):
    """Top cell with rows alternating normal/flipped (shared rails), each pair sequence twice:
    as drawn and mirrored in x; with `new` (names), only the pairs that hold a new cell."""
    top = gdstk.Cell(name)
    by = {c.name: c for c in cells}
    seq = pair_sequence([c.name for c in cells], new)
    rows = []
    for mirror in (False, True):
        for i in range(0, len(seq), row_len):
            # overlap one cell so the pair across a row break is not lost
            rows.append((seq[i:i + row_len + 1], mirror))
    if tap is not None and fills:
        line = [tap.name]
        for f in fills:
            line += [f.name, tap.name]
        rows.append((line, False))
        for c in cells:
            by[c.name] = c
        for f in fills:
            by[f.name] = f
        by[tap.name] = tap
    for r, (names, mirror) in enumerate(rows):
        x = 0
        for nm in names:
            x += place(top, by[nm], x, r * height, height, flip_x=r % 2 == 1, mirror_y=mirror)
    return top
