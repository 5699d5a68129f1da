"""Icarus simulation of the M/A decode and counter netlists (synthesised and routed) with our
Verilog cell views, against the reference model demo/ma_reference.py: the decode on every input
vector and, with behavioural registers and prescaler, dividing by N = 8 M + A for every valid
setting; the whole counter (its own registers, our flops) behind a behavioural prescaler, cycle
by cycle from reset and dividing by N for every valid setting, all in one Icarus run."""
import importlib.util
import re

from .. import ROOT, WardrowError
from ..env import tool
from .run import run_tool

DEMO = ROOT / "demo"
CELLS_V = ROOT / "lib" / "wr33.v"


def reference():
    spec = importlib.util.spec_from_file_location("ma_reference", DEMO / "ma_reference.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def simulate(tb, netlist, work):
    """Compile and run one bench on a netlist; the bench's printed lines."""
    work.mkdir(parents=True, exist_ok=True)
    exe = work / f"{tb}.vvp"
    run_tool([tool("iverilog"), "-g2005", "-I", DEMO, "-o", exe, DEMO / f"{tb}.v", netlist, CELLS_V],
             work / f"{tb}.iverilog.log", f"iverilog {tb}")
    text, _ = run_tool([tool("vvp"), "-n", exe], work / f"{tb}.log", f"vvp {tb}")
    if "DONE" not in text:
        raise WardrowError(f"{tb} did not finish; see {work / (tb + '.log')}")
    return text.splitlines()


def check_vectors(lines, ref):
    """Every VEC line against ref.decode; returns the mismatches (all 2^14 must be present)."""
    bad, seen = [], 0
    for line in lines:
        if not line.startswith("VEC "):
            continue
        seen += 1
        f = line.split()
        mp, ap, mcnt, acnt, mn, an = (int(x, 16) if re.fullmatch(r"[0-9a-f]+", x) else None for x in f[1:7])
        mc, tc = (int(x) if x in "01" else None for x in f[7:9])
        want = ref.decode(mp, ap, mcnt, acnt)
        if (mn, an, mc, tc) != want:
            bad.append(f"{line} want {want}")
    if seen != 1 << 14:
        bad.append(f"{seen} vectors printed, expected {1 << 14}")
    return bad


def check_divider(lines, ref):
    """Every DIV line (M A then measured ratios) against 8 M + A and ref.divide; every valid
    setting must be present. Returns ({(M, A): ratios}, mismatches)."""
    got, bad = {}, []
    for line in lines:
        if line.startswith("DIV "):
            m, a, *ns = (int(x) for x in line.split()[1:])
            got[(m, a)] = ns
    for m, a in ref.settings():
        want = ref.divide(m, a)
        if got.get((m, a)) != want or want != [8 * m + a] * len(want):
            bad.append(f"M={m} A={a}: measured {got.get((m, a))}, want {want} (N = {8 * m + a})")
    return got, bad


def run_all(netlist, work):
    """Both benches on one netlist -> (vector mismatches, divider ratios, divider mismatches)."""
    ref = reference()
    vec_bad = check_vectors(simulate("tb_exhaustive", netlist, work), ref)
    ratios, div_bad = check_divider(simulate("tb_divider", netlist, work), ref)
    return vec_bad, ratios, div_bad


def check_trace(lines, ref):
    """Every SEQ line (M A then mc tc of each cycle from reset) against ref.trace; every valid
    setting must be present. Returns the mismatches."""
    got, bad = {}, []
    for line in lines:
        if line.startswith("SEQ "):
            m, a, bits = line.split()[1:]
            got[(int(m), int(a))] = bits
    for m, a in ref.settings():
        bits = got.get((m, a), "")
        want = "".join(f"{mc}{tc}" for mc, tc in ref.trace(m, a, len(bits) // 2 or 40))
        if len(bits) < 2 * 8 * 2 or bits != want:
            bad.append(f"M={m} A={a}: mc tc per cycle {bits or 'missing'}, want {want}")
    return bad


def run_counter(netlist, work):
    """tb_counter on one netlist of ma_counter -> (divider ratios, trace and divider mismatches)."""
    ref = reference()
    lines = simulate("tb_counter", netlist, work)
    ratios, div_bad = check_divider(lines, ref)
    return ratios, check_trace(lines, ref) + div_bad
