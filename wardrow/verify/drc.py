"""Kit DRC (run_drc.py, extra rules on, --no_density) on one GDS, with results per category
and per cell instance."""
import re
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import WardrowError, proc
from ..env import kit_env, kit_path, kit_python, tool_threads


def run_drc(gds, topcell, run_dir, timeout=1800):
    """Run the kit deck; return (violations {category: [(x, y, cell)]}, seconds)."""
    script = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(script), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
           "--no_density", f"--run_dir={run_dir.resolve()}", f"--density_thr={tool_threads()}"]   # the deck's threads (all of them, despite the name)
    t0 = time.time()
    p = proc.run(cmd, env=kit_env(), capture_output=True, text=True, timeout=timeout)
    dt = time.time() - t0
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise WardrowError(f"kit DRC produced no result database (exit {p.returncode}); see {run_dir}/run_drc.log")
    out = {}
    for db in dbs:
        for cat, pts in parse_lyrdb(db).items():
            out.setdefault(cat, []).extend(pts)
    if p.returncode not in (0, 1) or (p.returncode == 1 and not out):
        raise WardrowError(f"kit DRC failed (exit {p.returncode}); see {run_dir}/run_drc.log")
    return out, dt


def parse_lyrdb(path):
    """{category: [(x, y, cell)]}: one point (first vertex) per marker, in the coordinates of
    the cell the deck reports it in."""
    root = ET.parse(path).getroot()
    out = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'\"")
        val = " ".join(v.text or "" for v in item.iter("value"))
        m = re.search(r"(-?[0-9.]+),(-?[0-9.]+)", val)
        cell = (item.findtext("cell") or "").split(":")[0]
        pt = (float(m.group(1)), float(m.group(2)), cell) if m else (0.0, 0.0, cell)
        out.setdefault(cat, []).append(pt)
    return out
