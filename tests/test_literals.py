"""The generator holds no geometric literal: every length comes from rules/*.csv.
Allowed numbers are the counting constants 0, 1 and 2 (halves, pairs)."""
import ast
from pathlib import Path

import pytest

GENERATOR = [Path(__file__).resolve().parent.parent / "wardrow" / m
             for m in ("template.py", "layout.py", "route.py", "gds.py", "library.py", "sizing.py")]
ALLOWED = {0, 1, 2}


def literals(source):
    """(line, value) of every numeric literal outside the allowed set."""
    out = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float, complex):
            if node.value not in ALLOWED or isinstance(node.value, float):
                out.append((node.lineno, node.value))
    return out


@pytest.mark.parametrize("path", GENERATOR, ids=lambda p: p.name)
def test_no_geometric_literal(path):
    found = literals(path.read_text())
    assert not found, f"{path.name}: numeric literals {found} (put the value in rules/ and name it)"


@pytest.mark.parametrize("planted", ["x = 0.42", "y = 3", "w = 1.0", "z = 1e-3"])
def test_scan_catches_planted_literal(planted):
    src = GENERATOR[1].read_text() + "\n" + planted + "\n"
    assert literals(src), f"scan missed {planted!r}"
