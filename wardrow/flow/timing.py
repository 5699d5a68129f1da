"""OpenSTA (flow/sta.tcl) on a routed block with the parasitics OpenRCX extracted from its
detailed routes, per corner; the worst path of each against the period (for a registered block
also its fastest clock, from the worst flop-to-flop path, and its worst hold path), and the
block's leakage from the Liberty, as a short markdown report."""
import collections
import os
import re
from pathlib import Path

from .. import WardrowError
from ..char import libread
from ..env import tool
from . import applied
from . import run as flowrun
from .run import CORNER, FLOW, FORBIDDEN, LIB_DIR, STA_CORNERS, liberty, run_tool, spef

CORNERS = STA_CORNERS
LEAK_CORNERS = ("ss_2p97v_125c", "tt_3p30v_125c")


def instances(netlist):
    """{master: count} of the cell instances in a (routed) gate-level Verilog netlist."""
    found = re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist.read_text(), re.M)
    return collections.Counter(m for m in found if m != "module")


def leakage(run, corners=LEAK_CORNERS, lib_dir=LIB_DIR):
    """{corner: (mean, worst) nW} of the routed block's cells (leakage_sums)."""
    count = instances(run.path(".routed.v"))
    res = {}
    for c in corners:
        lib = libread.read(liberty(c, lib_dir))
        unknown = sorted(set(count) - set(lib))
        if unknown:
            raise WardrowError(f"{run.path('.routed.v')}: cell {unknown[0]} not in the {c} Liberty")
        res[c] = leakage_sums(count, lib)
    return res


def leakage_sums(count, lib):
    """(mean, worst) nW of `count` ({cell: instances}) from Liberty entries `lib` (libread): the
    sum of each cell's cell_leakage_power (the mean over its input states) and of its largest
    leakage_power state, the worst state every cell could sit in at once."""
    return (sum(n * lib[m]["cell_leakage"] for m, n in count.items()),
            sum(n * max(lib[m]["leakage"].values()) for m, n in count.items()))


SECTION = re.compile(r"^wardrow-section: (\S+) (\S+)\n", re.M)


def sta(run, corners=CORNERS, lib_dir=LIB_DIR, say=print):
    """{corner: {start, end, arrival, required, slack, path}} for the worst max path."""
    return {c: kinds["max"] for c, kinds in sta_paths(run, corners, lib_dir, say).items()}


def sta_paths(run, corners=CORNERS, lib_dir=LIB_DIR, say=print, flow=FLOW, out=None):
    """{corner: {kind: path}} (see `parse`): `max` the worst setup path of the block; for a
    registered block also `reg` the worst flop-to-flop setup path, `min` the worst hold path and
    `pulse` the narrowest clock pulse at a flop (see `parse_pulse`). What OpenSTA applied at each
    corner (constraints, every net's parasitics) must be what the specification asks
    (wardrow.flow.applied), or nothing is reported. flow: the folder of sta.tcl and block.sdc;
    out: the folder of the report and logs (default the block's)."""
    say(f"{run.block.name}: timing (OpenSTA) at {', '.join(corners)}")
    libs = [liberty(c, lib_dir) for c in corners]
    out = run.out if out is None else Path(out)
    rpt = out / "sta.rpt"
    env = dict(os.environ)
    b = run.block
    env.update(WR_CORNERS=" ".join(f"{c} {p}" for c, p in zip(corners, libs)), WR_TOP=b.top,
               WR_NETLIST=str(run.path(".routed.v")), WR_SPEFS=" ".join(f"{c} {spef(run, c)}" for c in corners),
               WR_PERIOD=str(b.period), WR_INPUT_TRAN=str(b.input_tran), WR_LOAD=str(b.load),
               WR_REPORT=str(rpt), WR_CLOCK=b.clock, WR_APPLIED=str(out / "applied"))
    for c in corners:                                  # never read what an older run applied
        for f in applied.files(out / "applied", c):
            f.unlink(missing_ok=True)
    text, _ = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", Path(flow) / "sta.tcl"], out / "sta.log",
                       "sta", env)
    bad = [ln for ln in text.splitlines() if FORBIDDEN.search(ln) or "Warning" in ln]
    if bad:
        raise WardrowError(f"OpenSTA warned: {bad[0]}; see {out / 'sta.log'}")
    wrong = applied.problems(run, corners, out / "applied", lambda rules: flowrun.rules_spef(run, rules))
    if wrong:
        raise WardrowError(f"OpenSTA timed {b.name} otherwise than specified ({len(wrong)} problems): {wrong[0]}; "
                           f"see {out}/applied.*")
    parts = SECTION.split(rpt.read_text())
    found = {}
    for corner, kind, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if kind == "pulse":
            found.setdefault(corner, {})[kind] = parse_pulse(body, rpt)
            continue
        paths = [parse("Startpoint:" + p) for p in body.split("Startpoint:")[1:]]   # one per path group
        if not paths:
            raise WardrowError(f"OpenSTA reported no {kind} path at {corner}; see {rpt}")
        found.setdefault(corner, {})[kind] = min(paths, key=lambda p: p["slack"])
    kinds = ("max", "reg", "min", "pulse") if b.clock else ("max",)
    for c in corners:
        missing = [k for k in kinds if k not in found.get(c, {})]
        if missing:
            raise WardrowError(f"OpenSTA reported no {missing[0]} path at {c}; see {rpt}")
    return found


PIN_LINE = re.compile(r"^((?:\s+-?[\d.]+){2,4})\s+([\^v]) (\S+) \((\w+)\)$", re.M)
CLOCK_LINE = re.compile(r"^\s+(-?[\d.]+)\s+-?[\d.]+\s+clock network delay", re.M)


def parse(text):
    """One OpenSTA `full` path report -> {start, end, arrival, required, slack, path} and its
    parts: `launch` and `capture` the clock network delays to the start and end flops (at a port
    the reference flop's, flow/block.sdc; 0 for a virtual clock), `clk_to_q` the start flop's
    clock-to-output (0 from a port), `check` the end flop's setup, hold, recovery or removal time
    (0 at a port), `cells` [(pin, cell, delay, ^ or v)] of the data path."""
    text = text[text.index("Startpoint:"):]

    def num(pat):
        m = re.search(pat, text, re.M)
        if not m:
            raise WardrowError(f"OpenSTA report: no {pat!r}")
        return float(m.group(1))
    arrival_part, required_part = text.split("data arrival time", 1)
    cells = [(m.group(3), m.group(4), float(m.group(1).split()[-2]), m.group(2)) for m in PIN_LINE.finditer(arrival_part)]
    launch = [float(x) for x in CLOCK_LINE.findall(arrival_part)]
    capture = [float(x) for x in CLOCK_LINE.findall(required_part)]
    check = re.search(r"^\s+(-?[\d.]+)\s+-?[\d.]+\s+library (?:setup|hold|recovery|removal) time", required_part, re.M)
    from_flop = re.search(r"^Startpoint: \S+ \([^)]*flip-flop", text, re.M) is not None
    return dict(start=re.search(r"Startpoint: (\S+)", text).group(1),
                end=re.search(r"Endpoint: (\S+)", text).group(1),
                arrival=num(r"(-?[\d.]+)\s+data arrival time"), required=num(r"(-?[\d.]+)\s+data required time"),
                slack=num(r"(-?[\d.]+)\s+slack"), path=text.strip(),
                launch=launch[0] if launch else 0.0, capture=capture[0] if capture else 0.0,
                clk_to_q=cells[1][2] if from_flop and len(cells) > 1 else 0.0, cells=cells,
                check=abs(float(check.group(1))) if check else 0.0)


def parse_pulse(text, rpt):
    """OpenSTA's narrowest clock pulse at a flop -> {pin, level, required, actual, slack, path}."""
    m = re.search(r"Pin: (\S+).*?([-\d.]+)\s+required pulse width \((high|low)\)\s+([-\d.]+)\s+actual pulse width"
                  r"\s+.*?([-\d.]+)\s+slack", text, re.S)
    if not m:
        raise WardrowError(f"OpenSTA reported no pulse width check; see {rpt}")
    return dict(pin=m.group(1), required=float(m.group(2)), level=m.group(3), actual=float(m.group(4)),
                slack=float(m.group(5)), path=text.strip())


def slack_met(slack):
    """The verdict of a setup or hold check: met at zero slack or more (ns, as OpenSTA reports it)."""
    return slack >= 0


def hold_problems(paths):
    """['corner: start -> end, hold slack S ns'] of each corner whose worst hold path (`min` of
    `sta_paths`) misses; [] when hold is met at every corner."""
    return [f"{c}: {kinds['min']['start']} -> {kinds['min']['end']}, hold slack {kinds['min']['slack']:.3f} ns"
            for c, kinds in paths.items() if not slack_met(kinds["min"]["slack"])]


FIGURE_DIGITS = 3       # ns: OpenSTA reports slack to 3 decimals, the report prints the fastest clock so


def clock_met(fastest, period):
    """The verdict of a fastest clock (ns) against the period, judged on the figure as the report
    prints it: the report's verdict and docs/unmet.md's check (wardrow.unmet) read one number.
    A slack of -1 ps (OpenSTA's step) prints at least 0.5 ps over the period, so it never passes."""
    return float(f"{fastest:.{FIGURE_DIGITS}f}") <= period


def clock_verdict(fastest, period):
    """'met' or 'not met (+x ns)': the report's cell for a fastest clock against the period."""
    return "met" if clock_met(fastest, period) else f"not met (+{fastest - period:.3f} ns)"


def fastest_clock(path, period):
    """The shortest period at which a flop-to-flop setup path still meets (ns), and its parts:
    clock-to-output, logic, setup, skew (capture minus launch clock delay)."""
    logic = path["arrival"] - path["launch"] - path["clk_to_q"]
    return dict(period=period - path["slack"], clk_to_q=path["clk_to_q"], logic=logic, setup=path["check"],
                skew=path["capture"] - path["launch"])


def leakage_section(leak, included):
    """Report lines of the leakage table {corner: (mean nW, worst-state nW)}; `included` says
    which cells the sum holds besides the logic."""
    return ["", "## Leakage", "",
            f"Sum over the routed block's cells ({included}) of `cell_leakage_power` (the mean over input "
            "states) and of each cell's worst `leakage_power` state (`when`).", "",
            "| corner | mean (nW) | worst state (nW) |", "|---|---|---|"] + \
        [f"| {c} | {m:.3f} | {w:.3f} |" for c, (m, w) in leak.items()]


def report(run, res, leak=None, corners=CORNERS):
    b = run.block
    lines = [f"# Timing of the routed `{b.top}` (generated by `make demo`)", "",
             f"Yosys mapped `{b.top}` onto the {CORNER} Liberty with ABC's delay target at the clock period "
             f"(`abc -D {int(b.period * 1000 + 0.5)}`); OpenROAD repaired slew, capacitance, fanout "
             f"(`repair_design`) and setup (`repair_timing`) on the same Liberty, resizing among all our "
             f"drives (taps, fillers and ties excepted). OpenSTA (`flow/sta.tcl`) times the routed netlist with "
             f"the parasitics OpenRCX extracted from the detailed routes (`extract_parasitics` with the kit's "
             f"`libs.tech/librelane/openrcx/IHP_rcx_patterns.rules`). Constraints `flow/block.sdc`: a virtual "
             f"clock of {b.period} ns ({1000 / b.period:.1f} MHz) launches every input and captures every "
             f"output; input transition {b.input_tran} ns, output load {b.load * 1000:.0f} fF; no flip-flop "
             f"clock-to-output or setup (its registers are outside it: `ma_counter` below times them). "
             f"Compared, not gated.", "",
             "| corner | worst path | arrival (ns) | required (ns) | slack (ns) |", "|---|---|---|---|---|"]
    for c in corners:
        r = res[c]
        lines.append(f"| {c} | {r['start']} -> {r['end']} | {r['arrival']:.3f} | {r['required']:.3f} | "
                     f"{r['slack']:.3f}{'' if slack_met(r['slack']) else ' (violated)'} |")
    if leak:
        lines += leakage_section(leak, "taps and fillers included; they leak 0 in the Liberty")
    for c in corners:
        lines += ["", f"## Worst path at {c}", "", "```", res[c]["path"], "```"]
    return "\n".join(lines) + "\n"


def data_path(path):
    """`from/pin -> gate -> .. -> to/pin` of a path's pins after its start (cell names in brackets)."""
    pins = path["cells"][1:] if path["clk_to_q"] else path["cells"]
    return " -> ".join(f"{pin} ({cell})" for pin, cell, _, _ in pins)


def counter_report(run, paths, leak=None, corners=CORNERS):
    """The markdown section of a registered block: fastest clock per corner from the worst
    flop-to-flop path, the other limits (port paths, hold, clock pulse width), leakage, paths."""
    b = run.block
    count = instances(run.path(".routed.v"))
    flops = sum(n for m, n in count.items() if m.startswith("wr33_dfrbp"))
    clkbufs = len(re.findall(r"^\s*wr33_buf_\w+\s+clkbuf", run.path(".routed.v").read_text(), re.M))
    lines = [f"# Timing of the routed `{b.top}` (generated by `make demo`)", "",
             f"The whole M/A counter with its registers (`demo/ma_counter.v`): {flops} flops, the loop gates "
             f"and the settings decode synthesised by Yosys onto the {CORNER} Liberty, placed and repaired at "
             f"that corner (slew, capacitance, fanout, setup), then clock-tree synthesis from our buffers only (`{flowrun.CTS_BUFFERS}`, root "
             f"`{flowrun.CTS_ROOT}`: {clkbufs} buffers) and hold repair on the tree, routed. OpenSTA on the "
             f"routed netlist with OpenRCX parasitics and the clock propagated through the tree. Constraints "
             f"`flow/block.sdc`: clock `{b.clock}` at {b.period} ns ({1000 / b.period:.1f} MHz, the prescaler "
             f"output at 5.5 GHz), 50 % duty; the other inputs and the outputs launched and captured at a "
             f"flop's clock pin of the block (`-reference_pin`: the settings and reset come from, and mc and "
             f"tc go to, flops on the same tree), input transition {b.input_tran} ns, output load "
             f"{b.load * 1000:.0f} fF.", "",
             "The fastest clock is the period at which the worst flop-to-flop setup path still meets: clock "
             "to output of the launching flop + logic + setup of the capturing flop (- the skew between "
             "their clock pins).", "",
             f"| corner | fastest clock (ns) | MHz | against {b.period} ns | worst flop-to-flop path | "
             "clock to output (ns) | logic (ns) | setup (ns) | skew (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        f = fastest_clock(paths[c]["reg"], b.period)
        lines.append(f"| {c} | {f['period']:.3f} | {1000 / f['period']:.0f} | "
                     f"{clock_verdict(f['period'], b.period)} | "
                     f"{paths[c]['reg']['start']}: {data_path(paths[c]['reg'])} | {f['clk_to_q']:.3f} | "
                     f"{f['logic']:.3f} | {f['setup']:.3f} | {f['skew']:.3f} |")
    lines += ["", f"Other limits at {b.period} ns: the worst setup path of any kind (ports and the reset's "
              "recovery check included), the worst hold path, and the narrowest clock pulse at a flop "
              "against its minimum pulse width (the period that pulse allows at 50 % duty in brackets).", "",
              "| corner | worst setup path | slack (ns) | worst hold path | hold slack (ns) | clock pulse at a flop "
              "(ns) | required (ns) | slack (ns) |", "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        mx, mn, pw = paths[c]["max"], paths[c]["min"], paths[c]["pulse"]
        lines.append(f"| {c} | {mx['start']} -> {mx['end']} | {mx['slack']:.3f} | {mn['start']} -> {mn['end']} | "
                     f"{mn['slack']:.3f} | {pw['actual']:.3f} ({pw['level']}, {pw['pin']}) | {pw['required']:.3f} | "
                     f"{pw['slack']:.3f} (period >= {b.period - 2 * pw['slack']:.3f}) |")
    ss = paths[CORNERS[0]]["reg"]
    f = fastest_clock(ss, b.period)
    if not clock_met(f["period"], b.period):
        out_pin, _, _, edge = ss["cells"][1]
        gates = len(ss["cells"]) - 3                      # less the clock pin, the flop output and the D pin
        pw = paths[CORNERS[0]]["pulse"]
        lines += ["", f"## What would close it at {CORNERS[0]}", "",
                  f"The worst path has {'one gate' if gates == 1 else f'{gates} gates'} between two flops, and the launching "
                  f"flop's clock to output ({f['clk_to_q']:.3f} ns, {out_pin} {'rising' if edge == '^' else 'falling'}) "
                  f"with the capturing flop's setup ({f['setup']:.3f} ns) already takes "
                  f"{f['clk_to_q'] + f['setup']:.3f} ns of the {b.period} ns before any logic: restructuring the "
                  f"logic cannot close it. What would: a flop whose clock to output plus setup at this corner is "
                  f"at most {b.period - f['logic']:.2f} ns beside this logic ({f['logic']:.3f} ns), that is a "
                  f"faster output stage (above all for a rising Q) and a shorter setup, and a shorter minimum clock "
                  f"pulse: the flop asks for {pw['required']:.3f} ns {pw['level']}, which at 50 % duty needs "
                  f"{b.period - 2 * pw['slack']:.3f} ns. (A larger prescaler, 16/17, "
                  f"would halve the counter's clock but cannot divide by less than 240 without gaps: N = 90 "
                  f"and 110 would be lost.)"]
    if leak:
        lines += leakage_section(leak, "flops, clock buffers, taps and fillers included")
    for c in corners:
        lines += ["", f"## Worst flop-to-flop path at {c}", "", "```", paths[c]["reg"]["path"], "```"]
    return "\n".join(lines) + "\n"
