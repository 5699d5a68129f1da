"""Characterization of a sequential cell (a rising-edge D flip-flop with an active-low clear, as
cells.Flop describes it) on one netlist at one corner; benches in wardrow.char.seqbench.

What is measured (every table on the combinational cells' grid where it fits: input transitions
nldm.SLEWS_NS, loads nldm.loads_pf of the drive):
- clock-to-output (`clk_q`, per output): one transient per (clock transition, output load) point,
  the other output at the smallest load: reset, release, D high, clock rise (the output
  switches), clock fall, a clock rise that changes nothing, clock fall, D low, clock rise (the
  output switches back), clock fall, a clock rise that changes nothing, clock fall. Every edge of
  the bench has the point's transition; each is followed by nldm.HOLD, an edge that switches the
  outputs also by nldm.HOLD_PER_PF x load / drive. Delay 50 % clock to 50 % output, transition
  20-80 %, as nldm.
- clear (`clear` with the clock low, `clear_clk` with the clock high, per output): the same over
  (RESET_B transition, load): capture a 1 (and for `clear_clk` a clock rise that changes nothing,
  the clock then held high), then RESET_B falls (the outputs switch), rises, falls again (nothing
  changes), rises. The clock level changes the delay (the master latch fights the clear while
  the clock is high: RESET_B -> Q_N 14 % slower at ss): the reset arc is the pointwise worst of
  the two, beside one group per clock level (CLEAR_STATES).
- setup and hold of D for a rising and a falling D, recovery and removal of RESET_B, each over
  (constrained pin transition, clock transition); minimum pulse widths of the clock high and low
  and RESET_B low, over the pin's own transition: bisections (seqbench.Search) on the smallest
  load, each from the state the flop's previous cycle leaves (START, snapshots). Setup: the
  D-to-clock separation (50 % to 50 %) at which the clock-to-output delay of
  both outputs has grown by seqbench.PUSHOUT over its value with D early, and both end at the
  new state. Hold: the clock-to-D separation after which D may change and both outputs still
  switch to the captured value within the same pushout. Recovery: as setup, RESET_B's release
  before the clock. Removal: the clock-to-release separation after which the clock edge no longer
  captures: both outputs stay within seqbench.GLITCH x VDD of their reset levels. Pulse widths:
  the narrowest pulse (50 %-50 %) after which the outputs switch within the same pushout of a
  wide pulse and stay (clock high: its rising edge captures D; clock low: the next rising edge
  captures D; RESET_B low: the clear), each with D = 0 and D = 1, the table the worse of the two.
  Every search stops with an error when its failing end does not fail.
- energy: from VDD over the window of each edge (its ramp start to the next edge); see assemble.
- leakage per state (inputs and stored value, RESET_B low only with the value 0): a transient
  brings one instance per state into its state, then a DC operating point of the netlist in DC
  form (nldm.dc_netlist) from the transient's node voltages (.nodeset on every node), current on
  the rail at the simulator's ground as nldm.leakage reads it; the output must still show the state.
"""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import WardrowError
from . import nldm, spice
from .seqbench import Bench, Search, Wave, fmt, pulse, run_search, tran, RESOLUTION

EARLY = 2e-9          # relaxed end of a separation bracket: this far beyond both ramps
LATE = 1e-9           # failing end: this far beyond both ramps on the other side
WIDE = 2e-9           # relaxed pulse: a full ramp plus this
GAP = 5e-9            # quiet time after an edge that sets a state, and at the end of a search
NEAR = 16e-12         # a search's first step around its guess (seq._guess); then fourfold steps
SPREAD = 0.25         #   + SPREAD x the difference of the ramps when the guess is a point off the grid
FIXED = nldm.SLEWS_NS[0]     # ns: the edges of a search bench that no table index sets


@dataclass(frozen=True)
class Roles:
    clk: str
    d: str
    rst: str
    q: str            # the output that is IQ
    qn: str           # the output that is IQN


def roles(cell):
    """The pins of a flop by their part in its Flop; a description outside what this module
    characterizes is a one-line error."""
    ff, fns = cell.ff, cell.functions
    ins = set(cell.pins_in)
    q = [o for o, f in fns.items() if f == "IQ"]
    qn = [o for o, f in fns.items() if f == "IQN"]
    rst = ff.clear[1:] if ff and ff.clear.startswith("!") else None
    if not (ff and ff.clocked_on in ins and ff.next_state in ins and rst in ins and len(q) == len(qn) == 1
            and len(ins) == 3 and len(fns) == 2):
        raise WardrowError(f"{cell.name}: sequential characterization takes a rising-edge D flop with an "
                           f"active-low clear and outputs IQ, IQN (got ff {ff}, functions {fns})")
    return Roles(ff.clocked_on, ff.next_state, rst, q[0], qn[0])


def ramp(slew_ns):
    """0-100 % ramp (s) whose 20-80 % time is `slew_ns`."""
    return slew_ns * 1e-9 / (nldm.HI - nldm.LO)


def levels(r, iq):
    """{output: level} for the stored value iq."""
    return {r.q: iq, r.qn: 1 - iq}


# ---- states and the logic of the flop (what each bench expects) --------------------------------

def states(cell):
    """Leakage states: (pins_in values..., stored value); RESET_B low holds only 0."""
    r = roles(cell)
    k = cell.pins_in.index(r.rst)
    return [st + (iq,) for st in itertools.product((0, 1), repeat=len(cell.pins_in))
            for iq in ((0, 1) if st[k] else (0,))]


def state_pins(cell):
    """The names a leakage state's values belong to: the inputs, then the IQ output."""
    return tuple(cell.pins_in) + (roles(cell).q,)


def run_events(r, events):
    """The stored value after each event [(pin, level)], from reset with every input low."""
    lv, iq, out = {r.clk: 0, r.d: 0, r.rst: 0}, 0, []
    for pin, level in events:
        rising = pin == r.clk and lv[pin] == 0 and level == 1
        lv[pin] = level
        if not lv[r.rst]:
            iq = 0
        elif rising:
            iq = lv[r.d]
        out.append(iq)
    return out


# ---- clock-to-output and clear benches ---------------------------------------------------------

def sequence(cell, kind):
    """Input events [(pin, level)] of the clk_q or clear bench (see the module doc)."""
    r = roles(cell)
    c, d, rb = r.clk, r.d, r.rst
    if kind == "clk_q":
        return [(rb, 1), (d, 1), (c, 1), (c, 0), (c, 1), (c, 0), (d, 0), (c, 1), (c, 0), (c, 1), (c, 0)]
    if kind == "clear_clk":
        return [(rb, 1), (d, 1), (c, 1), (c, 0), (c, 1), (rb, 0), (rb, 1), (rb, 0), (rb, 1)]
    return [(rb, 1), (d, 1), (c, 1), (c, 0), (rb, 0), (rb, 1), (rb, 0), (rb, 1)]


SHORT = {"clk_q": (0, 1, 2, 3, 6, 7, 8), "clear": (0, 1, 2, 3, 4, 5),     # the edges a delay needs
         "clear_clk": (0, 1, 2, 3, 4, 5, 6)}
CLEAR_STATES = {"clear": 0, "clear_clk": 1}      # reset bench -> the clock's level while RESET_B falls


def _point_events(cell, kind, load):
    """[(index in sequence(), pin, level)] of one point: the whole sequence at the loads where the
    pins' own energy and capacitance are read (the smallest, nldm.CAP_POINT's), else only the
    edges that switch the outputs and those that prepare them (SHORT): fewer steps, same delays."""
    loads = nldm.loads_pf(cell)
    ev = sequence(cell, kind)
    keep = range(len(ev)) if load in (loads[0], loads[nldm.CAP_POINT[1]]) else SHORT[kind]
    return [(k, *ev[k]) for k in keep]


def _sequence_point(bench, kind, n, slew, load):
    """Control lines of one (transition, load) point; returns (lines, tags {tag: (kind, event,
    output)}); events are numbered as in sequence()."""
    events = _point_events(bench.cell, kind, load)
    r = roles(bench.cell)
    rp = ramp(slew)
    slow = nldm.HOLD_PER_PF * load / nldm.drive(bench.cell)     # the load's settling, after a switch only
    waves = {p: Wave(0) for p in bench.cell.pins_in}
    iqs, starts = run_events(r, [(p, v) for _, p, v in events]), [nldm.T0]
    for i in range(len(events)):
        starts.append(starts[-1] + rp + nldm.HOLD + (slow if iqs[i] != (iqs[i - 1] if i else 0) else 0.0))
    for (_, pin, level), t in zip(events, starts):
        waves[pin].ramp(t, t + rp, level * bench.vdd)
    lines = [f"echo WARDROW-POINT {n}"] + bench.alter(waves)
    lines += [f"alter C_{o} = {fmt(load if o == bench.loaded else bench.loads[o])}p" for o in bench.cell.outputs]
    lines.append(tran(starts[-1], rp))
    h, lo, hi = (x * bench.vdd for x in (nldm.MID, nldm.LO, nldm.HI))
    was, tags = 0, {}
    for i, ((k, pin, level), t0, t1) in enumerate(zip(events, starts, starts[1:])):
        tg = f"m{n}e{k}"
        lines += [f"meas tran q{tg} integ i(VDD) from={fmt(t0)} to={fmt(t1)}",
                  f"meas tran c{tg} integ i(V_{pin}) from={fmt(t0)} to={fmt(t1)}"]
        tags[f"q{tg}"], tags[f"c{tg}"] = ("energy", k, None), ("charge", k, None)
        for o, want in levels(r, iqs[i]).items():
            lines.append(f"meas tran v{tg}{o.lower()} find v(n_{o.lower()}) at={fmt(t1 - 1e-12)}")
            tags[f"v{tg}{o.lower()}"] = ("level", k, (o, want))
            if iqs[i] != was and o == bench.loaded:
                e = "rise" if want else "fall"
                a, b = (lo, hi) if want else (hi, lo)
                lines += [f"meas tran d{tg} trig at={fmt(t0 + rp / 2)} targ v(n_{o.lower()}) val={fmt(h)} "
                          f"{e}=1 td={fmt(t0)}",
                          f"meas tran t{tg} trig v(n_{o.lower()}) val={fmt(a)} {e}=1 td={fmt(t0)} "
                          f"targ v(n_{o.lower()}) val={fmt(b)} {e}=1 td={fmt(t0)}"]
                tags[f"d{tg}"], tags[f"t{tg}"] = ("delay", k, e), ("transition", k, e)
        was = iqs[i]
    lines += [f"print {' '.join(t for t in tags if t[1:].startswith(f'm{n}e'))}", "destroy all"]
    return lines, tags


def sequence_bench(cell, netlist, corner, kind, out, run_dir, points=None, timeout=3600):
    """{point index: dict(delay {event: s}, transition {event: s}, energy {event: pJ}, charge
    {event: C})} of the clk_q or clear bench with `out` loaded, at `points` [(slew ns, load pF)]
    (default the whole grid, rows first)."""
    from .liberty import CORNERS
    section, vdd, temp = CORNERS[corner]
    points = points or nldm.grid(cell)
    loads = nldm.loads_pf(cell)
    bench = Bench(cell, netlist, corner, section, vdd, temp, {o: loads[0] for o in cell.outputs}, loaded=out)
    events = sequence(cell, kind)
    body, tags = [], {}
    for n, (slew, load) in enumerate(points):
        lines, t = _sequence_point(bench, kind, n, slew, load)
        body += lines
        tags.update(t)
    deck = bench.head(f"sequential {kind} {out}")
    vals, log = spice.run("\n".join(deck + bench.script(body)) + "\n", Path(run_dir), timeout=timeout, check=False)
    return _sequence_results(cell, corner, kind, out, events, points, tags, vals, log, vdd, run_dir)


def _failed_words(log):
    """The words of the ngspice log that stand before a 'fail', 'error' or 'out of interval' on
    their line (a measurement ngspice could not make); one pass over the log, not one per tag."""
    words = set()
    for line in log.lower().splitlines():
        hits = [m.start() for m in re.finditer(r"fail|error|out of interval", line)]
        if hits:
            words.update(re.findall(r"\w+", line[:hits[-1]]))
    return words


def _sequence_results(cell, corner, kind, out, events, points, tags, vals, log, vdd, run_dir):
    """sequence_bench's result from ngspice's answers, or WardrowError naming cell, arc, edge,
    corner and point."""
    where = f"{cell.name} at {corner}: {dict(clk_q='clock', clear='clear', clear_clk='clear (clock high)')[kind]} arc "

    def at(tag):
        n, k = int(tag[2:].split("e")[0]), tags[tag][1]
        return (f"{where}{events[k][0]}->{out} ({events[k][0]} {'rise' if events[k][1] else 'fall'}, edge {k + 1} "
                f"of the bench) at {nldm.point_text(*points[n])}")
    bad = _failed_words(log)
    failed = [t for t in tags if t.lower() in bad]
    if failed:                               # a measurement ngspice could not make (then no print works)
        t = failed[0]
        why = "output never crosses its threshold" if tags[t][0] in ("delay", "transition") else spice.first_error(log)
        raise WardrowError(f"{at(t)}: {why} ({run_dir})")
    res = {}
    for tag, (what, k, extra) in tags.items():
        n = int(tag[2:].split("e")[0])
        v = vals.get(tag)
        if v is None:
            raise WardrowError(f"{at(tag)}: {spice.first_error(log) or f'ngspice gave no {tag}'} ({run_dir})")
        got = res.setdefault(n, dict(delay={}, transition={}, energy={}, charge={}))
        if what == "level":
            o, want = extra
            if abs(v - want * vdd) > nldm.SETTLE * vdd:
                raise WardrowError(f"{at(tag)}: output {o} at {v:.3f} V, not settled to {want * vdd:g} V at the "
                                   f"end of the window ({run_dir})")
        elif what == "transition" and not v > 0:
            raise WardrowError(f"{at(tag)}: transition {v:g} s ({run_dir})")
        elif what == "energy":
            got["energy"][k] = -v * vdd * 1e12
        elif what != "level":
            got[what][k] = v
    return res


# ---- searches: setup, hold, recovery, removal, minimum pulse width -------------------------------
# Each search starts from a stored state (START: the inputs' levels and the stored value) as the
# flop's previous cycle leaves it: a transient from reset (snapshots: release, D at the value to
# store, a clock pulse, D set) gives every node's voltage GAP after its last edge, and each
# transient of the search starts there (.ic on every node), so that none spends its steps on
# the reset and the capture again (more than half of them). Not from a DC operating point: nodes
# of a stack that is off float, and the charge the previous cycle left on them slows the next
# edge (setup of a falling D at tt 27 C, 0.1 ns: 131 ps from a DC state, 169 ps after a capture).

START = {"setup": {"rise": (0, 0, 1, 0), "fall": (0, 1, 1, 1)},       # (clock, D, reset, iq)
         "hold": {"rise": (0, 0, 1, 1), "fall": (0, 1, 1, 0)},        # D at the value to capture
         "recovery": {"rise": (0, 1, 0, 0)}, "removal": {"rise": (0, 1, 0, 0)},
         # pulse widths, keyed by D: the clock pulse that captures D (the stored value the other),
         # the reset pulse that clears a 1; a table is the worse of the two D values (a low clock
         # pulse before the capture of a 1 needs 1.6x the width of one before a 0 at tt)
         "mpw_high": {1: (0, 1, 1, 0), 0: (0, 0, 1, 1)}, "mpw_low": {0: (1, 0, 1, 1), 1: (1, 1, 1, 0)},
         "mpw_rst": {1: (0, 1, 1, 1), 0: (0, 0, 1, 1)}}


def start_state(cell, kind, edge):
    """The state (pins_in order, then iq) a search starts from."""
    r = roles(cell)
    clk, d, rst, iq = START[kind][edge]
    lv = {r.clk: clk, r.d: d, r.rst: rst}
    return tuple(lv[p] for p in cell.pins_in) + (iq,)


def _waves(cell, state, vdd):
    return {p: Wave(v * vdd) for p, v in zip(cell.pins_in, state)}


def _search(cell, vdd, kind, edge, slew_x, slew_c):
    """The Search of one table point from its start state: `kind` setup | hold | recovery |
    removal | mpw_high | mpw_low | mpw_rst, `edge` rise | fall (setup, hold), slew_x the
    constrained pin's and slew_c the clock's transition (ns; pulse widths: slew_x only)."""
    if kind in PULSES:
        return _pulse_search(cell, vdd, kind, edge, slew_x)
    r = roles(cell)
    rx, rc, v = ramp(slew_x), ramp(slew_c), vdd
    span = rx / 2 + rc / 2
    lo, hi = -span - LATE, span + EARLY
    ends = {"setup": 1 if edge == "rise" else 0, "hold": 0 if edge == "rise" else 1, "recovery": 1,
            "removal": 0}[kind]
    pin = r.d if kind in ("setup", "hold") else r.rst
    level = (0 if kind == "setup" and edge == "fall" else 1) if kind != "hold" else (1 if edge == "rise" else 0)
    waves = _waves(cell, start_state(cell, kind, edge), v)
    if kind in ("setup", "recovery"):                 # the pin's edge w_x before the clock
        tc = nldm.T0 + hi + rx / 2
        waves[pin].ramp(f"{fmt(tc - rx / 2)} - w_x", f"{fmt(tc + rx / 2)} - w_x", level * v)
        end = tc + rx + rc / 2 + LATE + GAP
    else:                                             # hold, removal: w_x after the clock
        tc = nldm.T0 + rx / 2 - lo
        waves[pin].ramp(f"{fmt(tc - rx / 2)} + w_x", f"{fmt(tc + rx / 2)} + w_x", level * v)
        end = tc + hi + rx / 2 + GAP
    waves[r.clk].edge(tc, rc, v)
    return Search(waves, tc, tc - rc / 2, end, sorted(levels(r, ends).items()), kind == "removal", lo, hi,
                  min(rx, rc))


def _pulse_search(cell, vdd, kind, d, slew):
    """Minimum pulse width searches with D at `d`: mpw_high (clock high, captures D), mpw_low
    (clock low before the edge that captures D), mpw_rst (RESET_B low clears a 1)."""
    r, rp, v = roles(cell), ramp(slew), vdd
    lo, hi, eps = 0.0, rp + WIDE, RESOLUTION / 10
    waves = _waves(cell, start_state(cell, kind, d), v)
    if kind == "mpw_low":                             # low from tr - w_x, rising (capture) at tr
        tr = nldm.T0 + hi + rp / 2
        pulse(waves[r.clk], f"{fmt(tr)} - w_x", "w_x", rp, 0, eps)
        end, ends = tr + rp / 2 + GAP, d
    else:                                             # high (clock) or low (reset) from tr
        tr = nldm.T0 + rp / 2
        pulse(waves[r.clk if kind == "mpw_high" else r.rst], tr, "w_x", rp, v if kind == "mpw_high" else 0, eps)
        end, ends = tr + hi + rp / 2 + GAP, d if kind == "mpw_high" else 0
    return Search(waves, tr, tr - rp / 2, end, sorted(levels(r, ends).items()), False, lo, hi, rp)


CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
               ("recovery", "rise"), ("removal", "rise"))
PULSES = ("mpw_high", "mpw_low", "mpw_rst")


def constraint_points(kind):
    """[(constrained transition, clock transition)] of a constraint table, rows first; a pulse
    width table: [(the pin's transition, None)]."""
    if kind in PULSES:
        return [(s, None) for s in nldm.SLEWS_NS]
    return [(a, b) for a in nldm.SLEWS_NS for b in nldm.SLEWS_NS]


def search_bench(cell, netlist, corner, kind, edge, run_dir, points=None, timeout=7200):
    """[(value s, reference delays s)] of one constraint or pulse-width table at `points`
    (constraint_points order by default)."""
    from .liberty import CORNERS
    section, vdd, temp = CORNERS[corner]
    points = points or constraint_points(kind)
    load = nldm.loads_pf(cell)[0]
    start = start_state(cell, kind, edge)
    nodes = snapshots(cell, netlist, corner, [start], Path(run_dir) / "start")[start]
    bench = Bench(cell, netlist, corner, section, vdd, temp, {o: load for o in cell.outputs}, start=nodes)
    todo = [_search(cell, vdd, kind, edge, a, b) for a, b in points]
    for n, s in enumerate(todo):
        s.guess, s.near = _guess(points, n)
        if kind not in PULSES:               # the relaxed end's delays depend on the clock transition alone
            s.ref_from = next((m for m, p in enumerate(points[:n]) if p[1] == points[n][1]), None)

    def where(n):
        a, b = points[n]
        pt = f"{pin_of(cell, kind)} transition {a:g} ns" + ("" if b is None else f", clock transition {b:g} ns")
        return f"{cell.name} at {corner}: {label(kind, edge)} at {pt}"
    return run_search(bench, todo, run_dir, where, timeout=timeout)


def _guess(points, n):
    """(ngspice expression, step) of a first guess for point n from the points before it: on the
    grid the plane through the three neighbours left, up and up-left, else the line through two
    neighbours in a row or a column (error below 15 ps at 80 % of the points of a 7 x 7 setup
    table at ss); off the grid the nearest point, trusted by NEAR plus SPREAD x the distance."""
    grid, where = list(nldm.SLEWS_NS), {p: m for m, p in enumerate(points[:n])}
    a, b = points[n]

    def at(i, j):
        if 0 <= i < len(grid) and (b is None or 0 <= j < len(grid)):
            return where.get((grid[i], grid[j] if b is not None else None))
        return None
    if a in grid and (b is None or b in grid):
        i, j = grid.index(a), grid.index(b) if b is not None else 0
        left, up, corner, left2, up2 = at(i, j - 1), at(i - 1, j), at(i - 1, j - 1), at(i, j - 2), at(i - 2, j)
        if None not in (left, up, corner):
            return f"r{left}_x + r{up}_x - r{corner}_x", NEAR
        for p, q in ((left, left2), (up, up2)):
            if None not in (p, q):
                return f"2*r{p}_x - r{q}_x", NEAR
    dist = [(abs(ramp(a) - ramp(a2)) + (abs(ramp(b) - ramp(b2)) if b else 0), -m)
            for m, (a2, b2) in enumerate(points[:n])]
    if not dist:
        return None, 0.0
    d, m = min(dist)
    return f"r{-m}_x", NEAR + SPREAD * d


def pin_of(cell, kind):
    r = roles(cell)
    return {"setup": r.d, "hold": r.d, "recovery": r.rst, "removal": r.rst, "mpw_high": r.clk,
            "mpw_low": r.clk, "mpw_rst": r.rst}[kind]


def label(kind, edge):
    """A search's name; `edge` of a pulse width is the value of D."""
    pulses = {"mpw_high": "clock high pulse width", "mpw_low": "clock low pulse width",
              "mpw_rst": "reset low pulse width"}
    return f"{pulses[kind]}, D = {edge}" if kind in pulses else f"{kind} ({edge} of the pin)"


# ---- leakage per state ------------------------------------------------------------------------

def state_events(cell, state):
    """Input events [(pin, level)] that bring the flop from reset into `state` (inputs..., iq)."""
    r = roles(cell)
    want = dict(zip(cell.pins_in, state))
    iq = state[-1]
    if not want[r.rst]:
        ev = [(r.clk, want[r.clk]), (r.d, want[r.d])]
    else:
        ev = [(r.rst, 1), (r.d, iq), (r.clk, 1)] + ([(r.clk, 0)] if not want[r.clk] else []) + [(r.d, want[r.d])]
    if run_events(r, ev)[-1] != iq:
        raise WardrowError(f"{cell.name}: leakage state {state}: the bench sequence does not reach it")
    return ev


def _nodes(text, ports):
    """The internal nodes of a netlist's subcircuit: every terminal of its devices (X: up to
    the model name), resistors and capacitors, but the ports."""
    nodes, seen = [], set(ports)
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][0].upper() not in "XRC" or line.lower().startswith(".subckt"):
            continue
        ends = next((i for i, w in enumerate(t) if w.startswith("sg13_")), 3) if t[0][0].upper() == "X" else 3
        for w in t[1:ends]:
            if w not in seen:
                seen.add(w)
                nodes.append(w)
    return nodes


def _leak_instance(cell, ports, name, s, conn):
    conn = dict(conn)
    conn.update({p: f"n{s}_{p.lower()}" for p in tuple(cell.pins_in) + tuple(cell.outputs)})
    return f"X{s} {' '.join(conn[p] for p in ports)} {name}"


def snapshots(cell, netlist, corner, sts, run_dir, timeout=1200):
    """{state: {node: V}} of every state of `sts`: one transient, one instance per state brought
    there from reset (state_events at FIXED transition, GAP apart), every node of the netlist in
    DC form (nldm.dc_netlist: the names that also exist in the full netlist) and the outputs at
    its end; the outputs must show the state."""
    from .liberty import CORNERS
    from ..verify.extract import read_subckt
    section, vdd, temp = CORNERS[corner]
    name, ports, text = read_subckt(netlist)
    rp = ramp(FIXED)
    inner = _nodes(text, set(ports))
    deck = [f"* sequential states {name} {corner}", spice.models(section), f".temp {temp}", nldm.OPTIONS,
            text, f"VDD vd 0 {vdd}"]
    t_end = 0.0
    for s, st in enumerate(sts):
        ev = state_events(cell, st)
        waves = {p: ["0 0"] for p in cell.pins_in}
        for k, (pin, level) in enumerate(ev):
            t = nldm.T0 + k * (rp + GAP)
            last = waves[pin][-1].split()[1]
            waves[pin] += [f"{fmt(t)} {last}", f"{fmt(t + rp)} {fmt(level * vdd)}"]
        t_end = max(t_end, nldm.T0 + len(ev) * (rp + GAP))
        deck += [f"V{s}_{p} n{s}_{p.lower()} 0 PWL({' '.join(w)})" for p, w in waves.items()]
        deck.append(_leak_instance(cell, ports, name, s, {"VDD": "vd", "VSS": "0"}))
    ctl = [".control", tran(t_end, rp)]
    for s in range(len(sts)):
        ctl += [f"meas tran l{s}_{k} find v(x{s}.{n}) at={fmt(t_end - 1e-12)}" for k, n in enumerate(inner)]
        ctl += [f"meas tran l{s}_{o.lower()} find v(n{s}_{o.lower()}) at={fmt(t_end - 1e-12)}" for o in cell.outputs]
    vals, log = spice.run("\n".join(deck + ctl + ["quit", ".endc", ".end"]) + "\n", Path(run_dir),
                          timeout=timeout, check=False)
    out = {}
    for s, st in enumerate(sts):
        got = {o: vals.get(f"l{s}_{o.lower()}") for o in cell.outputs}
        _check_state(cell, st, got, vdd, 0.0, f"{cell.name} at {corner}: state {_state_text(cell, st)} after "
                                               f"the transient that sets it ({run_dir})")
        out[st] = {**{n: vals[f"l{s}_{k}"] for k, n in enumerate(inner)},
                   **{f"out:{o}": v for o, v in got.items()}}
    return out


def leakage(cell, netlist, corner, run_dir, reference="VSS", timeout=1200):
    """{state: W} over states(cell): snapshots of every state, then a DC operating point of the
    DC-form netlist with every node .nodeset to its snapshot; the current on the rail at ground
    (nldm.leakage)."""
    from ..verify.extract import read_subckt
    name, ports, text = read_subckt(netlist)
    sts = states(cell)
    snap = snapshots(cell, netlist, corner, sts, Path(run_dir) / "states", timeout)
    return _leak_op(cell, name, ports, nldm.dc_netlist(text), sts, snap, corner, run_dir, reference, timeout)


def _state_text(cell, st):
    return " ".join(f"{p}={v}" for p, v in zip(state_pins(cell), st))


def _check_state(cell, st, got, vdd, shift, where):
    for o, want in levels(roles(cell), st[-1]).items():
        v = got.get(o)
        if v is None or abs(v - shift - want * vdd) > 0.1 * vdd:
            raise WardrowError(f"{where}: output {o} at {v} V, the state needs {want * vdd:g} V")


def _leak_op(cell, name, ports, dc, sts, snap, corner, run_dir, reference, timeout):
    """The DC operating points of every state (see leakage)."""
    from .liberty import CORNERS
    section, vdd, temp = CORNERS[corner]
    where = f"{cell.name} at {corner}"
    if reference not in ("VSS", "VDD"):
        raise WardrowError(f"leakage reference {reference!r}: VSS or VDD")
    lo, hi = (0.0, vdd) if reference == "VSS" else (-vdd, 0.0)
    deck = [f"* sequential leakage {name} {corner}: {reference} at ground", spice.models(section), f".temp {temp}",
            nldm.LEAK_OPTIONS, dc, f"VD vd 0 {fmt(hi)}", f"VS vs 0 {fmt(lo)}"]
    probes, sets, dc_nodes = [], [], set(_nodes(dc, set(ports)))
    for s, st in enumerate(sts):
        rail = {"VDD": "vd", "VSS": f"vs{s}"} if reference == "VSS" else {"VDD": f"vd{s}", "VSS": "vs"}
        deck.append(f"V{s}R {rail[reference]} 0 0")
        deck += [f"V{s}_{p} n{s}_{p.lower()} 0 {fmt(hi if v else lo)}" for p, v in zip(cell.pins_in, st)]
        deck.append(_leak_instance(cell, ports, name, s, rail))
        sets += [f"v(n{s}_{n[4:].lower()})={fmt(v + lo)}" if n.startswith("out:") else f"v(x{s}.{n})={fmt(v + lo)}"
                 for n, v in snap[st].items() if n.startswith("out:") or n in dc_nodes]
        probes.append(f"v{s}r#branch" if reference == "VSS" else f"-v{s}r#branch")
    deck += [".nodeset " + " ".join(sets[i:i + 8]) for i in range(0, len(sets), 8)]
    ctl = [".control", "op"] + [f"let r{s} = {p}" for s, p in enumerate(probes)]
    ctl += [f"let o{s}_{o.lower()} = v(n{s}_{o.lower()})" for s in range(len(sts)) for o in cell.outputs]
    ctl += [f"print {' '.join(f'r{s}' for s in range(len(sts)))}"]
    ctl += [f"print {' '.join(f'o{s}_{o.lower()}' for s in range(len(sts)) for o in cell.outputs)}"]
    vals2, log = spice.run("\n".join(deck + ctl + ["quit", ".endc", ".end"]) + "\n", Path(run_dir) / reference.lower(),
                           timeout=timeout, check=False)
    out = {}
    for s, st in enumerate(sts):
        _check_state(cell, st, {o: vals2.get(f"o{s}_{o.lower()}") for o in cell.outputs}, vdd, lo,
                     f"{where}: leakage state {_state_text(cell, st)} at the operating point ({run_dir})")
        v = vals2.get(f"r{s}")
        if v is None or not v > 0:
            raise WardrowError(f"{where}: no leakage for state {_state_text(cell, st)}: "
                               f"{spice.first_error(log) or f'current {v}'} ({run_dir})")
        out[st] = v * vdd
    return out


# ---- tasks (one ngspice process each) and the result of a cell ---------------------------------

def tasks(cell):
    """The ngspice runs of one cell at one corner, longest first."""
    return ([("search", k, e) for k, e in CONSTRAINTS] + [("search", k, d) for k in PULSES for d in START[k]]
            + [(k, o) for k in ("clk_q", *CLEAR_STATES) for o in cell.outputs] + [("leakage",)])


def task_text(task):
    return "-".join(f"d{t}" if isinstance(t, int) else t for t in task if t is not None)


def run_task(cell, netlist, corner, run_dir, task):
    """The result of one task (tasks) in its own folder under run_dir."""
    where = Path(run_dir) / task_text(task)
    if task[0] == "search":
        return search_bench(cell, netlist, corner, task[1], task[2], where)
    if task[0] == "leakage":
        return leakage(cell, netlist, corner, where)
    return sequence_bench(cell, netlist, corner, task[0], task[1], where)


def _events(cell, kind):
    """[(pin, level, switches, outputs that rise)] of the events of a sequence bench; `switches`:
    the edge switches the outputs through the arc the bench is for (the clock in clk_q, RESET_B
    in clear; the clear bench's capture of a 1 does not count)."""
    r, ev = roles(cell), sequence(cell, kind)
    iqs = run_events(r, ev)
    driver = r.clk if kind == "clk_q" else r.rst
    out, was = [], 0
    for (pin, level), iq in zip(ev, iqs):
        rising = [o for o, v in levels(r, iq).items() if v and iq != was]
        out.append((pin, level, iq != was and pin == driver, rising))
        was = iq
    return out


def _mean(xs):
    return sum(xs) / len(xs)


def _arc_tables(cell, kind, out, res):
    """{table: 7x7 ns} of one output's clk_q or clear arc (the edges the bench makes it switch)."""
    loads, ev = nldm.loads_pf(cell), _events(cell, kind)
    tabs = {}
    for k, (pin, level, toggled, rising) in enumerate(ev):
        if not toggled:
            continue
        e = "rise" if out in rising else "fall"
        tabs[f"cell_{e}"] = [[res[i * len(loads) + j]["delay"][k] * 1e9 for j in range(len(loads))]
                             for i in range(len(nldm.SLEWS_NS))]
        tabs[f"{e}_transition"] = [[res[i * len(loads) + j]["transition"][k] * 1e9 for j in range(len(loads))]
                                   for i in range(len(nldm.SLEWS_NS))]
    return tabs


def _energies(cell, kind, res, vdd):
    """(pin energies {pin: (rise [7], fall [7]) pJ} of edges that change no output, output
    energies {output edge: 7x7 pJ} of the edges that do: their supply energy minus the pin's own
    (the tools add both) and minus C x VDD^2 of every output that rises (its load's charge))."""
    loads, ev = nldm.loads_pf(cell), _events(cell, kind)
    rows = range(len(nldm.SLEWS_NS))
    pins = {}
    for p in {pin for pin, _, _, _ in ev}:
        pins[p] = tuple([_mean([res[i * len(loads)]["energy"][k] for k, (q, lv, tg, _) in enumerate(ev)
                                if q == p and lv == level and not tg] or [0.0]) for i in rows]
                        for level in (1, 0))
    outs = {}
    for k, (pin, level, toggled, rising) in enumerate(ev):
        if toggled:
            own = pins[pin][0 if level else 1]
            outs[k] = [[res[i * len(loads) + j]["energy"][k] - own[i]
                        - sum((loads[j] if o == roles(cell).q else loads[0]) * vdd * vdd for o in rising)
                        for j in range(len(loads))] for i in rows]
    return pins, outs


def _caps(cell, benches, vdd):
    """{pin: (rise pF, fall pF)}: charge from the pin's source over its edges / VDD at
    nldm.CAP_POINT, the largest over the benches."""
    n = nldm.CAP_POINT[0] * len(nldm.loads_pf(cell)) + nldm.CAP_POINT[1]
    caps = {p: [0.0, 0.0] for p in cell.pins_in}
    for kind, res in benches:
        for k, (pin, level, _, _) in enumerate(_events(cell, kind)):
            q = res[n]["charge"][k]
            c = (-q if level else q) / vdd * 1e12
            caps[pin][0 if level else 1] = max(caps[pin][0 if level else 1], c)
    return {p: tuple(v) for p, v in caps.items()}


def assemble(cell, corner, results):
    """The result of one cell at one corner from {task: run_task result}: dict(kind "seq",
    slews, loads, leakage {state: W}, cap {pin: (rise, fall) pF}, clk_q {output: tables},
    clear {output: tables, the pointwise worst over the clock's levels}, clear_states {output:
    {clock level: tables}}, constraints {(kind, edge): 7x7 ns}, pulses {kind: [7] ns},
    power dict(pins {pin: (rise, fall)}, clk {edge: 7x7}, clear {edge: 7x7}) in pJ, on the IQ output)."""
    from .liberty import CORNERS
    vdd = CORNERS[corner][1]
    r = roles(cell)
    res = dict(kind="seq", slews=nldm.SLEWS_NS, loads=nldm.loads_pf(cell), leakage=results[("leakage",)],
               clk_q={o: _arc_tables(cell, "clk_q", o, results[("clk_q", o)]) for o in cell.outputs},
               clear_states={o: {lv: _arc_tables(cell, k, o, results[(k, o)]) for k, lv in CLEAR_STATES.items()}
                             for o in cell.outputs},
               constraints={}, pulses={})
    res["clear"] = {o: _worst(list(st.values())) for o, st in res["clear_states"].items()}
    for kind, edge in CONSTRAINTS:
        vals = [x * 1e9 for x, _ in results[("search", kind, edge)]]
        res["constraints"][(kind, edge)] = [vals[i:i + len(nldm.SLEWS_NS)] for i in range(0, len(vals), len(nldm.SLEWS_NS))]
    for kind in PULSES:                  # the worse of the D values, point by point
        res["pulses"][kind] = [max(x[0] for x in xs) * 1e9
                               for xs in zip(*(results[("search", kind, d)] for d in START[kind]))]
    pins_c, outs_c = _energies(cell, "clk_q", results[("clk_q", r.q)], vdd)
    pins_r, outs_r = _energies(cell, "clear", results[("clear", r.q)], vdd)
    power = dict(pins={r.clk: pins_c[r.clk], r.d: pins_c[r.d], r.rst: pins_r[r.rst]}, clk={}, clear={})
    for kind, outs, key in (("clk_q", outs_c, "clk"), ("clear", outs_r, "clear")):
        for k, (_, _, _, rising) in enumerate(_events(cell, kind)):
            if k in outs:
                power[key]["rise" if r.q in rising else "fall"] = outs[k]
    res["power"] = power
    res["cap"] = _caps(cell, [(k, results[(k, o)]) for k in ("clk_q", *CLEAR_STATES) for o in cell.outputs], vdd)
    return res


def _worst(tables):
    """{table: 7x7}, pointwise the largest of several {table: 7x7} with the same tables."""
    return {n: [[max(t[n][i][j] for t in tables) for j in range(len(row))] for i, row in enumerate(tables[0][n])]
            for n in tables[0]}


# ---- the Verilog view's figures -------------------------------------------------------------

def view_timing(cell, run_dir, corner, slew_ns, load_pf):
    """A flop's path delays and checks at one point, simulated on its hand CDL (the Verilog view
    reads its figures from the typical Liberty instead, wardrow.views.verilog): dict(paths {(pin, output): (rise ns, fall ns)} of the clock and reset
    arcs (an arc that makes its output only fall has that delay twice), checks {setup, hold,
    recovery, removal: ns, the worse of a rising and a falling D; width_high, width_low,
    width_rst: ns})."""
    from .netlists import schematic
    run_dir = Path(run_dir)
    net = schematic(cell, run_dir / "netlist")
    r, paths = roles(cell), {}
    for kind, pin in (("clk_q", r.clk), *((k, r.rst) for k in CLEAR_STATES)):
        for o in cell.outputs:
            res = sequence_bench(cell, net, corner, kind, o, run_dir / f"{kind}-{o}", points=[(slew_ns, load_pf)])[0]
            got = {("rise" if o in rising else "fall"): res["delay"][k] * 1e9
                   for k, (_, _, switches, rising) in enumerate(_events(cell, kind)) if switches}
            was = paths.get((pin, o), (0.0, 0.0))              # a reset arc: the worst clock level
            paths[(pin, o)] = tuple(max(a, b) for a, b in zip(was, (got.get("rise", got.get("fall")),
                                                                    got.get("fall", got.get("rise")))))
    checks = {}
    for kind, edge in CONSTRAINTS:
        x = search_bench(cell, net, corner, kind, edge, run_dir / f"{kind}-{edge}", points=[(slew_ns, slew_ns)])[0][0]
        checks[kind] = max(checks.get(kind, x * 1e9), x * 1e9)
    for kind, name in zip(PULSES, ("width_high", "width_low", "width_rst")):
        checks[name] = max(search_bench(cell, net, corner, kind, d, run_dir / f"{kind}-d{d}",
                                        points=[(slew_ns, None)])[0][0] * 1e9 for d in START[kind])
    return dict(paths=paths, checks=checks)
