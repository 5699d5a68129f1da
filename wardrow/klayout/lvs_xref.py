"""The circuit cross-reference of a KLayout LVS database as JSON: per circuit pair its status and
its pin pairs (layout pin name, schematic pin name; null for an unpaired side).

Run with the Python that has `klayout.db`:
    python lvs_xref.py RUN.lvsdb OUT.json
"""
import json
import sys

import klayout.db as db


def name(obj):
    """A netlist object's name (a property on circuits, a method on pins in KLayout's Python)."""
    if obj is None:
        return None
    n = obj.name
    return n() if callable(n) else n


def main(lvsdb, out):
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    pairs = []
    for cp in xref.each_circuit_pair():
        pairs.append(dict(layout=name(cp.first()), schematic=name(cp.second()), status=str(cp.status()),
                          pins=[[name(pp.first()), name(pp.second())] for pp in xref.each_pin_pair(cp)]))
    with open(out, "w") as f:
        json.dump(pairs, f, indent=1)


if __name__ == "__main__":
    main(*sys.argv[1:3])
