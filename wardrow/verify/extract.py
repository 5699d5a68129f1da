"""Parasitic extraction of cells with Magic and the kit's tech (ihp-sg13g2.magicrc).

Per cell, in its own run folder, Magic runs wardrow/magic/extract.tcl: `gds read`, every label
made a port (`port makeall`), `extract do resistance` + `extract all`, `ext2sim` + `extresist all`
(each net split into a resistor network), then `ext2spice` with `extresist on`, `cthresh 0`,
`rthresh 0` (every ground and coupling capacitance kept). Devices come out as
`X<n> d g s b sg13_hv_nmos|sg13_hv_pmos ad= pd= as= ps= w= l=`, i.e. calls of the kit's ngspice
HV model subcircuits. Port order is Magic's: consumers read the .subckt header (read_subckt).
"""
import datetime
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from .. import WardrowError, proc
from ..env import kit_env, kit_path, tool

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract.tcl"
GDS_TIME = datetime.datetime(2026, 1, 1)


def _tcl(s):
    return "{" + str(s) + "}"


def _single_cell_gds(gds, cell, path):
    """`cell` (and what it instances) alone from `gds` into `path`, with a fixed timestamp: Magic
    then reads the same bytes whatever library the cell came from."""
    lib = gdstk.read_gds(str(gds))
    top = {c.name: c for c in lib.cells}.get(cell)
    if top is None:
        raise WardrowError(f"{cell}: extraction: cell not in {gds}")
    one = gdstk.Library(lib.name, unit=lib.unit, precision=lib.precision)
    one.add(top, *top.dependencies(True))
    one.write_gds(str(path), timestamp=GDS_TIME)


def _magic_env(home):
    """The fixed environment Magic runs in (see extract_cell); a test's process marker
    (WARDROW_TEST_MARK, tests/test_badinput.py) is passed on so the test can find Magic."""
    env = {"PATH": os.pathsep.join([str(Path(tool("magic")).parent), "/usr/bin", "/bin"]),
           "PDK_ROOT": kit_env()["PDK_ROOT"], "PDK": kit_env()["PDK"], "HOME": str(home)}
    if "WARDROW_TEST_MARK" in os.environ:
        env["WARDROW_TEST_MARK"] = os.environ["WARDROW_TEST_MARK"]
    return env


def extract_cell(gds, cell, run_dir, timeout=300):
    """Extract `cell` of `gds` in a fresh `run_dir`; return the path of <run_dir>/<cell>.spice
    (with R and C). Raises WardrowError (one line: cell and reason) on any failure.

    Magic's parasitic values depend on the order in which it sums them, and that order on where
    its memory lies: some values sit on a rounding tie of their last printed digit (0.06161f or
    0.06162f, run after run on one GDS). So Magic runs with address randomization off (setarch
    -R), in a folder whose path has always the same length, on a GDS of the one cell with a fixed
    timestamp, with relative file names and a fixed environment: the same layout then gives the
    same bytes from any checkout (the Liberty provenance relies on it)."""
    magic, setarch = tool("magic"), tool("setarch")
    rc = kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise WardrowError(f"{cell}: extraction: GDS {gds} missing")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)                     # never pick up an older run's files
    run_dir.mkdir(parents=True)
    out, tmp = run_dir / f"{cell}.spice", run_dir / f"{cell}.spice.tmp"
    with tempfile.TemporaryDirectory(prefix="wardrow-magic-", dir="/tmp") as work:
        work = Path(work)
        _single_cell_gds(gds, cell, work / "cell.gds")
        shutil.copy(SCRIPT, work / "extract.tcl")
        (work / "run.tcl").write_text(f"set wr_gds cell.gds\nset wr_cell {_tcl(cell)}\nset wr_out out.spice\n"
                                      "source extract.tcl\n")
        try:
            p = proc.run([setarch, "-R", magic, "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"],
                         cwd=work, env=_magic_env(work), capture_output=True, text=True,
                         timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise WardrowError(f"{cell}: extraction: magic timed out after {timeout} s") from None
        for f in work.iterdir():                   # .ext, .sim, .nodes and the log, for reading
            if f.name != "out.spice":
                shutil.copy(f, run_dir / f.name)
        if (work / "out.spice").is_file():
            shutil.copy(work / "out.spice", tmp)
    log = p.stdout + p.stderr
    (run_dir / "magic.log").write_text(log)
    err = [l.split(":", 1)[1].strip() for l in log.splitlines() if l.startswith("WARDROW-ERROR:")]
    if err or p.returncode != 0:
        raise WardrowError(f"{cell}: extraction: {err[0] if err else f'magic exit {p.returncode}'} (log {run_dir / 'magic.log'})")
    try:
        name, _, _ = read_subckt(tmp)
    except WardrowError as e:
        raise WardrowError(f"{cell}: extraction: {e}") from None
    if name != cell:
        raise WardrowError(f"{cell}: extraction: netlist holds subckt {name}")
    tmp.write_text(canonical(tmp.read_text()))
    os.replace(tmp, out)
    return out


def _round_value(v, digits=4):
    """An R or C value to `digits` significant digits, its unit suffix kept: Magic's last digit
    varies between runs (1.39134f / 1.39133f), far below what extraction can resolve."""
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        return v
    try:
        x = float(m.group(1))
    except ValueError:
        return v
    return f"{x:.{digits}g}{m.group(2)}"


def canonical(text):
    """The same netlist in a fixed order: Magic writes the R and C elements of one layout in an
    order that changes from run to run, and the element order changes the simulator's last digits;
    some values differ in their sixth digit. Element lines inside the .subckt are sorted (devices,
    then R, then C; two-terminal nodes in name order), renumbered, and R/C values rounded to four
    significant digits; nothing else changes."""
    lines = text.splitlines()
    try:
        a = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
        b = next(i for i, l in enumerate(lines) if i > a and l.lower().startswith(".ends"))
    except StopIteration:
        return text
    body = lines[a + 1:b]
    if any(l.startswith("+") for l in body):
        return text                               # continuation lines: leave as written
    elems, other = [], []
    for l in body:
        t = l.split()
        if t and t[0][0].upper() in "XRC":
            kind = t[0][0].upper()
            if kind in "RC" and len(t) >= 4:
                if t[1] > t[2]:
                    t[1], t[2] = t[2], t[1]
                t[3] = _round_value(t[3])
            elems.append((("XRC".index(kind)), t[1:], kind))
        else:
            other.append(l)
    elems.sort(key=lambda e: (e[0], e[1]))
    count = {}
    out = []
    for _, rest, kind in elems:
        n = count.get(kind, 0)
        count[kind] = n + 1
        out.append(" ".join([f"{kind}{n}"] + rest))
    return "\n".join(lines[:a + 1] + [l for l in other if l.strip()] + out + lines[b:]) + "\n"


def extract_many(gds, cells, run_root, jobs=2, progress=print):
    """Extract many cells of one GDS in parallel; return {cell: spice path}."""
    def one(c):
        t0 = time.time()
        path = extract_cell(gds, c, Path(run_root) / c)
        if progress:
            progress(f"extract {c}: {time.time() - t0:.1f} s")
        return c, path
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, cells))


def read_subckt(path):
    """Return (name, [ports], text) of the first .subckt of a SPICE file (continuation lines
    joined); raises WardrowError when there is none."""
    path = Path(path)
    if not path.is_file():
        raise WardrowError(f"no netlist written ({path.name})")
    text = path.read_text()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = [w for w in words[2:] if "=" not in w]
            return words[1], ports, text
    raise WardrowError(f"no .subckt in {path.name}")
