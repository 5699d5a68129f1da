"""Shared command-line plumbing: one-line errors, stop signals, atomic text output."""
import os
import sys
import threading
from pathlib import Path

from . import WardrowError, proc


def exit_code(body):
    """Run body() -> exit code; a WardrowError becomes one error line and exit code 2."""
    proc.install()
    try:
        return body()
    except WardrowError as e:
        print(f"wardrow: error: {e}", file=sys.stderr)
        return 2


def guarded(body):
    """Run body() -> message; print the message and return 0, or print one error line and return 2."""
    proc.install()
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
    """A unique temporary beside `path` (threads and runs never share one), removed on any exit
    short of SIGKILL; nothing is published once a stop signal came (wardrow.proc)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.parent / f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp"
    try:
        fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)   # umask applies, as before
        with os.fdopen(fd, "wb") as f:
            f.write(data)
        proc.check_stop()
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
