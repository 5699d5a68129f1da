"""Block flow (issue 6): the M/A counter decode and a block of every cell, synthesised onto our
Liberty, placed and routed by OpenROAD, merged with our GDS, clean in the kit DRC, matching in
the kit LVS; the decode simulated against its reference model; planted faults caught."""
import re
import shutil

import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS
from wardrow.char import libread
from wardrow.flow import __main__ as flow_cli
from wardrow.flow import blocks, run, sim, timing, utilreport
from wardrow.gds import write_library

CASES = ROOT / "tests" / "cases"
DIVIDE = {(12, 4): 100, (11, 2): 90, (13, 6): 110}


@pytest.fixture(scope="module")
def flow_root(tmp_path_factory):
    return tmp_path_factory.mktemp("flow")


@pytest.fixture(scope="module")
def flow_gds(flow_root, library, rules):
    """The library GDS, wanted only by the merge: place and route run on the views (LEF,
    Liberty) while the library is still being generated."""
    return write_library(flow_root / "wardrow33.gds", [g for _, _, g in library[1].values()], rules)


def implement(block, flow_root, request, **kw):
    """run.implement with the library GDS asked for only when the merge needs it."""
    r = run.place_and_route(block, flow_root, **kw)
    run.merge(r, request.getfixturevalue("flow_gds"))
    return r


@pytest.fixture(scope="module")
def decode(flow_root, request):
    return implement(blocks.demo(), flow_root, request)


@pytest.fixture(scope="module")
def allcells(flow_root, request):
    return implement(blocks.allcells(flow_root / "allcells"), flow_root, request)


@pytest.fixture(scope="module")
def util085(flow_root, request):
    """The ~4000 um2 core-sizing block at utilisation 0.85 (P&R and merge: about 80 s on 2 cores;
    kit DRC and LVS of it at 0.78 and 0.85 are in docs/reports/flow_util.md, make flowutil)."""
    return implement(blocks.util_block(0.85), flow_root, request)


def masters(netlist):
    return set(re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist.read_text(), re.M)) - {"module"}


def test_rail_width_from_lef():
    assert run.rail_width() == pytest.approx(0.26)


def test_unknown_block_is_one_line_error(tmp_path):
    with pytest.raises(WardrowError, match="unknown block 'nope'"):
        blocks.get("nope", tmp_path)


@pytest.mark.parametrize("args, msg", [
    (["--period", "0"], "--period 0: the clock period must be a positive"),
    (["--period", "-1.5"], "--period -1.5: the clock period must be a positive"),
    (["--period", "fast"], "--period fast: the clock period must be a positive"),
    (["--util", "1"], "--util 1: the utilisation must lie strictly between 0 and 1"),
    (["--util", "0"], "--util 0: the utilisation must lie strictly between 0 and 1"),
    (["--util", "0.9x"], "--util 0.9x: the utilisation must lie strictly between 0 and 1")])
def test_bad_period_or_util_is_one_line_error(args, msg, capsys, tmp_path):
    assert flow_cli.main(args + ["--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and msg in err
    assert not any(tmp_path.iterdir())


def test_period_and_util_accepted():
    assert blocks.check_options("2.5", "0.85") == (2.5, 0.85)
    assert blocks.check_options() == (None, None)


def test_dont_use_is_taps_fillers_ties_only():
    names = set(run.dont_use().split())
    schmitts = {c.name for c in CELLS if c.base.startswith("schmitt_")}
    assert names == {c.name for c in CELLS if c.kind in ("tap", "fill")} | {"wr33_tiehi", "wr33_tielo"} | schmitts
    assert not any(n.startswith(("wr33_inv_", "wr33_buf_", "wr33_nand2_")) for n in names)


def test_decode_synthesised_at_ss_with_delay_target(decode):
    log = (decode.out / "yosys.log").read_text()
    assert "wr33_ss_2p97v_125c.lib" in log and "wr33_tt_" not in log
    assert f"&nf -D {int(blocks.PERIOD * 1000 + 0.5)}" in log   # Tcl rounds half up: 1455 ps


def test_decode_maps_onto_wr33_only(decode):
    for suffix in (".synth.v", ".routed.v"):
        used = masters(decode.path(suffix))
        assert used and all(m.startswith("wr33_") for m in used), used


def test_decode_drc_clean(decode):
    assert run.drc(decode) == {}


def test_decode_lvs_match(decode):
    assert run.lvs(decode)


@pytest.mark.parametrize("suffix", [".synth.v", ".routed.v"])
def test_decode_divides(decode, suffix):
    vec_bad, ratios, div_bad = sim.run_all(decode.path(suffix), decode.out / "sim" / suffix.strip("."))
    assert vec_bad == [] and div_bad == []
    assert len(ratios) == len(sim.reference().settings()) == 99
    for setting, n in DIVIDE.items():
        assert ratios[setting] == [n] * 3


def test_planted_wrong_gate_caught_by_simulation(decode, tmp_path):
    text = decode.path(".synth.v").read_text()
    assert "wr33_nand2_1 " in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("wr33_nand2_1 ", "wr33_nor2_1 ", 1))
    assert sim.check_vectors(sim.simulate("tb_exhaustive", bad, tmp_path), sim.reference())


def test_planted_swapped_net_caught_by_lvs(decode, tmp_path):
    text = decode.path(".lvs.cdl").read_text()
    m = re.search(r"^(X\S+) (\S+) (\S+) VDD VSS wr33_inv_1$", text, re.M)
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text[:m.start()] + f"{m.group(1)} {m.group(3)} {m.group(2)} VDD VSS wr33_inv_1" + text[m.end():])
    assert not run.lvs(decode, cdl=bad, run_dir=tmp_path / "lvs")


@pytest.mark.cost(60)
def test_planted_rail_width_caught_by_drc(flow_root, request):
    """Followpins at 0.44 um (not the cells' 0.26 um): OpenROAD routes it without complaint."""
    b = blocks.demo()
    b.name = "ma_decode_rail044"
    r = implement(b, flow_root, request, rail_w=0.44)
    v = run.drc(r)
    assert any(k.startswith("M1.") for k in v), v


def test_decode_timing_reported(decode):
    res = timing.sta(decode)
    assert set(res) == set(timing.CORNERS)
    for r in res.values():
        assert r["arrival"] > 0 and r["required"] == pytest.approx(blocks.PERIOD, abs=1e-3)
        assert r["slack"] == pytest.approx(r["required"] - r["arrival"], abs=2e-3)
    assert res["ss_2p97v_125c"]["arrival"] > res["tt_3p30v_27c"]["arrival"]
    assert "| worst path |" in timing.report(decode, res)


def test_decode_meets_687p5MHz_at_ss(decode):
    """Issue 10: the routed decode closes 1.4545 ns at ss_2p97v_125c on the routed wires' parasitics."""
    res = timing.sta(decode)["ss_2p97v_125c"]
    assert res["required"] == pytest.approx(1.4545, abs=1e-3)
    assert res["slack"] >= 0, f"ss slack {res['slack']:.3f} ns ({res['start']} -> {res['end']})"


def test_decode_timing_from_routed_wires(decode):
    """The SPEF OpenSTA reads is OpenRCX's on the detailed routes: every extracted net, with
    coupling capacitances (estimate_parasitics writes none)."""
    nets = int(re.search(r"RCX-0045\] Extract (\d+) nets", (decode.out / "pnr.log").read_text()).group(1))
    spef = decode.path(".spef").read_text()
    assert spef.count("*D_NET") == nets > 0
    cap_sections = re.findall(r"^\*CAP\n(.*?)^\*RES", spef, re.M | re.S)
    coupling = [ln for sec in cap_sections for ln in sec.splitlines() if len(ln.split()) == 4]
    assert cap_sections and any(float(ln.split()[3]) > 0 for ln in coupling)


def test_leakage_sums_the_liberty_over_the_cells(decode, tmp_path):
    count = timing.instances(decode.path(".routed.v"))
    placed = re.findall(r"^\s*- \S+ (wr33_\w+)", decode.path(".def").read_text(), re.M)
    assert sum(count.values()) == len(placed) and set(count) == set(placed)
    leak = timing.leakage(decode)
    assert set(leak) == {"ss_2p97v_125c", "tt_3p30v_125c"}
    for mean, worst in leak.values():
        assert 0 < mean < worst
    # one more wr33_inv_1 adds exactly its Liberty leakage (mean and worst state)
    inv = libread.read(run.liberty("ss_2p97v_125c"))["wr33_inv_1"]
    text = decode.path(".routed.v").read_text()
    r2 = run.Run(decode.block, tmp_path)
    r2.path(".routed.v").write_text(text.replace("endmodule", " wr33_inv_1 extra (.A(), .Y());\nendmodule"))
    mean2, worst2 = timing.leakage(r2, corners=("ss_2p97v_125c",))["ss_2p97v_125c"]
    mean, worst = leak["ss_2p97v_125c"]
    assert mean2 - mean == pytest.approx(inv["cell_leakage"])
    assert worst2 - worst == pytest.approx(max(inv["leakage"].values()))


def test_util_085_places_and_routes_clean(util085):
    """Today's sizing: GPL sees at most the 0.85 asked (and not far below); DRT leaves nothing
    (run.implement fails on any DRT violation)."""
    floor, gpl, drt = utilreport.pnr_figures(util085.out / "pnr.log")
    assert drt == 0
    assert 0.80 <= gpl <= 0.85
    assert "placement utilisation 0.850 (asked 0.850" in floor


def test_sta_guard_catches_black_box(decode, tmp_path):
    text = decode.path(".routed.v").read_text()
    (tmp_path / f"{decode.block.top}.routed.v").write_text(text.replace("wr33_inv_1 ", "wr33_nosuch ", 1))
    shutil.copy(decode.path(".spef"), tmp_path / f"{decode.block.top}.spef")
    with pytest.raises(WardrowError, match="OpenSTA warned: .*black box"):
        timing.sta(run.Run(decode.block, tmp_path), corners=(run.CORNER,))


def test_allcells_uses_every_cell(allcells):
    placed = set(re.findall(r"^\s*- \S+ (wr33_\w+)", allcells.path(".def").read_text(), re.M))
    assert placed == {c.name for c in CELLS} and len(placed) == len(CELLS)


def test_allcells_drc_clean(allcells):
    assert run.drc(allcells) == {}


def test_allcells_lvs_match(allcells):
    assert run.lvs(allcells)


def synth_case(name, tmp_path):
    b = blocks.Block(name, name, [CASES / f"{name}.v"])
    r = run.Run(b, tmp_path)
    return run.synth(r, run.liberty(run.CORNER))


def test_ties_and_feedthrough_mapped(tmp_path):
    used = masters(synth_case("flow_ties", tmp_path))
    assert {"wr33_tiehi", "wr33_tielo", "wr33_buf_2"} <= used and all(m.startswith("wr33_") for m in used)


@pytest.mark.cost(30)
def test_ties_and_feedthrough_place_and_route(flow_root):
    """Ties and a port-to-port buffer through trial and final repair (two repair_design calls in
    one OpenROAD process crashed here): every one survives into the routed netlist."""
    b = blocks.Block("flow_ties", "flow_ties", [CASES / "flow_ties.v"])
    r = run.Run(b, flow_root / "flow_ties")
    r.out.mkdir(parents=True, exist_ok=True)
    lib = run.liberty(run.CORNER)
    run.synth(r, lib)
    run.pnr(r, lib)
    assert {"wr33_tiehi", "wr33_tielo", "wr33_buf_2"} <= masters(r.path(".routed.v"))
    assert r.path(".trial.v").is_file() and r.path(".spef").is_file()


def test_planted_flop_refused(tmp_path):
    with pytest.raises(WardrowError, match="yosys failed"):
        synth_case("flow_dff", tmp_path)


def test_planted_foreign_cell_refused(tmp_path):
    with pytest.raises(WardrowError, match="yosys failed.*[Aa]ssert"):
        synth_case("flow_foreign", tmp_path)
