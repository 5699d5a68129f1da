"""wardrow command line: python -m wardrow {build,drc,lvs,taps,render} [options]."""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import WardrowError
from .gds import write_library
from .library import BUILD, cdl_path, generate_all, select
from .rules import Rules


def say(msg):
    print(msg, flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="wardrow", description=__doc__)
    ap.add_argument("command", choices=["build", "drc", "lvs", "taps", "check", "render"])
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--rules", help="rule table to use instead of rules/sg13g2.csv")
    ap.add_argument("--out", default=str(BUILD), help="build folder (default build/)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    ap.add_argument("--png", help="render: output PNG")
    a = ap.parse_args(argv)
    try:
        return run(a)
    except WardrowError as e:
        print(f"wardrow: error: {e}", file=sys.stderr)
        return 2


def run(a):
    out = Path(a.out)
    rules = Rules(a.rules)
    tpl, gen = generate_all(select(a.cells), rules, progress=say)
    lib_gds = out / "gds" / f"{rules.param('lib_name')}.gds"
    chk_gds = out / "gds" / "checks.gds"
    write_library(lib_gds, [g for _, _, g in gen.values()], rules)
    say(f"wrote {lib_gds} ({len(gen)} cells)")
    if a.command == "build":
        return 0
    if a.command == "render":
        name = a.cells[0] if a.cells else next(iter(gen))
        png = a.png or str(out / f"{name}.png")
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "klayout" / "render.py"),
                        "-rd", f"gds={lib_gds}", "-rd", f"cell={gen[name][2].name if name in gen else name}",
                        "-rd", f"out={png}"], check=True)
        say(f"wrote {png}")
        return 0
    from .verify import suite
    rc = 0
    if a.command in ("taps", "check"):
        problems = suite.run_taps(gen, rules)
        for p in problems:
            say(f"tap check: {p}")
        say(f"tap check: {len(gen)} cells, {len(problems)} problems")
        rc |= bool(problems)
    if a.command in ("drc", "check"):
        where = suite.check_gds(chk_gds, tpl, gen, rules)
        say(f"kit DRC on {chk_gds} (every cell alone + abutment array) ...")
        v, dt = suite.run_drc(chk_gds, where, out / "drc")
        for cat, place, x, y in v[:50]:
            say(f"DRC {cat} in {place} at {x:.3f},{y:.3f}")
        say(f"kit DRC: {len(v)} violations in {dt:.1f} s")
        report(out, "drc.txt", [f"{c} {p} {x:.3f},{y:.3f}" for c, p, x, y in v] + [f"total {len(v)} in {dt:.1f} s"])
        rc |= bool(v)
    if a.command in ("lvs", "check"):
        t0 = time.time()
        res, dt = suite.run_lvs(lib_gds, list(gen), cdl_path, out / "lvs", jobs=a.jobs, progress=say)
        bad = [c for c, (ok, _, _) in res.items() if not ok]
        say(f"kit LVS: {len(res) - len(bad)}/{len(res)} match in {dt:.1f} s" + (f"; mismatch: {' '.join(bad)}" if bad else ""))
        report(out, "lvs.txt", [f"{c} {'match' if ok else 'MISMATCH'} {s:.1f}s" for c, (ok, s, _) in res.items()])
        rc |= bool(bad)
    return 1 if rc else 0


def report(out, name, lines):
    p = out / "reports" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
