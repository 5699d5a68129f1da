"""Kit DRC (extra rules on, --no_density), kit LVS against the hand CDL, our tap check, and
the planted faults that each must catch. Every GDS here is built into a temporary folder."""
import re

import gdstk
import pytest

from conftest import set_rule
from wardrow.gds import write_library
from wardrow.library import cdl_path, generate_all, select
from wardrow.rules import Rules
from wardrow.verify import suite, taps
from wardrow.verify.lvs import run_lvs


@pytest.fixture(scope="session")
def checks_gds(library, rules, workdir):
    tpl, gen = library
    gds = workdir / "checks.gds"
    where = suite.check_gds(gds, tpl, gen, rules)
    return gds, where


@pytest.fixture(scope="session")
def lib_gds(library, rules, workdir):
    _, gen = library
    return write_library(workdir / "lib.gds", [g for _, _, g in gen.values()], rules)


def test_drc_clean_alone_and_abutted(checks_gds, workdir):
    gds, where = checks_gds
    v, dt = suite.run_drc(gds, where, workdir / "drc")
    print(f"kit DRC of {len(where)} cells + abutment array: {dt:.1f} s")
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

def test_planted_lowered_rule_fails_drc(table_copy, workdir):
    """pSD.j1 lowered below the kit value (0.40): the regenerated cells move their NMOS gates too
    close to the substrate-tap pSD and the kit DRC must say so. (Lowered further, to 0.35, the
    NMOS contacts no longer reach a routing track and the generator itself refuses the cell.)"""
    set_rule(table_copy, "pSD.j1", 0.38)
    r = Rules(table_copy)
    tpl, gen = generate_all(select(["inv_1", "nand2_1"]), r)
    gds = workdir / "fault_rule.gds"
    where = suite.check_gds(gds, tpl, gen, r)
    v, _ = suite.run_drc(gds, where, workdir / "drc_fault_rule")
    assert any(cat == "pSD.j1" for cat, *_ in v), f"lowered pSD.j1 not caught: {v[:5]}"


def test_planted_uncontacted_tap_fails_tap_check(library, rules):
    """The only contact of the tap cell's pSD tap removed (on a copy): the kit's LU.b still
    counts the tap, our tap check must not."""
    _, gen = library
    tap = gen["wr33_tap"][2].copy("wr33_tap")
    cont = rules.layer("Cont")
    ptap = [p for p in tap.polygons if (p.layer, p.datatype) == cont and p.bounding_box()[1][1] < rules["Cnt.a"]]
    assert len(ptap) == 1, "the tap cell should hold exactly one pSD-tap contact"
    tap.remove(ptap[0])
    problems = taps.check_cell(tap, rules)
    assert any("pSD substrate tap" in p and "no contact" in p for p in problems), problems


def test_planted_wrong_cdl_fails_lvs(lib_gds, tmp_path):
    """LVS reads the verdict, not the exit code: a CDL with a wrong width must mismatch."""
    bad = tmp_path / "inv.cdl"
    text = cdl_path("wr33_inv_1").read_text()
    wrong = re.sub(r"(sg13_hv_nmos w=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.2:g}u", text)
    assert wrong != text, "the planted fault changed nothing"
    bad.write_text(wrong)
    ok, _, _ = run_lvs(lib_gds, "wr33_inv_1", bad, tmp_path / "lvs")
    assert not ok


def _edited_copy(gen, name, tmp_path, edit, rules):
    """Write one library cell, edited by `edit(cell)`, to a GDS of its own under tmp_path."""
    cell = gen[name][2].copy(name)
    edit(cell)
    return write_library(tmp_path / f"{name}_fault.gds", [cell], rules)


def test_planted_missing_poly_contact_fails_lvs(library, rules, tmp_path):
    """The only contact of inv_1's input node (its poly contact) removed: A no longer reaches
    the gate and LVS must mismatch."""
    _, gen = library
    poly = gdstk.boolean([p for p in gen["wr33_inv_1"][2].polygons if (p.layer, p.datatype) == rules.layer("GatPoly")], [], "or")

    def edit(cell):
        conts = [p for p in cell.polygons if (p.layer, p.datatype) == rules.layer("Cont")
                 and any(all(q.contain(tuple(pt)) for pt in p.points) for q in poly)]
        assert len(conts) == 1, "inv_1 should have exactly one poly contact"
        cell.remove(conts[0])
    gds = _edited_copy(gen, "wr33_inv_1", tmp_path, edit, rules)
    ok, _, _ = run_lvs(gds, "wr33_inv_1", cdl_path("wr33_inv_1"), tmp_path / "lvs")
    assert not ok


def test_planted_swapped_inputs_fail_lvs(library, rules, tmp_path):
    """A1 and B1 of a21oi_1 (asymmetric: A1 is in the AND pair) swapped in the layout."""
    _, gen = library
    ly, tt = rules.layer("Metal1.text")

    def edit(cell):
        labels = {lb.text: lb for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)}
        labels["A1"].text, labels["B1"].text = "B1", "A1"
    gds = _edited_copy(gen, "wr33_a21oi_1", tmp_path, edit, rules)
    ok, _, _ = run_lvs(gds, "wr33_a21oi_1", cdl_path("wr33_a21oi_1"), tmp_path / "lvs")
    assert not ok
