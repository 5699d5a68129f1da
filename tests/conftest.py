"""Shared fixtures: one generated library and one kit DRC/LVS run per session."""
import os
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wardrow.library import generate_all, select  # noqa: E402
from wardrow.rules import Rules  # noqa: E402


@pytest.fixture(scope="session")
def rules():
    return Rules()


@pytest.fixture(scope="session")
def library(rules):
    return generate_all(select(), rules)


@pytest.fixture(scope="session")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("wardrow")


@pytest.fixture(scope="session")
def extracted(library, rules, workdir):
    """{cell: extracted .spice} of every cell of the library, extracted once per session (Magic
    gives the same bytes every time: wardrow.verify.extract)."""
    from wardrow.gds import write_library
    from wardrow.verify.extract import extract_many
    _, gen = library
    gds = write_library(workdir / "extracted.gds", [g for _, _, g in gen.values()], rules)
    return extract_many(gds, list(gen), workdir / "extracted", jobs=int(os.environ.get("JOBS", "2")), progress=None)


@pytest.fixture
def table_copy(tmp_path):
    """A writable copy of the rule table (planted faults never touch the committed one)."""
    dst = tmp_path / "sg13g2.csv"
    shutil.copy(ROOT / "rules" / "sg13g2.csv", dst)
    return dst


def set_rule(path, name, value):
    lines = Path(path).read_text().splitlines()
    out = []
    for line in lines:
        f = line.split(",")
        if f[0] == name:
            f[1] = str(value)
        out.append(",".join(f))
    Path(path).write_text("\n".join(out) + "\n")


PLANTED = []                     # (fault, check, caught) of every planted-fault test run


@pytest.fixture
def planted():
    """planted(fault, check, caught) records one planted fault for the CI log (printed at the
    end of the run, one line each) and returns `caught`, for the test to assert."""
    def record(fault, check, caught):
        PLANTED.append((fault, check, bool(caught)))
        return bool(caught)
    return record


STAGE_SECONDS = {}               # test file -> [wall seconds, CPU seconds] (setup, call and teardown)


def _cpu():
    """CPU seconds (user + sys) of this process and of its waited-for children so far."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t0, c0 = time.time(), _cpu()
    yield
    stage = STAGE_SECONDS.setdefault(item.nodeid.split("::")[0], [0.0, 0.0])
    stage[0] += time.time() - t0
    stage[1] += _cpu() - c0


def pytest_terminal_summary(terminalreporter):
    if STAGE_SECONDS:
        wall, cpu = (sum(v[i] for v in STAGE_SECONDS.values()) for i in (0, 1))
        terminalreporter.write_sep("=", f"stage times: {wall:.0f} s wall, {cpu:.0f} s CPU in all")
        for stage, (sec, c) in sorted(STAGE_SECONDS.items(), key=lambda kv: -kv[1][0]):
            terminalreporter.write_line(f"stage time: {stage} {sec:.0f} s wall, {c:.0f} s CPU")
    if PLANTED:
        terminalreporter.write_sep("=", f"planted faults: {len(PLANTED)}")
        for fault, check, caught in PLANTED:
            terminalreporter.write_line(f"planted fault: {fault} | check: {check} | "
                                        f"{'caught' if caught else 'NOT CAUGHT'}")


def pytest_sessionfinish(session, exitstatus):
    """Nothing may be skipped: a skipped, xfailed or xpassed test fails the run (figures not yet
    met belong in docs/unmet.md, not in a skip)."""
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    if reporter is None:
        return
    dodged = {k: len(reporter.stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed")}
    if any(dodged.values()) and session.exitstatus == 0:
        reporter.write_line(f"wardrow: a test was skipped or xfailed ({dodged}): that fails the run", red=True)
        session.exitstatus = 1
