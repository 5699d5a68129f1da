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


def by_name(name, cells=None):
    """Look a cell up by full or base name; an unknown name is an error listing the known ones."""
    cells = CELLS if cells is None else cells
    for c in cells:
        if name in (c.name, c.base):
            return c
    raise WardrowError(f"unknown cell {name!r}; known: {' '.join(c.name for c in cells)}")
