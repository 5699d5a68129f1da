"""Cell descriptions: topology (a stick diagram: N row and P row in one gate order) and sizing.
Geometry comes from wardrow.layout; the LVS reference is the hand-written cells/<name>/<name>.cdl."""
from dataclasses import dataclass

from . import WardrowError


@dataclass(frozen=True)
class Cell:
    base: str
    kind: str = "logic"          # logic | tap | fill
    n: str = ""                  # N row: diffusion gate diffusion ... ('a|b' = diffusion break)
    p: str = ""                  # P row, same gate order
    wn: float = 0.0              # NMOS finger width (um)
    wp: float = 0.0              # PMOS finger width (um)
    ln: float = 0.0              # channel length (um); 0 = template default
    lp: float = 0.0
    outputs: tuple = ()
    sites: int = 0               # width of tap/fill cells
    function: str = ""
    prefix: str = "wr33_"

    @property
    def name(self):
        return self.prefix + self.base


CELLS = [
    Cell("tap", kind="tap", sites=1),
    Cell("fill_1", kind="fill", sites=1),
    Cell("fill_2", kind="fill", sites=2),
    Cell("fill_4", kind="fill", sites=4),
    Cell("inv_1", n="VSS A Y", p="VDD A Y", wn=0.60, wp=1.00, outputs=("Y",), function="!A"),
    Cell("nand2_1", n="VSS B n1 A Y", p="VDD B Y A VDD", wn=0.60, wp=1.00, outputs=("Y",),
         function="!(A&B)"),
]

# Stick diagrams of the harder cells planned next (issue: core cell set). Not yet part of the
# library (no hand CDL yet); the row-height study routes them to size the template.
def _c(base, n, p, out="Y", fn=""):
    return Cell(base, n=n, p=p, wn=0.60, wp=1.00, outputs=(out,), function=fn)


PLANNED = [
    _c("nand3_1", "VSS C n2 B n1 A Y", "VDD C Y B VDD A Y"),
    _c("nand4_1", "VSS D n3 C n2 B n1 A Y", "Y D VDD C Y B VDD A Y"),
    _c("nor2_1", "VSS B Y A VSS", "VDD B p1 A Y"),
    _c("nor3_1", "Y C VSS B Y A VSS", "VDD C p2 B p1 A Y"),
    _c("nor4_1", "VSS D Y C VSS B Y A VSS", "VDD D p3 C p2 B p1 A Y"),
    _c("a21oi_1", "Y A1 n1 A2 VSS B1 Y", "p1 A1 VDD A2 p1 B1 Y"),
    _c("a22oi_1", "Y A1 n1 A2 VSS B2 n2 B1 Y", "p1 A1 VDD A2 p1 B2 Y B1 p1"),
    _c("a211oi_1", "Y A1 n1 A2 VSS B1 Y C1 VSS", "p1 A1 VDD A2 p1 B1 p2 C1 Y"),
    _c("a221oi_1", "VSS C1 Y B1 n2|Y A1 n1 A2 VSS B2 n2", "Y C1 pb B1 pa A1 VDD A2 pa B2 pb"),
    _c("o21ai_1", "n1 A1 VSS A2 n1 B1 Y", "Y A1 p1 A2 VDD B1 Y"),
    _c("o22ai_1", "n1 A1 VSS A2 n1 B2 Y B1 n1", "Y A1 p1 A2 VDD B2 p2 B1 Y"),
    _c("o211ai_1", "n1 A1 VSS A2 n1 B1 n2 C1 Y", "Y A1 p1 A2 VDD B1 Y C1 VDD"),
    _c("and3_1", "Y x VSS C n2 B n1 A x", "Y x VDD C x B VDD A x"),
]


def by_name(name, cells=None):
    """Look a cell up by full or base name; an unknown name is an error listing the known ones."""
    cells = CELLS if cells is None else cells
    for c in cells:
        if name in (c.name, c.base):
            return c
    raise WardrowError(f"unknown cell {name!r}; known: {' '.join(c.name for c in cells)}")
