"""The generator holds no geometric literal: every length, count and limit that reaches drawn
geometry comes from rules/*.csv. Allowed numbers are the counting constants 0, 1 and 2 (halves,
pairs), as integers.

Scanned: every module of the layout generator (layoutcache.generator_modules: the library and,
transitively, every package module it imports, cell descriptions included; the same set whose
code keys the layout cache, so a new module joins both at once) and every other module that
draws or places shapes or changes the template (found in the code, below); a module of that kind
that only places finished cells or sweeps a schematic is named in NOT_DRAWING with the reason."""
import ast
import re
from pathlib import Path

import pytest

from wardrow import layoutcache

PACKAGE = Path(__file__).resolve().parent.parent / "wardrow"
ALLOWED = {0, 1, 2}
# gdstk constructors of shapes and placements, and a changed template (a study's rows)
DRAWS = re.compile(r"gdstk\.(Cell|Reference|rectangle|Polygon|Label|FlexPath|RobustPath|offset)\(|with_template\(")
NOT_DRAWING = {
    "verify/lvs.py": "places finished cells side by side in the LVS top; its numbers are time limits",
    "datasheet/pictures.py": "places finished cells in a row for a picture; its number cuts a message",
    "char/schmitt.py": "changes feedback_ratio of a schematic (stick_subckt), drawn nowhere",
}


def generator_files():
    return [PACKAGE / f"{m.replace('.', '/')}.py" for m in layoutcache.generator_modules()]


def drawing_files():
    """Modules outside the generator whose code draws, places or re-templates geometry."""
    gen = set(generator_files())
    return sorted(p for p in PACKAGE.rglob("*.py")
                  if p not in gen and DRAWS.search(p.read_text())
                  and p.relative_to(PACKAGE).as_posix() not in NOT_DRAWING)


def scanned():
    return sorted(set(generator_files()) | set(drawing_files()))


def literals(source):
    """(line, value) of every numeric literal outside the allowed set (a float is never allowed)."""
    out = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float, complex):
            if node.value not in ALLOWED or not isinstance(node.value, int):
                out.append((node.lineno, node.value))
    return out


@pytest.mark.parametrize("path", scanned(), ids=lambda p: p.relative_to(PACKAGE).as_posix())
def test_no_geometric_literal(path):
    found = literals(path.read_text())
    assert not found, f"{path.name}: numeric literals {found} (put the value in rules/ and name it)"


def test_scan_covers_the_generator_and_the_cell_descriptions():
    """The modules the layout is made of are scanned: the cell descriptions (sticks, drives, the
    tie cells), the template, the layout, the router, the sizing rule, the tables, the GDS
    writer; and the other drawings: the LEF, the abutment array, the row study."""
    names = {p.relative_to(PACKAGE).as_posix() for p in scanned()}
    assert {"cells.py", "template.py", "layout.py", "route.py", "sizing.py", "rules.py", "gds.py",
            "library.py", "layoutcache.py", "views/lef.py", "verify/arrays.py", "rowstudy.py"} <= names, names
    for name in NOT_DRAWING:
        assert DRAWS.search((PACKAGE / name).read_text()), f"{name} draws nothing: drop it from NOT_DRAWING"


@pytest.mark.parametrize("path", scanned(), ids=lambda p: p.relative_to(PACKAGE).as_posix())
def test_planted_literal_caught_in_every_scanned_module(path):
    """A gap planted at the end of any scanned module fails the scan."""
    src = path.read_text() + "\nX_PLANTED_GAP = 0.42\n"
    assert (src.count("\n"), 0.42) in literals(src), f"scan of {path.name} missed a planted gap"


@pytest.mark.parametrize("planted", ["x = 0.42", "y = 3", "w = 1.0", "z = 1e-3", "v = 0.0", "n = -4",
                                     "def f(k=8): pass", "L_TIE = 1.00"])
def test_scan_catches_planted_literal(planted):
    src = (PACKAGE / "cells.py").read_text() + "\n" + planted + "\n"
    assert literals(src), f"scan missed {planted!r}"
