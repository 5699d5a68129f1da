"""wardrow: a 3.3 V thick-oxide standard-cell library for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WardrowError(Exception):
    """A user-facing error: printed as one line, never as a traceback."""
