"""Abutment array: every way two cells can meet in a row, once up to mirror image (an Eulerian
circuit, `edge_sequence`): a cell's right edge against another's left edge (every ordered pair,
both as drawn), right edge against right edge and left edge against left edge (every unordered
pair, one of the two mirrored, as a placer that mirrors cells makes them), in normal and flipped
rows; plus tapless fill between tap cells. Built from the library's own GDS cells."""
import math

import gdstk

from ..graph import euler_circuit
from ..rules import read_layers, read_template, template_param

PR_BOUNDARY = read_layers()["prBoundary"]
ROW_CELLS = template_param(read_template(), "array_row_cells", int)


def edge_sequence(names):
    """[(name, mirrored)] in which two neighbours show each meeting of two cell edges once, up
    to mirror image: a's right against b's left for every ordered pair (a, b) as drawn; for
    every unordered pair (a == b included) a's right against b's right (a as drawn, b mirrored)
    and b's left against a's left (b mirrored, a as drawn). Nodes (cell, mirrored); as-drawn
    nodes form a complete digraph, and each unordered pair adds a two-cycle between a as drawn
    and b mirrored: every node balanced, so one Eulerian circuit holds every meeting."""
    n = len(names)
    if n == 0:
        return []
    out = {(i, m): [] for i in range(n) for m in (False, True)}
    for i in range(n):
        out[(i, False)] += [(j, False) for j in range(n)]
        for j in range(i, n):
            out[(i, False)].append((j, True))
            out[(j, True)].append((i, False))
    return [(names[i], m) for i, m in euler_circuit(out, (0, False))]


def meetings(row):
    """The edge meetings of a row [(name, mirrored)], each as its canonical key: ((left cell,
    its edge on the right side), (right cell, its edge on the left side)), 'R' / 'L' naming the
    cell's own drawn edge, the smaller of the key and its mirror image."""
    out = set()
    for (a, ma), (b, mb) in zip(row, row[1:]):
        key = ((a, "L" if ma else "R"), (b, "R" if mb else "L"))
        out.add(min(key, key[::-1]))
    return out


def every_meeting(names):
    """Every meeting edge_sequence must show: right-left for each ordered pair, right-right and
    left-left for each unordered pair."""
    rl = {min(k, k[::-1]) for k in (((a, "R"), (b, "L")) for a in names for b in names)}
    same = {min(k, k[::-1]) for e in "RL" for k in (((a, e), (b, e)) for a in names for b in names)}
    return rl | same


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
    """((x0, y0), (x1, y1)) of the prBoundary rectangle (rules/layers.csv)."""
    for p in cell.polygons:
        if (p.layer, p.datatype) == PR_BOUNDARY:
            return p.bounding_box()
    raise ValueError(f"{cell.name}: no prBoundary")


def cell_width(cell):
    """Width from the prBoundary rectangle."""
    (x0, _), (x1, _) = boundary(cell)
    return x1 - x0


def abutment_rows(cells, fills=(), tap=None, row_len=ROW_CELLS):
    """The rows of the abutment array, [[(cell name, mirrored in x)]], bottom up: the edge
    sequence of `cells` in rows of `row_len` (each row overlapping the next by one cell, so the
    meeting across a row break is not lost); then tapless fill between tap cells. Odd rows are
    flipped (they share a rail with the row below)."""
    seq = edge_sequence([c.name for c in cells])
    rows = [seq[i:i + row_len + 1] for i in range(0, len(seq) - 1, row_len)]
    if tap is not None and fills:
        line = [tap.name]
        for f in fills:
            line += [f.name, tap.name]
        rows.append([(n, False) for n in line])
    return rows


def abutment_array(name, cells, height, fills=(), tap=None, row_len=ROW_CELLS, rows=None):
    """Top cell holding the abutment rows (abutment_rows) whose indices are in `rows` (default
    all), each at its own height and flip, as in the whole array: a part of it (rows a..b) holds
    exactly the horizontal and vertical abutments of those rows."""
    top = gdstk.Cell(name)
    by = {c.name: c for c in list(cells) + list(fills) + ([tap] if tap is not None else [])}
    every = abutment_rows(cells, fills, tap, row_len)
    for r in (range(len(every)) if rows is None else rows):
        x = 0
        for nm, mirror in every[r]:
            x += place(top, by[nm], x, r * height, height, flip_x=r % 2 == 1, mirror_y=mirror)
    return top


def split_rows(n_rows, parts):
    """`parts` ranges of row indices covering 0..n_rows-1, each sharing its first row with the
    last row of the one before: every pair of neighbouring rows lies inside one part."""
    bounds = [round(k * (n_rows - 1) / parts) for k in range(parts + 1)]
    return [range(bounds[k], bounds[k + 1] + 1) for k in range(parts)]
