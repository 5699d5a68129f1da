"""Bad input: each case exits non-zero with one line naming the problem, and
killing `make` at any moment leaves no process behind and nothing written.

Broken hand CDLs are planted in a copy of the work tree (the committed cells/ is never touched);
make runs on the real Makefile with every output folder under tmp_path."""
import os
import shutil
import signal
import subprocess
import sys
import time
import uuid
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHAR_CELLS = "wr33_inv_1 wr33_nand2_1 wr33_nor2_1 wr33_a21oi_1"   # about 6 s of extraction + ngspice


def error_lines(stderr):
    """stderr lines, without make's own 'make: ***' status line (make adds it to every failure)."""
    return [ln for ln in stderr.splitlines() if ln.strip() and not ln.startswith("make: ***")]


def assert_one_error(p, expected):
    lines = error_lines(p.stderr)
    assert p.returncode != 0, f"exit 0 for a bad input; stdout tail: {p.stdout[-300:]}"
    assert len(lines) == 1, f"expected one error line, got {len(lines)}: {lines[:5]}"
    assert lines[0].startswith("wardrow: error: ") and expected in lines[0], lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of the work tree (tracked and new files), sharing the venv."""
    dst = tmp_path_factory.mktemp("tree")
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           capture_output=True, check=True).stdout.decode().split("\0")
    for rel in filter(None, files):
        src = ROOT / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
    return dst


def plant(tree, cell, case):
    """Replace cells/<cell>/<cell>.cdl of the copy by a case file; returns a restore function."""
    path = tree / "cells" / cell / f"{cell}.cdl"
    good = path.read_bytes()
    shutil.copy(CASES / case, path)
    return lambda: path.write_bytes(good)


def wardrow(tree, *args, timeout=120):
    return subprocess.run([sys.executable, "-m", *args], cwd=tree, capture_output=True, text=True,
                          timeout=timeout)


CDL_CASES = [   # (cell, case file, the whole expected message after the path)
    ("wr33_tap", "cdl_empty.cdl", "empty CDL (no .subckt wr33_tap)"),
    ("wr33_inv_1", "cdl_empty.cdl", "empty CDL (no .subckt wr33_inv_1)"),
    ("wr33_inv_1", "cdl_inv_1_no_device.cdl", ".subckt wr33_inv_1 holds no device"),
    ("wr33_inv_1", "cdl_inv_1_wrong_ports.cdl", ".subckt wr33_inv_1 ports A Z VDD VSS; expected A VDD VSS Y"),
    ("wr33_inv_1", "cdl_inv_1_other_cell.cdl", "no .subckt wr33_inv_1 (holds wr33_inv_2)"),
]


@pytest.mark.parametrize("cell,case,message", CDL_CASES, ids=[f"{c}-{f}" for c, f, _ in CDL_CASES])
def test_lvs_refuses_a_broken_cdl(tree, tmp_path, cell, case, message):
    restore = plant(tree, cell, case)
    try:
        p = wardrow(tree, "wardrow", "lvs", cell, "--out", str(tmp_path / "build"))
    finally:
        restore()
    line = assert_one_error(p, message)
    assert line == f"wardrow: error: cells/{cell}/{cell}.cdl: {message}"


def test_good_cdl_passes_the_check(tree):
    """The check is not a wall: every committed CDL passes it (the same code as the cases above)."""
    p = subprocess.run([sys.executable, "-c", "from wardrow.cells import CELLS\n"
                        "from wardrow.library import cdl_path\n[cdl_path(c.name) for c in CELLS]"],
                       cwd=tree, capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr, p.stderr


@pytest.mark.parametrize("consumer", ["datasheet"])
def test_every_consumer_gives_the_same_line(tree, tmp_path, consumer):
    """Datasheets read it through the same check as LVS. (Liberty and the logic check simulate the
    extracted layout, not the CDL; the Verilog view reads the typical Liberty.)"""
    cell, case, message = "wr33_inv_1", "cdl_empty.cdl", "empty CDL (no .subckt wr33_inv_1)"
    args = {"datasheet": ["wardrow.datasheet", cell, "--out", str(tmp_path / "docs"), "--pdf", str(tmp_path / "pdf")],
            }[consumer]
    restore = plant(tree, cell, case)
    try:
        p = wardrow(tree, *args)
    finally:
        restore()
    assert assert_one_error(p, message) == f"wardrow: error: cells/{cell}/{cell}.cdl: {message}"
    written = [f for f in tmp_path.rglob("*") if f.is_file() and "build" not in f.relative_to(tmp_path).parts]
    assert not written, f"written despite the broken CDL: {written}"


def test_verilog_view_without_its_liberty_is_one_line(tree, tmp_path):
    """The Verilog view's figures come from the typical Liberty: a missing one stops with one line
    naming it, and no view is written."""
    missing = tmp_path / "wr33_tt_3p30v_27c.lib"
    p = wardrow(tree, "wardrow.views.verilog", str(tmp_path / "wr33.v"), "--liberty", str(missing))
    assert assert_one_error(p, "not found") == f"wardrow: error: Liberty {missing} not found"
    assert not (tmp_path / "wr33.v").exists()


def make(*args, env=None, timeout=300):
    """`make ARGS` as a user types it: not a sub-make of the `make test` that runs us (which
    would print make[1]: lines and share its job server)."""
    env = {k: v for k, v in (env or os.environ).items()
           if k not in ("WARDROW_PARENT", "MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")}
    return subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", *args], capture_output=True,
                          text=True, timeout=timeout, env=env)


MAKE_CASES = [   # (make arguments, expected text in the one error line)
    (["render"], "make render needs CELL=<cell>, e.g. CELL=wr33_inv_1"),
    (["render", "CELL=wr33_nosuch"], "unknown cell 'wr33_nosuch'"),
    (["char"], "make char needs CORNER=<name>, e.g. CORNER=tt_3p30v_27c"),
    (["char", "CORNER=xx_9v_0c", "OUT={tmp}/lib", "BUILD={tmp}/build"], "unknown corner 'xx_9v_0c'"),
    (["release"], "make release needs VERSION=<number>, e.g. VERSION=1.0"),
    (["lvs", "JOBS=two"], "JOBS=two is not a positive whole number"),
    (["datasheets", "FF125={tmp}/missing.lib"], "missing.lib: Liberty not found"),
]


@pytest.mark.parametrize("args,expected", MAKE_CASES, ids=[" ".join(a) for a, _ in MAKE_CASES])
def test_make_variable_cases(tmp_path, args, expected):
    stray = ROOT / "build" / ".png"                  # what `make render` without CELL once wrote
    stray.unlink(missing_ok=True)
    p = make(*[a.format(tmp=tmp_path) for a in args])
    assert_one_error(p, expected)
    assert not stray.exists()


# ---- killing make ---------------------------------------------------------------------------

def marked(marker):
    """{pid: comm} of every live process that carries the test's marker in its environment."""
    out = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            if marker in (d / "environ").read_bytes().split(b"\0") and (d / "stat").read_text().split()[2] != "Z":
                out[int(d.name)] = (d / "comm").read_text().strip()
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
    return out


def wait_for(what, deadline):
    while time.monotonic() < deadline:
        if what():
            return True
        time.sleep(0.02)
    return False


def kill_leftovers(marker, make_proc):
    """Never leave a test's own run behind on a failure: every process with its marker, and make."""
    for pid in marked(marker):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    if make_proc.poll() is None:
        make_proc.kill()


KILLS = [   # (signal, to the whole group as a terminal's Ctrl-C does?, moment: a process name or seconds)
    (signal.SIGKILL, False, 0.3),
    (signal.SIGKILL, False, "magicdnull"),
    (signal.SIGKILL, False, "ngspice"),
    (signal.SIGTERM, False, "ngspice"),
    (signal.SIGINT, True, "ngspice"),
]


@pytest.mark.parametrize("sig,group,moment", KILLS,
                         ids=[f"{s.name}-{'group' if g else 'make'}-{m}" for s, g, m in KILLS])
def test_killed_make_leaves_nothing(tmp_path, sig, group, moment):
    """`make char` into tmp_path, killed at a moment: within 5 s no process of the run is left
    (found by a marker in the environment, which every child inherits) and no file (no .lib,
    no .tmp) is in the output folder. SIGINT goes to the group (make alone waits for its job)."""
    marker = f"WARDROW_TEST_MARK={uuid.uuid4().hex}"
    env = {k: v for k, v in os.environ.items()
           if k not in ("WARDROW_PARENT", "MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")}
    env[marker.split("=")[0]] = marker.split("=")[1]
    out = tmp_path / "lib"
    m = subprocess.Popen(["make", "-C", str(ROOT), "--no-print-directory", "char", "CORNER=tt_3p30v_27c",
                          f"OUT={out}", f"BUILD={tmp_path / 'build'}", f"CELLS={CHAR_CELLS}"],
                         env=env, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)
    marker = marker.encode()
    try:
        t0 = time.monotonic()
        if isinstance(moment, str):
            assert wait_for(lambda: moment in marked(marker).values(), t0 + 40), f"{moment} never ran"
        else:
            time.sleep(moment)
        assert m.poll() is None, "make ended before the kill"
        (os.killpg if group else os.kill)(m.pid, sig)
        m.wait(timeout=10)
        gone = wait_for(lambda: not marked(marker), time.monotonic() + 5)
        left = marked(marker)
        assert gone, f"left running after {sig.name} to make: {left}"
        written = [str(f) for f in out.rglob("*")] if out.exists() else []
        assert not written, f"written after the kill: {written}"
    finally:
        kill_leftovers(marker, m)


# ---- the pieces under the kill tests --------------------------------------------------------

def test_atomic_write_leaves_no_tmp_on_failure(tmp_path, monkeypatch):
    from wardrow import cli
    target = tmp_path / "wr33_x.lib"
    target.write_text("old\n")
    def fail(*a):
        raise OSError("disk full")
    monkeypatch.setattr(cli.os, "replace", fail)
    with pytest.raises(OSError):
        cli.write_text_atomic(target, "new\n")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["wr33_x.lib"] and target.read_text() == "old\n"


def test_nothing_starts_or_is_published_once_stopping(tmp_path):
    from wardrow import cli, proc
    proc._stop.set()
    try:
        with pytest.raises(proc.Stopped):
            proc.run(["true"])
        with pytest.raises(proc.Stopped):
            cli.write_text_atomic(tmp_path / "wr33_x.lib", "text\n")
    finally:
        proc._stop.clear()
    assert not list(tmp_path.iterdir())
    assert proc.run(["true"]).returncode == 0          # and the flag was the only reason


def test_timeout_kills_the_tool_and_its_children():
    """A timeout kills the tool's whole session (run_lvs.py starts klayout), as TimeoutExpired."""
    from wardrow import proc
    marker = f"WARDROW_TEST_MARK={uuid.uuid4().hex}"
    env = dict(os.environ, WARDROW_TEST_MARK=marker.split("=")[1])
    t0 = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired):
        proc.run(["bash", "-c", "sleep 30 & sleep 30"], env=env, timeout=0.5)
    assert time.monotonic() - t0 < 5
    assert wait_for(lambda: not marked(marker.encode()), time.monotonic() + 3), marked(marker.encode())
