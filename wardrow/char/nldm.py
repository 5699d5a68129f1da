"""NLDM characterization of one EXTRACTED cell at one corner.

Timing (`timing`): the circuit holds one instance of the extracted subcircuit per arc it is given
(indices into arcs_of: one per sensitizing side state of every arc, wardrow.char.delay.state_arcs;
an a22oi A1 arc has three, (B1, B2) in 00, 01, 10), each on its own supply VDD<a>, its input on its
own PWL source VIN<a>, its output on its own load CL<a>, side inputs tied to that state. The control
script walks the (input transition, load) points: `alter` every VIN<a> ramp and CL<a>, one small
`tran`, the measurements, `destroy all`. A point costs one small transient, not a share of one huge
one. The characterization gives every arc and state its own process (`arc_timing`): a transient's
cost grows faster than its instance count (the time step serves every instance at once).

Waveform per point: the input starts at 0, ramps 0 -> VDD at T0 and VDD -> 0 at T1 (linear,
0-100 % ramp = slew / (HI - LO), so its 20-80 % time is exactly the table index); window 1 =
[T0, T1), window 2 = [T1, T2); each ramp is followed by HOLD + HOLD_PER_PF x load / drive
of steady input. Accuracy is set by OPTIONS (reltol, trtol), not by a small fixed step. Measured (thresholds LO/HI for slews, MID for delay):
  delay      v(in) MID -> v(out) MID (rise/fall named by the OUTPUT transition)
  transition v(out) LO -> HI (rise) or HI -> LO (fall), reported as is (slew derate 1.0)
  energy     E = -VDD * integral I(VDD<a>) over the window of that output transition, minus
             C_load * VDD^2 for the output rise (the energy the supply puts into the load's
             charge; a rise plus a fall then sums to the total minus C_load VDD^2, which is
             the switching energy the tools add themselves as 2 x C V^2 / 2)
  pin cap    C = -integral I(VIN<a>) over a window / VDD (charge the driver delivers, Miller and
             internal-node charge included) at CAP_POINT; rise from the input-rise window
  settling   v(out) at the end of each window within SETTLE * VDD of its rail, else an error.
The two integrals are read from charge integrators (a current-controlled current source into a
capacitor, _charge), exact whatever the time steps.

Leakage (`leakage`, its own ngspice process) on the DC form of the extracted netlist (dc_netlist:
R shorted, C open, devices with their extracted geometry): ONE instance, each input on its own source; per
input state `reset`, `alter` the inputs, a DC operating point (abstol 1e-14 A). The current is read
on the rail at the simulator's ground: VSS for the Liberty, VDD for the re-check. A branch current
of a source at 3.3 V resolves no better than about 10 fA in double precision (seen: I(VDD) exactly 0
with 16.8 fA into VSS, inv_1 A=0), the size of the leakage itself at 27 C; at 0 V it is exact.
Without `reset` each point starts from the previous state's solution and ngspice 45 can settle on
a wrong one (nor4_2 at tt 27 C: 1.5 fA where a fresh solve gives 93 fA). Cells whose extracted
netlist holds no transistor (tap, fill) leak 0; tie cells, whose unloaded output leaves no DC path
between the rails in the models, may read exactly 0; a cell with inputs reading 0 is an error.
Gate leakage of the thick oxide into the inputs is not included.

Any measurement that fails raises WardrowError naming cell, arc, corner and grid point: no zero
or placeholder ever reaches a table.
"""
import itertools
import re
from pathlib import Path

from .. import WardrowError
from . import spice
from .delay import state_arcs
from ..verify.extract import read_subckt

LO, MID, HI = 0.2, 0.5, 0.8
SLEWS_NS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 3.0)              # 20-80 % input transition
LOADS_PF_X1 = (0.005, 0.01, 0.02, 0.035, 0.06, 0.1, 0.16)     # drive-1 loads, scaled by drive
CAP_POINT = (3, 0)
SETTLE = 0.02
T0 = 1e-9
HOLD = 10e-9                      # time after a ramp ends before the next edge, at no load,
HOLD_PER_PF = 400e-9              # plus this per pF of load per unit drive (the 4-high stacks at ss)
TMAX = HOLD                       # largest transient step: one no-load hold. The ramps are
                                  # breakpoints and the edges set their own steps (reltol, trtol);
                                  # 1 ns before: up to 150 steps of a quiet hold (delays within
                                  # 0.2 %, transitions within 0.5 % of it; 1.16x faster)
RAMP_STEP = 1e-9                  # tran's tstep is a 20th of the ramp, of at most this ramp
QGAIN = 1e-6                      # charge integrators: current gain = capacitance (F), so v = charge
                                  # (C); the small gain keeps their charge far below chgtol, out of
                                  # the step control
LEAK_OPTIONS = ".options abstol=1e-14"   # currents of fA: the default abstol is 1 pA
OPTIONS = ".options reltol=1e-4 trtol=1"   # error against 0.02 ns steps: delay < 0.5 %, slew < 1.1 %
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def drive(cell):
    """Drive strength from the name suffix (_1, _2, _4, _8); 1 for cells without one."""
    m = re.search(r"_(\d+)$", cell.name)
    return int(m.group(1)) if m else 1


def loads_pf(cell):
    return tuple(round(l * drive(cell), 6) for l in LOADS_PF_X1)


def arcs_of(cell):
    """Timing arcs of a cell, one per sensitizing side state (delay.state_arcs; [] for tap, fill
    and tie cells)."""
    return state_arcs(cell) if cell.pins_in and cell.outputs else []


def arc_text(cell, arc):
    """'A1->Y' for an arc with one sensitizing state, 'A1->Y (B1=0 B2=1)' for one of several."""
    pin, out, side = arc[:3]
    one = sum(1 for a in arcs_of(cell) if a[:2] == (pin, out)) == 1
    return f"{pin}->{out}" + ("" if one else " (" + " ".join(f"{p}={v}" for p, v in side.items()) + ")")


def states(cell):
    """Every input state (tuples over pins_in, truth-table order)."""
    return list(itertools.product((0, 1), repeat=len(cell.pins_in)))


def point_text(slew_ns, load_pf):
    return f"input transition {slew_ns:g} ns, load {load_pf:g} pF"


def _netlist(cell, netlist, corner):
    name, ports, text = read_subckt(netlist)
    if name != cell.name:
        raise WardrowError(f"{cell.name} at {corner}: netlist {netlist} holds {name}")
    return name, ports, text


def _inst(where, tag, name, ports, conn):
    try:
        return f"X{tag} {' '.join(conn[p] for p in ports)} {name}"
    except KeyError as e:
        raise WardrowError(f"{where}: extracted port {e} not known to the bench") from None


def timing(cell, netlist, corner, section, vdd, temp, run_dir, points, arc_ids=None, timeout=3600,
           options=OPTIONS):
    """Simulate the arcs `arc_ids` (indices into arcs_of(cell); default all) at every
    (slew_ns, load_pf) of `points` (simulator accuracy `options`). Return {(arc, point index): dict(delay {r,f} ns,
    transition {r,f} ns, energy {r,f} pJ, cap {rise,fall} pF)}."""
    name, ports, text = _netlist(cell, netlist, corner)
    where = f"{cell.name} at {corner}"
    todo = arcs_of(cell)
    ids = list(range(len(todo))) if arc_ids is None else list(arc_ids)
    h, lo, hi = MID * vdd, LO * vdd, HI * vdd
    deck = [f"* nldm timing {name} {corner}: {section} {vdd:g} V {temp:g} C", spice.models(section),
            f".temp {temp}", options, text, f"VHI hi 0 {vdd}"]
    for a in ids:
        pin, out, side, _ = todo[a]
        conn = {p: ("hi" if v else "0") for p, v in side.items()}
        conn.update({pin: f"in{a}", out: f"out{a}", "VDD": f"vd{a}", "VSS": "0"})
        for p in ports:
            conn.setdefault(p, f"x{a}_{p}")
        deck += [f"VDD{a} vd{a} 0 {vdd}", f"VIN{a} in{a} 0 PWL(0 0 1n 0)", f"CL{a} out{a} 0 1f",
                 _inst(where, a, name, ports, conn)]
        for q, src in (("qe", "VDD"), ("qi", "VIN")):     # charge integrators of the two sources
            deck += [f"F{q}{a} 0 {q}{a} {src}{a} {QGAIN:g}", f"C{q}{a} {q}{a} 0 {QGAIN:g}", f".ic v({q}{a})=0"]
    ctl = [".control"]
    meas = {}                     # tag -> (kind, arc, point, output edge, input edge)
    for n, (slew, load) in enumerate(points):
        ramp = slew * 1e-9 / (HI - LO)
        hold = HOLD + HOLD_PER_PF * load / drive(cell)
        t1 = T0 + ramp + hold
        t2 = t1 + ramp + hold
        pwl = f"[ 0 0 {T0:.6g} 0 {T0 + ramp:.6g} {vdd} {t1:.6g} {vdd} {t1 + ramp:.6g} 0 ]"
        ctl.append(f"echo WARDROW-POINT {n}")
        for a in ids:
            ctl += [f"alter @VIN{a}[pwl] = {pwl}", f"alter CL{a} = {load:.6g}p"]
        ctl.append(f"tran {min(RAMP_STEP, ramp) / 20:.6g} {t2:.6g} 0 {TMAX:g}")
        for a in ids:
            pos = todo[a][3]
            for w, (inedge, oedge, ta, tb) in enumerate((("rise", "rise" if pos else "fall", T0, t1),
                                                         ("fall", "fall" if pos else "rise", t1, t2))):
                tg = f"a{a}p{n}w{w}"
                a0, a1 = (lo, hi) if oedge == "rise" else (hi, lo)
                ctl += [f"meas tran d{tg} trig v(in{a}) val={h:g} {inedge}=1 targ v(out{a}) val={h:g} {oedge}=1",
                        f"meas tran t{tg} trig v(out{a}) val={a0:g} {oedge}=1 targ v(out{a}) val={a1:g} {oedge}=1",
                        *_charge(f"q{tg}", f"qe{a}", ta, tb), *_charge(f"c{tg}", f"qi{a}", ta, tb),
                        f"meas tran v{tg} find v(out{a}) at={tb - 1e-12:.6g}"]
                for kind in "dtqcv":
                    meas[kind + tg] = (kind, a, n, oedge[0], inedge)
        ctl += [f"print {' '.join(k for k in meas if k[1:].startswith(f'a{a}p{n}w'))}" for a in ids]
        ctl.append("destroy all")
    ctl += ["quit", ".endc", ".end"]
    run_dir = Path(run_dir)

    def fail(tag, why):
        kind, a, n, e, _ = meas[tag]
        raise WardrowError(f"{where}: arc {arc_text(cell, todo[a])} (output {'rise' if e == 'r' else 'fall'}) at "
                           f"{point_text(*points[n])}: {why} ({run_dir})")

    vals, log = spice.run("\n".join(deck + ctl) + "\n", run_dir, timeout=timeout, check=False)
    for line in log.splitlines():            # a measurement ngspice could not make
        m = re.search(r"\b([dt]a\d+p\d+w\d)\b", line)
        if m and m.group(1) in meas and re.search(r"fail|error", line, re.I):
            fail(m.group(1), "output never crosses its threshold")
    for tag in meas:
        if tag not in vals:
            n = meas[tag][2]
            last = [int(m) for m in re.findall(r"^WARDROW-POINT (\d+)", log, re.M)]
            why = spice.first_error(log) or f"ngspice gave no {tag}"
            if last and last[-1] <= n:
                why = f"simulation stopped ({why})"
            fail(tag, why)
    res = {}
    for tag, (kind, a, n, e, inedge) in meas.items():
        v = vals[tag]
        r = res.setdefault((a, n), dict(delay={}, transition={}, energy={}, cap={}))
        load = points[n][1]
        if kind == "d":                      # may be negative: slow input, strong cell, light load
            r["delay"][e] = v * 1e9
        elif kind == "t":
            if not v > 0:
                fail(tag, f"transition {v:g} s")
            r["transition"][e] = v * 1e9
        elif kind == "q":
            r["energy"][e] = (-v * vdd - (load * 1e-12 * vdd * vdd if e == "r" else 0.0)) * 1e12
        elif kind == "c":
            r["cap"][inedge] = (-v if inedge == "rise" else v) / vdd * 1e12
        elif kind == "v":
            rail = vdd if e == "r" else 0.0
            if abs(v - rail) > SETTLE * vdd:
                fail(tag, f"output at {v:.3f} V, not settled to {rail:g} V at the end of the window")
    return res


def _charge(name, node, ta, tb):
    """Control lines that set `name` to the charge a source delivered from ta to tb: the rise of
    its integrator node (v = charge, see QGAIN), read where the circuit rests (at tb less 1 ps,
    inside the simulated time, like the settling check). The integrator is
    part of the circuit, integrated by the simulator's own method step by step, so the charge is
    exact whatever the steps; `meas integ` of the branch current missed up to 5 % of it (its
    trapezoids disagree with the backward-Euler steps after each ramp corner)."""
    return [f"meas tran {name}s find v({node}) at={ta:.6g}", f"meas tran {name}e find v({node}) at={tb - 1e-12:.6g}",
            f"let {name} = {name}e - {name}s"]


def dc_netlist(text):
    """The extracted subcircuit for a DC operating point: every R of the extracted network shorted
    (its node merged into a port or its neighbour: at leakage currents the drop is below 1e-12 V),
    every C dropped (open in DC), devices kept with their extracted geometry. The split nodes of
    the full network leave ff -40 C operating points unsolvable in ngspice 45 (nand4_2 with all
    inputs low: gmin and source stepping fail) where this one solves at once."""
    lines = text.splitlines()
    a = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    b = next(i for i, l in enumerate(lines) if i > a and l.lower().startswith(".ends"))
    ports = set(lines[a].split()[2:])
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for l in lines[a + 1:b]:
        t = l.split()
        if t and t[0][0].upper() == "R":
            x, y = find(t[1]), find(t[2])
            if x != y:
                if x in ports and y in ports:
                    raise WardrowError(f"ports {x} and {y} joined by a resistor in the extracted netlist")
                keep, drop = (x, y) if x in ports or (y not in ports and x < y) else (y, x)
                parent[drop] = keep
    body = []
    for l in lines[a + 1:b]:
        t = l.split()
        if t and t[0][0].upper() == "X":
            n = next(i for i, w in enumerate(t) if w.startswith("sg13_"))
            body.append(" ".join([t[0]] + [find(w) for w in t[1:n]] + t[n:]))
    return "\n".join(lines[:a + 1] + body + lines[b:]) + "\n"


def leakage(cell, netlist, corner, section, vdd, temp, run_dir, reference="VSS", timeout=600):
    """{state: W} for every input state: ONE instance, inputs on their own sources set state by
    state with `alter` after a `reset` (each operating point solved from scratch: starting from
    the previous state's solution, ngspice 45 can settle on a wrong one), one DC operating point each. `reference` is the rail at the simulator's
    ground: the current is read on that rail, where its source sits at 0 V (see module doc)."""
    name, ports, text = _netlist(cell, netlist, corner)
    where = f"{cell.name} at {corner}"
    sts = states(cell)
    if not re.search(r"^\s*[XM]\S*\s.*sg13_hv_(nmos|pmos)", text, re.M | re.I):
        if cell.pins_in or cell.outputs:
            raise WardrowError(f"{where}: extracted netlist {netlist} holds no transistor")
        return {st: 0.0 for st in sts}       # tap, fill: no device in the extracted netlist, nothing leaks
    if reference not in ("VSS", "VDD"):
        raise WardrowError(f"leakage reference {reference!r}: VSS or VDD")
    lo, hi = (0.0, vdd) if reference == "VSS" else (-vdd, 0.0)
    conn = {p: f"in_{p}" for p in cell.pins_in}
    conn.update({"VDD": "vd", "VSS": "vs"})
    for p in ports:
        conn.setdefault(p, f"x_{p}")
    deck = [f"* nldm leakage {name} {corner}: {section} {vdd:g} V {temp:g} C, {reference} at ground",
            spice.models(section), f".temp {temp}", LEAK_OPTIONS, dc_netlist(text), f"VD vd 0 {hi:g}", f"VS vs 0 {lo:g}",
            *(f"VI{p} in_{p} 0 {lo:g}" for p in cell.pins_in), _inst(where, "0", name, ports, conn), ".control"]
    probe = "vs#branch" if reference == "VSS" else "-vd#branch"
    for s, st in enumerate(sts):
        deck += ["reset"] + [f"alter VI{p} = {hi if v else lo:g}" for p, v in zip(cell.pins_in, st)]
        deck += ["op", f"let r{s} = {probe}", f"print r{s}"]
    deck += ["quit", ".endc", ".end"]
    vals, log = spice.run("\n".join(deck) + "\n", Path(run_dir), timeout=timeout, check=False)
    if re.search(r"source stepping failed|transient op", log, re.I):
        raise WardrowError(f"{where}: leakage operating point does not converge "
                           f"(gmin and source stepping failed; {run_dir})")
    out = {}
    for s, st in enumerate(sts):
        v = vals.get(f"r{s}")
        if v is None or v < 0 or (cell.pins_in and v == 0):
            raise WardrowError(f"{where}: no leakage for input state {dict(zip(cell.pins_in, st))}: "
                               f"{spice.first_error(log) or f'current {v}'} ({run_dir})")
        out[st] = v * vdd
    return out


def grid(cell):
    """Every (input transition ns, load pF) point, rows (input transition) first."""
    return [(s, l) for s in SLEWS_NS for l in loads_pf(cell)]


def arc_timing(cell, netlist, corner, section, vdd, temp, run_dir, arc, timeout=3600):
    """timing() of the one arc `arc` over the whole grid, in its own ngspice process: the cost of
    a transient grows faster than the number of instances in it (a221oi_2 at tt 27 C: its 21 arc
    states in one process 630 s, one process each 159 s in all), so every arc and state runs alone."""
    return timing(cell, netlist, corner, section, vdd, temp, Path(run_dir) / f"timing{arc}", grid(cell),
                  arc_ids=[arc], timeout=timeout)


def assemble(cell, leak, sim):
    """The characterize() result from the leakage {state: W} and the merged timing() results."""
    loads = loads_pf(cell)
    res = dict(slews=SLEWS_NS, loads=loads, arcs=[], cap={}, leakage=leak)
    n_cap = CAP_POINT[0] * len(loads) + CAP_POINT[1]
    for a, (pin, out, side, pos) in enumerate(arcs_of(cell)):
        tab = {t: [[None] * len(loads) for _ in SLEWS_NS] for t in TABLES}
        for n in range(len(SLEWS_NS) * len(loads)):
            i, j = divmod(n, len(loads))
            r = sim[(a, n)]
            for e, edge in (("r", "rise"), ("f", "fall")):
                tab[f"cell_{edge}"][i][j] = r["delay"][e]
                tab[f"{edge}_transition"][i][j] = r["transition"][e]
                tab[f"{edge}_power"][i][j] = r["energy"][e]
        res["arcs"].append(dict(pin=pin, out=out, side=side, positive=pos, **tab))
        c = sim[(a, n_cap)]["cap"]
        old = res["cap"].get(pin)
        if old is None or sum(old) < c["rise"] + c["fall"]:      # largest over the pin's arcs and states
            res["cap"][pin] = (c["rise"], c["fall"])
    return res


def characterize(cell, netlist, corner, section, vdd, temp, run_dir, timeout=3600):
    """Return dict(arcs=[...], leakage={state: W}, cap={pin: (rise_pF, fall_pF)}, slews, loads).
    arcs (one per arc and side state, arcs_of order): dict(pin, out, side, positive, cell_rise,
    cell_fall, rise_transition, fall_transition (7x7 lists in ns), rise_power, fall_power (7x7 in
    pJ)); rows index the input transition. Runs the ngspice processes one after the other
    (wardrow.char.liberty runs them in a pool)."""
    run_dir = Path(run_dir)
    leak = leakage(cell, netlist, corner, section, vdd, temp, run_dir / "leakage")
    sim = {}
    for a in range(len(arcs_of(cell))):
        sim.update(arc_timing(cell, netlist, corner, section, vdd, temp, run_dir, a, timeout))
    return assemble(cell, leak, sim)
