"""Layout pictures drawn by KLayout (wardrow/klayout/render.py) from the generated GDS in the
kit's own layer properties ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp): one per
cell and one abutted row. Byte-for-byte reproducible with KLayout 0.30.8 here (rendered twice,
compared): the pages' test renders them again and compares the bytes."""
import tempfile
from pathlib import Path

import gdstk

from .. import WardrowError, proc
from ..env import kit_path, tool
from ..verify.arrays import place

RENDER = Path(__file__).resolve().parent.parent / "klayout" / "render.py"
CELL_SIZE, ROW_SIZE = "480x300", "1200x210"
ROW_NAME = "wr33_row"
ROW = ("tap", "inv_1", "nand2_1", "nor2_1", "a21oi_1", "o21ai_1", "a22oi_1", "and3_1", "buf_2",
       "tiehi", "fill_2", "tap")


def row_cell(lib, prefix="wr33_"):
    """The ROW cells of a gdstk library abutted on one row (shared rails, as placed by a flow)."""
    by = {c.name: c for c in lib.cells}
    top = gdstk.Cell(ROW_NAME)
    x = 0
    for base in ROW:
        if prefix + base not in by:
            raise WardrowError(f"{prefix + base} not in the GDS")
        x += place(top, by[prefix + base], x, 0, 0)
    return top


def render(gds, names, size, out_dir):
    """Render cells of `gds` to out_dir/<cell>.png."""
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    p = proc.run([tool("klayout"), "-zz", "-r", str(RENDER), "-rd", f"gds={gds}", "-rd",
                  f"cell={','.join(names)}", "-rd", f"outdir={out_dir}", "-rd", f"lyp={lyp}",
                  "-rd", f"size={size}"], capture_output=True, text=True)
    missing = [n for n in names if not (Path(out_dir) / f"{n}.png").is_file()]
    if p.returncode or missing:
        raise WardrowError(f"KLayout render of {gds} failed ({p.returncode}): {(p.stderr or p.stdout).strip()[-200:]}")


def pictures(gds, names, row=True):
    """{file name: PNG bytes} of every named cell and (`row`) of the abutted row (ROW_NAME.png)."""
    if not Path(gds).is_file():
        raise WardrowError(f"GDS {gds} not found (run `make`)")
    lib = gdstk.read_gds(str(gds))
    with tempfile.TemporaryDirectory() as tmp:
        both = Path(tmp) / "with_row.gds"
        if row:
            lib.add(row_cell(lib))
        lib.write_gds(str(both))
        render(both, list(names), CELL_SIZE, tmp)
        if row:
            render(both, [ROW_NAME], ROW_SIZE, tmp)
        shown = [*names, ROW_NAME] if row else list(names)
        return {f"{n}.png": (Path(tmp) / f"{n}.png").read_bytes() for n in shown}
