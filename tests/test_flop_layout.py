"""The resettable flip-flops (FLOPS: wr33_dfrbp_1, wr33_dfrbp_2): composed from their stages,
routed with the in-cell second layer (Metal2 on the Metal2 tracks) because Metal1 alone does
not route them. The library-wide checks hold them like every other cell (kit DRC alone and in
the abutment array, kit LVS, taps, XOR: test_kit, test_xor; the extracted flop through a reset
and clocked sequence against the Verilog model: test_logic); here: what is particular to them
(the second layer, its LEF OBS, pin access, extraction) and the planted faults that the new
checks must catch."""
import re
import subprocess
from collections import Counter

import gdstk
import pytest

from wardrow.cells import BASE, CELLS, FLOPS, INV, SEQUENTIAL, _bind, _devices, _stage, by_name
from conftest import ROOT
from wardrow.char.logic import seq_bench
from wardrow.env import kit_path, tool
from wardrow.gds import write_library
from wardrow.library import cdl_path, select
from wardrow.route import Grid, NoRoute, Router
from wardrow.verify import access, drc
from wardrow.verify.extract import extract_many, read_subckt
from wardrow.verify.lvs import run_lvs
from wardrow.verify.same import differences
from wardrow.views.lef import check_pins, render

NAMES = [c.name for c in FLOPS]


def _shapes(cell, rules, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == rules.layer(layer)]


# ---- description and selection -------------------------------------------------------------

def test_flops_in_the_library_and_found_by_name():
    assert {"wr33_dfrbp_1", "wr33_dfrbp_2"} == set(NAMES)
    assert set(NAMES) <= {c.name for c in CELLS}
    assert [c.name for c in select(["dfrbp_2", "wr33_dfrbp_1"])] == ["wr33_dfrbp_2", "wr33_dfrbp_1"]
    assert [c.name for c in select(["all", "wr33_dfrbp_1", "inv_1"])] == [c.name for c in CELLS]


@pytest.mark.parametrize("name", NAMES)
def test_hand_cdl(name):
    assert f".SUBCKT {name} " in cdl_path(name).read_text()


@pytest.mark.parametrize("name", sorted(SEQUENTIAL))
def test_flop_sticks_keep_every_stage_device(name):
    """Every stick variant holds exactly the devices of the stages: the output inverters x k,
    every other stage x k/2 (at least 1)."""
    stages = SEQUENTIAL[name][0]
    for k in (1, 2):
        want = Counter()
        for i, (base, nets) in enumerate(stages):
            f = _stage(k, 2) if nets["Y"].islower() else k
            stick = _bind(INV if base == "inv" else BASE[base][0], nets, f"_s{i}")
            for r, row in enumerate(stick):
                for a, g, b in _devices(row):
                    want[(r, g, frozenset((a, b)))] += f
        cell = by_name(f"{name}_{k}")
        for stick in [(cell.n, cell.p)] + list(cell.alts):
            got = Counter((r, g, frozenset((a, b))) for r, row in enumerate(stick) for a, g, b in _devices(row))
            assert got == want, f"{cell.name}: stick {stick}"


# ---- the second layer ----------------------------------------------------------------------

def test_second_layer_routes_what_one_layer_cannot(rules):
    """Two nets that cross (A left-right, B top-bottom through the middle): no route in Metal1,
    a route with Metal2 on the middle slot, B hopping over A by two vias."""
    xs, ys = [0.0, 0.48, 0.96], [rules["Metal1.PITCH"] * k for k in range(1, 6)]
    pad = 0.30
    terms = {"A": [("diff", [(0, 2)]), ("diff", [(2, 2)])], "B": [("diff", [(1, 0)]), ("diff", [(1, 4)])]}
    with pytest.raises(NoRoute):
        Router(Grid(rules, xs, ys, [], pad), terms, set(), [], 50, 4).run()
    g = Grid(rules, xs, ys, [], pad, [1], rules["Metal1.PITCH"])
    used = Router(g, terms, set(), [], 50, 4).run()
    vias = {net: sum(e in g.vias for e in used[net][0]) for net in used}
    assert vias == {"A": 0, "B": 2}, vias
    assert all(g.rects[e].y1 - g.rects[e].y0 > g.rects[e].x1 - g.rects[e].x0
               for e in used["B"][0] if g.layer[e]), "Metal2 runs vertically only"


def test_only_flops_have_metal2(library):
    """Metal1 routes every cell of CELLS but the flops: no other cell has Metal2 or Via1."""
    _, gen = library
    second = {n for n, (_, lay, _) in gen.items() if "Metal2" in lay.shapes or "Via1" in lay.shapes}
    assert second == set(NAMES), sorted(second ^ set(NAMES))


def test_flops_metal2_on_tracks(flops, rules):
    """The flops need the second layer; their Metal2 is vertical, centred on Metal2 tracks
    inside the cell, and every Via1 sits under Metal2 and on Metal1."""
    tpl, gen = flops
    for name, (_, lay, cell) in gen.items():
        m2, v1 = lay.shapes.get("Metal2", []), lay.shapes.get("Via1", [])
        assert m2 and v1, f"{name}: routed without Metal2 (then the description should not need it)"
        for rect in m2:
            x = (rect.x0 + rect.x1) / 2
            k = round(x / tpl.m2_pitch)
            assert abs(x - k * tpl.m2_pitch) < 1e-6 and 0 < k < round(lay.width / tpl.m2_pitch), f"{name}: {rect}"
            assert rect.y1 - rect.y0 > rect.x1 - rect.x0
        m1 = gdstk.boolean(_shapes(cell, rules, "Metal1"), [], "or")
        m2p = gdstk.boolean(_shapes(cell, rules, "Metal2"), [], "or")
        for via in _shapes(cell, rules, "Via1"):
            assert not gdstk.boolean(via, m1, "not") and not gdstk.boolean(via, m2p, "not"), f"{name}: via {via.points}"
        m2_um = sum(r.y1 - r.y0 for r in m2)
        print(f"{name}: {round(lay.width / tpl.site)} sites, {lay.width:.2f} x {tpl.height:.2f} um "
              f"({lay.width * tpl.height:.1f} um2), {len(v1)} Via1, {len(m2)} Metal2 runs, {m2_um:.2f} um of Metal2")


def test_flop_pins_reachable(flops, rules):
    tpl, gen = flops
    for name, (desc, lay, cell) in gen.items():
        assert access.problems(cell, tpl, rules) == []
        pins = {t for t, _, _ in lay.labels} - {"VDD", "VSS"}
        assert pins == set(desc.pins_in) | set(desc.outputs)


@pytest.mark.parametrize("steps", [-1, 0])
def test_planted_metal2_over_pin_landing_caught(flops, rules, planted, steps):
    """An in-cell Metal2 run moved onto the track of pin D, beside its pad: one grid step closer
    than M2.b (0.21 um) to the Metal2 of a via on the pin, the pin-access check must report pin D
    and nothing else; at M2.b exactly, nothing."""
    tpl, gen = flops
    name = NAMES[0]
    cell = gen[name][2].copy(name)
    ly, tt = rules.layer("Metal1.text")
    x, y = next(lb.origin for lb in cell.labels if lb.text == "D" and (lb.layer, lb.texttype) == (ly, tt))
    run = _shapes(cell, rules, "Metal2")[0]
    (x0, y0), (x1, y1) = run.bounding_box()
    gap = 0.21 + steps * rules["grid"]
    top = y - (rules["V1.a"] / 2 + rules["M2.c1"]) - gap
    cell.remove(run)
    cell.add(gdstk.rectangle((x - (x1 - x0) / 2, top - (y1 - y0)), (x + (x1 - x0) / 2, top),
                             layer=run.layer, datatype=run.datatype))
    found = access.problems(cell, tpl, rules)
    if steps == 0:
        assert found == [], found
        return
    assert planted(f"{name}: a Metal2 run {gap:.3f} um below pin D's via landing", "pin access",
                   len(found) == 1 and "pin D" in found[0] and "M2.b" in found[0]), found


@pytest.mark.parametrize("steps", [1, 0])
def test_pin_off_its_track_caught(flops, rules, steps):
    """Pin D's label one grid step off its Metal2 track is the one problem; on it, none."""
    tpl, gen = flops
    name = NAMES[0]
    cell = gen[name][2].copy(name)
    ly, tt = rules.layer("Metal1.text")
    lb = next(lb for lb in cell.labels if lb.text == "D" and (lb.layer, lb.texttype) == (ly, tt))
    lb.origin = (lb.origin[0] + steps * rules["grid"], lb.origin[1])
    found = access.problems(cell, tpl, rules)
    assert (len(found) == 1 and "pin D" in found[0] and "not on an interior Metal2 track" in found[0]) \
        if steps else found == [], found


# ---- extraction ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop_nets(extracted):
    return {n: extracted[n] for n in NAMES}


@pytest.mark.parametrize("name", NAMES)
def test_flop_extracted_devices_and_parasitics(flop_nets, name):
    from test_extract import devices, elements, num
    cname, ports, text = read_subckt(flop_nets[name])
    _, ref_ports, ref_text = read_subckt(cdl_path(name))
    assert cname == name and sorted(ports) == sorted(ref_ports)
    assert devices(text, "X") == devices(ref_text, "M")
    assert [l for l in elements(text, "R") if num(l.split()[3]) > 0], "no parasitic resistor"
    assert [l for l in elements(text, "C") if num(l.split()[3]) > 0], "no parasitic capacitor"


def test_flop_lef_read_by_openroad(flops, rules, tmp_path):
    """The flops' LEF: pins on their Metal1, OBS with exactly the in-cell Metal2 and Via1,
    OpenROAD reads it beside the kit's tech LEF without a warning."""
    tpl, gen = flops
    text = render(tpl, gen)
    assert check_pins(text, {n: g for n, (_, _, g) in gen.items()}, rules) == []
    for name, (_, lay, _) in gen.items():
        block = text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]
        obs = block[block.index("  OBS"):]
        m2 = re.findall(r"RECT ([-0-9. ]+) ;", obs[obs.index("LAYER Metal2"):])
        assert len(m2) == len(lay.shapes["Metal2"]), f"{name}: Metal2 OBS is not the in-cell Metal2"
        assert "LAYER Via1" in obs and "LAYER Metal2" not in block[:block.index("  OBS")]
    lef = tmp_path / "flops.lef"
    lef.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit_path('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')}\nread_lef {lef}\n")
    p = subprocess.run([tool("openroad"), "-exit", "-no_init", str(script)], capture_output=True, text=True,
                       timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and f"created {len(gen)} library cells" in log, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log


# ---- planted faults in the second layer ----------------------------------------------------

def test_planted_metal2_spacing_cut_fails_drc(flops, rules, tmp_path, planted):
    """Two in-cell Metal2 runs of different tracks: one widened towards its neighbour until the
    gap is 0.04 um below M2.b. The kit DRC must report M2.b there."""
    _, gen = flops
    name = NAMES[0]
    cell = gen[name][2].copy(name)
    runs = sorted(_shapes(cell, rules, "Metal2"), key=lambda p: p.bounding_box()[0][0])
    pair = next((a, b) for a, b in zip(runs, runs[1:])
                if b.bounding_box()[0][1] < a.bounding_box()[1][1] and a.bounding_box()[0][1] < b.bounding_box()[1][1])
    (ax0, ay0), (ax1, ay1) = pair[0].bounding_box()
    bx0 = pair[1].bounding_box()[0][0]
    gap = rules["M2.b"] - 0.04
    cell.remove(pair[0])
    cell.add(gdstk.rectangle((ax0, ay0), (bx0 - gap, ay1), layer=pair[0].layer, datatype=pair[0].datatype))
    gds = write_library(tmp_path / "m2b_fault.gds", [cell], rules)
    found, _ = drc.run_drc(gds, name, tmp_path / "drc")
    assert planted(f"{name}: Metal2 run widened to {gap:.2f} um from its neighbour (M2.b {rules['M2.b']})",
                   "kit DRC (M2.b)", found.get("M2.b")), f"M2.b not reported: {sorted(found)}"


def test_planted_missing_via_fails_lvs(flops, rules, tmp_path, planted):
    """One Via1 of the flop removed: its net splits at the Metal2 hop and LVS must mismatch."""
    _, gen = flops
    name = NAMES[0]
    cell = gen[name][2].copy(name)
    via = _shapes(cell, rules, "Via1")[0]
    cell.remove(via)
    gds = write_library(tmp_path / "via_fault.gds", [cell], rules)
    ok, _, log = run_lvs(gds, name, cdl_path(name), tmp_path / "lvs")
    assert planted(f"{name}: one Via1 removed", "kit LVS", not ok), log


def test_planted_swapped_pins_fail_logic_check(flops, rules, tmp_path, planted):
    """CLK and D labels swapped in the layout: the extracted cell is clocked by D, and the
    sequential bench of the logic check (against the Verilog model) must see wrong outputs."""
    _, gen = flops
    name = NAMES[0]
    cell = gen[name][2].copy(name)
    ly, tt = rules.layer("Metal1.text")
    lab = {lb.text: lb for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)}
    lab["CLK"].text, lab["D"].text = "D", "CLK"
    gds = write_library(tmp_path / "swap.gds", [cell], rules)
    net = extract_many(gds, [name], tmp_path / "extract", jobs=1, progress=None)[name]
    n, fails = seq_bench(by_name(name), net, ROOT / "lib" / "wr33.v", "tt", tmp_path / "sim")
    assert planted(f"{name}: CLK and D labels swapped", "logic check, sequential bench (extracted, tt)",
                   fails), "swap not caught"


# ---- shape identity ------------------------------------------------------------------------

def test_shape_identity_check(library, rules, tmp_path, planted):
    """wardrow.verify.same (the proof that the second layer left every other cell as it was)
    finds no difference between a library and itself, and catches one moved contact."""
    _, gen = library
    cells = [gen[n][2] for n in ("wr33_inv_1", "wr33_nand2_1")]
    a = write_library(tmp_path / "a.gds", cells, rules)
    assert differences(a, a) == []
    moved = cells[1].copy("wr33_nand2_1")
    cont = _shapes(moved, rules, "Cont")[0]
    cont.translate(rules["grid"], 0)
    b = write_library(tmp_path / "b.gds", [cells[0], moved], rules)
    found = differences(a, b)
    assert planted("nand2_1: one contact moved by one grid step", "shape identity (wardrow.verify.same)",
                   len(found) == 1 and found[0].startswith("wr33_nand2_1: layer 6/0")), found
