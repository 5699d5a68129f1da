"""The sizing study behind wardrow.sizing: kit HV models, schematic devices (no layout
parasitics; the row study then checks the choice on extracted cells).

Bench (the QoR bench of docs/reports/qor.md): input ramp 0.5 ns 20-80 %, lumped load, 50 %
delay; leakage I(VDD) at the DC point of each input state. Three sweeps:
  pn     inverter Wn = wp_unit / pn_ratio, Wp swept: rise and fall at 50 fF, tt 27 C (the rule:
         the two within 20 %), worst-state leakage at ss 2.97 V 125 C;
  lp     PMOS length at Wp = wp_unit: ss leakage x ss rise delay (does L buy anything?);
  stack  a series stack of k (2..4) of width f x unit, the other devices of the gate on, against
         the unit device: the factor f at which the stack's 50 fF delay equals the unit's (tt),
         interpolated on a sweep of f.
Usage: python -m wardrow.char.sizing [REPORT.md] [--out build/sizing] [--jobs N]"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import WardrowError
from ..cli import guarded, write_text_atomic
from ..library import BUILD
from ..rules import Rules
from ..template import Template
from . import spice

RAMP = 0.5e-9 / 0.6                 # 0-100 % ramp of a 0.5 ns 20-80 % transition
T0, T1, TSTOP = 1e-9, 11e-9, 22e-9
CORNERS = {"tt": ("tt", 3.3, 27), "ss": ("ss", 2.97, 125)}
WP_SWEEP = (1.2, 1.5, 1.8, 2.1, 2.4)
LP_SWEEP = (0.4, 0.5, 0.6, 0.8)
GAIN_SWEEP = (1.0, 1.4, 1.8, 2.2, 2.6, 3.0, 3.4, 3.8)
LOAD = 50e-15
BALANCE_MAX = 0.20          # the rule: an inverter's rise and fall delays at 50 fF differ by at most 20 %
GAIN_TOLERANCE = 0.05       # rules/template.csv holds the measured stack gains rounded to 0.1


def imbalance(rise, fall):
    """How far an inverter's rise and fall delays differ, relative to the shorter."""
    return abs(rise - fall) / min(rise, fall)


def balanced(imb):
    """The rule's verdict on an imbalance (0..1): within BALANCE_MAX."""
    return imb <= BALANCE_MAX


def report_unit_imbalance(text):
    """The imbalance (0..1) the sizing report prints for its wp_unit row of the P/N sweep."""
    m = re.search(r"^\| [\d.]+ \*\*\(wp_unit\)\*\* \| [\d.]+ \| \d+ \| \d+ \| (\d+) % \|", text, re.M)
    if not m:
        raise WardrowError("sizing report marks no wp_unit row")
    return int(m.group(1)) / 100


def report_gains(text, kind):
    """[measured gain] of the report's stack-gain table for side `kind` ('n' or 'p'), k = 2, 3, .."""
    return [float(g) for g in re.findall(rf"^\| {kind.upper()}MOS \| \d \|.*\*\*([\d.]+)\*\* \|$", text, re.M)]


def gain_problems(kind, measured, table):
    """[why] stack_gain_<kind> (`table`: k = 1, 2, ..) is not 1 at k = 1 and the report's `measured`
    gains (k = 2, ..) within GAIN_TOLERANCE."""
    if len(measured) != len(table) - 1:
        return [f"report lists {len(measured)} {kind} gains, stack_gain_{kind} has {len(table) - 1} past k = 1"]
    out = [] if table[0] == 1.0 else [f"stack_gain_{kind}[1] = {table[0]}, not 1"]
    for k, (m, t) in enumerate(zip(measured, table[1:]), start=2):
        if abs(m - t) > GAIN_TOLERANCE + 1e-9:          # 1e-9: 1.55 - 1.5 is not 0.05 in binary
            out.append(f"stack_gain_{kind}[{k}] = {t}, measured {m:.2f}")
    return out


def _dev(name, kind, d, g, s, w, l):
    model, bulk = ("sg13_hv_nmos", "0") if kind == "n" else ("sg13_hv_pmos", "vdd")
    return f"X{name} {d} {g} {s} {bulk} {model} w={w:.3f}u l={l:.3f}u ng=1"


def _stack(tag, kind, k, w, l, other_w, other_l):
    """An inverter-like stage whose `kind` side is a stack of k (input on the device next to the
    output, the others on), the other side one device: output y<tag>."""
    rail, on = ("0", "vdd") if kind == "n" else ("vdd", "0")
    other, orail = ("p", "vdd") if kind == "n" else ("n", "0")
    lines, node = [], f"y{tag}"
    for i in range(k):
        nxt = rail if i == k - 1 else f"s{tag}_{i}"
        lines.append(_dev(f"{tag}{kind}{i}", kind, node, "a" if i == 0 else on, nxt, w, l))
        node = nxt
    lines.append(_dev(f"{tag}{other}", other, f"y{tag}", "a", orail, other_w, other_l))
    lines.append(f"C{tag} y{tag} 0 {LOAD:g}")
    return lines


def _inverter(tag, node_in, wn, wp, ln, lp, load=LOAD):
    out = [_dev(f"{tag}n", "n", f"y{tag}", node_in, "0", wn, ln),
           _dev(f"{tag}p", "p", f"y{tag}", node_in, "vdd", wp, lp)]
    return out + ([f"C{tag} y{tag} 0 {load:g}"] if load else [])


def _deck(corner, body, tags, leak=()):
    c, vdd, temp = CORNERS[corner]
    h = vdd / 2
    deck = [f"* wardrow sizing study {corner}", spice.models(c), f".temp {temp}", f"VDD vdd 0 {vdd}",
            f"VA a 0 PWL(0 0 {T0:g} 0 {T0 + RAMP:g} {vdd} {T1:g} {vdd} {T1 + RAMP:g} 0)"] + body
    ctl = [".control", "tran 5p " + f"{TSTOP:g}"]
    for t in tags:
        ctl += [f"meas tran f{t} trig v(a) val={h} rise=1 targ v(y{t}) val={h} fall=1",
                f"meas tran r{t} trig v(a) val={h} fall=1 targ v(y{t}) val={h} rise=1", f"print f{t} r{t}"]
    for name, lines in leak:
        deck += [f"V{name} vl{name} 0 {vdd}"] + [" ".join(f"vl{name}" if t == "vdd" else t for t in l.split())
                                                  for l in lines]
    if leak:
        ctl += ["op"] + [f"print v{name}#branch" for name, _ in leak]
    return "\n".join(deck + ctl + ["quit", ".endc", ".end"]) + "\n"


def _run(out, name, deck):
    vals, _ = spice.run(deck, Path(out) / name)
    return vals


def _inverter_sweep(sizes):
    """(transient body, leakage instances) for inverters of `sizes` [(wn, wp, ln, lp)]: instance
    i<k> switches on the input ramp into 50 fF; h<k> / l<k> hold the input high / low."""
    body, leak = [], []
    for i, (wn, wp, ln, lp) in enumerate(sizes):
        body += _inverter(f"i{i}", "a", wn, wp, ln, lp)
        leak += [(f"h{i}", _inverter(f"h{i}", "vdd", wn, wp, ln, lp, 0)),
                 (f"l{i}", _inverter(f"l{i}", "0", wn, wp, ln, lp, 0))]
    return body, leak, [f"i{i}" for i in range(len(sizes))]


def pn_sweep(tpl, out):
    wn, ln, lp = tpl.r.snap(tpl.wp_unit / tpl.pn_ratio), tpl.ln_default, tpl.lp_default
    body, leak, tags = _inverter_sweep([(wn, wp, ln, lp) for wp in WP_SWEEP])
    tt = _run(out, "pn_tt", _deck("tt", body, tags))
    ss = _run(out, "pn_ss", _deck("ss", [], [], leak))
    rows = []
    for i, wp in enumerate(WP_SWEEP):
        r, f = tt[f"ri{i}"], tt[f"fi{i}"]
        lk = max(abs(ss[f"vh{i}#branch"]), abs(ss[f"vl{i}#branch"]))
        rows.append((wp, wn, r, f, imbalance(r, f), lk))
    return rows


def lp_sweep(tpl, out):
    """[(Lp, PMOS-off leakage, rise)] at ss: the leakage of the input-high instance."""
    wn, wp, ln = tpl.r.snap(tpl.wp_unit / tpl.pn_ratio), tpl.wp_unit, tpl.ln_default
    body, leak, tags = _inverter_sweep([(wn, wp, ln, lp) for lp in LP_SWEEP])
    ss = _run(out, "lp_ss", _deck("ss", body, tags, leak))
    return [(lp, abs(ss[f"vh{i}#branch"]), ss[f"ri{i}"]) for i, lp in enumerate(LP_SWEEP)]


def stack_gain(tpl, out, kind):
    """{k: (unit delay, [(f, delay)], interpolated f)} for stacks of 2..4 on one side."""
    wn, wp = tpl.r.snap(tpl.wp_unit / tpl.pn_ratio), tpl.wp_unit
    ln, lp = tpl.ln_default, tpl.lp_default
    unit, other, l, ol = (wn, wp, ln, lp) if kind == "n" else (wp, wn, lp, ln)
    body = _stack("u", kind, 1, unit, l, other, ol)
    tags = ["u"]
    for k in (2, 3, 4):
        for j, f in enumerate(GAIN_SWEEP):
            body += _stack(f"k{k}f{j}", kind, k, unit * f, l, other, ol)
            tags.append(f"k{k}f{j}")
    tt = _run(out, f"stack_{kind}", _deck("tt", body, tags))
    edge = "f" if kind == "n" else "r"
    ref = tt[f"{edge}u"]
    res = {}
    for k in (2, 3, 4):
        pts = [(f, tt[f"{edge}k{k}f{j}"]) for j, f in enumerate(GAIN_SWEEP)]
        res[k] = (ref, pts, _crossing(pts, ref))
    return res


def _crossing(pts, ref):
    """The factor at which the delay falls to `ref` (linear between sweep points)."""
    for (f0, d0), (f1, d1) in zip(pts, pts[1:]):
        if d0 >= ref >= d1:
            return f0 + (f1 - f0) * (d0 - ref) / (d0 - d1)
    raise WardrowError(f"stack delay never reaches the unit's {ref * 1e12:.0f} ps over f = "
                       f"{pts[0][0]}..{pts[-1][0]}")


def report(tpl, pn, lp, gains):
    wn = tpl.r.snap(tpl.wp_unit / tpl.pn_ratio)
    L = ["# Sizing study", "",
         "Generated by `make sizing` (`python -m wardrow.char.sizing`): kit HV models "
         "(cornerMOShv.lib), schematic devices without layout parasitics, 0.5 ns (20-80 %) input ramp, "
         "lumped load, 50 % delay; leakage = I(VDD) at the DC point of each input state. "
         "The choice is then checked on extracted cells by the row study "
         "([row_height.md](row_height.md)) and the QoR bench ([qor.md](qor.md)).", "",
         f"## P/N ratio (inverter Wn {wn:.2f} um, Ln {tpl.ln_default:.2f}, Lp {tpl.lp_default:.2f}; "
         "50 fF, tt 3.30 V 27 C)", "",
         "| Wp (um) | Wp/Wn | rise (ps) | fall (ps) | rise/fall differ | worst leakage ss 125 C (pA) |",
         "|---|---|---|---|---|---|"]
    for wp, wn_, r, f, diff, lk in pn:
        mark = " **(wp_unit)**" if abs(wp - tpl.wp_unit) < 1e-9 else ""
        L.append(f"| {wp:.2f}{mark} | {wp / wn_:.2f} | {r * 1e12:.0f} | {f * 1e12:.0f} | {100 * diff:.0f} % | "
                 f"{lk * 1e12:.1f} |")
    L += ["", f"## PMOS length (Wp {tpl.wp_unit:.2f} um, ss 2.97 V 125 C, 50 fF)", "",
          "| Lp (um) | PMOS-off leakage (pA) | rise (ps) | leakage x rise (pA ns) |", "|---|---|---|---|"]
    for l, lk, r in lp:
        L.append(f"| {l:.2f} | {lk * 1e12:.1f} | {r * 1e12:.0f} | {lk * r * 1e21:.1f} |")
    L += ["", "## Stack gain (tt 27 C, 50 fF; stack input on the device next to the output)", "",
          "| side | k | unit delay (ps) | " + " | ".join(f"f={f:g}" for f in GAIN_SWEEP) + " | gain |",
          "|---|---|---|" + "---|" * len(GAIN_SWEEP) + "---|"]
    for kind, res in gains.items():
        for k, (ref, pts, g) in res.items():
            L.append(f"| {kind.upper()}MOS | {k} | {ref * 1e12:.0f} | " +
                     " | ".join(f"{d * 1e12:.0f}" for _, d in pts) + f" | **{g:.2f}** |")
    L += ["", "`rules/template.csv` holds these gains (stack_gain_n / stack_gain_p, rounded to 0.1); "
          "`tests/test_sizing.py` checks that they agree with this report.", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.sizing")
    ap.add_argument("report", nargs="?", default="docs/reports/sizing.md")
    ap.add_argument("--out", default=str(BUILD / "sizing"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)

    def body():
        tpl = Template(Rules())
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            f_pn = ex.submit(pn_sweep, tpl, a.out)
            f_lp = ex.submit(lp_sweep, tpl, a.out)
            f_g = {k: ex.submit(stack_gain, tpl, a.out, k) for k in ("n", "p")}
            text = report(tpl, f_pn.result(), f_lp.result(), {k: f.result() for k, f in f_g.items()})
        write_text_atomic(a.report, text)
        return f"wrote {a.report}"
    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
