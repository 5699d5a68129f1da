"""Extracted cells (Magic, R and C) simulated in ngspice against the Verilog view, and the
planted layout faults this must catch."""
import gdstk
import pytest

from wardrow.cells import by_name
from wardrow.char.logic import logic_bench, run_all, verilog_truth
from wardrow.gds import write_library
from wardrow.library import ROOT
from wardrow.verify.extract import extract_cell

VERILOG = ROOT / "lib" / "wr33.v"


@pytest.fixture(scope="session")
def lib_gds_logic(library, rules, workdir):
    _, gen = library
    return write_library(workdir / "logic_lib.gds", [g for _, _, g in gen.values()], rules)


@pytest.mark.cost(60)
def test_every_cell_against_verilog(library, lib_gds_logic, extracted, workdir):
    _, gen = library
    n, fails, dt = run_all([d for d, _, _ in gen.values()], lib_gds_logic, VERILOG, workdir / "logic",
                           nets=extracted)
    print(f"logic: {len(gen)} cells x 2 corners, {n} vectors, {dt:.1f} s")
    assert not fails, fails[:10]


def _faulty(library, rules, tmp_path, name, edit):
    _, gen = library
    cell = gen[name][2].copy(name)
    edit(cell)
    gds = write_library(tmp_path / "fault.gds", [cell], rules)
    net = extract_cell(gds, name, tmp_path / "extract")
    truth = verilog_truth(VERILOG, [by_name(name)], tmp_path / "icarus")[name]
    return logic_bench(by_name(name), net, truth, "tt", tmp_path / "sim")


def test_planted_swapped_inputs_fail_logic(library, rules, tmp_path, planted):
    """A1 and B1 of a21oi_1 swapped in the layout: the extracted cell computes !(B1&A2|A1)."""
    ly, tt = rules.layer("Metal1.text")

    def edit(cell):
        lab = {lb.text: lb for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)}
        lab["A1"].text, lab["B1"].text = "B1", "A1"
    n, fails = _faulty(library, rules, tmp_path, "wr33_a21oi_1", edit)
    assert planted("a21oi_1 A1/B1 labels swapped", "logic (extracted cell vs Verilog)", fails), \
        "swapped A1/B1 not caught"


def test_planted_cut_stack_fails_logic(library, rules, tmp_path, planted):
    """The inner node of nand2_1's series NMOS stack (the diffusion between its two gates, which
    has no contact) cut: Y can no longer fall."""
    act, poly = rules.layer("Activ"), rules.layer("GatPoly")

    def edit(cell):
        gates = sorted((p for p in cell.polygons if (p.layer, p.datatype) == poly), key=lambda p: p.bounding_box()[0][0])
        assert len(gates) == 2
        x0, x1 = gates[0].bounding_box()[1][0], gates[1].bounding_box()[0][0]
        nact = [p for p in cell.polygons if (p.layer, p.datatype) == act and gdstk.boolean(p, gates, "and")
                and p.bounding_box()[1][1] < gates[0].bounding_box()[1][1] / 2]
        assert len(nact) == 1
        eps = rules["grid"]
        slot = gdstk.rectangle((x0 + eps, -1), (x1 - eps, gates[0].bounding_box()[1][1]))
        cell.remove(nact[0])
        cell.add(*gdstk.boolean(nact[0], slot, "not", layer=act[0], datatype=act[1]))
    n, fails = _faulty(library, rules, tmp_path, "wr33_nand2_1", edit)
    assert planted("nand2_1 inner NMOS stack node cut", "logic (extracted cell vs Verilog)", fails), \
        "cut series stack not caught"
