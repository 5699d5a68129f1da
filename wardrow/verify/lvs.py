"""Kit LVS (run_lvs.py) per cell against the hand-written CDL. run_lvs.py exits 0 on a
mismatch, so the verdict is read from its log."""
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import WardrowError, proc
from ..env import kit_env, kit_path, kit_python

MATCH = "Congratulations! Netlists match."


def has_devices(cdl):
    """True when a CDL subcircuit holds a device line (M, R, C, D, Q, X)."""
    for line in Path(cdl).read_text().splitlines():
        t = line.strip()
        if t and t[0].upper() in "MRCDQX":
            return True
    return False


def run_lvs(gds, cell, cdl, run_dir, mode="flat", timeout=900):
    """Return (matched: bool, seconds, log path). A cell whose CDL holds no device (tap,
    fill) cannot be compared by the kit deck, which drops device-less circuits: for it the
    kit extraction must find no device either."""
    script = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cdl = Path(cdl)
    if not cdl.is_file():
        raise WardrowError(f"{cell}: hand CDL {cdl} missing")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)                     # never read a verdict left by an older run
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(script), f"--layout={Path(gds).resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={cell}", f"--run_dir={run_dir.resolve()}", f"--run_mode={mode}"]
    empty = not has_devices(cdl)
    if empty:
        cmd.append("--net_only")
    t0 = time.time()
    p = proc.run(cmd, env=kit_env(), capture_output=True, text=True, timeout=timeout)
    dt = time.time() - t0
    log = run_dir / "run_lvs.log"
    text = p.stdout + p.stderr
    for f in sorted(run_dir.glob("*.log")):
        if f != log:
            text += f.read_text(errors="replace")
    log.write_text(text)
    if empty:
        nets = list(run_dir.glob("*_extracted.cir"))
        return bool(nets) and not any(has_devices(n) for n in nets), dt, log
    return MATCH in text, dt, log


def run_many(gds, cells, cdl_for, run_root, jobs=2, progress=print):
    """LVS of many cells of one GDS in parallel; returns {cell: (matched, seconds, log)}."""
    def one(c):
        res = run_lvs(gds, c, cdl_for(c), Path(run_root) / c)
        progress(f"lvs {c}: {'match' if res[0] else 'MISMATCH'} ({res[1]:.1f} s)")
        return c, res
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, cells))
