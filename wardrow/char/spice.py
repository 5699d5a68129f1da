"""Run ngspice in batch on a deck with the kit's HV models; parse `name = value` prints."""
import re
import subprocess
from pathlib import Path

from .. import WardrowError, proc
from ..env import kit_env, kit_path, tool

VALUE = re.compile(r"^\s*([A-Za-z_][\w#.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def models(corner):
    return f".lib {kit_path('libs.tech', 'ngspice', 'models', 'cornerMOShv.lib')} mos_{corner}"


def first_error(log):
    """The first line of an ngspice log that reports an error, or ''."""
    return next((l.strip() for l in log.splitlines() if "rror" in l and "no error" not in l.lower()), "")


def run(deck, run_dir, timeout=600, check=True):
    """Write deck.sp into run_dir (with a copy of the kit's .spiceinit), run ngspice -b, return
    ({name: value}, log text). With check, any error in the log raises WardrowError; without,
    the caller reads the log and names what failed."""
    ngspice = tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    # One thread per ngspice: its OpenMP device loop (num_threads from spinit, OMP_NUM_THREADS is
    # not read) spins a second core for no speed-up on our small circuits, and with one job per
    # core it halves everyone's speed; it also sums in a varying order.
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (run_dir / "deck.sp").write_text(deck)
    env = kit_env()
    try:
        p = proc.run([ngspice, "-b", "deck.sp"], cwd=run_dir, env=env,
                     capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise WardrowError(f"ngspice timed out after {timeout} s in {run_dir}") from None
    log = p.stdout + p.stderr
    (run_dir / "ngspice.log").write_text(log)
    if check and p.returncode != 0 or check and "error" in log.lower() and "no error" not in log.lower():
        bad = [l for l in log.splitlines() if "rror" in l][:3]
        raise WardrowError(f"ngspice failed in {run_dir}: {' | '.join(bad) or 'exit ' + str(p.returncode)}")
    vals = {}
    for line in log.splitlines():
        m = VALUE.match(line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals, log
