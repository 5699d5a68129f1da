"""Generate the library: every described cell through the template and the generator."""
from . import ROOT, WardrowError
from .cells import CELLS, by_name
from .gds import to_gds_cell
from .layout import generate
from .rules import Rules
from .template import Template

BUILD = ROOT / "build"
CDL_DIR = ROOT / "cells"


def select(names=None):
    return [by_name(n) for n in names] if names else list(CELLS)


def generate_all(cells, rules=None, progress=None):
    """Return (template, {name: (description, layout, gdstk cell)}); any error names its cell."""
    rules = rules or Rules()
    tpl = Template(rules)
    out = {}
    for c in cells:
        try:
            lay = generate(c, tpl)
        except WardrowError:
            raise
        except Exception as e:                       # a generator bug still names the cell
            raise WardrowError(f"{c.name}: generator failed: {type(e).__name__}: {e}") from e
        out[c.name] = (c, lay, to_gds_cell(lay, rules))
        if progress:
            progress(f"generated {c.name}: {round(lay.width / tpl.site)} sites, {lay.width:.2f} x {tpl.height:.2f} um")
    return tpl, out


def cdl_path(name):
    return CDL_DIR / name / f"{name}.cdl"
