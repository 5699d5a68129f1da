"""Benches of the flip-flop (rising-edge D, active-low RESET_B, outputs Q and Q_N): one
extracted instance driven by PWL sources on CLK, D and RESET_B (linear ramps whose 20-80 % time
is the table's transition), both outputs loaded.

  event    a sequence of single edges, each held HOLD; per edge the window from its ramp start
           to the next ramp start: the charge of its own source, the supply's energy and, for
           the timed edges, both outputs' 50 % delay and 20-80 % transition.
  trials   one constraint kind: each trial value from the kind's logical start state (reached
           afresh before every trial), its two timed edges, a window for the outputs.
  leakage  a transient brings one instance per state into it; a second deck solves the DC
           operating point from there (.nodeset of every node) and reads each VSS current.

Constraint criterion (ours): a trial passes when both outputs reach their new level (cross 50 %
of VDD and end within 10 % of VDD of the new rail) and each 50 % crossing comes at most 1.10 x
the same output's relaxed delay after the responding edge (the relaxed delays come from the
event benches: a capture with D settled for HOLD, a clear with CLK low). A removal trial passes
when the clock edge does not capture: neither output crosses 50 %, both end at their reset
levels. A purely functional criterion (does the flop capture at all) cannot serve: at tt the
flop still captures D rising 0.03 ns before the clock, where the table's setup is 0.39 ns."""
from dataclasses import dataclass, field

from .. import WardrowError
from .deck import Wave, dc_form, include, instance, run, subckt_ports

OPTIONS = ".options reltol=1e-4 trtol=1"     # transitions within 1 % of reltol 1e-5, half its cost
LEAK_OPTIONS = ".options abstol=1e-12"       # as comb.LEAK_OPTIONS
TMAX = 0.5e-9
PINS = ("CLK", "D", "RESET_B")
NETS = {"CLK": "clk", "D": "d", "RESET_B": "rb", "Q": "q", "Q_N": "qn", "VDD": "vdd", "VSS": "0"}
FAST = 0.05                       # ns: the edges that only set a state
HOLD = 3e-9                       # steady inputs after each edge (outputs settle in < 2.2 ns at ss)
WINDOW = 4e-9                     # after a trial's last edge
SETTLE = 0.10                     # an output's end level within 10 % of VDD of its rail
PUSHOUT = 1.10                    # a trial's delay at most 1.10 x the relaxed one


@dataclass
class Seq:
    """The flop's three inputs on one time line: `edge` ramps a pin at the cursor (or with its
    50 % point at a given time) and returns that 50 % time; `wait` moves the cursor; q is the
    stored value when known (None after a trial, which may have failed)."""
    vdd: float
    t: float = 1e-9
    waves: dict = field(default_factory=dict)
    q: object = 0

    def __post_init__(self):
        self.waves = {p: Wave(0.0) for p in PINS}         # starts in reset: RESET_B low, Q = 0

    def high(self, pin):
        return self.waves[pin].level > self.vdd / 2

    def edge(self, pin, high, tr_ns, at50=None):
        start = self.t if at50 is None else at50 - tr_ns * 1e-9 / 0.6 / 2
        return self.waves[pin].to(start, self.vdd if high else 0.0, tr_ns * 1e-9)

    def pulse(self, pin, high, tr_ns, at50, width):
        """A pulse whose 50 % points are `width` s apart; narrower than its ramp it is a
        triangle with the ramp's slope. Returns its (first, second) 50 % times."""
        full = tr_ns * 1e-9 / 0.6
        if width >= full:
            return self.edge(pin, high, tr_ns, at50), self.edge(pin, not high, tr_ns, at50 + width)
        w = self.waves[pin]
        lo = w.level
        if at50 - full / 2 < w.points[-1][0]:
            raise WardrowError(f"pulse on {pin} at {at50:g} s before the previous edge ends")
        peak = lo + (1 if high else -1) * self.vdd * (0.5 + width / 2 / full)
        w.points += [(at50 - full / 2, lo), (at50 + width / 2, peak), (at50 + width + full / 2, lo)]
        return at50, at50 + width

    def wait(self, dt=HOLD):
        """Cursor to dt after the last ramp of any pin ends."""
        self.t = max(self.t, *(w.points[-1][0] for w in self.waves.values())) + dt
        return self.t


def bench_deck(corner, netlist, seq, meas, title, loads):
    """Deck text: the instance, its three sources, loads (Q, Q_N) in pF, the .meas lines."""
    _known_ports(netlist)
    lines = [f"* xcheck flop {title}", corner.models(), f".temp {corner.temp:g}", OPTIONS, include(netlist),
             f"Vdd vdd 0 {corner.vdd:g}", *(f"V{NETS[p]} {NETS[p]} 0 {seq.waves[p].pwl()}" for p in PINS),
             instance("1", netlist, NETS), f"Cq q 0 {loads[0]:g}p", f"Cqn qn 0 {loads[1]:g}p",
             f".tran 10p {seq.t:.9g} 0 {TMAX:g}", *meas, ".end"]
    return "\n".join(lines) + "\n"


def _known_ports(netlist):
    missing = [p for p in subckt_ports(netlist)[1] if p not in NETS]
    if missing:
        raise WardrowError(f"{netlist}: port {missing[0]} is not a flop pin this bench knows")


def edge_meas(tag, node, vdd, ta, tb):
    """.meas lines: 20/50/80 % crossings of `node` after ta, its level at ta and at tb."""
    out = [f".meas tran {tag}_c{lvl} WHEN v({node})={vdd * lvl / 100:.6g} TD={ta:.9g} CROSS=1"
           for lvl in (20, 50, 80)]
    return out + [f".meas tran {tag}_va FIND v({node}) AT={ta:.9g}",
                  f".meas tran {tag}_vb FIND v({node}) AT={tb - 1e-12:.9g}"]


def edge_reading(m, tag, vdd, t50):
    """{edge rise/fall, delay ns, transition ns} of an output edge read by edge_meas (delay
    from t50), or None when the output did not switch from one rail and settle at the other."""
    if any(f"{tag}_{k}" not in m for k in ("c20", "c50", "c80", "va", "vb")):
        return None
    a, b = m[f"{tag}_va"], m[f"{tag}_vb"]
    ra, rb = (0.0 if a < vdd / 2 else vdd), (0.0 if b < vdd / 2 else vdd)
    if ra == rb or abs(a - ra) > SETTLE * vdd or abs(b - rb) > SETTLE * vdd:
        return None
    return dict(edge="rise" if rb > ra else "fall", delay=(m[f"{tag}_c50"] - t50) * 1e9,
                transition=abs(m[f"{tag}_c80"] - m[f"{tag}_c20"]) * 1e9)


# ---- event benches ------------------------------------------------------------------------

# (pin, level, name): "q1" / "q0" captures that switch the outputs, "reset" the clear; the
# other clock edges change no output (D = Q): the clock's own energy
CLOCK_EVENTS = (("RESET_B", 1, ""), ("D", 1, ""), ("CLK", 1, "q1"), ("CLK", 0, ""), ("CLK", 1, ""),
                ("CLK", 0, ""), ("D", 0, ""), ("CLK", 1, "q0"), ("CLK", 0, ""), ("CLK", 1, ""),
                ("D", 1, ""), ("D", 0, ""), ("CLK", 0, ""))
TIMED = ("q1", "q0", "reset")


def reset_events(clk_high):
    """Q = 1 captured; CLK low after the capture, or high after a second rise that changes
    nothing; RESET_B falls (the timed edge) and rises again (nothing changes)."""
    ev = [("RESET_B", 1, ""), ("D", 1, ""), ("CLK", 1, ""), ("CLK", 0, "")]
    return ev + ([("CLK", 1, "")] if clk_high else []) + [("RESET_B", 0, "reset"), ("RESET_B", 1, "")]


def event_bench(corner, netlist, events, tr_of, loads, title):
    """Deck of a sequence of single edges and its marks [(pin, high, name, t50, ta, tb)]."""
    seq = Seq(corner.vdd)
    marks = []
    for pin, high, name in events:
        t50 = seq.edge(pin, high, tr_of(pin))
        marks.append([pin, high, name, t50, seq.waves[pin].points[-2][0]])
        seq.wait()
    for i, m in enumerate(marks):
        m.append(marks[i + 1][4] if i + 1 < len(marks) else seq.t)
    meas = []
    for i, (pin, high, name, t50, ta, tb) in enumerate(marks):
        meas += [f".meas tran q{i} INTEG i(v{NETS[pin]}) FROM={ta:.9g} TO={tb:.9g}",
                 f".meas tran e{i} INTEG i(vdd) FROM={ta:.9g} TO={tb:.9g}"]
        if name in TIMED:
            meas += edge_meas(f"o{i}", "q", corner.vdd, ta, tb) + edge_meas(f"n{i}", "qn", corner.vdd, ta, tb)
    return bench_deck(corner, netlist, seq, meas, title, loads), [tuple(m) for m in marks]


def event_readings(m, marks, vdd):
    """{"charge": {pin: {"rise": [pC], "fall": [pC]}}, "energy": {pin: {"rise": [pJ], "fall":
    [pJ]}} of the edges that switch no output, "out": {name: {"Q": edge_reading, "Q_N": ...}}}."""
    charge, energy, out = {}, {}, {}
    for i, (pin, high, name, t50, ta, tb) in enumerate(marks):
        edge = "rise" if high else "fall"
        if f"q{i}" in m:
            charge.setdefault(pin, {"rise": [], "fall": []})[edge].append((-1 if high else 1) * m[f"q{i}"] * 1e12)
        if name in TIMED:
            out[name] = {"Q": edge_reading(m, f"o{i}", vdd, t50), "Q_N": edge_reading(m, f"n{i}", vdd, t50)}
        elif f"e{i}" in m:
            energy.setdefault(pin, {"rise": [], "fall": []})[edge].append(-vdd * m[f"e{i}"] * 1e12)
    return dict(charge=charge, energy=energy, out=out)


# ---- constraint trials --------------------------------------------------------------------

# (kind, table): (start state (Q, D, CLK, RESET_B), the two timed edges [(pin, high, k (the
# constrained pin's transition) | c (the clock's), sign: 50 % point at sign x value from the
# clock's)], index of the responding edge, new Q or None: the edge must not capture)
TRIALS = {
    ("setup_rising", "rise_constraint"): ((0, 0, 0, 1), [("D", 1, "k", -1), ("CLK", 1, "c", 0)], 1, 1),
    ("setup_rising", "fall_constraint"): ((1, 1, 0, 1), [("D", 0, "k", -1), ("CLK", 1, "c", 0)], 1, 0),
    ("hold_rising", "rise_constraint"): ((1, 0, 0, 1), [("CLK", 1, "c", 0), ("D", 1, "k", 1)], 0, 0),
    ("hold_rising", "fall_constraint"): ((0, 1, 0, 1), [("CLK", 1, "c", 0), ("D", 0, "k", 1)], 0, 1),
    ("recovery_rising", "rise_constraint"): ((0, 1, 0, 0), [("RESET_B", 1, "k", -1), ("CLK", 1, "c", 0)], 1, 1),
    ("removal_rising", "rise_constraint"): ((0, 1, 0, 0), [("CLK", 1, "c", 0), ("RESET_B", 1, "k", 1)], 0, None),
}
# (pin, table, data value): (start state, the pulse's level, responding edge: 0 its first, 1
# its second, new Q). A minimum pulse width holds for either data value.
PULSES = {
    ("CLK", "rise_constraint", 1): ((0, 1, 0, 1), 1, 0, 1),      # a high pulse captures D = 1
    ("CLK", "rise_constraint", 0): ((1, 0, 0, 1), 1, 0, 0),      # ... D = 0
    ("CLK", "fall_constraint", 1): ((0, 1, 1, 1), 0, 1, 1),      # a low pulse, then its rise
    ("CLK", "fall_constraint", 0): ((1, 0, 1, 1), 0, 1, 0),      # captures D = 1 / D = 0
    ("RESET_B", "fall_constraint", 0): ((1, 1, 0, 1), 0, 0, 0),  # a low pulse clears a 1
}


def goto(seq, state):
    """Bring the flop to (Q, D, CLK, RESET_B) with FAST edges, each held HOLD: Q = 0 from a
    RESET_B low pulse, Q = 1 from a capture of D = 1."""
    q, d, clk, rb = state
    if rb == 0 or (q == 0 and seq.q != 0):
        _set(seq, "RESET_B", 0)
        seq.q = 0
    if rb:
        _set(seq, "RESET_B", 1)
    if q == 1 and seq.q != 1:
        for pin, high in (("D", 1), ("CLK", 0), ("CLK", 1)):
            _set(seq, pin, high)
        seq.q = 1
    if clk and not seq.high("CLK"):
        _set(seq, "D", seq.q)                       # the rise then captures what is stored
    _set(seq, "CLK", clk)
    _set(seq, "D", d)


def _set(seq, pin, high):
    if seq.high(pin) != bool(high):
        seq.edge(pin, high, FAST)
        seq.wait()


def _trial_edges(seq, key, x, tr_k, tr_c):
    """Place one trial's timed edges after the cursor; returns (responding 50 % time, window
    start, new Q)."""
    if key in PULSES:
        _, level, resp, newq = PULSES[key]
        full = tr_k * 1e-9 / 0.6
        t0 = seq.t + full
        return seq.pulse(key[0], level, tr_k, t0, x)[resp], t0 - full, newq
    _, edges, resp, newq = TRIALS[key]
    full = max(tr_k, tr_c) * 1e-9 / 0.6
    tc = seq.t + full - min(0.0, *(s * x for *_, s in edges))
    times = [seq.edge(pin, high, tr_k if k == "k" else tr_c, tc + s * x) for pin, high, k, s in edges]
    return times[resp], min(times) - full, newq


def trial_bench(corner, netlist, key, values_ns, tr_k, tr_c, loads):
    """Deck of one constraint kind (a TRIALS or PULSES key) at each trial value (ns), each from
    the kind's start state, and its marks [(responding 50 % time, ta, tb, new Q)]."""
    start = (PULSES.get(key) or TRIALS[key])[0]
    seq = Seq(corner.vdd)
    marks = []
    for x in values_ns:
        goto(seq, start)
        t50, ta, newq = _trial_edges(seq, key, x * 1e-9, tr_k, tr_c)
        marks.append((t50, ta, seq.wait(WINDOW), newq))
        seq.q = None
    meas = []
    for i, (t50, ta, tb, newq) in enumerate(marks):
        meas += edge_meas(f"o{i}", "q", corner.vdd, ta, tb) + edge_meas(f"n{i}", "qn", corner.vdd, ta, tb)
        meas += [f".meas tran o{i}_max MAX v(q) FROM={ta:.9g} TO={tb:.9g}",
                 f".meas tran n{i}_min MIN v(qn) FROM={ta:.9g} TO={tb:.9g}"]
    return bench_deck(corner, netlist, seq, meas, " ".join(map(str, key)), loads), marks


def trial_verdicts(m, marks, vdd, relaxed):
    """[(passed, note)] per trial; relaxed = (Q delay, Q_N delay) ns of the same capture with
    relaxed timing (unused for a removal)."""
    return [_kept(m, i, vdd) if newq is None else _captured(m, i, vdd, t50, newq, relaxed)
            for i, (t50, ta, tb, newq) in enumerate(marks)]


def _kept(m, i, vdd):
    """A removal trial: neither output crosses 50 %, both end within SETTLE of reset levels."""
    qmax, qnmin = m.get(f"o{i}_max", vdd), m.get(f"n{i}_min", 0.0)
    ends = abs(m.get(f"o{i}_vb", vdd)) <= SETTLE * vdd and abs(m.get(f"n{i}_vb", 0.0) - vdd) <= SETTLE * vdd
    kept = qmax < vdd / 2 and qnmin > vdd / 2 and ends
    return kept, "outputs stay at reset" if kept else f"captured (Q up to {qmax:.2f} V, Q_N down to {qnmin:.2f} V)"


def _captured(m, i, vdd, t50, newq, relaxed):
    """A capture trial: both outputs reach the new level, each within PUSHOUT x its relaxed delay."""
    q, qn = edge_reading(m, f"o{i}", vdd, t50), edge_reading(m, f"n{i}", vdd, t50)
    if q is None or qn is None or (q["edge"] == "rise") != bool(newq) or qn["edge"] == q["edge"]:
        return False, "outputs do not reach the new level"
    ok = q["delay"] <= PUSHOUT * relaxed[0] and qn["delay"] <= PUSHOUT * relaxed[1]
    return ok, (f"Q {q['delay']:.4f} ns = {q['delay'] / relaxed[0]:.3f} x relaxed, "
                f"Q_N {qn['delay']:.4f} ns = {qn['delay'] / relaxed[1]:.3f} x relaxed")


# ---- leakage ---------------------------------------------------------------------------------

def _internal_nodes(netlist):
    """Every node of the subckt body that is not a port."""
    ports, nodes, inside = set(subckt_ports(netlist)[1]), set(), False
    for line in open(netlist).read().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            break
        elif inside and line[:1].upper() in ("X", "R", "C"):
            w = line.split()
            nodes.update(w[1:5] if line[0].upper() == "X" else w[1:3])
    return sorted(nodes - ports)


def leak_set_deck(corner, netlist, states):
    """Transient of one instance that visits states[i] = (Q, D, CLK, RESET_B) in turn and
    prints every node's voltage at the end of each visit as s<i>_<k> (k over _internal_nodes,
    then Q, Q_N): one instance in sequence costs a fraction of one instance per state."""
    nodes = _internal_nodes(netlist)
    seq, ends = Seq(corner.vdd), []
    for st in states:
        goto(seq, st)
        ends.append(seq.wait(0.0))
    seq.wait(1e-9)
    probes = [f"x1.{n}" for n in nodes] + ["q", "qn"]
    meas = [f".meas tran s{i}_{k} FIND v({p}) AT={t - 1e-12:.9g}" for i, t in enumerate(ends)
            for k, p in enumerate(probes)]
    return bench_deck(corner, netlist, seq, meas, "leakage states", (0.0, 0.0)), nodes


def leak_op_deck(corner, netlist, states, nodes, volts):
    """DC operating point of one instance per state, every node .nodeset where the transient
    left it; prints l<i> (VSS current, A) and vq<i> (Q)."""
    lines = [f"* xcheck flop leakage", corner.models(), f".temp {corner.temp:g}", LEAK_OPTIONS, include(netlist),
             f"Vdd vdd 0 {corner.vdd:g}", f"Vhi hi 0 {corner.vdd:g}"]
    for i, (q, d, clk, rb) in enumerate(states):
        lv = {"D": d, "CLK": clk, "RESET_B": rb}
        nets = {p: ("hi" if lv[p] else "0") for p in PINS}
        nets.update(VDD="vdd", VSS=f"vss{i}", Q=f"q{i}", Q_N=f"qn{i}")
        lines += [instance(str(i), netlist, nets), f"Vs{i} vss{i} 0 0"]
        probes = [f"x{i}.{n}" for n in nodes] + [f"q{i}", f"qn{i}"]
        lines += [".nodeset " + " ".join(f"v({p})={volts[i][k]:.6g}" for k, p in enumerate(probes))]
    lines += [".control", "op"]
    for i in range(len(states)):
        lines += [f"let l{i} = i(vs{i})", f"let vq{i} = v(q{i})", f"print l{i} vq{i}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(corner, netlist, states, folder):
    """{state: (leakage nW, Q volts at the operating point)} of each (Q, D, CLK, RESET_B): the
    operating point of the DC form (deck.dc_form), every node set where the transient of the
    full netlist left the node of its name."""
    deck, nodes = leak_set_deck(corner, netlist, states)
    m, _ = run(deck, f"{folder}/set")
    dc = dc_form(netlist, f"{folder}/op/dc.spice")
    kept = _internal_nodes(dc)
    pick = [nodes.index(n) for n in kept] + [len(nodes), len(nodes) + 1]
    volts = []
    for i in range(len(states)):
        v = [m.get(f"s{i}_{k}") for k in pick]
        if None in v:
            raise WardrowError(f"{netlist}: leakage state {states[i]}: node voltages not read ({folder}/set)")
        volts.append(v)
    m, _ = run(leak_op_deck(corner, dc, states, kept, volts), f"{folder}/op")
    return {st: (m[f"l{i}"] * corner.vdd * 1e9, m[f"vq{i}"]) for i, st in enumerate(states)}
