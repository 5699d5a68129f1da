"""Write generated cells to GDS with gdstk (atomically: a failed build leaves no file)."""
import os
from pathlib import Path

import gdstk

from . import WardrowError


def to_gds_cell(lay, rules):
    c = gdstk.Cell(lay.name)
    for layer, rects in lay.shapes.items():
        ly, dt = rules.layer(layer)
        for s in rects:
            c.add(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=ly, datatype=dt))
    ly, dt = rules.layer("Metal1.pin")
    for net, rects in lay.pins.items():
        for s in rects:
            c.add(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=ly, datatype=dt))
    ly, tt = rules.layer("Metal1.text")
    for text, x, y in lay.labels:
        c.add(gdstk.Label(text, (x, y), layer=ly, texttype=tt))
    return c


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
