"""NLDM characterization of one EXTRACTED cell at one corner in ONE ngspice process.

Deck: every (arc, input slew, output load) grid point is its own instance of the extracted
subcircuit on its own supply source VDD<k>, its input on its own PWL source VIN<k>, its output on
its own load capacitor; side inputs tied to the values that make the output follow the input
(wardrow.char.delay.arcs / sensitize). Every input state also has its own DC instance (leakage).
One `op` (leakage) then one `tran` (all grid points together) per process.

Waveform per grid instance: the input starts at 0, ramps 0 -> VDD at T0 and VDD -> 0 at T1
(linear, 0-100 % ramp = slew / (HI - LO), so its 20-80 % time is exactly the table index);
window 1 = [T0, T1), window 2 = [T1, T2). Measured (thresholds LO/HI for slews, MID for delay):
  delay      v(in) MID -> v(out) MID (rise/fall named by the OUTPUT transition)
  transition v(out) LO -> HI (rise) or HI -> LO (fall), reported as is (slew derate 1.0)
  energy     E = -VDD * integral I(VDD<k>) over the window of that output transition, minus
             C_load * VDD^2 for the output rise (the energy the supply puts into the load's
             charge; a rise plus a fall then sums to the total minus C_load VDD^2, which is
             the switching energy the tools add themselves as 2 x C V^2 / 2)
  pin cap    C = -integral I(VIN<k>) over a window / VDD (charge the driver delivers, Miller and
             internal-node charge included), on the instance at slew index CAP_POINT[0] and
             load index CAP_POINT[1]; rise from window of input rise, fall from input fall
  leakage    DC operating point of one instance per input state, current into its own VSS
             source times VDD (the VDD-side branch current of extracted netlists reads 0 in
             ngspice 45 with the PSP OSDI models when the cell leaks only a few fA - seen on
             inv_1 with A=0 - while the VSS side agrees with the CDL bench)
  settling   v(out) at the end of each window within SETTLE * VDD of its rail, else an error.
"""
import re
from pathlib import Path

from .. import WardrowError
from . import spice
from .delay import arcs, evaluate
from ..verify.extract import read_subckt

LO, MID, HI = 0.2, 0.5, 0.8
SLEWS_NS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 3.0)              # 20-80 % input transition
LOADS_PF_X1 = (0.005, 0.01, 0.02, 0.035, 0.06, 0.1, 0.16)     # drive-1 loads, scaled by drive
CAP_POINT = (3, 0)
SETTLE = 0.02
T0 = 1e-9
HOLD = 40e-9                      # time after the slowest ramp ends before the next edge
TMAX = 0.2e-9                     # largest transient step


def drive(cell):
    """Drive strength from the name suffix (_1, _2, _4, _8); 1 for cells without one."""
    m = re.search(r"_(\d+)$", cell.name)
    return int(m.group(1)) if m else 1


def loads_pf(cell):
    return tuple(round(l * drive(cell), 6) for l in LOADS_PF_X1)


def states(cell):
    """Every input state (tuples over pins_in, truth-table order)."""
    import itertools
    return list(itertools.product((0, 1), repeat=len(cell.pins_in)))


def _point(slew_ns, load_pf):
    return f"input transition {slew_ns:g} ns, load {load_pf:g} pF"


def characterize(cell, netlist, corner, section, vdd, temp, run_dir, timeout=3600):
    """Return dict(arcs=[...], leakage={state: W}, cap={pin: (rise_pF, fall_pF)}, slews, loads).
    arcs: dict(pin, out, positive, side, cell_rise, cell_fall, rise_transition,
    fall_transition (7x7 lists in ns), rise_power, fall_power (7x7 in pJ)).
    Raises WardrowError naming cell, arc, corner and grid point on any bad measurement."""
    name, ports, text = read_subckt(netlist)
    where = f"{cell.name} at {corner}"
    if name != cell.name:
        raise WardrowError(f"{where}: netlist {netlist} holds {name}")
    todo = arcs(cell) if cell.pins_in and cell.outputs else []
    loads = loads_pf(cell)
    ramps = [s * 1e-9 / (HI - LO) for s in SLEWS_NS]
    t1 = T0 + max(ramps) + HOLD
    t2 = t1 + max(ramps) + HOLD

    def inst(k, conn, supply):
        try:
            return f"X{k} {' '.join(conn[p] for p in ports)} {name}"
        except KeyError as e:
            raise WardrowError(f"{where}: extracted port {e} not known to the bench") from None

    deck = [f"* nldm {name} {corner}: {section} {vdd:g} V {temp:g} C", spice.models(section),
            f".temp {temp}", text, f"VHI hi 0 {vdd}"]
    op = [".control", "op"]
    ctl = [f"tran {TMAX / 20:g} {t2:g} 0 {TMAX:g}"]
    meas = {}                      # tag -> (kind, arc index, i, j, edge)
    # leakage instances (DC)
    sts = states(cell)
    for s, st in enumerate(sts):
        conn = {p: ("hi" if v else "0") for p, v in zip(cell.pins_in, st)}
        conn.update({"VDD": f"lv{s}", "VSS": f"ls{s}"})
        for o in cell.outputs:
            conn[o] = f"lo{s}_{o}"
        for p in ports:
            conn.setdefault(p, f"lx{s}_{p}")
        deck += [f"VL{s} lv{s} 0 {vdd}", f"VS{s} ls{s} 0 0", inst(f"L{s}", conn, f"VL{s}")]
        op += [f"let l{s} = vs{s}#branch", f"print l{s}"]
    h, lo, hi = MID * vdd, LO * vdd, HI * vdd
    k = 0
    for a, (pin, out, side, pos) in enumerate(todo):
        for i, ramp in enumerate(ramps):
            pwl = f"PWL(0 0 {T0:.6g} 0 {T0 + ramp:.6g} {vdd} {t1:.6g} {vdd} {t1 + ramp:.6g} 0)"
            for j, load in enumerate(loads):
                conn = {p: ("hi" if v else "0") for p, v in side.items()}
                conn.update({pin: f"in{k}", out: f"out{k}", "VDD": f"vd{k}", "VSS": "0"})
                for p in ports:
                    conn.setdefault(p, f"x{k}_{p}")
                deck += [f"VDD{k} vd{k} 0 {vdd}", f"VIN{k} in{k} 0 {pwl}", f"CL{k} out{k} 0 {load:g}p",
                         inst(k, conn, f"VDD{k}")]
                # window 1: input rises; output rises if positive unate
                for w, (inedge, oedge, ta, tb) in enumerate((("rise", "rise" if pos else "fall", T0, t1),
                                                             ("fall", "fall" if pos else "rise", t1, t2))):
                    e = oedge[0]
                    tg = f"k{k}w{w}"
                    ctl.append(f"meas tran d{tg} trig v(in{k}) val={h:g} {inedge}=1 "
                               f"targ v(out{k}) val={h:g} {oedge}=1")
                    a0, a1 = (lo, hi) if e == "r" else (hi, lo)
                    ctl.append(f"meas tran t{tg} trig v(out{k}) val={a0:g} {oedge}=1 "
                               f"targ v(out{k}) val={a1:g} {oedge}=1")
                    ctl.append(f"meas tran q{tg} integ i(VDD{k}) from={ta:.6g} to={tb:.6g}")
                    ctl.append(f"meas tran c{tg} integ i(VIN{k}) from={ta:.6g} to={tb:.6g}")
                    ctl.append(f"meas tran v{tg} find v(out{k}) at={tb - 1e-12:.6g}")
                    for kind in "dtqcv":
                        meas[kind + tg] = (kind, a, i, j, e, inedge)
                k += 1
    names = sorted(meas)
    ctl += [f"print {n}" for n in names] + ["quit", ".endc", ".end"]
    run_dir = Path(run_dir)
    try:
        vals, _ = spice.run("\n".join(deck + op + ctl) + "\n", run_dir, timeout=timeout)
    except WardrowError as e:
        log = (run_dir / "ngspice.log").read_text() if (run_dir / "ngspice.log").exists() else ""
        for line in log.splitlines():
            m = re.search(r"\b([dt]k\d+w\d)\b.*fail|meas\w*\s+\w+\s+([dt]k\d+w\d)\s.*fail", line, re.I)
            if m:
                tag = m.group(1) or m.group(2)
                _fail(cell, corner, todo, loads, meas[tag], "output never crosses its threshold", run_dir)
        raise WardrowError(f"{where}: all grid points, every arc: {e}") from None
    for tag in names:
        if tag not in vals:
            _fail(cell, corner, todo, loads, meas[tag], f"ngspice gave no {tag}", run_dir)
    res = dict(slews=SLEWS_NS, loads=loads, arcs=[], leakage={}, cap={})
    for s, st in enumerate(sts):
        v = vals.get(f"l{s}")
        if v is None:
            raise WardrowError(f"{where}: no leakage for input state {dict(zip(cell.pins_in, st))} ({run_dir})")
        res["leakage"][st] = v * vdd
    caps = {}
    for a, (pin, out, side, pos) in enumerate(todo):
        tab = {n: [[None] * 7 for _ in range(7)] for n in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for tag in names:
            kind, aa, i, j, e, inedge = meas[tag]
            if aa != a:
                continue
            v = vals[tag]
            edge = "rise" if e == "r" else "fall"
            if kind == "d":
                tab[f"cell_{edge}"][i][j] = v * 1e9
            elif kind == "t":
                if not v > 0:
                    _fail(cell, corner, todo, loads, meas[tag], f"{edge} transition {v:g} s", run_dir)
                tab[f"{edge}_transition"][i][j] = v * 1e9
            elif kind == "q":
                en = -v * vdd - (loads[j] * 1e-12 * vdd * vdd if e == "r" else 0.0)
                tab[f"{edge}_power"][i][j] = en * 1e12
            elif kind == "c" and (i, j) == CAP_POINT:
                caps.setdefault(pin, {})[inedge] = (-v if inedge == "rise" else v) / vdd * 1e12
            elif kind == "v":
                rail = vdd if e == "r" else 0.0
                if abs(v - rail) > SETTLE * vdd:
                    _fail(cell, corner, todo, loads, meas[tag],
                          f"output at {v:.3f} V, not settled to {rail:g} V at the end of the window", run_dir)
        res["arcs"].append(dict(pin=pin, out=out, side=side, positive=pos, **tab))
    for pin, c in caps.items():
        res["cap"][pin] = (c["rise"], c["fall"])
    return res


def _fail(cell, corner, todo, loads, m, why, run_dir):
    kind, a, i, j, e, inedge = m
    pin, out = todo[a][0], todo[a][1]
    raise WardrowError(f"{cell.name} at {corner}: arc {pin}->{out} (output {'rise' if e == 'r' else 'fall'}) "
                       f"at {_point(SLEWS_NS[i], loads[j])}: {why} ({run_dir})")
