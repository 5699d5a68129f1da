"""Benchmark: characterize the whole library for one corner at 2 and 4 parallel jobs, report the
wall times (and that both runs wrote the same bytes) in docs/reports/char_bench.md.

Usage: python -m wardrow.char.bench [CORNER] [--jobs 2 4] [--report FILE]"""
import argparse
import os
import platform
import sys
from pathlib import Path

from .. import ROOT
from ..cli import guarded, write_text_atomic
from ..library import BUILD
from .compare import differences
from .liberty import CORNERS, characterize


def cpu_name():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def _cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def bench(corner, jobs, report):
    rows, outs, paths = [], [], None
    for j in jobs:
        out = BUILD / "bench" / f"jobs{j}"
        steps = []

        def say(m):
            print(m, flush=True)
            if m.startswith(("layouts of", "extracted", "simulated")):
                steps.append(m.split(" in ")[-1].split(" s")[0])
        c0 = _cpu()
        paths, dt = characterize(corner, None, out, BUILD / "bench" / f"build{j}", jobs=j, progress=say)
        rows.append((j, dt, _cpu() - c0, steps))
        outs.append(paths[corner].read_bytes())
        print(f"{corner}: {dt:.1f} s at {j} jobs", flush=True)
    same = all(o == outs[0] for o in outs)
    load = os.getloadavg()[0]
    text = [f"# Characterization benchmark: {corner}", "",
            f"`python -m wardrow.char.bench {corner}` (`make bench`): the whole library (Magic extraction "
            "included), one corner, wall and CPU time per number of parallel jobs.", "",
            f"Machine: {len(os.sched_getaffinity(0))} logical CPUs available ({os.cpu_count()} in all), {cpu_name()}; "
            f"each ngspice process runs on one thread; load average {load:.1f} at the end (other work on the machine "
            "stretches the times).", "",
            "| jobs | wall time | CPU time | layouts / extraction / simulation (wall, s) |", "|---:|---:|---:|---|"]
    text += [f"| {j} | {dt:.0f} s ({dt / 60:.1f} min) | {cpu:.0f} s | {' / '.join(steps)} |" for j, dt, cpu, steps in rows]
    text += ["", "Layouts come from `build/cache/layouts` when the library was generated before from the same "
             "inputs (`make` does it); the first run generates them.", "",
             f"Liberty of every run byte-identical: {'yes' if same else 'NO'}.", ""]
    committed = ROOT / "lib" / f"wr33_{corner}.lib"
    if committed.is_file():
        text += [f"Largest difference to the committed `lib/wr33_{corner}.lib` (`python -m wardrow.char.compare`):", "",
                 "| table | largest relative difference | where |", "|---|---:|---|"]
        text += [f"| {k} | {rel * 100:.2f} % | {where} |" for k, (rel, where) in sorted(differences(paths[corner], committed).items())]
        text.append("")
    write_text_atomic(report, "\n".join(text))
    if not same:
        return f"wrote {report}; the runs wrote different Liberty files"
    return f"wrote {report}"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("corner", nargs="?", default="tt_3p30v_27c", choices=sorted(CORNERS))
    ap.add_argument("--jobs", type=int, nargs="+", default=[2, 4])
    ap.add_argument("--report", default=str(ROOT / "docs" / "reports" / "char_bench.md"))
    a = ap.parse_args(argv)
    return guarded(lambda: bench(a.corner, a.jobs, Path(a.report)))


if __name__ == "__main__":
    sys.exit(main())
