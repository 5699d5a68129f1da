"""Shared fixtures: one generated library and one extraction per run, whatever the number of
pytest-xdist workers; the CI log's stage times (wall and CPU per test file), planted faults and
the rule that nothing is skipped. Tests marked `cost(seconds)` are handed out first, the most
costly first, so the two workers end together."""
import fcntl
import json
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
def flops(library):
    """(template, {name: (description, layout, gdstk cell)}) of the flip-flops of the library."""
    tpl, gen = library
    return tpl, {n: v for n, v in gen.items() if v[0].ff}


@pytest.fixture(scope="session")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("wardrow")


def shared_dir(tmp_path_factory):
    """A folder every worker of this run sees (xdist gives each worker its own basetemp below
    a common one)."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


def once(tmp_path_factory, name, make):
    """make(folder) -> JSON-able result, computed by the first worker that asks and read by the
    others from the shared folder (a lock held while it is made)."""
    root = shared_dir(tmp_path_factory)
    done = root / f"{name}.json"
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_file():
            result = make(root / name)
            done.write_text(json.dumps(result))
    return json.loads(done.read_text())


@pytest.fixture(scope="session")
def extracted(library, rules, tmp_path_factory):
    """{cell: extracted .spice} of every cell of the library, extracted once per run (Magic
    gives the same bytes every time: wardrow.verify.extract)."""
    from wardrow.gds import write_library
    from wardrow.verify.extract import extract_many
    _, gen = library

    def make(folder):
        gds = write_library(folder / "extracted.gds", [g for _, _, g in gen.values()], rules)
        nets = extract_many(gds, list(gen), folder / "extracted", jobs=int(os.environ.get("JOBS", "2")), progress=None)
        return {c: str(p) for c, p in nets.items()}
    return {c: Path(p) for c, p in once(tmp_path_factory, "extracted", make).items()}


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
def planted(request):
    """planted(fault, check, caught) records one planted fault for the CI log (printed at the
    end of the run, one line each) and returns `caught`, for the test to assert."""
    def record(fault, check, caught):
        request.node.user_properties.append(("planted", (fault, check, bool(caught))))
        return bool(caught)
    return record


STAGE_SECONDS = {}               # test file -> [wall seconds, CPU seconds] (setup, call and teardown)


def _cpu():
    """CPU seconds (user + sys) of this process and of its waited-for children so far."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Each phase's report carries the CPU time the phase took (in this process, a worker's
    under xdist: user_properties travel to the controller with the report)."""
    c0 = getattr(item, "_wardrow_cpu", None)
    outcome = yield
    now = _cpu()
    if c0 is not None:
        outcome.get_result().user_properties.append(("cpu", now - c0))
    item._wardrow_cpu = now


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    item._wardrow_cpu = _cpu()


def pytest_runtest_logreport(report):
    """Collected where the terminal is (the controller under xdist): stage times, planted faults."""
    stage = STAGE_SECONDS.setdefault(report.nodeid.split("::")[0], [0.0, 0.0])
    stage[0] += report.duration
    props = list(report.user_properties)
    stage[1] += sum(v for k, v in props if k == "cpu")
    if report.when == "call":
        PLANTED.extend(tuple(v) for k, v in props if k == "planted")


def pytest_terminal_summary(terminalreporter):
    if STAGE_SECONDS:
        wall, cpu = (sum(v[i] for v in STAGE_SECONDS.values()) for i in (0, 1))
        terminalreporter.write_sep("=", f"stage times: {wall:.0f} s wall, {cpu:.0f} s CPU in all (summed over tests)")
        for stage, (sec, c) in sorted(STAGE_SECONDS.items(), key=lambda kv: -kv[1][0]):
            terminalreporter.write_line(f"stage time: {stage} {sec:.0f} s wall, {c:.0f} s CPU")
    if PLANTED:
        terminalreporter.write_sep("=", f"planted faults: {len(PLANTED)}")
        for fault, check, caught in PLANTED:
            terminalreporter.write_line(f"planted fault: {fault} | check: {check} | "
                                        f"{'caught' if caught else 'NOT CAUGHT'}")


# Module fixtures that cost minutes: every test that uses one runs on the worker that made it
# (an xdist group named after the fixture), and the group is handed out by its cost (seconds).
SHARED_FIXTURES = {"allcells": 700, "decode": 120, "counter": 150, "util085": 150, "lvs_faults": 40, "drc_faults": 50,
                   "orfs_small": 240, "xcheck": 70}


def pytest_configure(config):
    """Under xdist each worker's multi-threaded tools get their share of the CPUs (env.tool_threads)."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    if workers > 1 and "WARDROW_THREADS" not in os.environ:
        os.environ["WARDROW_THREADS"] = str(max(1, len(os.sched_getaffinity(0)) // workers))
    config.addinivalue_line("markers", "cost(seconds): a test's rough cost; the costly are handed out first")
    config.addinivalue_line("markers", "xdist_group(name): tests that run on one pytest-xdist worker")


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    """Tests sharing a costly module fixture in one xdist group; then the most costly tests
    first (a stable sort: the rest keep their order), so no long test starts last on one worker
    while the other idles."""
    def cost(item):
        m = item.get_closest_marker("cost")
        return max([m.args[0] if m else 0] + [SHARED_FIXTURES[f] for f in item.fixturenames if f in SHARED_FIXTURES])
    grouping = getattr(config.option, "loadgroup", False)      # set by xdist in its workers only
    for item in items:
        shared = sorted(f for f in item.fixturenames if f in SHARED_FIXTURES)
        if shared:
            item.add_marker(pytest.mark.xdist_group(shared[0]))
            if grouping and "@" not in item.nodeid:
                # pytest-xdist 3.8 groups by a '@group' suffix it writes to item._nodeid, which
                # pytest 9 no longer reads (it keeps the id in item._id): write it where it counts
                from _pytest.nodeid import coerce_node_id
                item._id = coerce_node_id(f"{item.nodeid}@{shared[0]}")
    items.sort(key=lambda item: -cost(item))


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
