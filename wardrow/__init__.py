"""wardrow: a 3.3 V thick-oxide standard-cell library for IHP SG13G2."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WardrowError(Exception):
    """A user-facing error: printed as one line, never as a traceback."""


if os.environ.get("WARDROW_PARENT"):       # set by the Makefile: die with make (wardrow.proc)
    from . import proc as _proc
    _proc.bind_to_parent()
