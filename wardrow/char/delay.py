"""Timing arcs of a cell from its hand CDL: 50 %-to-50 % propagation delays, one ngspice run
per cell. Each arc (input, output) is its own instance on its own supply, side inputs tied to the
values (found from the cell's function over the truth table) that make the output follow the
input; the input gets a rising then a falling linear ramp of `slew` seconds (0-100 % of VDD), the
output drives a capacitor `load`. Rise/fall name the output transition: for a negative-unate
arc the output rise is measured on the input fall, for a positive-unate arc on the input rise;
an arc that is not unate is measured in one state of each sense and keeps the larger delay."""
import itertools
import re
from pathlib import Path

from .. import WardrowError
from ..library import cdl_path
from . import spice
from .leakage import subckt

T0, HOLD = 1e-9, 3e-9            # first ramp start; time each input level is held


def evaluate(function, values):
    """Value (0/1) of a function in our syntax (!, &, |, parentheses, pin names, 1, 0)."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: f"_v[{m.group(0)!r}]", function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}}, {"_v": values})))


def side_states(cell, pin):
    """[(side values {pin: 0/1}, positive-unate?)] for every side-input state (truth-table order)
    in which the output follows `pin`; [] if the output never depends on it."""
    others = [p for p in cell.pins_in if p != pin]
    out = []
    for state in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, state))
        lo, hi = evaluate(cell.function, {**side, pin: 0}), evaluate(cell.function, {**side, pin: 1})
        if lo != hi:
            out.append((side, bool(hi)))
    return out


def sensitize(cell, pin):
    """(side values, positive-unate?) of the first sensitizing side state; None if there is none."""
    s = side_states(cell, pin)
    return s[0] if s else None


def state_arcs(cell):
    """[(input, output, side values, positive-unate?)] for every sensitizing side state of every
    arc, in outputs, then pins_in, then truth-table order. Each state has one sense; an arc whose
    states differ in sense (xor A->X: positive at B=0, negative at B=1) is not unate."""
    out = []
    for o in cell.outputs:
        for p in cell.pins_in:
            s = side_states(cell, p)
            if not s:
                raise WardrowError(f"{cell.name}: output {o} does not depend on input {p}")
            out += [(p, o, side, pos) for side, pos in s]
    return out


def unate(cell, pin, out):
    """Is the arc pin->out of one sense in every sensitizing state?"""
    return len({pos for p, o, _, pos in state_arcs(cell) if (p, o) == (pin, out)}) == 1


def arcs(cell):
    """[(input, output, side values, positive-unate?)] at the first sensitizing state of every
    arc and sense, in pins_in then outputs order (the Verilog view's specify delays): one per
    unate arc, two per arc that is not unate (arc_delays keeps the larger of their delays)."""
    first = {}
    for a in state_arcs(cell):
        first.setdefault((a[0], a[1], a[3]), a)
    return list(first.values())


def arc_delays(cell, out_dir, corner="tt", vdd=3.3, temp=27, load=10e-15, slew=100e-12):
    """{(input, output): (rise_s, fall_s)} of every timing arc; {} for tie, tap and fill cells."""
    todo = arcs(cell) if cell.pins_in and cell.outputs else []
    if not todo:
        return {}
    name, ports, _, sub = subckt(cdl_path(cell.name))
    h, t1 = vdd / 2, T0 + slew + HOLD
    pwl = f"PWL(0 0 {T0:g} 0 {T0 + slew:g} {vdd} {t1:g} {vdd} {t1 + slew:g} 0)"
    deck = [f"* delay {name} {corner} {vdd} V {temp} C load {load:g} slew {slew:g} (0-100 %)",
            spice.models(corner), f".temp {temp}", sub, f"VHI hi 0 {vdd}"]
    ctl = [".control", f"tran {min(slew, 1e-9) / 50:g} {t1 + slew + HOLD:g}"]
    tags = {}
    for k, (pin, out, side, pos) in enumerate(todo):
        conn = {p: ("hi" if v else "0") for p, v in side.items()}
        conn.update({pin: f"in{k}", out: f"out{k}", "VDD": f"vd{k}", "VSS": "0"})
        deck += [f"VDD{k} vd{k} 0 {vdd}", f"VIN{k} in{k} 0 {pwl}", f"CL{k} out{k} 0 {load:g}",
                 f"X{k} {' '.join(conn.get(p, f'{p.lower()}_{k}') for p in ports)} {name}"]
        for edge, inedge in (("r", "rise" if pos else "fall"), ("f", "fall" if pos else "rise")):
            tag = f"d{k}{edge}"
            tags[tag] = (pin, out, edge)
            ctl += [f"meas tran {tag} trig v(in{k}) val={h} {inedge}=1 "
                    f"targ v(out{k}) val={h} {'rise' if edge == 'r' else 'fall'}=1", f"print {tag}"]
    ctl += ["quit", ".endc", ".end"]
    run_dir = Path(out_dir) / f"{cell.name}_{corner}_{vdd:g}V_{temp:g}C"
    where = f"{cell.name} at {corner} {vdd:g} V {temp:g} C"
    try:
        vals, _ = spice.run("\n".join(deck + ctl) + "\n", run_dir)
    except WardrowError as e:
        log = (run_dir / "ngspice.log").read_text() if (run_dir / "ngspice.log").exists() else ""
        bad = [t for t in tags if re.search(rf"^\s*meas tran {t} .*failed", log, re.I | re.M)]
        if bad:
            pin, out, edge = tags[bad[0]]
            raise WardrowError(f"{where}: arc {pin}->{out}: output never crosses 50 % on the "
                               f"{'rise' if edge == 'r' else 'fall'} ({run_dir})") from None
        raise WardrowError(f"{where}: {e}") from None
    res = {}
    for tag, (pin, out, edge) in tags.items():
        v = vals.get(tag)
        if v is None or not v > 0:
            raise WardrowError(f"{where}: arc {pin}->{out}: no valid {'rise' if edge == 'r' else 'fall'} "
                               f"delay ({tag} = {v}, {run_dir})")
        got = res.setdefault((pin, out), {})
        got[edge] = max(v, got.get(edge, v))          # an arc that is not unate: the slower sense
    return {k: (d["r"], d["f"]) for k, d in res.items()}
