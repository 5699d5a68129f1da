"""Read our Liberty back with liberty-parser: per cell the leakage per `when`, the input pin
capacitances and, per timing arc, the NLDM tables with their template indices; and the
bilinear table interpolation every STA tool applies."""
from pathlib import Path

import numpy as np

from .. import WardrowError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SEQ_TABLES = TABLES + ("rise_constraint", "fall_constraint")


def _name(v):
    return str(v).strip('"')


def _when(group):
    return _name(group["when"]) if group["when"] is not None else ""


def read(path, cells=None):
    """{cell: dict(leakage={when: value}, cell_leakage=value, area=um2, caps={pin: pF},
    arcs={(pin, out): {when: {table: (index_1, index_2, values 2-D array)}}} ("" for the
    unconditional group), sdf_cond={(pin, out): {when: sdf_cond}},
    power={(pin, out): [when of every internal_power group]}, pins={pin: direction},
    functions={output: function}, max_cap={output: max_capacitance pF, where written},
    sense={(pin, out): {when: timing_sense}},
    energy={(pin, out): {when: {"rise_power" | "fall_power": table}}}, and for sequential cells
    ff=dict(names, clocked_on, next_state, clear) or None, clocks=[pins with clock : true],
    checks={(related pin, pin, timing_type): dict(sense, tables {name: table})} of every
    unconditional timing group that is not combinational, check_states={(related pin, pin,
    timing_type): {when: dict(sense, tables, sdf_cond)}} of those with `when` (a reset arc per clock
    level), pin_power={pin: {"rise_power" | "fall_power": table}})}, in
    the file's own units; `cells` (names) restricts it to those cells (another library's
    sequential cells)."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise WardrowError(f"Liberty {path} not found")
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:                          # the parser raises its own types
        raise WardrowError(f"{path}: not readable as Liberty: {e}") from None
    templates = {_name(t.args[0]): (t.get_array("index_1")[0] if t["index_1"] is not None else None,
                                    t.get_array("index_2")[0] if t["index_2"] is not None else None)
                 for t in lib.get_groups("lu_table_template") + lib.get_groups("power_lut_template")}
    return {_name(c.args[0]): _cell(c, templates, path) for c in lib.get_groups("cell")
            if cells is None or _name(c.args[0]) in cells}


def _cell(c, templates, path):
    d = dict(leakage={}, cell_leakage=float(c["cell_leakage_power"]), area=float(c["area"]), caps={},
             arcs={}, sdf_cond={}, power={}, energy={}, pins={}, functions={}, max_cap={}, sense={}, ff=None,
             clocks=[], checks={}, check_states={}, pin_power={})
    for ff in c.get_groups("ff"):
        d["ff"] = dict(names=tuple(_name(a) for a in ff.args),
                       **{k: _name(ff[k]) if ff[k] is not None else "" for k in ("clocked_on", "next_state", "clear")})
    for lk in c.get_groups("leakage_power"):
        d["leakage"][_when(lk)] = float(lk["value"])
    for p in c.get_groups("pin"):
        pin = _name(p.args[0])
        d["pins"][pin] = _name(p["direction"])
        if p["function"] is not None:
            d["functions"][pin] = _name(p["function"])
        if _name(p["direction"]) == "input":
            d["caps"][pin] = float(p["capacitance"])
        if _name(p["direction"]) == "output" and p["max_capacitance"] is not None:
            d["max_cap"][pin] = float(p["max_capacitance"])
        if p["clock"] is not None and _name(p["clock"]) == "true":
            d["clocks"].append(pin)
        for t in p.get_groups("timing"):
            key, w = (_name(t["related_pin"]), pin), _when(t)
            kind = _name(t["timing_type"]) if t["timing_type"] is not None else "combinational"
            if kind != "combinational":
                home = d["check_states"].setdefault((*key, kind), {}) if w else d["checks"]
                at = w if w else (*key, kind)
                if at in home:
                    raise WardrowError(f"{path}: {_name(c.args[0])} {key[0]}->{pin}: two {kind} groups"
                                       + (f" with when \"{w}\"" if w else ""))
                home[at] = dict(sense=_name(t["timing_sense"]) if t["timing_sense"] is not None else "",
                                tables={n: _table(t.get_group(n), templates) for n in SEQ_TABLES if t.get_groups(n)},
                                sdf_cond=_name(t["sdf_cond"]) if t["sdf_cond"] is not None else "")
                continue
            if w in d["arcs"].setdefault(key, {}):
                raise WardrowError(f"{path}: {_name(c.args[0])} {key[0]}->{pin}: two timing groups "
                                   f"with when \"{w}\"")
            d["arcs"][key][w] = {n: _table(t.get_group(n), templates) for n in TABLES if t.get_groups(n)}
            d["sdf_cond"].setdefault(key, {})[w] = _name(t["sdf_cond"]) if t["sdf_cond"] is not None else ""
            d["sense"].setdefault(key, {})[w] = _name(t["timing_sense"])
        for g in p.get_groups("internal_power"):
            if g["related_pin"] is None:                 # an input pin's own energy
                d["pin_power"][pin] = {n: _table(g.get_group(n), templates) for n in ("rise_power", "fall_power")
                                       if g.get_groups(n)}
                continue
            key = (_name(g["related_pin"]), pin)
            d["power"].setdefault(key, []).append(_when(g))
            d["energy"].setdefault(key, {})[_when(g)] = {n: _table(g.get_group(n), templates)
                                                         for n in ("rise_power", "fall_power") if g.get_groups(n)}
    return d


def _table(g, templates):
    """(index_1, index_2, values) of a table group; its own indices override the template's (a
    one-dimensional table, the kit's passive power of a multi-output cell: index_2 None)."""
    name = _name(g.args[0])
    if name == "scalar":                             # Liberty's built-in template: one value
        return np.array([]), None, np.array(g.get_array("values"))
    i1, i2 = templates[name]
    if g["index_1"] is not None:
        i1 = g.get_array("index_1")[0]
    if g["index_2"] is not None:
        i2 = g.get_array("index_2")[0]
    return np.array(i1), np.array(i2), np.array(g.get_array("values"))


def interpolate(table, x1, x2, extrapolate=False):
    """Bilinear interpolation of (index_1, index_2, values) at (x1, x2) inside the grid; with
    `extrapolate`, outside it linearly from the edge interval (as OpenSTA does)."""
    i1, i2, v = table
    if not extrapolate and not (i1[0] <= x1 <= i1[-1] and i2[0] <= x2 <= i2[-1]):
        raise WardrowError(f"point ({x1:g}, {x2:g}) outside the table")
    i = min(max(np.searchsorted(i1, x1, side="right") - 1, 0), len(i1) - 2)
    j = min(max(np.searchsorted(i2, x2, side="right") - 1, 0), len(i2) - 2)
    u = (x1 - i1[i]) / (i1[i + 1] - i1[i])
    w = (x2 - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
            + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])
