"""No generated cell equals a kit cell (KLayout XOR of Activ, GatPoly, Metal1 against every cell
of sg13g2_stdcell and sg13g2_io), and planted copies of a kit cell, as drawn and mirrored, are
caught. Kit geometry is copied only into pytest temporary folders, never into the repository."""
import gdstk
import pytest

from wardrow import WardrowError
from wardrow.env import kit_path
from wardrow.gds import write_library
from wardrow.verify.xor import KIT_GDS, LAYERS, xor_against_kit

KIT_CELL = "sg13g2_inv_1"


def test_no_cell_equals_a_kit_cell(library, rules, workdir):
    _, gen = library
    gds = write_library(workdir / "xor_lib.gds", [g for _, _, g in gen.values()], rules)
    res = xor_against_kit(gds, workdir / "xor", rules)
    print(f"kit XOR: {len(res['equal'])} cells against {res['kit_cells']} kit cells, "
          f"{res['pairs_xored']} pairs XORed, {res['wall_seconds']:.1f} s; skipped {res['skipped']}")
    assert res["kit_cells"] > 84, "expected every stdcell and io cell to be compared"
    assert set(res["equal"]) | set(res["skipped"]) >= set(gen)
    assert not any(res["equal"].values()), f"cells equal to kit cells: {res['matches']}"


def _copy_of_kit_cell(rules):
    """The kit cell's Activ/GatPoly/Metal1 only, flattened."""
    kit = gdstk.read_gds(str(kit_path(*KIT_GDS[0])))
    src = next(c for c in kit.cells if c.name == KIT_CELL).copy("src").flatten()
    keep = {rules.layer(n) for n in LAYERS}
    return [p.copy() for p in src.polygons if (p.layer, p.datatype) in keep]


def test_planted_copies_are_caught(rules, tmp_path):
    polys = _copy_of_kit_cell(rules)
    plain, mx, my = gdstk.Cell("wr33_planted"), gdstk.Cell("wr33_planted_mx"), gdstk.Cell("wr33_planted_my")
    for p in polys:
        plain.add(p.copy().translate(3.5, -7.25))          # position must not matter
        mx.add(p.copy().mirror((0, 0), (1, 0)))             # mirrored in x (y -> -y)
        my.add(p.copy().mirror((0, 0), (0, 1)).translate(-1, 0))  # mirrored in y
    # one shape inside the bounding box moved by 5 nm: same size, so the XOR itself must say no
    (x0, y0), (x1, y1) = gdstk.Cell("bb").add(*polys).bounding_box()
    inner = next(i for i, p in enumerate(polys) if (lambda b: b[0][0] > x0 and b[0][1] > y0
                                                   and b[1][0] < x1 and b[1][1] < y1)(p.bounding_box()))
    near = gdstk.Cell("wr33_near")
    near.add(*[p.copy().translate(0.005, 0) if i == inner else p.copy() for i, p in enumerate(polys)])
    empty = gdstk.Cell("wr33_empty")                       # nothing on the three layers
    empty.add(gdstk.rectangle((0, 0), (1, 1), layer=189))
    gds = write_library(tmp_path / "planted.gds", [plain, mx, my, near, empty], rules)
    res = xor_against_kit(gds, tmp_path / "xor", rules)
    print(res["matches"], f"{res['wall_seconds']:.1f} s")
    for name in ("wr33_planted", "wr33_planted_mx", "wr33_planted_my"):
        assert KIT_CELL in res["equal"][name], f"{name} not caught: {res['equal'].get(name)}"
    assert KIT_CELL not in res["equal"]["wr33_near"]
    assert res["pairs_xored"] >= 4                         # wr33_near reached the XOR
    assert "wr33_empty" in res["skipped"] and "wr33_empty" not in res["equal"]


def test_missing_python_exe_is_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no-python"))
    with pytest.raises(WardrowError, match="PYTHON_EXE"):
        xor_against_kit(tmp_path / "x.gds", tmp_path)
