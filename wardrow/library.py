"""Generate the library: every described cell through the template and the generator."""
from . import ROOT, WardrowError, layoutcache
from .cells import CELLS, by_name
from .gds import to_gds_cell
from .layout import generate
from .rules import Rules
from .template import Template

BUILD = ROOT / "build"
CACHE = BUILD / "cache" / "layouts"
CDL_DIR = ROOT / "cells"


ALL = "all"                     # a name that selects every cell of CELLS (e.g. beside the flops)


def select(names=None):
    """The cells named (full or base names; `all` for every cell), in order, each once; no
    names: CELLS."""
    if not names:
        return list(CELLS)
    out = []
    for n in names:
        for c in CELLS if n == ALL else [by_name(n)]:
            if c not in out:
                out.append(c)
    return out


def generate_all(cells, rules=None, progress=None, cache=CACHE):
    """Return (template, {name: (description, layout, gdstk cell)}); any error names its cell.
    Layouts come from `cache` (a folder; None: none) when generated before from the same inputs
    (layoutcache: digests of the generator's code, the tables and the description); processes
    that generate the same library at once share the work cell by cell."""
    rules = rules or Rules()
    tpl = Template(rules)
    lays = layoutcache.layouts(cells, rules, lambda c: _generate(c, tpl), cache)
    out = {}
    for c in cells:
        lay = lays[c.name]
        out[c.name] = (c, lay, to_gds_cell(lay, rules))
        if progress:
            progress(f"generated {c.name}: {round(lay.width / tpl.site)} sites, {lay.width:.2f} x {tpl.height:.2f} um")
    return tpl, out


def _generate(c, tpl):
    try:
        return generate(c, tpl)
    except WardrowError:
        raise
    except Exception as e:                           # a generator bug still names the cell
        raise WardrowError(f"{c.name}: generator failed: {type(e).__name__}: {e}") from e


def cdl_path(name):
    """The hand CDL of a cell, checked first (check_cdl): LVS, characterization, datasheets and
    the routed-block LVS all read it through here, so all give the same one-line error."""
    path = CDL_DIR / name / f"{name}.cdl"
    check_cdl(path, by_name(name))
    return path


def check_cdls(cells):
    """Check the hand CDL of every cell before any work starts (a pool would run on otherwise)."""
    for c in cells:
        cdl_path(c.name)


def _shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def cdl_subckts(text):
    """{name (as written): (ports, body lines)} of every .subckt in CDL text; '+' lines joined."""
    lines = []
    for raw in text.splitlines():
        t = raw.strip()
        if t.startswith("+") and lines:
            lines[-1] += " " + t[1:]
        elif t and not t.startswith("*"):
            lines.append(t)
    out, cur = {}, None
    for t in lines:
        w = t.split()
        if w[0].lower() == ".subckt" and len(w) > 1:
            cur = out[w[1]] = ([x for x in w[2:] if "=" not in x], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur[1].append(t)
    return out


def check_cdl(path, cell):
    """Raise WardrowError (one line naming the file) unless `path` holds `.subckt <cell>` with
    exactly the cell's ports, and for a logic cell at least one device (M R C D Q X line)."""
    shown = _shown(path)
    if not path.is_file():
        raise WardrowError(f"{shown}: CDL missing")
    subs = cdl_subckts(path.read_text(errors="replace"))
    if not subs:
        raise WardrowError(f"{shown}: empty CDL (no .subckt {cell.name})")
    if cell.name not in subs:
        raise WardrowError(f"{shown}: no .subckt {cell.name} (holds {' '.join(subs)})")
    ports, body = subs[cell.name]
    want = set(cell.pins_in) | set(cell.outputs) | {"VDD", "VSS"}
    if set(ports) != want or len(ports) != len(set(ports)):
        raise WardrowError(f"{shown}: .subckt {cell.name} ports {' '.join(ports) or '(none)'}; "
                           f"expected {' '.join(sorted(want))}")
    if cell.kind == "logic" and not any(t[0].upper() in "MRCDQX" for t in body):
        raise WardrowError(f"{shown}: .subckt {cell.name} holds no device")
