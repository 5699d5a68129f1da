"""Icarus simulation of the M/A decode netlists (synthesised and routed) with our Verilog cell
views, against the reference model demo/ma_reference.py: every input vector, and the counter
with its registers and prescaler dividing by N = 8 M + A for every valid setting."""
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
    run_tool([tool("iverilog"), "-g2005", "-o", exe, DEMO / f"{tb}.v", netlist, CELLS_V],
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
