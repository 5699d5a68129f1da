"""Datasheets: python -m wardrow.datasheet [CELL ...] [--gds GDS] [--ff125 LIB] [--out DIR] [--pdf DIR]
Writes DIR/datasheets/<cell>.md with img/<cell>.png (KLayout, from --gds) and img/<cell>_delay.svg,
and for the whole library DIR/comparison.md and DIR/library.md (DIR: docs/); one one-page PDF per
cell into --pdf (build/datasheets/). Everything is built and checked before anything is written.
--ff125 reads the fast-hot Liberty (not committed) and may only write under build/."""
import argparse
import sys
import tempfile
import time
from pathlib import Path

from .. import ROOT, WardrowError
from ..cells import CELLS
from ..cli import exit_code, write_bytes_atomic
from ..library import BUILD, check_cdls, select
from . import compare, facts, pages, pdf, summary
from .pictures import pictures
from .plot import delay_svg

DOCS = ROOT / "docs"


def texts(cells, data, full):
    """{path relative to DIR: text} of every generated page and plot."""
    sizes, (_, site, _) = facts.lef_sizes(), facts.lef_site()
    out = {}
    for c in cells:
        if c.name not in sizes:
            raise WardrowError(f"{c.name}: no MACRO in {facts.LEF}")
        out[f"datasheets/{c.name}.md"] = pages.cell_page(c, data, sizes[c.name], site)
        if c.pins_in and c.outputs:
            out[f"datasheets/img/{c.name}_delay.svg"] = delay_svg(c, data)
    if full:
        out["comparison.md"] = compare.page(cells, data)
        out["library.md"] = summary.page(cells, data, sizes)
    return out


def pdfs(cells, files):
    """{cell: PDF bytes}, each built from its page and pictures staged in a scratch folder."""
    with tempfile.TemporaryDirectory() as tmp:
        for rel, content in files.items():
            (Path(tmp) / rel).parent.mkdir(parents=True, exist_ok=True)
            (Path(tmp) / rel).write_bytes(content)
        base = Path(tmp) / "datasheets"
        return {c.name: pdf.one_page(files[f"datasheets/{c.name}.md"].decode(), base, c.name) for c in cells}


def generate(cells, data, gds, full, out_dir):
    """{path: bytes} of everything to write (pages, plots, pictures, PDFs), all checked."""
    files = {rel: t.encode() for rel, t in texts(cells, data, full).items()}
    if gds:
        names = [c.name for c in cells]
        files.update({f"datasheets/img/{n}": b for n, b in pictures(gds, names).items()
                      if full or n[:-4] in names})
    else:                                    # pages only: the pictures already in DIR
        for c in cells:
            p = Path(out_dir) / "datasheets" / "img" / f"{c.name}.png"
            if not p.is_file():
                raise WardrowError(f"{p} not found: give --gds to render it")
            files[f"datasheets/img/{c.name}.png"] = p.read_bytes()
    return files, pdfs(cells, files)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="wardrow.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: all, with comparison.md and library.md)")
    ap.add_argument("--gds", help="generated GDS to draw the pictures from (e.g. build/gds/wardrow33.gds)")
    ap.add_argument("--ff125", help=f"the {facts.FF_HOT} Liberty, e.g. lib/wr33_{facts.FF_HOT}.lib")
    ap.add_argument("--out", default=str(DOCS), help="folder of the pages (default docs/)")
    ap.add_argument("--pdf", default=str(BUILD / "datasheets"), help="folder of the PDFs")
    a = ap.parse_args(argv)
    return exit_code(lambda: run(a))


def run(a):
    t0 = time.monotonic()
    if a.ff125 and Path(a.out).resolve().is_relative_to(DOCS.resolve()):
        raise WardrowError("--ff125 pages are not reproducible on a clean clone: give --out under build/")
    cells = select(a.cells)
    check_cdls(cells)                        # pages list the devices of the hand CDL
    files, sheets = generate(cells, facts.read_corners(a.ff125), a.gds, not a.cells, a.out)
    for rel, content in files.items():
        write_bytes_atomic(Path(a.out) / rel, content)
    for name, content in sheets.items():
        write_bytes_atomic(Path(a.pdf) / f"{name}.pdf", content)
    print(f"wrote {len(cells)} datasheets under {a.out}/datasheets ({len(files)} files) and "
          f"{len(sheets)} one-page PDFs under {a.pdf} in {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
