"""python -m wardrow.flow [BLOCK ...] [--verilog FILE ... --top NAME] [--period NS] [--util U]
                        [--timing REPORT]
Synthesise (ABC delay target from the period, slow-corner Liberty), place, repair at the slow
corner, build the clock tree (a registered block), route and merge each block (default: ma_decode
ma_counter allcells), then kit DRC and kit LVS; the decode and the counter are also simulated
against their reference model, and --timing writes their timing and leakage report. Exit 1 on
any failed check, 2 on an error."""
import argparse
import sys
import time
from pathlib import Path

from .. import WardrowError
from ..cli import exit_code, write_text_atomic
from ..library import BUILD
from . import blocks, run, sim, timing


def say(msg):
    print(f"wardrow-flow: {msg}", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("blocks", nargs="*", help="ma_decode, ma_counter, allcells, flow_util "
                    "(default: ma_decode ma_counter allcells)")
    ap.add_argument("--verilog", nargs="+", help="sources of another block (with --top)")
    ap.add_argument("--top", help="top module of --verilog")
    ap.add_argument("--out", default=str(BUILD / "flow"), help="output root (default build/flow)")
    ap.add_argument("--lib-dir", default=str(run.LIB_DIR), help="folder of wr33_<corner>.lib (default lib/)")
    ap.add_argument("--period", help=f"clock period in ns (default {blocks.PERIOD})")
    ap.add_argument("--util", help="core utilisation global placement sees, 0 < U < 1 "
                    "(default: the block's, 0.5)")
    ap.add_argument("--timing", help="write the decode's and the counter's timing report (markdown) here")
    a = ap.parse_args(argv)
    return exit_code(lambda: flow(a))


def flow(a):
    t0 = time.time()
    if bool(a.verilog) != bool(a.top):
        raise WardrowError("--verilog and --top go together")
    period, util = blocks.check_options(a.period, a.util)
    todo = [blocks.get(n, a.out) for n in (a.blocks or ([] if a.verilog else ["ma_decode", "ma_counter", "allcells"]))]
    if a.verilog:
        missing = [f for f in a.verilog if not Path(f).is_file()]
        if missing:
            raise WardrowError(f"Verilog source {missing[0]} not found")
        todo.append(blocks.Block(a.top, a.top, [Path(f).resolve() for f in a.verilog]))
    for b in todo:
        if period is not None:
            b.period, b.period_given = period, True
        b.util = util if util is not None else b.util
    failed, sections = [], []
    for b in todo:
        r = run.implement(b, a.out, a.lib_dir, say=say)
        if run.drc(r, say=say):
            failed.append(f"{b.name}: kit DRC")
        if not run.lvs(r, say=say):
            failed.append(f"{b.name}: kit LVS")
        if b.name == "ma_decode":
            failed += simulate_decode(r, say)
            if a.timing:
                res = timing.sta(r, lib_dir=a.lib_dir, say=say)
                for c, p in res.items():
                    say(f"{b.name} {c}: worst {p['start']} -> {p['end']} arrival {p['arrival']:.3f} ns, "
                        f"slack {p['slack']:.3f} ns against {b.period} ns")
                sections.append(timing.report(r, res, leakage(r, a.lib_dir)))
        if b.name == "ma_counter":
            failed += simulate_counter(r, say)
            if a.timing:
                paths = timing.sta_paths(r, lib_dir=a.lib_dir, say=say)
                for c, kinds in paths.items():
                    f = timing.fastest_clock(kinds["reg"], b.period)
                    say(f"{b.name} {c}: fastest clock {f['period']:.3f} ns ({1000 / f['period']:.0f} MHz) against "
                        f"{b.period} ns: {kinds['reg']['start']} -> {kinds['reg']['end']}, clock to output "
                        f"{f['clk_to_q']:.3f} + logic {f['logic']:.3f} + setup {f['setup']:.3f} ns; hold slack "
                        f"{kinds['min']['slack']:.3f} ns")
                sections.append(timing.counter_report(r, paths, leakage(r, a.lib_dir)))
    if sections:
        write_text_atomic(a.timing, "\n".join(sections))
        say(f"wrote {a.timing}")
    say(f"{len(todo)} blocks in {time.time() - t0:.0f} s: " + ("; ".join(failed) + " FAILED" if failed else "clean"))
    return 1 if failed else 0


def leakage(r, lib_dir):
    leak = timing.leakage(r, lib_dir=lib_dir)
    for c, (mean, worst) in leak.items():
        say(f"{r.block.name} {c}: leakage {mean:.3f} nW mean, {worst:.3f} nW worst state")
    return leak


def simulate_decode(r, say):
    """Both decode benches on the synthesised and the routed netlist -> the failed checks."""
    failed = []
    for tag, netlist in (("synthesised", r.path(".synth.v")), ("routed", r.path(".routed.v"))):
        vec_bad, ratios, div_bad = sim.run_all(netlist, r.out / "sim" / tag)
        say(f"{r.block.name} {tag}: {1 << 14} vectors, {len(vec_bad)} wrong; {len(ratios)} settings, "
            f"{len(div_bad)} wrong (N=100: {ratios.get((12, 4))}, N=90: {ratios.get((11, 2))}, "
            f"N=110: {ratios.get((13, 6))})")
        for line in (vec_bad + div_bad)[:5]:
            say(f"  {line}")
        if vec_bad or div_bad:
            failed.append(f"{r.block.name}: {tag} simulation")
    return failed


def simulate_counter(r, say):
    """The counter bench (every valid setting) on the synthesised and the routed netlist -> the
    failed checks."""
    failed = []
    for tag, netlist in (("synthesised", r.path(".synth.v")), ("routed", r.path(".routed.v"))):
        ratios, bad = sim.run_counter(netlist, r.out / "sim" / tag)
        ns = sorted({n for v in ratios.values() for n in v})
        say(f"{r.block.name} {tag}: {len(ratios)} settings, {len(bad)} wrong; divides by "
            f"{', '.join(map(str, ns)) or 'nothing'} (N=100: {ratios.get((12, 4))}, N=90: {ratios.get((11, 2))}, "
            f"N=110: {ratios.get((13, 6))})")
        for line in bad[:5]:
            say(f"  {line}")
        if bad:
            failed.append(f"{r.block.name}: {tag} simulation")
    return failed


if __name__ == "__main__":
    sys.exit(main())
