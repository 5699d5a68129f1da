"""How far one Liberty file's numbers lie from another's, table kind by table kind: the largest
relative difference of any entry (delay, transition, internal energy, input capacitance,
leakage) over the cells both hold, and where it is. For energy, whose entries pass through zero,
also the largest difference relative to the largest magnitude of its own table.

Usage: python -m wardrow.char.compare NEW.lib OLD.lib"""
import sys

import numpy as np

from ..cli import exit_code
from . import libread

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}


def _rel(a, b):
    a, b = np.asarray(a, float), np.asarray(b, float)
    scale = np.maximum(np.abs(a), np.abs(b))
    return np.where(scale > 0, np.abs(a - b) / np.where(scale > 0, scale, 1), 0.0)


def differences(new, old):
    """{kind: (largest relative difference, where)}, plus 'energy (of table max)'."""
    a, b = libread.read(new), libread.read(old)
    worst = {}

    def note(kind, rel, where):
        if rel > worst.get(kind, (-1, ""))[0]:
            worst[kind] = (float(rel), where)
    for cell in sorted(set(a) & set(b)):
        x, y = a[cell], b[cell]
        for pin in sorted(set(x["caps"]) & set(y["caps"])):
            note("capacitance", _rel(x["caps"][pin], y["caps"][pin]), f"{cell} {pin}")
        for when in sorted(set(x["leakage"]) & set(y["leakage"])):
            note("leakage", _rel(x["leakage"][when], y["leakage"][when]), f"{cell} when {when or '-'}")
        for group in ("arcs", "energy"):
            for key in sorted(set(x[group]) & set(y[group])):
                for when in sorted(set(x[group][key]) & set(y[group][key])):
                    for name, (_, _, va) in x[group][key][when].items():
                        vb = y[group][key][when][name][2]
                        rel = _rel(va, vb)
                        i = np.unravel_index(np.argmax(rel), rel.shape)
                        where = f"{cell} {key[0]}->{key[1]} {when or 'default'} {name}{list(map(int, i))}"
                        note(KINDS[name], rel[i], where)
                        if group == "energy":
                            top = max(np.abs(va).max(), np.abs(vb).max())
                            if top > 0:
                                note("energy (of table max)", np.abs(va - vb).max() / top, where)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def body():
        if len(argv) != 2:
            print(__doc__)
            return 2
        for kind, (rel, where) in sorted(differences(*argv).items()):
            print(f"{kind}: {rel * 100:.3f} % ({where})")
        return 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
