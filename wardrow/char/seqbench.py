"""ngspice benches of a sequential cell: waveforms, sequences of input events, bisection searches.

wardrow.char.seq decides what a flip-flop is measured for; this module writes the decks and reads
the answers. One instance of the cell per bench, each input on its own PWL source V_<pin> (node
n_<pin>), each output on its own load C_<out> (node n_<out>), VDD on VDD (node vd), VSS at the
simulator's ground.

Waveforms (Wave) are a start level and ramps (start, end, level). A ramp's times and levels are
numbers, or in a search, ngspice expressions of the searched separation w_x. The PWL of every
source is set with `alter` before each transient: values that depend on w_x are computed by `let`
into vectors and substituted with `$&` (6 significant digits: 0.1 ps at 100 ns, far below the
search resolution; benches stay shorter than that).

A search (`search_script`) finds, at one table point, the smallest w_x at which the cell still
behaves (`Search`: the watched outputs make their transition with at most PUSHOUT more delay
than at the relaxed end of the bracket, and end at their new level; or, for a quiet search, stay
within GLITCH x VDD of their levels). It runs the relaxed end (the reference delays; once per
clock transition of a constraint table), then brackets the answer: around a guess from the
points already found (steps of `near`, then fourfold), or at the failing end of the bracket,
which must fail (else the run stops: the bracket is wrong), then halves the bracket in an
ngspice `while` loop until it is below RESOLUTION, and reports the passing end. Every transient
starts from the bench's start state (.ic on every node: Bench.start).
Every vector the control script keeps lives in ngspice's `const` plot (declared before the first
transient), so that `destroy all` after each transient frees the waveforms but not the search."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import WardrowError
from . import nldm, spice
from ..verify.extract import read_subckt


def fmt(v):
    """A number in a deck: 12 significant digits (times in s, levels in V)."""
    return f"{v:.12g}"


def text(v):
    return fmt(v) if isinstance(v, (int, float)) else f"({v})"


class Wave:
    """The waveform of one input: start level, then ramps (start, end, level) in time order."""

    def __init__(self, level):
        self.level, self.ramps = level, []

    def ramp(self, t0, t1, level):
        self.ramps.append((t0, t1, level))
        return self

    def edge(self, t50, ramp, level):
        """A linear ramp to `level` whose midpoint is at `t50` (a number), `ramp` long (0-100 %)."""
        return self.ramp(t50 - ramp / 2, t50 + ramp / 2, level)

    def last(self):
        return self.ramps[-1][2] if self.ramps else self.level


def pulse(wave, t_start, width, ramp, level, eps):
    """A pulse to `level` and back whose 50 % crossings are `t_start` and `t_start + width`
    (ngspice expressions or numbers; width may be an expression of w_x). Both ramps have the
    slope of a full `ramp`; a pulse narrower than `ramp` is a triangle that peaks below `level`
    (its 50 %-50 % width is still `width`): four points always, the top `eps` long when flat."""
    back, r = wave.last(), fmt(ramp)
    a = f"(({r}) + (({width}) + {r})/2 - abs(({r}) - (({width}) + {r})/2))/2"     # min(ramp, (w + ramp)/2)
    peak = f"{fmt(back)} + ({fmt(level - back)})*({a})/({r})"
    t1 = f"{text(t_start)} - {fmt(ramp / 2)}"
    t3 = f"{text(t_start)} + ({width}) + {fmt(ramp / 2)} - ({a}) + {fmt(eps)}"
    t4 = f"{text(t_start)} + ({width}) + {fmt(ramp / 2 + eps)}"
    wave.ramp(t1, f"{t1} + ({a})", peak)
    return wave.ramp(t3, t4, back)


@dataclass
class Bench:
    """One instance of `cell` at one corner: the deck head and the vectors its control script
    keeps."""
    cell: object
    netlist: Path
    corner: str
    section: str
    vdd: float
    temp: float
    loads: dict                         # output -> pF
    loaded: str = ""                    # the output whose load a sequence point sets
    start: dict = None                  # {node of the instance | "out:<output>": V}: .ic, the state at t = 0
                                        # (held while ngspice solves the operating point, then released;
                                        # `uic` would start the devices' own nodes at 0 V)
    keep: list = field(default_factory=list)

    def head(self, title, options=nldm.OPTIONS):
        name, ports, body = read_subckt(self.netlist)
        if name != self.cell.name:
            raise WardrowError(f"{self.cell.name} at {self.corner}: netlist {self.netlist} holds {name}")
        conn = {p: f"n_{p.lower()}" for p in tuple(self.cell.pins_in) + tuple(self.cell.outputs)}
        conn.update({"VDD": "vd", "VSS": "0"})
        missing = [p for p in ports if p not in conn]
        if missing:
            raise WardrowError(f"{self.cell.name} at {self.corner}: extracted port {missing[0]} not known to the bench")
        lines = [f"* {title}: {self.cell.name} {self.corner} ({self.section} {self.vdd:g} V {self.temp:g} C)",
                 spice.models(self.section), f".temp {self.temp}", options, body, f"VDD vd 0 {self.vdd}"]
        lines += [f"V_{p} n_{p.lower()} 0 PWL(0 0 1n 0)" for p in self.cell.pins_in]
        lines += [f"C_{o} n_{o.lower()} 0 {fmt(self.loads[o])}p" for o in self.cell.outputs]
        lines.append(f"X1 {' '.join(conn[p] for p in ports)} {name}")
        sets = [f"v(n_{n[4:].lower()})={fmt(v)}" if n.startswith("out:") else f"v(x1.{n})={fmt(v)}"
                for n, v in (self.start or {}).items()]
        return lines + [".ic " + " ".join(sets[i:i + 8]) for i in range(0, len(sets), 8)]

    def vector(self, name):
        """A vector of the control script that survives `destroy all` (declared in const)."""
        if name not in self.keep:
            self.keep.append(name)
        return name

    def alter(self, waves):
        """Control lines that set every source's PWL to `waves` {pin: Wave}."""
        out, used = [], 0
        for pin, w in waves.items():
            pts, level = [("0", fmt(w.level))], w.level
            for t0, t1, lv in w.ramps:
                pts += [(t0, level), (t1, lv)]
                level = lv
            if len(pts) == 1:                      # a one-point PWL stops ngspice's transient at once
                pts.append((fmt(nldm.T0), fmt(w.level)))
            vals = []
            for t, v in pts:
                for x in (t, v):
                    if isinstance(x, str) and not re.fullmatch(r"[-+0-9.eE]+", x):
                        k = self.vector(f"w_p{used}")
                        used += 1
                        out.append(f"let {k} = {x}")
                        vals.append(f"$&{k}")
                    else:
                        vals.append(x if isinstance(x, str) else fmt(x))
            out.append(f"alter @V_{pin}[pwl] = [ {' '.join(vals)} ]")
        return out

    def script(self, body):
        """The control section: every kept vector declared first."""
        return [".control"] + [f"let {k} = 0" for k in self.keep] + body + ["quit", ".endc", ".end"]


def tran(tstop, ramp):
    """One transient: first step a twentieth of the fastest ramp, largest step nldm.TMAX."""
    return f"tran {fmt(min(nldm.TMAX, ramp) / 20)} {fmt(tstop)} 0 {fmt(nldm.TMAX)}"


def node(pin):
    return f"n_{pin.lower()}"


@dataclass
class Search:
    """One point of a bisection: waveforms (w_x enters as an expression), the input edge the
    watched outputs respond to (its 50 % time, its ramp start), the end of the transient, the
    outputs [(output, level it must end at / stay at)], the kind, the bracket (fails at `lo`,
    passes at `hi`), the fastest ramp (first time step), and optionally a first guess (an
    ngspice expression of earlier points' results r<m>_x) and the step `near` tried around it."""
    waves: dict
    t_resp: float
    t_from: float
    t_end: float
    watch: list
    quiet: bool
    lo: float
    hi: float
    ramp: float
    guess: str = None
    near: float = 0.0
    ref_from: int = None           # an earlier point whose relaxed-end delays are this one's


SEARCH_OPTIONS = ".options reltol=1e-3 trtol=1"   # half the time of nldm.OPTIONS; constraints within 0.6 %
PUSHOUT = 0.10        # the watched delays may grow by 10 % over the relaxed end's
GLITCH = 0.10         # a quiet output stays within 10 % of VDD of its level
RESOLUTION = 1e-12    # bisection until the bracket is below 1 ps
MOST_STEPS = 60       # a bisection that does not close in this many halvings is a bug


def _judge(bench, s, check_pushout):
    """Control lines that run one transient of `s` at the current w_x and set w_ok (1: the cell
    behaved), w_d<k> (delay of watched output k from t_resp; 1 s when it did not switch)."""
    v, h, end = bench.vdd, nldm.MID * bench.vdd, s.t_end - 1e-12
    ok = bench.vector("w_ok")
    out = bench.alter(s.waves) + [tran(s.t_end, s.ramp), f"let {ok} = 1"]
    for k, (o, level) in enumerate(s.watch):
        d = bench.vector(f"w_d{k}")
        if s.quiet:
            fn, bad = ("max", f"m_e{k} > {fmt(GLITCH * v)}") if level == 0 else \
                ("min", f"m_e{k} < {fmt((1 - GLITCH) * v)}")
            out += [f"meas tran m_e{k} {fn} v({node(o)}) from={fmt(s.t_from)} to={fmt(end)}",
                    f"if ({bad})", f"let {ok} = 0", "end"]
            continue
        edge, before, after = ("rise", "<", ">") if level else ("fall", ">", "<")
        out += [f"meas tran m_s{k} find v({node(o)}) at={fmt(s.t_from)}",
                f"meas tran m_f{k} find v({node(o)}) at={fmt(end)}",
                f"if ((m_s{k} {before} {fmt(h)}) & (m_f{k} {after} {fmt(h)}))",
                f"meas tran m_t{k} when v({node(o)})={fmt(h)} {edge}=last from={fmt(s.t_from)}",
                f"let {d} = m_t{k} - {fmt(s.t_resp)}", "else", f"let {ok} = 0", f"let {d} = 1", "end"]
        if check_pushout:
            out += [f"if ({d} > {fmt(1 + PUSHOUT)}*w_ref{k})", f"let {ok} = 0", "end"]
    return out + ["destroy all"]


def _try(bench, s, x):
    """Run the point at w_x = x (an expression) and judge it."""
    return [f"let w_x = {x}"] + _judge(bench, s, True)


def _max(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b})))/2"


def _min(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b})))/2"


def _bracket(bench, s, n):
    """Control lines that set w_lo (fails) and w_hi (passes) around the guess: the guess - near,
    then down (or up from the guess + near) by steps that grow fourfold, never beyond the
    bracket's ends (the relaxed end passes: the reference run; the failing end must fail)."""
    lo0, hi0, g = fmt(s.lo), fmt(s.hi), f"({s.guess})"
    out = ["let w_s = " + fmt(s.near), f"let w_a = {_max(lo0, f'{g} - w_s')}"] + _try(bench, s, "w_a")
    out += ["if (w_ok > 0.5)", "let w_hi = w_a", "let w_go = 1", "while (w_go > 0.5)",
            f"if (w_a < {lo0} + {fmt(RESOLUTION / 10)})", f"let r{n}_lofail = 0", "let w_go = 0", "else",
            "let w_s = 4*w_s", f"let w_a = {_max(lo0, f'{g} - w_s')}"] + _try(bench, s, "w_a")
    out += ["if (w_ok > 0.5)", "let w_hi = w_a", "else", "let w_lo = w_a", "let w_go = 0", "end", "end", "end"]
    out += ["else", "let w_lo = w_a", "let w_go = 1", "while (w_go > 0.5)", f"let w_a = {_min(hi0, f'{g} + w_s')}",
            f"if (w_a > {hi0} - {fmt(RESOLUTION / 10)})", "let w_go = 0", "else"] + _try(bench, s, "w_a")
    out += ["if (w_ok > 0.5)", "let w_hi = w_a", "let w_go = 0", "else", "let w_lo = w_a", "let w_s = 4*w_s", "end",
            "end", "end", "end"]
    return out


def _point(bench, s, n):
    """Control lines of one search (see the module doc): the relaxed end (reference), a bracket
    (around the guess when there is one), halvings until it is below RESOLUTION."""
    refs = [bench.vector(f"w_ref{k}") for k in range(len(s.watch))]
    for k in ["x", "refok", "lofail", "steps"] + [f"ref{k}" for k in range(len(refs))]:
        bench.vector(f"r{n}_{k}")
    for k in ("w_x", "w_lo", "w_hi", "w_a", "w_n", "w_s", "w_go"):
        bench.vector(k)
    lo0, hi0 = fmt(s.lo), fmt(s.hi)
    out = [f"echo WARDROW-POINT {n}", f"let w_lo = {lo0}", f"let w_hi = {hi0}", f"let r{n}_lofail = 1"]
    if s.ref_from is None:
        out += [f"let {r} = 1" for r in refs] + [f"let w_x = {hi0}"] + _judge(bench, s, False)
        out += [f"let r{n}_refok = w_ok"] + [f"let {r} = w_d{k}" for k, r in enumerate(refs)]
    else:
        m = s.ref_from
        out += [f"let r{n}_refok = r{m}_refok"] + [f"let {r} = r{m}_ref{k}" for k, r in enumerate(refs)]
    if s.guess is None:
        out += _try(bench, s, lo0) + ["if (w_ok > 0.5)", f"let r{n}_lofail = 0", "end"]
    else:
        out += _bracket(bench, s, n)
    out += ["let w_n = 0", f"while (w_hi - w_lo > {fmt(RESOLUTION)}) & (w_n < {MOST_STEPS}) & (r{n}_lofail > 0.5)"]
    out += _try(bench, s, "(w_lo + w_hi)/2")
    out += ["if (w_ok > 0.5)", "let w_hi = w_x", "else", "let w_lo = w_x", "end", "let w_n = w_n + 1", "end",
            f"let r{n}_x = w_hi", f"let r{n}_steps = w_n"] + [f"let r{n}_ref{k} = {r}" for k, r in enumerate(refs)]
    out += [f"if (w_hi > {hi0} - {fmt(RESOLUTION / 10)}) & (r{n}_lofail > 0.5)", f"let r{n}_refok = 0",
            "end"]                                # nothing but the relaxed end passed
    return out + [f"print r{n}_x r{n}_refok r{n}_lofail r{n}_steps" + "".join(f" r{n}_ref{k}" for k in range(len(refs)))]


def search_script(bench, points):
    """Control lines of a bisection at every `points` (Search); results per point n:
    r<n>_x (the smallest passing w_x found, s), r<n>_refok, r<n>_lofail (1 when as required),
    r<n>_steps (halvings), r<n>_ref<k> (reference delays, s; pushout searches)."""
    return [line for n, s in enumerate(points) for line in _point(bench, s, n)]


def run_search(bench, points, run_dir, where, timeout=7200):
    """[(w_x s, [reference delays s])] of every point, or WardrowError naming `where(n)` (the
    point as the caller states it) and why."""
    deck = bench.head("bisection", SEARCH_OPTIONS)
    ctl = bench.script(search_script(bench, points))
    vals, log = spice.run("\n".join(deck + ctl) + "\n", Path(run_dir), timeout=timeout, check=False)
    out = []
    for n, s in enumerate(points):
        got = [vals.get(f"r{n}_{k}") for k in ("x", "refok", "lofail", "steps")]
        if None in got:
            why = spice.first_error(log) or "ngspice gave no result"
            raise WardrowError(f"{where(n)}: simulation stopped ({why}; {run_dir})")
        x, refok, lofail, steps = got
        if refok < 0.5:
            raise WardrowError(f"{where(n)}: the relaxed end of the bracket ({s.hi * 1e9:.4g} ns) does not "
                               f"{'stay quiet' if s.quiet else 'switch the outputs'} ({run_dir})")
        if lofail < 0.5:
            raise WardrowError(f"{where(n)}: never fails: the cell still behaves at {s.lo * 1e9:.4g} ns, the "
                               f"failing end of the bracket ({run_dir})")
        if steps >= MOST_STEPS:
            raise WardrowError(f"{where(n)}: the bisection does not close ({run_dir})")
        out.append((x, [vals[f"r{n}_ref{k}"] for k in range(len(s.watch))] if not s.quiet else []))
    return out
