"""Machine checks: the kit, its scripts and the EDA tools, each missing one named in one line."""
import os
import shutil
from pathlib import Path

from . import WardrowError

KIT = "ihp-sg13g2"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WardrowError("PDK_ROOT is not set (expected the folder that holds ihp-sg13g2)")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise WardrowError(f"kit {KIT} not found under PDK_ROOT={root}")
    return kit


def kit_path(*parts):
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise WardrowError(f"kit file missing: {p}")
    return p


def tool(name):
    path = shutil.which(name)
    if not path:
        raise WardrowError(f"tool {name} not found on PATH")
    return path


def tool_threads():
    """Threads one multi-threaded tool (OpenROAD, KLayout DRC) may use: WARDROW_THREADS, else
    every CPU this process may run on. pytest sets it per worker (tests/conftest.py): two
    workers with two threads each on two cores spin-wait for each other (CI: the block flows
    took 1.7x their CPU time)."""
    text = os.environ.get("WARDROW_THREADS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise WardrowError(f"WARDROW_THREADS={text} is not a positive whole number")
        return int(text)
    return len(os.sched_getaffinity(0))


def kit_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise WardrowError("PYTHON_EXE (the Python with klayout for the kit's run_drc.py/run_lvs.py) is not set")
    return exe


def kit_env():
    """Environment for every kit script: PDK is forced to ihp-sg13g2 (the machine sets sky130A)."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root().parent)
    e["PDK"] = KIT
    return e


def preflight():
    """Everything `make` needs from the machine; raises WardrowError naming the first gap."""
    pdk_root()
    for parts in (("libs.tech", "klayout", "tech", "drc", "run_drc.py"),
                  ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py"),
                  ("libs.tech", "ngspice", "models", "cornerMOShv.lib"),
                  ("libs.tech", "ngspice", ".spiceinit")):
        kit_path(*parts)
    for t in ("klayout", "magic", "ngspice"):
        tool(t)
    kit_python()


if __name__ == "__main__":
    import sys
    try:
        preflight()
    except WardrowError as e:
        print(f"wardrow: error: {e}", file=sys.stderr)
        sys.exit(2)
