"""Kit DRC (extra rules on, --no_density), kit LVS against the hand CDL, our tap check, and
the planted faults that each must catch. Every GDS here is built into a temporary folder."""
import re

import gdstk
import pytest

from conftest import set_rule
from wardrow.gds import write_library
from wardrow.library import cdl_path, generate_all, select
from wardrow.rules import Rules
from wardrow.verify import drc, suite, taps
from wardrow.verify.lvs import run_lvs


@pytest.fixture(scope="session")
def lib_gds(library, rules, workdir):
    _, gen = library
    return write_library(workdir / "lib.gds", [g for _, _, g in gen.values()], rules)


def test_drc_clean_alone_and_abutted(drc_all, library):
    """Every cell alone and in the abutment array (the flops are in the same run and array:
    tests/test_flop_layout.py)."""
    v, where = drc_all
    assert set(library[1]) <= set(where)
    assert not v, f"{len(v)} DRC violations, first: {v[:10]}"


def test_lvs_every_cell(library, lib_gds, workdir):
    _, gen = library
    res, dt = suite.run_lvs(lib_gds, list(gen), cdl_path, workdir / "lvs", jobs=2, progress=print)
    print(f"kit LVS of {len(res)} cells: {dt:.1f} s")
    bad = {c: str(log) for c, (ok, _, log) in res.items() if not ok}
    assert not bad, f"LVS mismatch: {bad}"


def test_tap_check_clean(library, rules):
    _, gen = library
    assert suite.run_taps(gen, rules) == []


# ---- planted faults ------------------------------------------------------------------------

def test_planted_lowered_rule_fails_drc(table_copy, workdir, planted):
    """pSD.j1 lowered below the kit value (0.40): the regenerated cells move their NMOS gates too
    close to the substrate-tap pSD and the kit DRC must say so. (Lowered further, to 0.35, the
    NMOS contacts no longer reach a routing track and the generator itself refuses the cell.)"""
    set_rule(table_copy, "pSD.j1", 0.38)
    r = Rules(table_copy)
    tpl, gen = generate_all(select(["inv_1", "nand2_1"]), r)
    gds = workdir / "fault_rule.gds"
    where = suite.check_gds(gds, tpl, gen, r)
    v, _ = suite.run_drc(gds, where, workdir / "drc_fault_rule")
    assert planted("pSD.j1 rule row lowered to 0.38", "kit DRC",
                   any(cat == "pSD.j1" for cat, *_ in v)), f"lowered pSD.j1 not caught: {v[:5]}"


def _shapes(cell, rules, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == rules.layer(layer)]


def test_planted_metal1_spacing_cut_fails_drc(library, rules, tmp_path, planted):
    """Drawn into one cell, not through the rule table: inv_1's input pad (Metal1) widened towards
    the output strap until their gap, measured at the pad's height, is 0.04 below M1.b. The kit
    DRC must report M1.b there."""
    _, gen = library
    cell = gen["wr33_inv_1"][2].copy("wr33_inv_1")
    m1 = sorted(_shapes(cell, rules, "Metal1"), key=lambda p: p.area())
    pad = m1[0]                                    # the input pad: the smallest Metal1 shape
    (px0, py0), (px1, py1) = pad.bounding_box()
    band = gdstk.rectangle((px1, py0), (px1 + 10, py1))     # what lies right of the pad, at its height
    beside = gdstk.boolean([p for p in m1 if p is not pad], band, "and")
    sx0 = min(b.bounding_box()[0][0] for b in beside)
    gap = rules["M1.b"] - 0.04
    assert sx0 - px1 > gap, "the pad already sat closer than the planted gap"
    cell.remove(pad)                               # widened, not moved: it still covers its contact
    cell.add(gdstk.rectangle((px0, py0), (sx0 - gap, py1), layer=pad.layer, datatype=pad.datatype))
    gds = write_library(tmp_path / "m1b_fault.gds", [cell], rules)
    found, _ = drc.run_drc(gds, "wr33_inv_1", tmp_path / "drc")
    near = [(x, y) for x, y, _ in found.get("M1.b", [])
            if sx0 - gap - 0.01 <= x <= sx0 + 0.01 and py0 - gap <= y <= py1 + gap]   # euclidean marker
    assert planted(f"inv_1 Metal1 input pad drawn {gap:.2f} um from the Y strap (M1.b {rules['M1.b']})",
                   "kit DRC (M1.b)", near), f"M1.b not reported at the moved pad: {found}"


@pytest.fixture(scope="module")
def inv_without_psd_tap_contacts(library, rules):
    """inv_1 with every contact of its pSD substrate tap removed (the tap keeps its Activ and
    pSD): the copy for the tap check and LVS plants below."""
    _, gen = library
    cell = gen["wr33_inv_1"][2].copy("wr33_inv_1")
    vss_tap = next(a for a in _shapes(cell, rules, "Activ") if a.bounding_box()[0][1] < 0 < a.bounding_box()[1][1])
    conts = [c for c in _shapes(cell, rules, "Cont") if gdstk.boolean(c, vss_tap, "and")]
    assert conts, "inv_1 should contact its pSD tap"
    cell.remove(*conts)
    return cell


def test_planted_uncontacted_tap_fails_tap_check(library, rules, inv_without_psd_tap_contacts, planted):
    """The only contact of the tap cell's pSD tap removed (on a copy), and all contacts of inv_1's
    own pSD tap: the kit's LU.b still counts such a tap, our tap check must not."""
    _, gen = library
    tap = gen["wr33_tap"][2].copy("wr33_tap")
    ptap = [p for p in _shapes(tap, rules, "Cont") if p.bounding_box()[1][1] < rules["Cnt.a"]]
    assert len(ptap) == 1, "the tap cell should hold exactly one pSD-tap contact"
    tap.remove(ptap[0])
    for cell in (tap, inv_without_psd_tap_contacts):
        problems = taps.check_cell(cell, rules)
        assert planted(f"{cell.name}: pSD tap contact(s) removed", "tap check",
                       any("pSD substrate tap" in p and "no contact" in p for p in problems)), problems


def test_planted_uncontacted_tap_fails_lvs(inv_without_psd_tap_contacts, rules, tmp_path, planted):
    """Without its tap contacts inv_1's NMOS bulk (PWell) is a floating net, not VSS: the kit LVS
    against the unchanged hand CDL must mismatch. (The tap cell itself has no device, so the kit
    deck compares nothing there: only the tap check sees that copy.)"""
    gds = write_library(tmp_path / "tap_fault.gds", [inv_without_psd_tap_contacts], rules)
    ok, _, log = run_lvs(gds, "wr33_inv_1", cdl_path("wr33_inv_1"), tmp_path / "lvs")
    assert planted("wr33_inv_1: pSD tap contacts removed", "kit LVS", not ok), log


def test_planted_wrong_cdl_fails_lvs(lib_gds, tmp_path, planted):
    """LVS reads the verdict, not the exit code: a CDL with a wrong width must mismatch."""
    bad = tmp_path / "inv.cdl"
    text = cdl_path("wr33_inv_1").read_text()
    wrong = re.sub(r"(sg13_hv_nmos w=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.2:g}u", text)
    assert wrong != text, "the planted fault changed nothing"
    bad.write_text(wrong)
    ok, _, log = run_lvs(lib_gds, "wr33_inv_1", bad, tmp_path / "lvs")
    assert planted("inv_1 hand CDL NMOS width +0.2 um", "kit LVS", not ok), log


def _edited_copy(gen, name, tmp_path, edit, rules):
    """Write one library cell, edited by `edit(cell)`, to a GDS of its own under tmp_path."""
    cell = gen[name][2].copy(name)
    edit(cell)
    return write_library(tmp_path / f"{name}_fault.gds", [cell], rules)


def test_planted_missing_poly_contact_fails_lvs(library, rules, tmp_path, planted):
    """The only contact of inv_1's input node (its poly contact) removed: A no longer reaches
    the gate and LVS must mismatch."""
    _, gen = library
    poly = gdstk.boolean(_shapes(gen["wr33_inv_1"][2], rules, "GatPoly"), [], "or")

    def edit(cell):
        conts = [p for p in _shapes(cell, rules, "Cont") if any(all(q.contain(tuple(pt)) for pt in p.points) for q in poly)]
        assert len(conts) == 1, "inv_1 should have exactly one poly contact"
        cell.remove(conts[0])
    gds = _edited_copy(gen, "wr33_inv_1", tmp_path, edit, rules)
    ok, _, log = run_lvs(gds, "wr33_inv_1", cdl_path("wr33_inv_1"), tmp_path / "lvs")
    assert planted("inv_1 only poly contact (node A) removed", "kit LVS", not ok), log


def test_planted_missing_inner_sd_contact_fails_lvs(library, rules, tmp_path, planted):
    """a21oi_1's inner PMOS node p1 (no pin) joins two drain columns by Metal1; every contact of
    the leftmost column (the A1 PMOS drain, its one contact column) removed: that drain floats
    off p1 and LVS must mismatch."""
    _, gen = library

    def edit(cell):
        gates = _shapes(cell, rules, "GatPoly")
        pact = next(a for a in _shapes(cell, rules, "Activ")            # PMOS diffusion: upper, gated
                    if a.bounding_box()[0][1] > 2 and gdstk.boolean(a, gates, "and"))
        x_first = min(c.bounding_box()[0][0] for c in _shapes(cell, rules, "Cont") if gdstk.boolean(c, pact, "and"))
        col = [c for c in _shapes(cell, rules, "Cont") if gdstk.boolean(c, pact, "and") and c.bounding_box()[0][0] == x_first]
        assert len(col) > 1, "expected one contact column on the A1 PMOS drain"
        cell.remove(*col)
    gds = _edited_copy(gen, "wr33_a21oi_1", tmp_path, edit, rules)
    ok, _, log = run_lvs(gds, "wr33_a21oi_1", cdl_path("wr33_a21oi_1"), tmp_path / "lvs")
    assert planted("a21oi_1 inner node p1: A1 PMOS drain contact column removed", "kit LVS", not ok), log


def test_planted_swapped_inputs_fail_lvs(library, rules, tmp_path, planted):
    """A1 and B1 of a21oi_1 (asymmetric: A1 is in the AND pair) swapped in the layout."""
    _, gen = library
    ly, tt = rules.layer("Metal1.text")

    def edit(cell):
        labels = {lb.text: lb for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)}
        labels["A1"].text, labels["B1"].text = "B1", "A1"
    gds = _edited_copy(gen, "wr33_a21oi_1", tmp_path, edit, rules)
    ok, _, log = run_lvs(gds, "wr33_a21oi_1", cdl_path("wr33_a21oi_1"), tmp_path / "lvs")
    assert planted("a21oi_1 A1/B1 labels swapped", "kit LVS", not ok), log
