"""Child processes that die with us, and a wardrow run that dies with `make`.

Every tool wardrow starts (ngspice, magic, klayout, the kit's run_lvs.py/run_drc.py, openroad,
yosys, sta, iverilog, git) goes through `run`, which
  - starts the tool in its own session, so a kill reaches the tool's own children (run_lvs.py
    starts klayout) through killpg;
  - gives it PR_SET_PDEATHSIG=SIGKILL, so the tool dies if this process dies, even by SIGKILL;
  - records it, so a stop signal kills every live tool at once;
  - refuses to start anything once a stop began (a thread pool keeps submitting otherwise).

`install` (called by the command-line wrappers in wardrow.cli) turns SIGTERM, SIGINT and SIGHUP
into: stop flag, kill every recorded tool, SystemExit(128 + signal) in the main thread (so
`finally` blocks run and nothing after the stop is written: write_*_atomic refuse to publish).

`bind_to_parent` (called from wardrow/__init__.py when the Makefile set WARDROW_PARENT to its own
pid) makes this process get SIGTERM when make dies, even by SIGKILL. PDEATHSIG fires when the
*thread* that forked us exits; make is single-threaded and bash -c execs a simple command, so
our parent is make itself: a recipe that is not a simple command fails here at once, loudly.
"""
import ctypes
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

PR_SET_PDEATHSIG = 1
STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)
PACKAGE = Path(__file__).resolve().parent

_libc = ctypes.CDLL(None, use_errno=True) if sys.platform.startswith("linux") else None
_children = set()
_lock = threading.RLock()            # re-entrant: the signal handler runs in the main thread
_stop = threading.Event()
_stop_code = [128 + signal.SIGTERM]
_installed = False


class Stopped(SystemExit):
    """Raised where work would go on after a stop signal: exits quietly with 128 + signal."""


def _die_on_parent_death(sig):
    if _libc is not None and _libc.prctl(PR_SET_PDEATHSIG, int(sig), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def stopping():
    return _stop.is_set()


def check_stop():
    """Raise Stopped once a stop began (before publishing a result)."""
    if _stop.is_set():
        raise Stopped(_stop_code[0])


def bind_to_parent():
    """Die (SIGTERM) with the make that started us; exit now if it is already gone."""
    parent = os.environ.pop("WARDROW_PARENT", "")      # popped: our own children are not bound
    if not parent.isdigit():
        return
    _die_on_parent_death(signal.SIGTERM)
    if os.getppid() != int(parent):                    # make died before prctl, or not our parent
        os.write(2, f"wardrow: error: parent make (pid {parent}) is gone or not our parent; "
                    f"stopping\n".encode())
        os._exit(128 + signal.SIGTERM)


def install():
    """Stop handlers, only in a process whose main program is a wardrow module (never in pytest)."""
    global _installed
    main = Path(sys.argv[0]).resolve() if sys.argv and sys.argv[0] else None
    if _installed or threading.current_thread() is not threading.main_thread():
        return
    if main is None or not main.is_relative_to(PACKAGE):
        return
    for s in STOP_SIGNALS:
        signal.signal(s, _on_signal)
    _installed = True


def _on_signal(sig, frame):
    first = not _stop.is_set()
    if first:
        _stop_code[0] = 128 + sig
    _stop.set()
    kill_children()
    if first:                       # a second signal (make's SIGTERM after PDEATHSIG) lets finally run
        os.write(2, f"wardrow: stopped by {signal.Signals(sig).name}\n".encode())
        raise Stopped(128 + sig)


def kill_children():
    with _lock:
        live = list(_children)
    for p in live:
        _kill(p)


def _kill(p):
    try:
        os.killpg(p.pid, signal.SIGKILL)        # own session: pgid == pid, takes grandchildren too
    except (ProcessLookupError, PermissionError):
        pass


def _child_setup(parent):
    """Runs in the child between fork and exec: die with the thread that started us, and take
    back the stop signals `spawn` blocked around the fork (a mask survives exec)."""
    def setup():
        _die_on_parent_death(signal.SIGKILL)
        if os.getppid() != parent:
            os._exit(127)
        signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)
    return setup


def spawn(cmd, **popen_kw):
    """Popen of a tool, recorded for kill_children. The stop signals are blocked in this thread
    from the fork until the child is recorded, so a stop can never miss a child just started."""
    old = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        with _lock:
            check_stop()
            p = subprocess.Popen([str(c) for c in cmd], start_new_session=True,
                                 preexec_fn=_child_setup(os.getpid()), **popen_kw)
            _children.add(p)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, old)
    return p


def run(cmd, *, capture_output=False, timeout=None, check=False, input=None, **popen_kw):
    """subprocess.run through `spawn`: same arguments, result and TimeoutExpired, but on a
    timeout or any exception the tool's whole session is killed, and once a stop began the
    result of a tool we killed is never returned (Stopped instead)."""
    if capture_output:
        popen_kw.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    if input is not None:
        popen_kw["stdin"] = subprocess.PIPE
    p = spawn(cmd, **popen_kw)
    try:
        out, err = p.communicate(input, timeout=timeout)
    except BaseException:
        _kill(p)
        p.wait()
        raise
    finally:
        with _lock:
            _children.discard(p)
    check_stop()
    if check and p.returncode:
        raise subprocess.CalledProcessError(p.returncode, p.args, out, err)
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)
