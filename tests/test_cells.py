"""Generated cells: template conformance, pins on the Metal2 track grid, bad input."""
import dataclasses

import gdstk
import pytest

from wardrow import WardrowError
from wardrow.__main__ import main
from collections import Counter

from wardrow.cells import BASE, CELLS, INV, OTHER_DRIVES, STAGED, Cell, _bind, _devices, _flip, _stage, by_name
from wardrow.layout import generate
from wardrow.library import cdl_path
from wardrow.template import Template


def test_every_cell_has_hand_cdl():
    for c in CELLS:
        p = cdl_path(c.name)
        assert p.is_file(), f"{c.name}: no {p}"
        assert f".SUBCKT {c.name} " in p.read_text()


def test_widths_and_height(library, rules):
    tpl, gen = library
    assert abs(tpl.height - rules.param("row_tracks", int) * rules["Metal1.PITCH"]) < 1e-9
    assert abs(tpl.site / rules["Metal2.PITCH"] - round(tpl.site / rules["Metal2.PITCH"])) < 1e-9
    for name, (_, lay, _) in gen.items():
        n = lay.width / tpl.site
        assert abs(n - round(n)) < 1e-9, f"{name}: width {lay.width} not a whole number of sites"


def test_pins_on_m2_tracks_and_via_landable(library, rules):
    """Each signal label sits at an interior Metal2-track x on Metal1 that holds a Via1 with
    its V1.c1 enclosure on every side."""
    tpl, gen = library
    half = rules["V1.a"] / 2 + rules["V1.c1"]
    for name, (desc, lay, cell) in gen.items():
        m1 = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == rules.layer("Metal1")], [], "or")
        for text, x, y in lay.labels:
            if text in ("VDD", "VSS"):
                continue
            k = x / tpl.m2_pitch
            assert abs(k - round(k)) < 1e-6 and 0 < round(k) < round(lay.width / tpl.m2_pitch), \
                f"{name}: pin {text} at x={x} is not on an interior Metal2 track"
            box = [(x - half, y - half), (x + half, y - half), (x + half, y + half), (x - half, y + half)]
            assert any(all(m.contain(pt) for pt in box) for m in m1), f"{name}: pin {text} cannot take a Via1"
        pins = {t for t, _, _ in lay.labels} - {"VDD", "VSS"}
        want = set(desc.outputs) | set(desc.pins_in) if desc.kind == "logic" else set()
        assert pins == want, f"{name}: pins {pins} != {want}"


def test_unknown_cell_named():
    with pytest.raises(WardrowError, match="unknown cell 'nand7_9'"):
        by_name("nand7_9")


def test_topology_too_wide_for_row(rules):
    tpl = Template(rules)
    big = dataclasses.replace(by_name("inv_1"), base="inv_x", wn=tpl.wn_max * 2)
    with pytest.raises(WardrowError, match=r"wr33_inv_x: topology does not fit the row"):
        generate(big, tpl)


def test_rows_must_share_gate_order(rules):
    bad = Cell("bad", n="VSS A Y", p="VDD B Y", wn=0.6, wp=1.0, outputs=("Y",))
    with pytest.raises(WardrowError, match="wr33_bad: the n and p rows must share one gate order"):
        generate(bad, Template(rules))


def test_cli_unknown_cell_leaves_nothing(tmp_path, capsys):
    rc = main(["build", "nand7_9", "--out", str(tmp_path / "b")])
    assert rc == 2
    assert "unknown cell 'nand7_9'" in capsys.readouterr().err
    assert not (tmp_path / "b").exists()


def test_cli_missing_rule_leaves_nothing(tmp_path, capsys, table_copy):
    lines = [l for l in table_copy.read_text().splitlines() if not l.startswith("Cnt.f,")]
    table_copy.write_text("\n".join(lines) + "\n")
    rc = main(["build", "--rules", str(table_copy), "--out", str(tmp_path / "b")])
    assert rc == 2
    assert "rule Cnt.f missing" in capsys.readouterr().err
    assert not (tmp_path / "b").exists()


def _device_counts(stick):
    """Devices of a stick as a multiset of (row, gate, {diffusion nets})."""
    return Counter((r, g, frozenset((a, b))) for r, row in enumerate(stick) for a, g, b in _devices(row))


@pytest.mark.parametrize("name", sorted(STAGED))
def test_staged_sticks_keep_every_stage_device(name):
    """Every stick variant of a multi-stage cell holds exactly the devices of its stages: each
    earlier stage x k/2 (at least 1), the output stage x k; no device lost, merged or rewired."""
    stages = STAGED[name][0]
    for k in OTHER_DRIVES:
        want = Counter()
        for i, (base, nets) in enumerate(stages):
            f = k if i == len(stages) - 1 else _stage(k, 2)
            for dev, n in _device_counts(_bind(INV if base == "inv" else BASE[base][0], nets, f"_s{i}")).items():
                want[dev] += n * f
        cell = by_name(f"{name}_{k}")
        for stick in [(cell.n, cell.p)] + list(cell.alts):
            assert _device_counts(stick) == want, f"{cell.name}: stick {stick}"


def test_flipped_row_reads_breaks_backwards():
    assert _flip(["VSS", "A", "n1|Y", "B", "VDD"]) == ["VDD", "B", "Y|n1", "A", "VSS"]


def test_nets_differing_only_in_case_refused(rules):
    """SPICE and the CDL fold case: an internal net x beside an output X would be one net there."""
    bad = Cell("bad", n="VSS A x A X", p="VDD A x A X", wn=0.6, wp=1.0, outputs=("X",))
    with pytest.raises(WardrowError, match="wr33_bad: net names that differ only in case"):
        generate(bad, Template(rules))


def test_corner_to_corner_gap_below_m1b_is_a_conflict(rules):
    """A diagonal gap is off the drawing grid: 0.1776 um between two corners is below M1.b
    (0.18) and must block the wire; the kit DRC flags it (wr33_xnor2_1 once had one)."""
    from wardrow.route import Grid
    from wardrow.template import Rect
    pad = rules["M1.a"]
    grid = Grid(rules, [0.0, 0.5], [0.0, 0.42], [], pad)
    wire = grid.edge((0, 0), (1, 0))
    w = grid.rects[wire]
    dx, dy = 0.095, 0.15                                   # hypot = 0.1776
    assert dx * dx + dy * dy < rules["M1.b"] ** 2
    fixed = Rect(w.x1 + dx, w.y1 + dy, w.x1 + dx + 0.2, w.y1 + dy + 0.2)
    grid = Grid(rules, [0.0, 0.5], [0.0, 0.42], [(fixed, "F")], pad)
    assert "F" in grid.static[wire]
    far = Rect(w.x1 + dx + 0.01, w.y1 + dy, w.x1 + dx + 0.21, w.y1 + dy + 0.2)   # hypot 0.1832
    assert "F" not in Grid(rules, [0.0, 0.5], [0.0, 0.42], [(far, "F")], pad).static[wire]


def test_layout_cache_serves_only_the_same_inputs(rules, tmp_path, table_copy):
    """A stored layout is served for the same code, tables and description, and a changed
    table or description is generated afresh (a planted change of each)."""
    from conftest import set_rule
    from wardrow import layoutcache
    from wardrow.rules import Rules
    made = []

    def make(c):
        made.append(c.name)
        return f"layout of {c.name}"
    cell = by_name("inv_1")
    assert layoutcache.layouts([cell], rules, make, tmp_path) == {cell.name: "layout of wr33_inv_1"}
    assert layoutcache.layouts([cell], rules, make, tmp_path) == {cell.name: "layout of wr33_inv_1"}
    assert made == [cell.name], "the same inputs must be served from the store"
    set_rule(table_copy, "M1.b", rules["M1.b"] + rules["grid"])
    layoutcache.layouts([cell], Rules(table_copy), make, tmp_path)
    layoutcache.layouts([dataclasses.replace(cell, length="tie")], rules, make, tmp_path)
    assert made == [cell.name] * 3, "a changed table or description must be generated afresh"
    assert {"layout", "route", "cells", "template", "rules", "sizing"} <= set(layoutcache.generator_modules())


@pytest.mark.parametrize("name", ["tiehi", "tielo"])
def test_tie_length_is_the_tables(rules, name):
    """The tie cells' gate length is the template's ln_tie / lp_tie as drawn: a changed row moves
    every gate of the cell, and nothing else sets it."""
    def gate_lengths(r):
        lay = generate(by_name(name), Template(r))
        act = lay.shapes["Activ"]
        return sorted({round(g.x1 - g.x0, 3) for g in lay.shapes["GatPoly"]
                       if any(g.x0 > a.x0 and g.x1 < a.x1 and g.y0 < a.y0 and g.y1 > a.y1 for a in act)})
    tie = rules.param("ln_tie", float)
    assert gate_lengths(rules) == [tie] == [rules.param("lp_tie", float)]
    longer = tie + 4 * rules["grid"]
    assert gate_lengths(rules.with_template(ln_tie=longer, lp_tie=longer)) == [round(longer, 3)]
