"""python -m wardrow.xcheck LIB... [--cells C...] [--jobs N] [--build DIR] [--netlists DIR]

Cross-check Liberty files against an independent simulation of the library's Magic R+C
extraction (wardrow.xcheck): one line per problem, exit 1 on any, 2 on an error. The cells are
generated and extracted afresh into BUILD/extract unless --netlists names a folder of
extracted <cell>.spice (or <cell>/<cell>.spice) files."""
import argparse
import sys
from pathlib import Path

from .. import ROOT, WardrowError
from ..cli import exit_code


def extracted(cells, build, jobs):
    """{cell: extracted netlist}: the cells generated, written to one GDS and extracted by
    Magic (as the test fixture does)."""
    from ..gds import write_library
    from ..library import generate_all, select
    from ..rules import Rules
    from ..verify.extract import extract_many
    rules = Rules()
    _, gen = generate_all(select(cells), rules)
    gds = write_library(Path(build) / "gds" / "wardrow33_xcheck.gds", [g for _, _, g in gen.values()], rules)
    return extract_many(gds, list(gen), Path(build) / "extract", jobs=jobs, progress=None)


def given(folder, cells):
    out = {}
    for c in cells:
        for p in (Path(folder) / f"{c}.spice", Path(folder) / c / f"{c}.spice"):
            if p.is_file():
                out[c] = p
                break
        else:
            raise WardrowError(f"no extracted netlist of {c} in {folder}")
    return out


def main(argv=None):
    from . import Runner, check, read
    ap = argparse.ArgumentParser(prog="python -m wardrow.xcheck", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", default=str(ROOT / "build" / "xcheck"))
    ap.add_argument("--netlists")
    a = ap.parse_args(argv)

    def body():
        if a.jobs < 1:
            raise WardrowError(f"--jobs {a.jobs}: not a positive number")
        libs = [read(p, a.cells or None) for p in a.libs]
        cells = a.cells or sorted(set().union(*(d for _, d in libs)))
        nets = given(a.netlists, cells) if a.netlists else extracted(cells, a.build, a.jobs)
        runner = Runner(Path(a.build) / "runs", a.jobs)
        bad = [p for corner, data in libs for p in check(corner, data, nets, runner, cells)]
        for line in bad:
            print(line)
        print(f"xcheck: {len(cells)} cells in {len(libs)} Liberty files, {len(runner.cache)} simulations: "
              f"{len(bad)} problems", file=sys.stderr)
        return 1 if bad else 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
