"""wardrow GDS merge (KLayout): the routed DEF read with the tech LEF and our LEF through the
kit's layer map, every cell replaced by its GDS from our library, written as one top cell.
Run: klayout -zz -r flow/merge_gds.py -rd lyt=KIT.lyt -rd lefs="TECH.lef OURS.lef"
         -rd defin=BLOCK.def -rd gds=LIB.gds -rd top=NAME -rd out=OUT.gds
Exits 1 when a cell of the block has no GDS or an orphan cell is left."""
import os
import sys

import pya

tech = pya.Technology()
tech.load(lyt)                                                    # noqa: F821 (set by -rd)
opts = tech.load_layout_options
opts.lefdef_config.map_file = os.path.join(os.path.dirname(lyt), "sg13g2.map")  # noqa: F821
opts.lefdef_config.lef_files = lefs.split()                       # noqa: F821
opts.lefdef_config.read_lef_with_def = False

layout = pya.Layout()
layout.read(defin, opts)                                          # noqa: F821
top_index = layout.cell(top).cell_index()                         # noqa: F821
masters = set()
for c in layout.each_cell():
    if c.cell_index() != top_index and not c.name.startswith("VIA_"):
        masters.add(c.name)
        c.clear()                                                 # LEF abstract out, GDS in
layout.read(gds)                                                  # noqa: F821

merged = pya.Layout()
merged.dbu = layout.dbu
merged.create_cell(top).copy_tree(layout.cell(top))               # noqa: F821
errors = 0
for c in merged.each_cell():
    if c.is_empty():
        print(f"wardrow-merge: error: cell {c.name} has no GDS")
        errors += 1
    elif c.name != top and c.parent_cells() == 0:                 # noqa: F821
        print(f"wardrow-merge: error: orphan cell {c.name}")
        errors += 1
if errors:
    sys.exit(1)
tmp = out + ".tmp.gds"                                            # noqa: F821
merged.write(tmp)
os.replace(tmp, out)                                              # noqa: F821
print(f"wardrow-merge: wrote {out}: {len(masters)} masters")      # noqa: F821
