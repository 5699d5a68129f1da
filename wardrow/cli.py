"""Shared command-line plumbing: one-line errors, atomic text output."""
import os
import sys
from pathlib import Path

from . import WardrowError


def exit_code(body):
    """Run body() -> exit code; a WardrowError becomes one error line and exit code 2."""
    try:
        return body()
    except WardrowError as e:
        print(f"wardrow: error: {e}", file=sys.stderr)
        return 2


def guarded(body):
    """Run body() -> message; print the message and return 0, or print one error line and return 2."""
    try:
        msg = body()
    except WardrowError as e:
        print(f"wardrow: error: {e}", file=sys.stderr)
        return 2
    if msg:
        print(msg)
    return 0


def write_text_atomic(path, text):
    """Write through a temporary file, so a failed run leaves no half-written view."""
    write_bytes_atomic(path, text.encode())


def write_bytes_atomic(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_bytes(data)
    os.replace(tmp, path)
