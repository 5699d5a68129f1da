"""Combinational cells against an independent simulation of their extracted netlist.

Per arc and side state one deck: the extracted instance on its own supply, side inputs on DC
sources at the state's levels, the input on a PWL source that rises at T0 and falls a window
later (linear ramps whose 20-80 % time is the table's transition), the output on a capacitor at
the table's load. The `.meas` lines read, per window (input edge to the next input edge):
  delay       input 50 % -> output 50 % (rise/fall named by the output's edge)
  transition  output 20 % <-> 80 %
  energy      -VDD x integral of I(VDD), minus C_load VDD^2 when the output rises (the Liberty
              header's definition of internal energy)
  charge      integral of the input source's current (input capacitance = mean of the rise and
              fall charge / VDD, largest over the pin's states, as the header defines it; the
              window runs until the next edge, so the Miller charge is all counted)
  sense       does the output rise when the input rises?
Leakage: every input state on its own instance of one DC operating point of the netlist's DC
form (deck.dc_form), VSS of each on its own 0 V source at ground: VDD x that current (the
header's definition), outputs unloaded.

Compared (verdict.off, 10 %): each `when` group against its own state, the default group against
the worst (largest) state, timing_sense per group, internal energy per group, capacitance of
every input whose arcs are simulated, leakage per `when` and cell_leakage_power (mean of all
states)."""
import itertools

from . import logic, verdict
from .deck import Wave, dc_form, include, instance, run, subckt_ports

T0 = 1e-9                     # first input edge
HOLD = 8e-9                   # steady input after a ramp, at no load
HOLD_PER_PF = 150e-9          # plus this per pF of load per unit drive (slow edges at ss)
SETTLE = 0.02                 # an output must end a window within 2 % of VDD of its rail
OPTIONS = ".options reltol=1e-5"           # delays and transitions within 1 % of reltol 1e-4 trtol 1
TMAX = 0.5e-9                 # largest step: the ramps are breakpoints, reltol sets the steps on edges
# the default abstol: Newton's last step lands far below it (fA leakages equal to 7 digits with
# abstol 1e-14); 1e-15 and below leave operating points at ff -40 C unsolved
LEAK_OPTIONS = ".options abstol=1e-12"
POINTS = ((3, 0), (1, 4))     # (transition, load) grid indices: 0.4 ns x 0.005k (the capacitance
                              # point) and 0.1 ns x 0.06k
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ports_in(entry):
    return [p for p, d in entry["pins"].items() if d == "input"]


def arc_deck(corner, netlist, inputs, pin, out, side, tr_ns, load_pf, drive):
    """Deck text of one arc in one side state at one point, and its time marks."""
    vdd, tr = corner.vdd, tr_ns * 1e-9
    hold = HOLD + HOLD_PER_PF * load_pf / drive
    w = Wave(0.0)
    t1 = T0
    in1 = w.to(t1, vdd, tr)
    t2 = t1 + tr / 0.6 + hold
    in2 = w.to(t2, 0.0, tr)
    t3 = t2 + tr / 0.6 + hold
    nets = {"VDD": "vdd", "VSS": "0", pin: "a", out: "y"}
    # side inputs on their own source: their gates' coupling charge is not the cell's supply energy
    nets.update({p: ("hi" if side[p] else "0") for p in inputs if p != pin})
    for p in subckt_ports(netlist)[1]:
        nets.setdefault(p, f"open_{p.lower()}")
    lines = [f"* xcheck {pin}->{out} {logic.when_of(side) or '-'} {tr_ns} ns {load_pf} pF", corner.models(),
             f".temp {corner.temp:g}", OPTIONS, include(netlist), f"Vdd vdd 0 {vdd:g}",
             f"Vhi hi 0 {vdd:g}", f"Vin a 0 {w.pwl()}", instance("1", netlist, nets), f"Cload y 0 {load_pf:g}p",
             f".tran {tr / 20:.4g} {t3:.9g} 0 {TMAX:g}"]
    for n, (ta, tb) in enumerate(((t1, t2), (t2, t3)), 1):
        lines += [f".meas tran v{n} FIND v(y) AT={tb - 1e-12:.9g}",
                  f".meas tran e{n} INTEG i(vdd) FROM={ta:.9g} TO={tb:.9g}",
                  f".meas tran q{n} INTEG i(vin) FROM={ta:.9g} TO={tb:.9g}"]
        for lvl in (20, 50, 80):
            lines.append(f".meas tran c{lvl}_{n} WHEN v(y)={vdd * lvl / 100:.6g} TD={ta:.9g} CROSS=1")
    lines += [f".meas tran v0 FIND v(y) AT={t1:.9g}", ".end"]
    return "\n".join(lines) + "\n", (in1, in2)


def readings(meas, marks, corner, load_pf):
    """{sense, rise: {delay, transition, energy}, fall: {...}, charge: {rise, fall}, bad} of one
    run: delay/transition ns, energy pJ, charge pC; `bad` names what could not be read."""
    vdd = corner.vdd
    need = ["v0", "v1", "v2"] + [f"c{lvl}_{n}" for n in (1, 2) for lvl in (20, 50, 80)] \
        + [f"{k}{n}" for n in (1, 2) for k in "eq"]
    missing = [k for k in need if k not in meas]
    if missing:
        return dict(bad=f"no {missing[0]} (the output did not switch)")
    levels = [meas["v0"], meas["v1"], meas["v2"]]
    rails = [0.0 if v < vdd / 2 else vdd for v in levels]
    if any(abs(v - r) > SETTLE * vdd for v, r in zip(levels, rails)) or rails[0] == rails[1] or rails[1] == rails[2]:
        return dict(bad="output did not settle to its rails at the window ends "
                        f"({' '.join(f'{v:.3f}' for v in levels)} V)")
    out = dict(sense="positive_unate" if rails[1] > rails[0] else "negative_unate", bad="",
               charge=dict(rise=-meas["q1"] * 1e12, fall=meas["q2"] * 1e12))
    for n, t_in in ((1, marks[0]), (2, marks[1])):
        edge = "rise" if rails[n] > rails[n - 1] else "fall"
        energy = -vdd * meas[f"e{n}"] * 1e12 - (load_pf * vdd * vdd if edge == "rise" else 0.0)
        out[edge] = dict(delay=(meas[f"c50_{n}"] - t_in) * 1e9,
                         transition=abs(meas[f"c80_{n}"] - meas[f"c20_{n}"]) * 1e9, energy=energy)
    return out


def leak_deck(corner, netlist, inputs, states):
    """One DC operating point of one instance per input state; prints l<i> = VSS current (A)."""
    lines = [f"* xcheck leakage", corner.models(), f".temp {corner.temp:g}", LEAK_OPTIONS, include(netlist),
             f"Vdd vdd 0 {corner.vdd:g}", f"Vhi hi 0 {corner.vdd:g}"]
    for i, s in enumerate(states):
        nets = {"VDD": "vdd", "VSS": f"vss{i}", **{p: ("hi" if s[p] else "0") for p in inputs}}
        for p in subckt_ports(netlist)[1]:
            nets.setdefault(p, f"open{i}_{p.lower()}")
        lines += [instance(str(i), netlist, nets), f"Vs{i} vss{i} 0 0"]
    lines += [".control", "op"] + [f"let l{i} = i(vs{i})" for i in range(len(states))] \
        + [f"print l{i}" for i in range(len(states))] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_states(entry, pin, out):
    """Every side state in which `out` follows `pin`, from the Liberty's own function."""
    return logic.sensitizing(entry["functions"][out], pin, ports_in(entry))


def _first_table(entry, arc):
    groups = entry["arcs"][arc]
    return (groups.get("") or next(iter(groups.values())))["cell_rise"]


def jobs(corner, netlist, entry, arcs):
    """{key: make(folder)} of every run the checks of `arcs` ((pin, out) pairs) need."""
    ins, out = ports_in(entry), {}
    # the drive k: the first load index is 0.005 x k pF (the header's grid)
    drive = _first_table(entry, arcs[0])[1][0] / 0.005 if arcs else 1.0
    for pin, o in arcs:
        i1, i2, _ = _first_table(entry, (pin, o))
        for side in arc_states(entry, pin, o):
            for p in POINTS:
                tr, load = float(i1[p[0]]), float(i2[p[1]])
                out[("arc", pin, o, logic.when_of(side), tr, load)] = _arc_job(corner, netlist, ins, pin, o, side, tr,
                                                                                load, drive)
    states = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
    out[("leakage",)] = lambda folder: _leak_run(corner, netlist, ins, states, folder)
    return out


def _arc_job(corner, netlist, ins, pin, o, side, tr, load, drive):
    def make(folder):
        deck, marks = arc_deck(corner, netlist, ins, pin, o, side, tr, load, drive)
        return readings(run(deck, folder)[0], marks, corner, load)
    return make


def _leak_run(corner, netlist, ins, states, folder):
    dc = dc_form(netlist, f"{folder}/dc.spice")
    m, _ = run(leak_deck(corner, dc, ins, states), folder)
    return {logic.when_of(s): m[f"l{i}"] * corner.vdd * 1e9 for i, s in enumerate(states)}


def problems(cell, corner, entry, results, arcs):
    """Problem lines of one combinational entry from the results of jobs()."""
    out = []
    for arc in arcs:
        out += _arc_problems(cell, corner, entry, arc, results)
    out += _cap_problems(cell, corner, entry, arcs, results) + _leak_problems(cell, corner, entry, results)
    return out


def _sims(entry, arc, point, results):
    """({when: readings} of every sensitizing state at a grid point, (transition, load))."""
    i1, i2, _ = _first_table(entry, arc)
    tr, load = float(i1[point[0]]), float(i2[point[1]])
    return {logic.when_of(s): results[("arc", *arc, logic.when_of(s), tr, load)]
            for s in arc_states(entry, *arc)}, (tr, load)


def _expected(sims, when):
    """The readings a group stands for: its own state's, or for the default group the worst
    (largest) over the states of each quantity; its sense, non_unate when the states differ."""
    if when:
        return _state(sims, when)
    senses = {r["sense"] for r in sims.values()}
    worst = {e: {k: max(r[e][k] for r in sims.values()) for k in ("delay", "transition")} for e in ("rise", "fall")}
    return dict(worst, sense=senses.pop() if len(senses) == 1 else "non_unate")


def _state(sims, when):
    """The readings of the state a `when` names (literals in any order), or None."""
    lit = logic.literals(when)
    return next((r for w, r in sims.items() if logic.literals(w) == lit), None)


def _arc_problems(cell, corner, entry, arc, results):
    out, name = [], f"{arc[0]}->{arc[1]}"
    for point in POINTS:
        sims, (tr, load) = _sims(entry, arc, point, results)
        bad = [f"{w or 'default'}: {r['bad']}" for w, r in sims.items() if r["bad"]]
        if bad:
            out.append(f"{corner.name}: {cell} {name} at {tr} ns, {load} pF: {bad[0]}")
            continue
        for when, tables in entry["arcs"][arc].items():
            exp = _expected(sims, when)
            label = f"{name}{' when ' + when if when else ''}"
            if exp is None:
                out.append(f"{corner.name}: {cell} {label}: the when is not a sensitizing side state")
                continue
            sense = entry["sense"][arc][when]
            if point == POINTS[0] and sense != exp["sense"]:
                out.append(f"{corner.name}: {cell} {label}: timing_sense {sense}, simulated {exp['sense']}")
            for t, (edge, what) in zip(TABLES, (("rise", "delay"), ("fall", "delay"), ("rise", "transition"),
                                                 ("fall", "transition"))):
                if t in tables:
                    lib = float(tables[t][2][point])
                    if verdict.off(lib, exp[edge][what]):
                        out.append(verdict.problem(corner.name, cell, f"{label} {t} at {tr} ns, {load} pF", lib,
                                                 exp[edge][what]))
        out += _energy_problems(cell, corner, entry, arc, sims, point, (tr, load))
    return out


def _energy_problems(cell, corner, entry, arc, sims, point, where):
    """rise_power / fall_power per group: its own state, or the mean over the states for a
    default group (energy is averaged, not bounded). A fall energy is a small difference of
    charges of the size of the total, so the 10 % is at least 1 % of the state's rise plus |fall|."""
    out = []
    for when, tables in entry["energy"].get(arc, {}).items():
        group = [_state(sims, when)] if when else list(sims.values())
        if None in group:
            out.append(f"{corner.name}: {cell} {arc[0]}->{arc[1]} internal_power when {when}: not a sensitizing state")
            continue
        for name, t in tables.items():
            edge = "rise" if name == "rise_power" else "fall"
            sim = sum(r[edge]["energy"] for r in group) / len(group)
            total = sum(r["rise"]["energy"] + abs(r["fall"]["energy"]) for r in group) / len(group)
            lib = float(t[2][point])
            if verdict.off(lib, sim, floor=0.10 * total):
                out.append(verdict.problem(corner.name, cell, f"{arc[0]}->{arc[1]}{' when ' + when if when else ''} "
                                         f"{name} at {where[0]} ns, {where[1]} pF", lib, sim, "pJ"))
    return out


def pin_caps(readings, vdd):
    """{pin: the largest (rise + fall charge) / 2 / VDD over its readings} of [(pin, readings)]
    (the header's pin capacitance: the worst over the pin's arcs and side states)."""
    caps = {}
    for pin, r in readings:
        if not r["bad"]:
            c = (r["charge"]["rise"] + r["charge"]["fall"]) / 2 / vdd
            caps[pin] = max(caps.get(pin, c), c)
    return caps


def _cap_problems(cell, corner, entry, arcs, results):
    """capacitance of every input with simulated arcs (pin_caps at the first point, the
    capacitance point)."""
    out = []
    caps = pin_caps([(arc[0], r) for arc in arcs for r in _sims(entry, arc, POINTS[0], results)[0].values()],
                    corner.vdd)
    for pin, sim in caps.items():
        if verdict.off(entry["caps"][pin], sim):
            out.append(verdict.problem(corner.name, cell, f"pin {pin} capacitance", entry["caps"][pin], sim, "pF"))
    return out


def _leak_problems(cell, corner, entry, results):
    """leakage_power per `when` (its state), cell_leakage_power (mean over every input state)."""
    sims, out = results[("leakage",)], []
    order = ports_in(entry)
    for when, lib in entry["leakage"].items():
        lit = logic.literals(when)
        key = logic.when_of({p: lit[p] for p in order if p in lit}) if set(lit) == set(order) else None
        if key not in sims:
            out.append(f"{corner.name}: {cell} leakage when \"{when}\": not a full input state")
        elif verdict.off(lib, sims[key]):
            out.append(verdict.problem(corner.name, cell, f"leakage_power when {when}", lib, sims[key], "nW"))
    mean = sum(sims.values()) / len(sims)
    if verdict.off(entry["cell_leakage"], mean):
        out.append(verdict.problem(corner.name, cell, "cell_leakage_power (mean of the states)", entry["cell_leakage"],
                                 mean, "nW"))
    return out
