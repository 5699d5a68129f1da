"""Abutment array: every cell beside every other (each ordered pair once, an Eulerian circuit
of the complete digraph), in normal and flipped rows and mirrored in x, plus tapless fill
between tap cells. Built from the library's own GDS cells."""
import math

import gdstk

from ..graph import euler_circuit


def pair_sequence(names):
    """A sequence in which every ordered pair (a, b), a == b included, is adjacent once."""
    n = len(names)
    if n == 0:
        return []
    return [names[i] for i in euler_circuit({i: list(range(n)) for i in range(n)}, 0)]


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


def abutment_rows(cells, fills=(), tap=None, row_len=24):
    """The rows of the abutment array, [(cell names, mirrored in x)], bottom up: the pair
    sequence of `cells` in rows of `row_len` (each row overlapping the next by one cell, so the
    pair across a row break is not lost), twice (as drawn and mirrored in x); then tapless fill
    between tap cells. Odd rows are flipped (they share a rail with the row below)."""
    seq = pair_sequence([c.name for c in cells])
    rows = [(seq[i:i + row_len + 1], mirror) for mirror in (False, True) for i in range(0, len(seq), row_len)]
    if tap is not None and fills:
        line = [tap.name]
        for f in fills:
            line += [f.name, tap.name]
        rows.append((line, False))
    return rows


def abutment_array(name, cells, height, fills=(), tap=None, row_len=24, rows=None):
    """Top cell holding the abutment rows (abutment_rows) whose indices are in `rows` (default
    all), each at its own height and flip, as in the whole array: a part of it (rows a..b) holds
    exactly the horizontal and vertical abutments of those rows."""
    top = gdstk.Cell(name)
    by = {c.name: c for c in list(cells) + list(fills) + ([tap] if tap is not None else [])}
    every = abutment_rows(cells, fills, tap, row_len)
    for r in (range(len(every)) if rows is None else rows):
        names, mirror = every[r]
        x = 0
        for nm in names:
            x += place(top, by[nm], x, r * height, height, flip_x=r % 2 == 1, mirror_y=mirror)
    return top


def split_rows(n_rows, parts):
    """`parts` ranges of row indices covering 0..n_rows-1, each sharing its first row with the
    last row of the one before: every pair of neighbouring rows lies inside one part."""
    bounds = [round(k * (n_rows - 1) / parts) for k in range(parts + 1)]
    return [range(bounds[k], bounds[k + 1] + 1) for k in range(parts)]
