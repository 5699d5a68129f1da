"""XOR every cell of one GDS against every cell of the kit GDS files on Activ, GatPoly and Metal1.

Run with the Python that has `klayout.db`:
    python xor_cells.py --ours X.gds --kit A.gds [--kit B.gds] --json out.json [--layer 1/0 ...]

Each cell is flattened and moved so the lower-left corner of its bounding box over the compared
layers is the origin; our cell is also tried mirrored in x, in y and in both. A pair is equal when
the XOR of every compared layer is empty. Pairs are XORed only when the bounding boxes have the
same size. Cells with no shape on any compared layer are not comparable: ours are listed as
skipped, the kit's are not counted.
"""
import argparse
import json
import time

import klayout.db as db

DBU = 0.001                      # compare on a 1 nm grid whatever the file's database unit
MIRRORS = {"as drawn": db.Trans.R0, "mirrored in x": db.Trans.M0,
           "mirrored in y": db.Trans.M90, "mirrored in x and y": db.Trans.R180}


def load(path, layers):
    """{cell name: [merged Region per layer]} for every cell of `path` with any compared shape."""
    ly = db.Layout()
    ly.read(path)
    mag = db.ICplxTrans(ly.dbu / DBU)
    idx = [ly.find_layer(l, d) for l, d in layers]
    out = {}
    for cell in ly.each_cell():
        regs = []
        for i in idx:
            r = db.Region() if i is None else db.Region(cell.begin_shapes_rec(i))
            regs.append(r.transformed(mag).merged())
        if any(not r.is_empty() for r in regs):
            out[cell.name] = regs
    return out, [c.name for c in ly.each_cell()]


def normalise(regs, trans=db.Trans.R0):
    """Apply `trans` and move the joint bounding box's lower-left corner to the origin."""
    regs = [r.transformed(db.Trans(trans, 0, 0)) for r in regs]
    box = db.Box()
    for r in regs:
        box += r.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs], (box.width(), box.height())


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ours", required=True)
    ap.add_argument("--kit", action="append", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--layer", action="append", default=None, help="l/d (default 1/0 5/0 8/0)")
    a = ap.parse_args()
    layers = [tuple(int(v) for v in s.split("/")) for s in (a.layer or ["1/0", "5/0", "8/0"])]
    t0 = time.time()
    kit = {}
    for path in a.kit:
        cells, _ = load(path, layers)
        for name, regs in cells.items():
            kit[name] = normalise(regs)
    ours, all_ours = load(a.ours, layers)
    equal, how, pairs = {}, [], 0
    for name, regs in ours.items():
        equal[name] = []
        for label, tr in MIRRORS.items():
            mine, size = normalise(regs, tr)
            for kname, (kregs, ksize) in kit.items():
                if ksize != size or kname in equal[name]:
                    continue
                pairs += 1
                if all((m ^ k).is_empty() for m, k in zip(mine, kregs)):
                    equal[name].append(kname)
                    how.append([name, kname, label])
    res = {"equal": equal, "matches": how, "skipped": [n for n in all_ours if n not in ours],
           "layers": [f"{l}/{d}" for l, d in layers], "kit_files": a.kit, "kit_cells": len(kit),
           "pairs_xored": pairs, "seconds": round(time.time() - t0, 3)}
    with open(a.json, "w") as f:
        json.dump(res, f, indent=1)


if __name__ == "__main__":
    main()
