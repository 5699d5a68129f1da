"""Write generated cells to GDS with gdstk (atomically: a failed build leaves no file)."""
import os
from pathlib import Path

import gdstk

from . import WardrowError


def to_gds_cell(lay, rules):
    c = gdstk.Cell(lay.name)
    for layer, rects in lay.shapes.items():
        ly, dt = rules.layer(layer)
        c.add(*_merged(rects, ly, dt, rules, keep=layer in ("Cont", "Via1", "prBoundary")))
    ly, dt = rules.layer("Metal1.pin")
    for net, rects in lay.pins.items():
        c.add(*_merged(rects, ly, dt, rules))
    ly, tt = rules.layer("Metal1.text")
    for text, x, y in lay.labels:
        c.add(gdstk.Label(text, (x, y), layer=ly, texttype=tt))
    return c


def _merged(rects, layer, datatype, rules, keep=False):
    """Rectangles of one layer as merged polygons (contacts, vias and the boundary stay as drawn)."""
    boxes = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=layer, datatype=datatype) for s in rects]
    if keep or not boxes:
        return boxes
    return gdstk.boolean(boxes, [], "or", precision=rules.param("gds_precision", float) / rules.param("gds_unit", float), layer=layer, datatype=datatype)


def write_library(path, cells, rules, name=None):
    """Write gdstk cells to `path` through a temporary file."""
    lib = gdstk.Library(name or rules.param("lib_name"), unit=rules.param("gds_unit", float),
                       precision=rules.param("gds_precision", float))
    seen = {}
    for c in cells:
        for d in [c, *c.dependencies(True)]:
            seen.setdefault(d.name, d)
    lib.add(*seen.values())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    try:
        lib.write_gds(str(tmp))
        os.replace(tmp, path)
    except Exception as e:
        tmp.unlink(missing_ok=True)
        raise WardrowError(f"cannot write {path}: {e}") from None
    return path
