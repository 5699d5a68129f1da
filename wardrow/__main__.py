"""wardrow command line: python -m wardrow {build,drc,lvs,taps,render} [options]."""
import argparse
import os
import sys
from pathlib import Path

from . import WardrowError, proc
from .cli import exit_code, write_text_atomic
from .gds import write_library
from .library import BUILD, cdl_path, check_cdls, generate_all, select
from .rules import Rules


def say(msg):
    print(msg, flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="wardrow", description=__doc__)
    ap.add_argument("command", choices=["build", "drc", "lvs", "taps", "xor", "logic", "check", "render"])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell of the library; `all` names "
                                            "them beside others, e.g. all wr33_dfrbp_1)")
    ap.add_argument("--rules", help="rule table to use instead of rules/sg13g2.csv")
    ap.add_argument("--out", default=str(BUILD), help="build folder (default build/)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    ap.add_argument("--png", help="render: output PNG")
    ap.add_argument("--report", help="build: also write a markdown table of the cells (name, function, size)")
    a = ap.parse_args(argv)
    return exit_code(lambda: run(a))


def run(a):
    out = Path(a.out)
    if a.command == "render" and len(a.cells) != 1:      # checked before minutes of generation
        raise WardrowError(f"render needs one cell name, e.g. wr33_inv_1 (got {len(a.cells)})")
    cells = select(a.cells)
    if a.command in ("lvs", "check"):
        check_cdls(cells)                         # a broken hand CDL is one line, before any work
    rules = Rules(a.rules)
    tpl, gen = generate_all(cells, rules, progress=say)
    lib_gds = out / "gds" / f"{rules.param('lib_name')}.gds"
    write_library(lib_gds, [g for _, _, g in gen.values()], rules)
    say(f"wrote {lib_gds} ({len(gen)} cells)")
    if a.command == "build":
        if a.report:
            cell_table(a.report, tpl, gen)
            say(f"wrote {a.report}")
        return 0
    if a.command == "render":
        return render(a.cells[0], gen, lib_gds, Path(a.png or out / f"{a.cells[0]}.png"))
    from .verify import suite
    rc = 0
    if a.command in ("taps", "check"):
        problems = suite.run_taps(gen, rules)
        for p in problems:
            say(f"tap check: {p}")
        say(f"tap check: {len(gen)} cells, {len(problems)} problems")
        rc |= bool(problems)
    if a.command in ("drc", "check"):
        say(f"kit DRC (every cell alone + abutment array, {suite.DRC_PARTS} parts) ...")
        v, dt = suite.drc_library(out / "gds", out / "drc", tpl, gen, rules, jobs=a.jobs)
        for cat, place, x, y in v[:50]:
            say(f"DRC {cat} in {place} at {x:.3f},{y:.3f}")
        say(f"kit DRC: {len(v)} violations in {dt:.1f} s")
        report(out, "drc.txt", [f"{c} {p} {x:.3f},{y:.3f}" for c, p, x, y in v] + [f"total {len(v)} in {dt:.1f} s"])
        rc |= bool(v)
    if a.command in ("xor", "check"):
        from .verify.xor import xor_against_kit
        res = xor_against_kit(lib_gds, out / "xor", rules)
        equal = {c: k for c, k in res["equal"].items() if k}
        say(f"kit XOR (Activ, GatPoly, Metal1): {len(gen)} cells against {res['kit_cells']} kit cells, "
            f"{len(equal)} equal" + (f": {equal}" if equal else ""))
        rc |= bool(equal)
    if a.command in ("logic", "check"):
        from .char.logic import run_all
        from .library import ROOT
        n, fails, dt = run_all([d for d, _, _ in gen.values()], lib_gds, ROOT / "lib" / "wr33.v",
                               out / "logic", jobs=a.jobs, progress=say)
        for f in fails[:30]:
            say(f"logic: {f}")
        say(f"logic (extracted, tt and ss) against lib/wr33.v: {n} vectors and samples, {len(fails)} failures "
            f"in {dt:.1f} s")
        rc |= bool(fails)
    if a.command in ("lvs", "check"):
        res, log, dt = suite.run_lvs(gen, cdl_path, out / "lvs", rules, progress=say)
        bad = [c for c, (ok, _) in res.items() if not ok]
        say(f"kit LVS (one deep run, log {log}): {len(res) - len(bad)}/{len(res)} match in {dt:.1f} s"
            + (f"; mismatch: {' '.join(bad)}" if bad else ""))
        report(out, "lvs.txt", [f"{c} {'match' if ok else 'MISMATCH'} {why}" for c, (ok, why) in res.items()]
               + [f"total {len(res) - len(bad)}/{len(res)} in {dt:.1f} s"])
        rc |= bool(bad)
    return 1 if rc else 0


def render(name, gen, lib_gds, png):
    """KLayout picture of one cell of the library GDS; a failure is one line with KLayout's reason."""
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)                 # never report an older picture as written
    p = proc.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "klayout" / "render.py"),
                  "-rd", f"gds={lib_gds}", "-rd", f"cell={gen[name][2].name}", "-rd", f"out={png}"],
                 capture_output=True, text=True)
    if p.returncode or not png.is_file():
        why = [ln.strip() for ln in (p.stderr + p.stdout).splitlines() if ln.strip()][-1:] or ["no picture"]
        raise WardrowError(f"render {name}: KLayout exit {p.returncode}: {why[0][:200]}")
    say(f"wrote {png}")
    return 0


def cell_table(path, tpl, gen):
    lines = ["# Cells", "", f"Generated by `python -m wardrow build --report {path}`. Row {tpl.height:.2f} um "
             f"({tpl.tracks} Metal1 tracks), site {tpl.site_name} {tpl.site:.2f} um.", "",
             "| cell | function | sizing rule | width (sites) | width (um) | area (um2) |", "|---|---|---|---|---|---|"]
    for name, (d, lay, _) in gen.items():
        fn = (d.function or "-").replace("|", "\\|")       # '|' would split the table
        lines.append(f"| {name} | {fn} | {d.rule} | {round(lay.width / tpl.site)} | {lay.width:.2f} | "
                     f"{lay.width * tpl.height:.2f} |")
    write_text_atomic(path, "\n".join(lines) + "\n")


def report(out, name, lines):
    p = out / "reports" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
