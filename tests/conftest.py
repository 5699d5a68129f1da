"""Shared fixtures: one generated library and one kit DRC/LVS run per session."""
import os
import shutil
import sys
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
def flops(rules):
    """(template, {name: (description, layout, gdstk cell)}) of the flip-flops (FLOPS: found by
    name, not in CELLS yet)."""
    from wardrow.cells import FLOPS
    return generate_all(FLOPS, rules)


@pytest.fixture(scope="session")
def drc_all(library, flops, rules, workdir):
    """One kit DRC run of every cell and flop alone and of the abutment array of all of them
    (every cell beside every other, flops included): (violations, cells placed alone)."""
    from wardrow.verify import suite
    tpl, gen = library
    both = {**gen, **flops[1]}
    gds = workdir / "checks.gds"
    where = suite.check_gds(gds, tpl, both, rules)
    v, dt = suite.run_drc(gds, where, workdir / "drc")
    print(f"kit DRC of {len(where)} cells + abutment array: {dt:.1f} s")
    return v, where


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


STAGE_SECONDS = {}               # test file -> seconds (setup, call and teardown of its tests)


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    STAGE_SECONDS[stage] = STAGE_SECONDS.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if STAGE_SECONDS:
        terminalreporter.write_sep("=", f"stage times: {sum(STAGE_SECONDS.values()):.0f} s in all")
        for stage, sec in sorted(STAGE_SECONDS.items(), key=lambda kv: -kv[1]):
            terminalreporter.write_line(f"stage time: {stage} {sec:.0f} s")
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
