"""The flip-flop's Liberty entries against the benches of flopbench (wardrow.xcheck.flopbench):

  rising_edge CLK->Q, CLK->Q_N   cell_rise/fall, transitions at CLOCK_POINT (a capture of 1 and
                                 of 0 in the clock bench), timing_sense (non_unate when the
                                 output both rises and falls on the clock's rise)
  clear RESET_B->Q, preset RESET_B->Q_N   delay and transition with CLK low and with CLK high
                                 at RESET_POINT: the unconditional group within [0.90, 1.10] x
                                 the larger of the two, each `when` group of check_states ("!CLK",
                                 "CLK") within 10 % of its own level; timing_sense from the edges
  setup/hold (rise, fall), recovery, removal at CHECK_POINT, min_pulse_width of CLK high, CLK
                                 low (each for D = 1 and D = 0) and RESET_B low at PULSE_POINT:
                                 the Liberty value moved by MARGIN (at least FLOOR) to the unsafe
                                 side must fail our criterion (for one data value at least), moved
                                 to the safe side must pass it (for every data value)
  pin capacitance                (largest rising + largest falling edge charge) / 2 / VDD over
                                 the benches' edges of the pin
  internal power of CLK          the mean supply energy of its edges that switch no output
  leakage_power                  per simulated state; cell_leakage_power when every state is
"""
from .. import WardrowError
from . import verdict
from . import flopbench as fb
from .deck import run

CLOCK_POINT = (2, 0)      # clock-to-output: clock transition 0.2 ns, 0.005 x k pF on both outputs
RESET_POINT = (2, 0)      # clear / preset: RESET_B transition 0.2 ns, 0.005 x k pF on both
CHECK_POINT = (2, 2)      # constraints: 0.2 ns on the constrained pin and on the clock
PULSE_POINT = 2           # pulse widths: 0.2 ns on the pulsed pin
MARGIN = 0.15             # a constraint moved by 15 % of its value to each side,
FLOOR = 0.020             # but by 20 ps at least (ns): a 15 ps hold moved by 2 ps moves the delay
                          # by 0.2 %, inside the spread of any two benches
CLK_STATES = {"!CLK": False, "CLK": True}


def pins(entry):
    """(clock, data, reset) of a flop entry: its clock pin, next_state, the pin of its clear."""
    ff = entry["ff"]
    if not ff or not entry["clocks"]:
        raise WardrowError("not a flip-flop entry (no ff group or clock)")
    clear = ff["clear"].lstrip("!").strip()
    if (ff["clocked_on"], ff["next_state"], clear) != ("CLK", "D", "RESET_B"):
        raise WardrowError(f"flop pins {ff['clocked_on']}/{ff['next_state']}/{clear}: the bench knows CLK/D/RESET_B")
    return "CLK", "D", "RESET_B"


def _point(table, point):
    i1, i2, v = table
    return float(i1[point[0]]), float(i2[point[1]]), float(v[point[0], point[1]])


def _anchor(entry, key, name, point):
    """(transition, load, value) of table `name` of the check group `key` at `point`: the
    benches take their transitions and loads from the Liberty's own indices."""
    t = entry["checks"].get(key, {}).get("tables", {}).get(name)
    if t is None:
        raise WardrowError(f"no {' '.join(key)} {name} table")
    return _point(t, point)


def jobs(corner, netlist, entry, leak_states):
    """{key: make(folder)} of every bench the checks of `entry` need."""
    tr_c, load, _ = _anchor(entry, ("CLK", "Q", "rising_edge"), "cell_rise", CLOCK_POINT)
    tr_r, load_r, _ = _anchor(entry, ("RESET_B", "Q", "clear"), "cell_fall", RESET_POINT)
    out = {("clock", tr_c, load): _event_job(corner, netlist, fb.CLOCK_EVENTS, lambda p: tr_c, load, "clock")}
    for hi in (False, True):
        out[reset_key(hi, tr_r, load_r)] = reset_job(corner, netlist, hi, tr_r, load_r)
    for key, (values, tr_k, tr_cc) in trial_plan(entry).items():
        out[("trial", *key, *values, tr_k, tr_cc, load)] = _trial_job(corner, netlist, key, values, tr_k, tr_cc, load)
    if leak_states:
        out[("leakage", *leak_states)] = lambda folder: fb.leakage(corner, netlist, list(leak_states), folder)
    return out


def reset_key(clk_high, tr, load):
    return ("reset", clk_high, tr, load)


def reset_job(corner, netlist, clk_high, tr, load):
    """The reset bench with CLK low or high, RESET_B's edges at tr ns, both outputs at load pF;
    its result's ["out"]["reset"][output] holds the clear (Q) and preset (Q_N) edges."""
    return _event_job(corner, netlist, fb.reset_events(clk_high), lambda p: tr if p == "RESET_B" else fb.FAST,
                      load, "reset CLK " + ("high" if clk_high else "low"))


def _event_job(corner, netlist, events, tr_of, load, title):
    def make(folder):
        deck, marks = fb.event_bench(corner, netlist, events, tr_of, (load, load), title)
        return fb.event_readings(run(deck, folder)[0], marks, corner.vdd)
    return make


def _trial_job(corner, netlist, key, values, tr_k, tr_c, load):
    def make(folder):
        deck, marks = fb.trial_bench(corner, netlist, key, values, tr_k, tr_c, (load, load))
        return dict(meas=run(deck, folder)[0], marks=marks)
    return make


def moved(value):
    """(unsafe, safe) trial values of a constraint (ns)."""
    d = max(MARGIN * abs(value), FLOOR)
    return round(value - d, 6), round(value + d, 6)


def trial_plan(entry):
    """{TRIALS or PULSES key: ((unsafe, safe) ns, constrained transition, clock transition)}."""
    ch, plan = entry["checks"], {}
    for (kind, table) in fb.TRIALS:
        pin = "D" if kind in ("setup_rising", "hold_rising") else "RESET_B"
        t = ch.get(("CLK", pin, kind), {}).get("tables", {}).get(table)
        if t is not None:
            tr_k, tr_c, v = _point(t, CHECK_POINT)
            plan[(kind, table)] = (moved(v), tr_k, tr_c)
    for key in fb.PULSES:
        t = ch.get((key[0], key[0], "min_pulse_width"), {}).get("tables", {}).get(key[1])
        if t is not None:
            plan[key] = (moved(float(t[2][0, PULSE_POINT])), float(t[0][PULSE_POINT]), 0.0)
    return plan


def problems(cell, corner, entry, results, leak_states=()):
    """Problem lines of one flop entry from the results of jobs() ({key: result})."""
    ch = entry["checks"]
    tr_c, load, _ = _anchor(entry, ("CLK", "Q", "rising_edge"), "cell_rise", CLOCK_POINT)
    tr_r, load_r, _ = _anchor(entry, ("RESET_B", "Q", "clear"), "cell_fall", RESET_POINT)
    clock = results[("clock", tr_c, load)]
    resets = {hi: results[reset_key(hi, tr_r, load_r)] for hi in (False, True)}
    out = _clock_problems(cell, corner, ch, clock) + _reset_problems(cell, corner, entry, resets)
    out += _trial_problems(cell, corner, entry, results, clock, resets[False], load)
    out += _cap_problems(cell, corner, entry, clock, resets) + _power_problems(cell, corner, entry, clock, tr_c)
    if leak_states:
        out += leak_problems(cell, corner, entry, results[("leakage", *leak_states)])
    return out


TABLE_OF = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
            "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}


def _by_edge(readings, out):
    """{"rise" | "fall": edge_reading} of output `out` over the named events of a bench."""
    got = {}
    for ev in readings["out"].values():
        r = ev.get(out)
        if r is not None:
            got.setdefault(r["edge"], r)
    return got


def _clock_problems(cell, corner, ch, clock):
    out = []
    for o in ("Q", "Q_N"):
        group = ch.get(("CLK", o, "rising_edge"))
        if group is None:
            out.append(f"{corner.name}: {cell} CLK->{o} rising_edge: no such group")
            continue
        sim = _by_edge(clock, o)
        if set(sim) != {"rise", "fall"}:
            out.append(f"{corner.name}: {cell} CLK->{o} rising_edge: the clock bench did not switch it both ways")
            continue
        if group["sense"] != "non_unate":
            out.append(f"{corner.name}: {cell} CLK->{o} rising_edge: timing_sense {group['sense']}, simulated "
                       "non_unate (the output rises and falls on the clock's rise)")
        for name, t in group["tables"].items():
            edge, what = TABLE_OF[name]
            _, _, lib = _point(t, CLOCK_POINT)
            if verdict.off(lib, sim[edge][what]):
                out.append(verdict.problem(corner.name, cell, f"CLK->{o} rising_edge {name}", lib, sim[edge][what]))
    return out


def reset_arc(out):
    """The clear (Q, cell_fall) or preset (Q_N, cell_rise) group key of the flop."""
    return ("RESET_B", out, "clear" if out == "Q" else "preset")


def _reset_problems(cell, corner, entry, resets):
    """Clear and preset: the unconditional group against the larger clock state, each `when`
    group of check_states against its own."""
    out = []
    states = entry.get("check_states", {})
    for o in ("Q", "Q_N"):
        key = reset_arc(o)
        group = entry["checks"].get(key)
        sims = {hi: resets[hi]["out"].get("reset", {}).get(o) for hi in (False, True)}
        if group is None or None in sims.values():
            out.append(f"{corner.name}: {cell} RESET_B->{o} {key[2]}: no such group or no simulated edge")
            continue
        sense = "positive_unate" if sims[False]["edge"] == "fall" else "negative_unate"
        if group["sense"] != sense:
            out.append(f"{corner.name}: {cell} RESET_B->{o} {key[2]}: timing_sense {group['sense']}, simulated {sense}")
        for name, t in group["tables"].items():
            edge, what = TABLE_OF[name]
            _, _, lib = _point(t, RESET_POINT)
            worst = max(sims[hi][what] for hi in sims)
            if edge != sims[False]["edge"]:
                out.append(f"{corner.name}: {cell} RESET_B->{o} {key[2]} {name}: the output's edge on RESET_B's "
                           f"fall is a {sims[False]['edge']}")
            elif verdict.out_of_bound(lib, worst):
                out.append(verdict.problem(corner.name, cell, f"RESET_B->{o} {key[2]} {name} (the worse of CLK low "
                                         f"{sims[False][what]:.4f} / high {sims[True][what]:.4f})", lib, worst))
        for when, group in states.get(key, {}).items():
            out += _state_problems(cell, corner, o, key, when, group, sims)
    return out


def _state_problems(cell, corner, o, key, when, group, sims):
    """One `when` group of clear or preset (check_states: {when: dict(sense, tables, ...)} or
    {when: tables}) against the simulation at its clock level."""
    if when not in CLK_STATES:
        return [f"{corner.name}: {cell} RESET_B->{o} {key[2]}: when \"{when}\" is not a clock level"]
    sim, out = sims[CLK_STATES[when]], []
    tables = group.get("tables", group)
    sense = "positive_unate" if sim["edge"] == "fall" else "negative_unate"
    if group.get("sense", sense) != sense:
        out.append(f"{corner.name}: {cell} RESET_B->{o} {key[2]} when {when}: timing_sense {group['sense']}, "
                   f"simulated {sense}")
    for name, t in tables.items():
        _, _, lib = _point(t, RESET_POINT)
        if verdict.off(lib, sim[TABLE_OF[name][1]]):
            out.append(verdict.problem(corner.name, cell, f"RESET_B->{o} {key[2]} when {when} {name}", lib,
                                       sim[TABLE_OF[name][1]]))
    return out


def _relaxed(key, clock, reset_low):
    """(Q, Q_N) delays of the same response with relaxed timing: a capture of the trial's new
    value in the clock bench, or the clear with CLK low for a RESET_B pulse; None for removal."""
    spec = fb.PULSES.get(key) or fb.TRIALS[key]
    newq = spec[-1]
    if newq is None:
        return None
    src = reset_low["out"]["reset"] if key[0] == "RESET_B" else clock["out"]["q1" if newq else "q0"]
    if src["Q"] is None or src["Q_N"] is None:
        raise WardrowError(f"no relaxed delay for {' '.join(map(str, key))}")
    return src["Q"]["delay"], src["Q_N"]["delay"]


def _trial_problems(cell, corner, entry, results, clock, reset_low, load):
    """Each constraint: the unsafe trial must fail (for one data value at least), the safe one
    pass (for every data value)."""
    out, verdicts = [], {}
    for key, (values, tr_k, tr_c) in trial_plan(entry).items():
        r = results[("trial", *key, *values, tr_k, tr_c, load)]
        unsafe, safe = fb.trial_verdicts(r["meas"], r["marks"], corner.vdd, _relaxed(key, clock, reset_low))
        name = key[:2] if key in fb.PULSES else key
        verdicts.setdefault(name, []).append((key, values, unsafe, safe))
    for name, runs in verdicts.items():
        what = f"{name[0]} min_pulse_width {name[1]}" if len(runs[0][0]) == 3 else " ".join(name)
        lib = (runs[0][1][0] + runs[0][1][1]) / 2                     # the table value
        if all(u[0] for _, _, u, _ in runs):
            notes = "; ".join(f"{_data(k)}{u[1]}" for k, _, u, _ in runs)
            out.append(f"{corner.name}: {cell} {what}: Liberty {lib:.4f} ns moved to the unsafe side "
                       f"({runs[0][1][0]:.4f} ns) still passes ({notes}): the value is too large")
        for k, v, _, sf in runs:
            if not sf[0]:
                out.append(f"{corner.name}: {cell} {what}: Liberty {lib:.4f} ns moved to the safe side "
                           f"({v[1]:.4f} ns) fails ({_data(k)}{sf[1]}): the value is too small")
    return out


def _data(key):
    return f"D = {key[2]}: " if len(key) == 3 and key[0] == "CLK" else ""


def _cap_problems(cell, corner, entry, clock, resets):
    """capacitance = (largest rising + largest falling edge charge) / 2 / VDD of each input."""
    charges = {}
    for bench in (clock, resets[False], resets[True]):
        for pin, by in bench["charge"].items():
            for edge, qs in by.items():
                charges.setdefault(pin, {"rise": [], "fall": []})[edge] += qs
    out = []
    for pin, lib in entry["caps"].items():
        q = charges.get(pin, {})
        if not q.get("rise") or not q.get("fall"):
            out.append(f"{corner.name}: {cell} pin {pin} capacitance: no simulated edge of both kinds")
            continue
        sim = (max(q["rise"]) + max(q["fall"])) / 2 / corner.vdd
        if verdict.off(lib, sim):
            out.append(verdict.problem(corner.name, cell, f"pin {pin} capacitance", lib, sim, "pF"))
    return out


def _power_problems(cell, corner, entry, clock, tr_c):
    """The clock pin's rise_power / fall_power: the mean supply energy of its edges in the clock
    bench that switch no output (the header's definition)."""
    out = []
    for name, t in entry["pin_power"].get("CLK", {}).items():
        edge = "rise" if name == "rise_power" else "fall"
        i = [k for k, x in enumerate(t[0]) if abs(x - tr_c) < 1e-9]
        es = clock["energy"].get("CLK", {}).get(edge, [])
        if not i or not es:
            out.append(f"{corner.name}: {cell} CLK internal {name}: no table point at {tr_c} ns or no simulated edge")
            continue
        lib, sim = float(t[2][0, i[0]]), sum(es) / len(es)
        if verdict.off(lib, sim):
            out.append(verdict.problem(corner.name, cell, f"CLK internal {name} at {tr_c} ns", lib, sim, "pJ"))
    return out


def state_when(state):
    """The (Q, D, CLK, RESET_B) of a state as {pin: 0/1} (Q as the Liberty's `when` names it)."""
    return dict(zip(("Q", "D", "CLK", "RESET_B"), state))


def leak_problems(cell, corner, entry, sims):
    """leakage_power of every simulated state (the state must hold at the operating point);
    cell_leakage_power when the states cover every `when` of the Liberty."""
    from .logic import literals
    out, seen = [], {}
    for when, lib in entry["leakage"].items():
        lit = literals(when)
        st = next((s for s in sims if state_when(s) == lit), None)
        if st is None:
            continue
        value, vq = sims[st]
        seen[when] = value
        if (vq > corner.vdd / 2) != bool(st[0]):
            out.append(f"{corner.name}: {cell} leakage when {when}: the state did not hold (Q at {vq:.3f} V)")
        elif verdict.off(lib, value):
            out.append(verdict.problem(corner.name, cell, f"leakage_power when {when}", lib, value, "nW"))
    if seen and len(seen) == len(entry["leakage"]):
        mean = sum(seen.values()) / len(seen)
        if verdict.off(entry["cell_leakage"], mean):
            out.append(verdict.problem(corner.name, cell, "cell_leakage_power (mean of the states)",
                                     entry["cell_leakage"], mean, "nW"))
    return out
