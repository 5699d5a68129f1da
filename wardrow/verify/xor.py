"""No generated cell equals a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of every cell
of our GDS against every cell of the kit's sg13g2_stdcell and sg13g2_io libraries (as drawn and
mirrored), run through $PYTHON_EXE with wardrow/klayout/xor_cells.py."""
import json
import time
from pathlib import Path

from .. import WardrowError, proc
from ..env import kit_env, kit_path, kit_python
from ..rules import Rules

SCRIPT = Path(__file__).resolve().parent.parent / "klayout" / "xor_cells.py"
KIT_GDS = (("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"),
           ("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds"))
LAYERS = ("Activ", "GatPoly", "Metal1")


def xor_against_kit(gds_path, run_dir, rules=None, timeout=1800):
    """Return {"equal": {our cell: [kit cells equal]}, "matches": [[ours, kit, how]],
    "skipped": [our cells with none of the layers], "kit_cells": n, "pairs_xored": n,
    "seconds": time inside KLayout, "wall_seconds": time of the whole subprocess, ...}.
    Raises WardrowError (one line) when the kit GDS, $PYTHON_EXE or the run fails."""
    rules = rules or Rules()
    kits = [kit_path(*p) for p in KIT_GDS]
    exe = kit_python()
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise WardrowError(f"GDS to compare not found: {gds_path}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "xor.json"
    out.unlink(missing_ok=True)
    cmd = [exe, str(SCRIPT), "--ours", str(gds_path.resolve()), "--json", str(out)]
    for k in kits:
        cmd += ["--kit", str(k)]
    for name in LAYERS:
        cmd += ["--layer", "%d/%d" % rules.layer(name)]
    t0 = time.time()
    p = proc.run(cmd, env=kit_env(), capture_output=True, text=True, timeout=timeout)
    (run_dir / "xor.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.is_file():
        raise WardrowError(f"kit XOR failed (exit {p.returncode}); see {run_dir}/xor.log")
    res = json.loads(out.read_text())
    res["wall_seconds"] = round(time.time() - t0, 3)
    return res
