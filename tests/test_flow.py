"""Block flow (issue 6): the M/A counter decode and a block of every cell, synthesised onto our
Liberty, placed and routed by OpenROAD, merged with our GDS, clean in the kit DRC, matching in
the kit LVS; the decode simulated against its reference model; planted faults caught."""
import re
import shutil

import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS
from wardrow.flow import blocks, run, sim, timing
from wardrow.gds import write_library

CASES = ROOT / "tests" / "cases"
DIVIDE = {(12, 4): 100, (11, 2): 90, (13, 6): 110}


@pytest.fixture(scope="module")
def flow_root(tmp_path_factory, library, rules):
    root = tmp_path_factory.mktemp("flow")
    write_library(root / "wardrow33.gds", [g for _, _, g in library[1].values()], rules)
    return root


@pytest.fixture(scope="module")
def decode(flow_root):
    return run.implement(blocks.demo(), flow_root, lib_gds=flow_root / "wardrow33.gds")


@pytest.fixture(scope="module")
def allcells(flow_root):
    return run.implement(blocks.allcells(flow_root / "allcells"), flow_root, lib_gds=flow_root / "wardrow33.gds")


def masters(netlist):
    return set(re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist.read_text(), re.M)) - {"module"}


def test_rail_width_from_lef():
    assert run.rail_width() == pytest.approx(0.26)


def test_unknown_block_is_one_line_error(tmp_path):
    with pytest.raises(WardrowError, match="unknown block 'nope'"):
        blocks.get("nope", tmp_path)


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


def test_planted_rail_width_caught_by_drc(flow_root):
    """Followpins at 0.44 um (not the cells' 0.26 um): OpenROAD routes it without complaint."""
    b = blocks.demo()
    b.name = "ma_decode_rail044"
    r = run.implement(b, flow_root, lib_gds=flow_root / "wardrow33.gds", rail_w=0.44)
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


def test_sta_guard_catches_black_box(decode, tmp_path):
    text = decode.path(".routed.v").read_text()
    (tmp_path / f"{decode.block.top}.routed.v").write_text(text.replace("wr33_inv_1 ", "wr33_nosuch ", 1))
    shutil.copy(decode.path(".spef"), tmp_path / f"{decode.block.top}.spef")
    with pytest.raises(WardrowError, match="OpenSTA warned: .*black box"):
        timing.sta(run.Run(decode.block, tmp_path), corners=(run.CORNER,))


def test_allcells_uses_every_cell(allcells):
    placed = set(re.findall(r"^\s*- \S+ (wr33_\w+)", allcells.path(".def").read_text(), re.M))
    assert placed == {c.name for c in CELLS} and len(placed) == 40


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


def test_planted_flop_refused(tmp_path):
    with pytest.raises(WardrowError, match="yosys failed"):
        synth_case("flow_dff", tmp_path)


def test_planted_foreign_cell_refused(tmp_path):
    with pytest.raises(WardrowError, match="yosys failed.*[Aa]ssert"):
        synth_case("flow_foreign", tmp_path)
