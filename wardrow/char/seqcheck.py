"""Liberty integrity of a sequential cell (wardrow.char.integrity calls it for a cell with a Flop),
without simulating:
- functions: each output's `function` equals the description's (IQ, IQN) and the Verilog model's
  (`assign Q = IQ`, `assign Q_N = ~IQ`), over both stored values (IQN = !IQ);
- ff: the group's names ("IQ", "IQN"), clocked_on, next_state and clear equal the description's
  Flop (expressions compared over every input state); `clock : true` on the clocked_on pin only;
- groups: exactly the timing groups the description implies (wardrow.char.seqlib: rising_edge
  and clear / preset arcs with their senses and tables, setup / hold / recovery / removal /
  min_pulse_width checks with their tables), no combinational arc, internal_power on the IQ
  output related to the clock and RESET_B and one per input pin;
- reset arcs per clock level: each clear / preset arc has one group per clock level
  (seqlib.reset_states: when, sdf_cond, the arc's tables and sense), each growing with load, and
  its unconditional group is, point by point, exactly their worst (largest);
- physics: delay and transition of every output arc strictly grow with load along every row,
  transitions and pulse widths are positive, the setup-hold window of each D edge and the
  recovery-removal window are not negative at any point (a D edge cannot be both early enough
  to be captured and late enough to leave the old value captured);
- leakage: one entry per state of seq.states (`when` over the inputs and the IQ output),
  positive, cell_leakage_power their mean."""
import itertools

import numpy as np

from .delay import evaluate
from .integrity import table_problems
from .liberty import when
from .seq import roles, state_pins, states
from .seqlib import input_checks, output_arcs, reset_states

REL = 1e-5


def _values(tab):
    return tab[2]


def function_problems(cell, corner, entry, verilog):
    at, bad = f"{cell.name} {corner}", []
    for o, want in cell.functions.items():
        for src, got in (("Liberty", entry["functions"].get(o)), ("Verilog", verilog.get(cell.name, {}).get(o))):
            if got is None:
                bad.append(f"{at}: no {src} function for output {o}")
                continue
            try:
                same = all(evaluate(want, dict(IQ=iq, IQN=1 - iq)) == evaluate(got, dict(IQ=iq, IQN=1 - iq))
                           for iq in (0, 1))
            except Exception:                              # a name evaluate does not know
                same = False
            if not same:
                bad.append(f"{at}: {src} function of {o} \"{got}\" is not the description's \"{want}\"")
    return bad


def _same_expr(a, b, pins):
    try:
        return all(evaluate(a, dict(zip(pins, st))) == evaluate(b, dict(zip(pins, st)))
                   for st in itertools.product((0, 1), repeat=len(pins)))
    except Exception:
        return False


def ff_problems(cell, corner, entry):
    at, ff, got = f"{cell.name} {corner}", cell.ff, entry["ff"]
    if got is None:
        return [f"{at}: no ff group"]
    bad = [] if got["names"] == ("IQ", "IQN") else [f"{at}: ff {got['names']}, the description's (IQ, IQN)"]
    for key, want in (("clocked_on", ff.clocked_on), ("next_state", ff.next_state), ("clear", ff.clear)):
        if not _same_expr(got[key], want, cell.pins_in):
            bad.append(f"{at}: ff {key} \"{got[key]}\", the description's \"{want}\"")
    if entry["clocks"] != [ff.clocked_on]:
        bad.append(f"{at}: clock pins {entry['clocks']}, the description's [{ff.clocked_on!r}]")
    return bad


def group_problems(cell, corner, entry):
    at = f"{cell.name} {corner}"
    want = {(rel, o, t): (sense, names) for rel, o, t, sense, names in output_arcs(cell)}
    want.update({(rel, p, t): ("", names) for p, rel, t, names, _ in input_checks(cell)})
    got = entry["checks"]
    if set(got) != set(want) or entry["arcs"]:
        return [f"{at}: timing groups {sorted(got)} and combinational arcs {sorted(entry['arcs'])}, "
                f"the description implies {sorted(want)} and no combinational arc"]
    bad = []
    for key, (sense, names) in sorted(want.items()):
        g = got[key]
        if sorted(g["tables"]) != sorted(names):
            bad.append(f"{at}: {key[0]}->{key[1]} {key[2]} tables {sorted(g['tables'])}, implied {sorted(names)}")
        if g["sense"] != sense:
            bad.append(f"{at}: {key[0]}->{key[1]} {key[2]} timing_sense \"{g['sense']}\", implied \"{sense}\"")
    r = roles(cell)
    power = {k: v for k, v in entry["power"].items()}
    if power != {(r.clk, r.q): [""], (r.rst, r.q): [""]} or sorted(entry["pin_power"]) != sorted(cell.pins_in):
        bad.append(f"{at}: internal_power on outputs {power} and pins {sorted(entry['pin_power'])}, implied "
                   f"({r.clk}, {r.rst} -> {r.q}) and every input")
    return bad


def physics_problems(cell, corner, entry):
    at, got, bad = f"{cell.name} {corner}", entry["checks"], []
    for rel, o, t, _, names in output_arcs(cell):
        for n in names:
            bad += table_problems(f"{at}: {rel}->{o} {t} {n}", n, got[(rel, o, t)]["tables"][n])
    r = roles(cell)
    pairs = [((r.d, r.clk, "setup_rising"), (r.d, r.clk, "hold_rising"), n) for n in ("rise_constraint", "fall_constraint")]
    pairs.append(((r.rst, r.clk, "recovery_rising"), (r.rst, r.clk, "removal_rising"), "rise_constraint"))
    for a, b, n in pairs:
        w = _values(got[(a[1], a[0], a[2])]["tables"][n]) + _values(got[(b[1], b[0], b[2])]["tables"][n])
        if (w < 0).any():
            i, j = np.argwhere(w < 0)[0]
            bad.append(f"{at}: {a[0]} {a[2]} + {b[2]} {n} is {w[i, j]:g} ns at point [{i}][{j}]: a negative window")
    for p, rel, t, names, _ in input_checks(cell):
        if t == "min_pulse_width":
            for n in names:
                v = _values(got[(rel, p, t)]["tables"][n])
                if not (v > 0).all():
                    bad.append(f"{at}: {p} min_pulse_width {n} not positive: {v.tolist()}")
    return bad


def reset_state_problems(cell, corner, entry):
    """The reset arcs' groups per clock level (seqlib.reset_states) against the unconditional
    group: the same tables and sense, their own sdf_cond, each growing with load, and the
    unconditional group exactly their pointwise worst."""
    at, bad = f"{cell.name} {corner}", []
    want = {w: cond for _, w, cond in reset_states(cell)}
    keys = [(rel, o, t) for rel, o, t, _, _ in output_arcs(cell) if t != "rising_edge"]
    got = entry["check_states"]
    if set(got) != set(keys) or any(set(got[k]) != set(want) for k in keys):
        return [f"{at}: reset groups per clock level {sorted((k, sorted(v)) for k, v in got.items())}, implied "
                f"{sorted(want)} on each of {keys}"]
    for key in keys:
        base, here = entry["checks"][key], f"{at}: {key[0]}->{key[1]} {key[2]}"
        for w, g in sorted(got[key].items()):
            if g["sdf_cond"] != want[w] or g["sense"] != base["sense"] or sorted(g["tables"]) != sorted(base["tables"]):
                bad.append(f"{here} when \"{w}\": sdf_cond \"{g['sdf_cond']}\", sense {g['sense']}, tables "
                           f"{sorted(g['tables'])}; implied \"{want[w]}\", {base['sense']}, {sorted(base['tables'])}")
                continue
            for n, tab in g["tables"].items():
                bad += table_problems(f"{here} when \"{w}\" {n}", n, tab)
        for n, (_, _, v) in base["tables"].items():
            worst = np.maximum.reduce([g["tables"][n][2] for g in got[key].values() if n in g["tables"]])
            off = np.argwhere(v != worst)
            if len(off):
                i, j = off[0]
                bad.append(f"{here} {n} [{i}][{j}]: {v[i, j]:g} ns, the worst clock level {worst[i, j]:g} ns: the "
                           "unconditional group must be the pointwise worst")
    return bad


def leakage_problems(cell, corner, entry):
    at, pins = f"{cell.name} {corner}", state_pins(cell)
    want = {when(pins, st) for st in states(cell)}
    leak = entry["leakage"]
    if set(leak) != want:
        return [f"{at}: leakage_power when {sorted(leak)}, states {sorted(want)}"]
    bad = [f"{at}: leakage when \"{w}\" is {v:g} nW" for w, v in sorted(leak.items()) if not v > 0]
    mean = sum(leak.values()) / len(leak)
    if abs(entry["cell_leakage"] - mean) > REL * max(abs(mean), 1e-9):
        bad.append(f"{at}: cell_leakage_power {entry['cell_leakage']:g} nW, mean of the states {mean:.6g} nW")
    return bad


def problems(cell, corner, entry, verilog):
    """Every problem of one flop's Liberty entry (libread.read()[cell]) but pins and area."""
    head = function_problems(cell, corner, entry, verilog) + ff_problems(cell, corner, entry)
    shape = group_problems(cell, corner, entry)
    if any("the description implies" in b for b in shape):      # groups missing: nothing to read
        return head + shape
    return (head + shape + physics_problems(cell, corner, entry) + reset_state_problems(cell, corner, entry)
            + leakage_problems(cell, corner, entry))
