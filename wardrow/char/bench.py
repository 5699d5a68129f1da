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
from .liberty import CORNERS, characterize


def cpu_name():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def bench(corner, jobs, report):
    rows, outs = [], []
    for j in jobs:
        out = BUILD / "bench" / f"jobs{j}"
        paths, dt = characterize(corner, None, out, BUILD / "bench" / f"build{j}", jobs=j,
                                 progress=lambda m: print(m, flush=True))
        rows.append((j, dt))
        outs.append(paths[corner].read_bytes())
        print(f"{corner}: {dt:.1f} s at {j} jobs", flush=True)
    same = all(o == outs[0] for o in outs)
    text = [f"# Characterization benchmark: {corner}", "",
            f"`python -m wardrow.char.bench {corner}` (`make bench`): the whole library (Magic extraction "
            "included), one corner, wall time per number of parallel jobs.", "",
            f"Machine: {len(os.sched_getaffinity(0))} logical CPUs available ({os.cpu_count()} in all), {cpu_name()}; "
            "each ngspice process runs on one thread.", "",
            "| jobs | wall time |", "|---:|---:|"]
    text += [f"| {j} | {dt:.0f} s ({dt / 60:.1f} min) |" for j, dt in rows]
    text += ["", f"Liberty of every run byte-identical: {'yes' if same else 'NO'}.", ""]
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
