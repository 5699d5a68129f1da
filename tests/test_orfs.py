"""OpenROAD-flow-scripts platform: the small design tests/cases/orfs_small through the
installed ORFS on platform/ to the final GDS, clean in the kit DRC and matching in the kit's deep
LVS (a planted swap of two nets in ORFS's CDL is caught); the platform's cell choices agree with
the library; a kit design is staged with exactly its PLATFORM line changed; bad input."""
import os
import re
import signal
import subprocess
import time
import uuid

import pytest

from wardrow import WardrowError, orfs
from wardrow.cells import CELLS, SCHMITTS
from wardrow.flow.run import rail_width
from wardrow.flow.timing import slack_met
from wardrow.gds import write_library

from test_badinput import assert_one_error, make

CASE = orfs.ROOT / "tests" / "cases" / "orfs_small"
CONFIG = (orfs.PLATFORM_DIR / "config.mk").read_text()


def config_value(name):
    """The value platform/config.mk gives `name` (export NAME [?+]= value, last one wins)."""
    found = re.findall(rf"^export {name} *[?+]?= *(.*)$", CONFIG, re.M)
    assert found, f"{name} not in platform/config.mk"
    return found[-1].strip()


@pytest.fixture(scope="module")
def orfs_small(tmp_path_factory, library, rules):
    """orfs_small through ORFS on platform/ (ORFS's threads: this worker's share), with the
    library GDS written from the session's layouts (the merge needs it; `make` is not run here)."""
    work = tmp_path_factory.mktemp("orfs")
    gds = write_library(work / "wardrow33.gds", [g for _, _, g in library[1].values()], rules)
    run = orfs.OrfsRun(orfs.OURS, "orfs_small", work, CASE / "config.mk",
                       {"PLATFORM_DIR": orfs.PLATFORM_DIR, "WARDROW_GDS": gds})
    return orfs.implement(run, report=lambda msg: None)


def masters(run):
    return re.findall(r"^\s*(wr33_\w+)\s+\S+\s*\(", run.result("6_final.v").read_text(), re.M)


def test_orfs_small_reaches_final_gds_on_our_cells(orfs_small):
    used = masters(orfs_small)
    assert any(m.startswith("wr33_dfrbp_") for m in used), used
    text = orfs_small.result("6_final.v").read_text()
    assert not re.search(r"^\s*(sg13g2_\w+)\s", text, re.M)
    # the flop without reset: RESET_B on a tie-high cell's output (dfflibmap's legalization)
    tie = re.search(r"wr33_tiehi\s+\S+\s*\(\s*\.Y\((\S+?)\)", text)
    flop = re.search(r"wr33_dfrbp_\d\s+\S+\s*\((.*?)\);", text, re.S)
    assert tie and flop and f".RESET_B({tie.group(1)})" in flop.group(1).replace(" ", ""), flop
    assert orfs_small.result("6_final.gds").stat().st_size > 0


def test_orfs_small_drc_clean(orfs_small):
    assert orfs.drc(orfs_small, report=lambda msg: None) == {}


def test_orfs_small_lvs_match(orfs_small):
    ok, log = orfs.lvs(orfs_small, report=lambda msg: None)
    assert ok, log


def test_planted_swapped_nets_caught_by_lvs(orfs_small, tmp_path, planted):
    """An input buffer's in and out nets swapped in a copy of ORFS's 6_final_concat.cdl."""
    text = (orfs_small.folder("objects") / "6_final_concat.cdl").read_text()
    m = re.search(r"^(X\S+) (\S+) (\S+) VDD VSS wr33_buf_2$", text, re.M)
    assert m, "no wr33_buf_2 instance in the CDL"
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text[:m.start()] + f"{m.group(1)} {m.group(3)} {m.group(2)} VDD VSS wr33_buf_2" + text[m.end():])
    ok, _ = orfs.lvs(orfs_small, cdl=bad, report=lambda msg: None)
    assert planted(f"{m.group(1)} in/out swapped in a copy of ORFS's CDL", "kit LVS (deep) verdict", not ok)


def test_orfs_small_meets_its_clock_at_ss(orfs_small):
    """OpenSTA at the slow corner on OpenRCX's parasitics: the 10 ns clock of the SDC is met."""
    res = orfs.sta(orfs_small, [orfs.ROOT / "lib" / "wr33_ss_2p97v_125c.lib"], report=lambda msg: None)
    assert res["period"] == pytest.approx(10.0)
    assert slack_met(res["ws"]), res["path"]


def test_platform_cells_agree_with_the_library():
    """Site, fillers, ties, buffer, dont_use of platform/config.mk against the library."""
    names = {c.name for c in CELLS}
    assert config_value("PLACE_SITE") == "wr33site"
    assert "SITE wr33site" in (orfs.ROOT / "lib" / "wr33.lef").read_text()
    assert set(config_value("FILL_CELLS").split()) == {c.name for c in CELLS if c.kind == "fill"}
    assert config_value("TIEHI_CELL_AND_PORT") == "wr33_tiehi Y"
    assert config_value("TIELO_CELL_AND_PORT") == "wr33_tielo Y"
    assert config_value("MIN_BUF_CELL_AND_PORTS").split()[0] in names
    dont = set(config_value("DONT_USE_CELLS").split())
    assert dont == {c.name for c in SCHMITTS} | {c.name for c in CELLS if c.kind == "tap"}
    assert "TAPCELL_TCL" not in re.sub(r"#.*", "", CONFIG)     # every cell carries its taps


def test_pdn_reads_the_rail_width_from_the_cells():
    """platform/pdn.tcl takes the followpin width from the loaded cells, here 0.26 um."""
    assert rail_width() == pytest.approx(0.26)
    pdn = (orfs.PLATFORM_DIR / "pdn.tcl").read_text()
    assert "-width $rail_width -followpins" in pdn and "[wardrow_rail_width]" in pdn


def test_stage_changes_only_the_platform_line(tmp_path):
    config, home = orfs.stage("gcd", tmp_path)
    kit = orfs.kit_config("gcd").read_text().splitlines()
    ours = config.read_text().splitlines()
    assert len(kit) == len(ours)
    assert [(a, b) for a, b in zip(kit, ours) if a != b] == [("export PLATFORM    = ihp-sg13g2",
                                                               "export PLATFORM    = wardrow")]
    assert (home / "src").resolve() == (orfs.flow_home() / "designs" / "src").resolve()
    assert (config.parent / "constraint.sdc").resolve() == (orfs.kit_config("gcd").parent / "constraint.sdc")


def test_planted_second_platform_line_refused(planted):
    text = orfs.kit_config("gcd").read_text() + "export PLATFORM = ihp-sg13g2\n"
    with pytest.raises(WardrowError) as e:
        orfs.platform_swapped(text)
    assert planted("a second PLATFORM line in a copy of gcd's config.mk", "one-line platform swap",
                   "found 2" in str(e.value))


def test_sta_report_parsed():
    text = ("clock core_clock period 2.800\nworst slack max -0.512\ntns max -3.250\nStartpoint: x\n")
    assert orfs.parse_sta(text) == dict(ws=-0.512, tns=-3.25, period=2.8, path=text)


@pytest.mark.parametrize("args,expected", [
    (["orfs"], "a DESIGN is needed, e.g. DESIGN=gcd"),
    (["orfs", "DESIGN=nosuch"], "unknown DESIGN=nosuch"),
])
def test_make_orfs_bad_design(args, expected):
    assert_one_error(make(*args), expected)


def test_make_orfs_without_flow_home():
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    assert_one_error(make("orfs", "DESIGN=gcd", env=env), "FLOW_HOME is not set")


def test_platform_without_pdk_root_is_one_line(tmp_path):
    """ORFS's make on the platform without PDK_ROOT stops at once, naming it."""
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-C", str(orfs.flow_home()), f"DESIGN_CONFIG={CASE / 'config.mk'}",
                        f"WORK_HOME={tmp_path}", f"PLATFORM_DIR={orfs.PLATFORM_DIR}", "print-SC_LEF"],
                       capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode != 0 and "wardrow platform: PDK_ROOT is not set" in p.stderr, p.stderr[-500:]


def test_killed_make_orfs_leaves_nothing(tmp_path):
    """`make orfs DESIGN=gcd` into tmp_path, SIGTERM to make once ORFS's yosys runs: within 5 s
    no process of the run is left (found by a marker in the environment) and no report written."""
    from test_badinput import kill_leftovers, marked, wait_for
    marker = f"WARDROW_TEST_MARK={uuid.uuid4().hex}"
    env = {k: v for k, v in os.environ.items()
           if k not in ("WARDROW_PARENT", "MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")}
    env[marker.split("=")[0]] = marker.split("=")[1]
    report = tmp_path / "orfs.md"
    m = subprocess.Popen(["make", "-C", str(orfs.ROOT), "--no-print-directory", "orfs", "DESIGN=gcd",
                          f"ORFS_WORK={tmp_path / 'work'}", f"ORFS_REPORT={report}"],
                         env=env, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)
    marker = marker.encode()
    try:
        assert wait_for(lambda: "yosys.bin" in marked(marker).values(), time.monotonic() + 120), "yosys never ran"
        assert m.poll() is None, "make ended before the kill"
        os.kill(m.pid, signal.SIGTERM)
        m.wait(timeout=10)
        gone = wait_for(lambda: not marked(marker), time.monotonic() + 5)
        assert gone, f"left running after SIGTERM to make: {marked(marker)}"
        assert not report.exists()
    finally:
        kill_leftovers(marker, m)
