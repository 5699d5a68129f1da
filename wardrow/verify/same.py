"""Are two GDS libraries shape-identical? Per cell, per layer/datatype: the same polygons (points
in database units, each ring from its lowest point, the set sorted), the same labels; a change of
the generator that must not move a shape is proven with it against a build of the main branch.
Usage: python -m wardrow.verify.same OLD.gds NEW.gds [CELL ...]   (default: every cell of OLD)"""
import sys

import gdstk

from ..cli import exit_code
from .. import WardrowError


def _ring(points, unit):
    pts = [(round(x / unit), round(y / unit)) for x, y in points]
    start = pts.index(min(pts))
    ring = pts[start:] + pts[:start]
    if len(ring) > 2 and ring[1] > ring[-1]:          # one direction for both windings
        ring = [ring[0]] + ring[:0:-1]
    return tuple(ring)


def shapes(cell, unit):
    """{(layer, datatype): sorted polygons} and sorted labels of one cell, as drawn."""
    out = {}
    for p in cell.polygons:
        out.setdefault((p.layer, p.datatype), []).append(_ring(p.points, unit))
    labels = sorted((lb.text, lb.layer, lb.texttype, round(lb.origin[0] / unit), round(lb.origin[1] / unit))
                    for lb in cell.labels)
    return {k: sorted(v) for k, v in out.items()}, labels


def differences(old_gds, new_gds, names=None):
    """[one line per difference]: a cell missing from NEW, a layer whose polygons differ (counts
    and the first differing polygon's first point), labels that differ."""
    libs = []
    for path in (old_gds, new_gds):
        try:
            libs.append(gdstk.read_gds(str(path)))
        except Exception as e:
            raise WardrowError(f"cannot read {path}: {e}") from None
    unit = libs[0].precision / libs[0].unit              # database unit in user units
    old, new = ({c.name: c for c in lib.cells} for lib in libs)
    problems = []
    for name in names or sorted(old):
        if name not in old:
            raise WardrowError(f"cell {name} not in {old_gds}")
        if name not in new:
            problems.append(f"{name}: missing from {new_gds}")
            continue
        (sa, la), (sb, lb) = shapes(old[name], unit), shapes(new[name], unit)
        for key in sorted(set(sa) | set(sb)):
            a, b = sa.get(key, []), sb.get(key, [])
            if a != b:
                only = sorted(set(a) ^ set(b))
                x, y = (v * unit for v in only[0][0]) if only else (0, 0)
                problems.append(f"{name}: layer {key[0]}/{key[1]}: {len(a)} polygons before, {len(b)} after, "
                                f"first difference at {x:.3f},{y:.3f}")
        if la != lb:
            problems.append(f"{name}: labels differ")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def body():
        if len(argv) < 2:
            raise WardrowError("usage: python -m wardrow.verify.same OLD.gds NEW.gds [CELL ...]")
        probs = differences(argv[0], argv[1], argv[2:])
        for p in probs:
            print(p)
        n = len(argv[2:]) or len(gdstk.read_gds(argv[0]).cells)
        print(f"{n} cells compared: {'identical' if not probs else f'{len(probs)} differences'}")
        return 1 if probs else 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
