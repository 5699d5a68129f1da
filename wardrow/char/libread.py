"""Read our Liberty back with liberty-parser: per cell the leakage per `when`, the input pin
capacitances and, per timing arc, the NLDM tables with their template indices; and the
bilinear table interpolation every STA tool applies."""
from pathlib import Path

import numpy as np

from .. import WardrowError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _name(v):
    return str(v).strip('"')


def read(path):
    """{cell: dict(leakage={when: nW}, cell_leakage=nW, caps={pin: pF},
    arcs={(pin, out): {table: (index_1, index_2, values 2-D array)}})}."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise WardrowError(f"Liberty {path} not found")
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:                          # the parser raises its own types
        raise WardrowError(f"{path}: not readable as Liberty: {e}") from None
    templates = {_name(t.args[0]): (t.get_array("index_1")[0], t.get_array("index_2")[0])
                 for t in lib.get_groups("lu_table_template")}
    cells = {}
    for c in lib.get_groups("cell"):
        d = dict(leakage={}, cell_leakage=float(c["cell_leakage_power"]), caps={}, arcs={})
        for lk in c.get_groups("leakage_power"):
            d["leakage"][_name(lk["when"]) if lk["when"] is not None else ""] = float(lk["value"])
        for p in c.get_groups("pin"):
            pin = _name(p.args[0])
            if str(p["direction"]) == "input":
                d["caps"][pin] = float(p["capacitance"])
            for t in p.get_groups("timing"):
                arc = d["arcs"].setdefault((_name(t["related_pin"]), pin), {})
                for n in TABLES:
                    g = t.get_group(n)
                    i1, i2 = templates[_name(g.args[0])]
                    arc[n] = (np.array(i1), np.array(i2), np.array(g.get_array("values")))
        cells[_name(c.args[0])] = d
    return cells


def interpolate(table, x1, x2):
    """Bilinear interpolation of (index_1, index_2, values) at (x1, x2) inside the grid."""
    i1, i2, v = table
    if not (i1[0] <= x1 <= i1[-1] and i2[0] <= x2 <= i2[-1]):
        raise WardrowError(f"point ({x1:g}, {x2:g}) outside the table")
    i = min(np.searchsorted(i1, x1, side="right") - 1, len(i1) - 2)
    j = min(np.searchsorted(i2, x2, side="right") - 1, len(i2) - 2)
    u = (x1 - i1[i]) / (i1[i + 1] - i1[i])
    w = (x2 - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
            + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])
