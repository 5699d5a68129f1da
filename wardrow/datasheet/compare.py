"""docs/comparison.md: every cell of ours beside the nearest cell of the kit's own sg13g2_stdcell
library (same function over the same pin names, the same drive or the nearest one the kit has;
fill by size), read from the kit's Liberty with liberty-parser. A comparison, not a pass mark."""
import functools
import re
from pathlib import Path

from ..char import libread
from ..char.delay import evaluate
from ..env import kit_path
from . import facts
from .facts import states
from .pages import ENV, head, num

KIT_LIB = ("libs.ref", "sg13g2_stdcell", "lib")
KIT_TYP, KIT_SLOW = "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"
LOAD_PER_DRIVE = 0.02                 # pF per unit of drive: the delay load (20 fF x k)


def kit_cells(text):
    """{kit cell: (input pins, function in our syntax or None)}; a cell whose one output's
    function is not a function of its inputs alone (sequential, several outputs) has None. The
    kit writes xor as "(A^B)" and "!(A^B)": spelled out as and/or."""
    out = {}
    for chunk in re.split(r"\n\s*cell\s*\(", text)[1:]:
        name = chunk.split(")", 1)[0].strip().strip('"')
        pins = re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*direction\s*:\s*"?(\w+)"?', chunk)
        funcs = re.findall(r'function\s*:\s*"([^"]*)"', chunk)
        inputs = tuple(sorted(p for p, d in pins if d == "input"))
        fn = funcs[0].replace("*", "&").replace("+", "|") if len(funcs) == 1 else None
        if fn is not None:
            fn = re.sub(r"\((\w+)\^(\w+)\)", r"((\1&!\2)|(!\1&\2))", fn)
            fn = None if "^" in fn else fn
        ok = fn is not None and set(re.findall(r"[A-Za-z_]\w*", fn)) <= set(inputs)
        out[name] = (inputs, fn if ok else None)
    return out


def _drive(name):
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def _truth(pins, fn):
    return tuple(evaluate(fn, v) for v, _ in states(pins))


def nearest(cell, kit):
    """Name of the kit cell with our cell's function on the same pins and the nearest drive
    (fill: the fill of that size), or None."""
    if cell.kind == "fill":
        return f"sg13g2_{cell.base}" if f"sg13g2_{cell.base}" in kit else None
    if cell.kind != "logic":
        return None
    if cell.ff:                    # a flop: the kit's cell of that name (kit_cells reads no ff group)
        return f"sg13g2_{cell.base}" if f"sg13g2_{cell.base}" in kit else None
    pins = tuple(sorted(cell.pins_in))
    ours = _truth(pins, cell.function)
    same = [k for k, (p, fn) in kit.items() if fn and p == pins and _truth(pins, fn) == ours]
    return min(same, key=lambda k: (abs(_drive(k) - _drive(cell.name)), _drive(k)), default=None)


def read_kit(cells):
    """(kit cell per our cell name, {kit corner file: libread data of those kit cells})."""
    folder = kit_path(*KIT_LIB)
    match = {c.name: nearest(c, kit_cells((folder / KIT_TYP).read_text())) for c in cells}
    names = frozenset(k for k in match.values() if k)
    return match, {f: _kit_liberty(folder / f, names) for f in (KIT_TYP, KIT_SLOW)}


@functools.lru_cache(maxsize=4)
def _kit_liberty(path, names):
    """The kit's files do not change under a run: read each once per process."""
    return libread.read(path, cells=names)


def worst_delay(entry, load):
    """Worst delay (ns) over every arc, state and edge at SLEW and `load` (a flop's clock-to-
    output arcs: rising_edge); None without arcs."""
    vals = [facts.at(g[t], load) for arc in entry["arcs"].values() for g in arc.values()
            for t in ("cell_rise", "cell_fall")]
    vals += [facts.at(g["tables"][t], load) for (_, _, kind), g in entry["checks"].items() if kind == "rising_edge"
             for t in ("cell_rise", "cell_fall")]
    return max(vals) if vals else None


def figures(typ, slow, load, leak_scale):
    """(area um2, worst delay ns at typ, worst-state leakage pW at slow)."""
    return typ["area"], worst_delay(typ, load), facts.worst_leakage(slow) * leak_scale


def rows(cells, ours, match, kit):
    """Table rows: our cell and figures, load, kit cell and figures ("none" without one)."""
    out = []
    for c in cells:
        load = LOAD_PER_DRIVE * _drive(c.name)
        mine = figures(ours["tt_3p30v_27c"][c.name], ours["ss_2p97v_125c"][c.name], load, 1e3)
        k = match[c.name]
        theirs = figures(kit[KIT_TYP][k], kit[KIT_SLOW][k], load, 1.0) if k else None
        ratios = [_ratio(a, b) for a, b in zip(mine, theirs)] if theirs else ["-"] * 3
        shown = f"{load * 1e3:g}" if mine[1] is not None else "-"
        out.append([c.name, shown, *_cols(mine), k or "none", *_cols(theirs), *ratios])
    return out


def _cols(f):
    if f is None:
        return ["-"] * 3
    area, delay, leak = f
    return [f"{area:.2f}", "-" if delay is None else f"{delay:.3f}", num(leak)]


def _ratio(a, b):
    return "-" if a is None or b is None or b == 0 else f"{a / b:.2g}"


def page(cells, ours):
    """The text of docs/comparison.md."""
    match, kit = read_kit(cells)
    return ENV.get_template("comparison.md.j2").render(
        rows=rows(cells, ours, match, kit), head=head, typ=KIT_TYP, slow=KIT_SLOW, slew=facts.SLEW,
        per_drive=f"{LOAD_PER_DRIVE * 1e3:g}", missing=sum(1 for k in match.values() if not k))
