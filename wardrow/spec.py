"""The specification, docs/specification.md: every limit and target, one table row each
(name, value, unit, what it limits, source). Read here for the checks that hold the code and the
list of figures not yet met (docs/unmet.md) to it."""
from . import ROOT, WardrowError

SPEC = ROOT / "docs" / "specification.md"
HEADER = "| name | value | unit | what it limits | source |"
FIELDS = ("value", "unit", "limits", "source")


def read(text=None):
    """{name: dict(value, unit, limits, source)} of every row of the specification's tables."""
    text = SPEC.read_text() if text is None else text
    rows, inside = {}, False
    for n, line in enumerate(text.splitlines(), start=1):
        if line.strip() == HEADER:
            inside = True
            continue
        if not line.startswith("|"):
            inside = False
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not inside or set(cells[0]) <= {"-"}:
            continue
        if len(cells) != len(FIELDS) + 1 or cells[0] in rows:
            raise WardrowError(f"{SPEC.name}:{n}: a row needs {len(FIELDS) + 1} cells and a name of its own")
        rows[cells[0]] = dict(zip(FIELDS, cells[1:]))
    return rows
