"""Kit DRC (extra rules on, --no_density), kit LVS against the hand CDL, our tap check, and
the planted faults that each must catch. Every GDS here is built into a temporary folder."""
import math
import re
import shutil

import gdstk
import pytest

from conftest import ROOT, set_rule
from wardrow.gds import write_library
from wardrow.library import cdl_path, generate_all, select
from wardrow.rules import Rules
from wardrow.verify import drc, lvs, suite, taps


@pytest.mark.cost(400)
@pytest.mark.parametrize("part", range(suite.DRC_PARTS))
def test_drc_clean_alone_and_abutted(library, rules, workdir, part):
    """Kit DRC of every cell alone (part 0) and of the abutment array, in parts that run on
    their own (suite.check_gds: neighbouring rows always share a part)."""
    tpl, gen = library
    gds = workdir / f"checks_{part}.gds"
    where = suite.check_gds(gds, tpl, gen, rules, part, suite.DRC_PARTS)
    v, dt = suite.run_drc(gds, where, workdir / f"drc_{part}")
    print(f"kit DRC part {part} of {suite.DRC_PARTS} ({len(where)} cells alone + abutment rows): {dt:.1f} s")
    assert not v, f"{len(v)} DRC violations, first: {v[:10]}"


def test_drc_parts_hold_the_whole_array(library, rules, tmp_path):
    """The parts together place every cell of the whole abutment array where it stands in it,
    and each pair of neighbouring rows lies inside one part."""
    from wardrow.verify import arrays
    tpl, gen = library

    def placed(part, parts):
        path = tmp_path / f"a{part}_{parts}.gds"
        suite.check_gds(path, tpl, gen, rules, part, parts)
        cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
        return {(r.cell.name, round(r.origin[0], 4), round(r.origin[1], 4), round(r.rotation or 0, 4), r.x_reflection)
                for r in cells["wr33_abut"].references}
    whole = placed(0, 1)
    assert set().union(*(placed(k, suite.DRC_PARTS) for k in range(suite.DRC_PARTS))) == whole
    rows = arrays.split_rows(50, suite.DRC_PARTS)
    assert all(any(r in p and r + 1 in p for p in rows) for r in range(49))


def test_array_shows_every_meeting_of_two_edges(library, rules, tmp_path):
    """Read back from the GDS (orientation from each reference): the whole abutment array
    shows every meeting of two cell edges in a row, up to mirror image (right-left for every
    ordered pair, right-right and left-left for every unordered pair), as a placer that mirrors
    cells can make them."""
    from wardrow.verify import arrays
    tpl, gen = library
    path = tmp_path / "whole.gds"
    suite.check_gds(path, tpl, gen, rules, 0, 1)
    array = next(c for c in gdstk.read_gds(str(path)).cells if c.name == "wr33_abut")
    rows = {}
    for r in array.references:
        mirrored = abs(abs(r.rotation or 0) - math.pi) < 1e-6           # rotated by pi: mirrored in x
        (bx0, _), (bx1, _) = arrays.boundary(r.cell)
        left = r.origin[0] + (-bx1 if mirrored else bx0)
        (_, y0), (_, y1) = r.bounding_box()
        rows.setdefault(math.floor((y0 + y1) / 2 / tpl.height), []).append((round(left, 4), r.cell.name, mirrored))
    shown = set()
    for refs in rows.values():
        refs.sort()
        assert all(a[0] < b[0] for a, b in zip(refs, refs[1:]))
        shown |= arrays.meetings([(n, m) for _, n, m in refs])
    names = [n for n, (d, _, _) in gen.items() if d.kind != "fill"] + [n for n, (d, _, _) in gen.items() if d.kind == "fill"]
    want = arrays.every_meeting(names)
    assert not want - shown, f"{len(want - shown)} meetings missing, e.g. {sorted(want - shown)[:5]}"


@pytest.mark.cost(30)
def test_lvs_every_cell(library, rules, workdir):
    """Every cell against its hand CDL in one kit LVS run (deep mode, a top holding each cell)."""
    _, gen = library
    res, log, dt = suite.run_lvs(gen, cdl_path, workdir / "lvs", rules, progress=lambda m: None)
    print(f"kit LVS of {len(res)} cells in one run: {dt:.1f} s")
    bad = {c: why for c, (ok, why) in res.items() if not ok}
    assert len(res) == len(gen) and not bad, f"LVS mismatch: {bad} (log {log})"


def test_tap_check_clean(library, rules):
    _, gen = library
    assert suite.run_taps(gen, rules) == []


# ---- planted faults ------------------------------------------------------------------------

def _shapes(cell, rules, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == rules.layer(layer)]


def _lowered_rule_library(table_copy):
    """inv_1 and nand2_1 generated with pSD.j1 lowered below the kit value (0.40) to 0.38: the
    NMOS gates move too close to the substrate-tap pSD. (Lowered further, to 0.35, the NMOS
    contacts no longer reach a routing track and the generator itself refuses the cell.)"""
    set_rule(table_copy, "pSD.j1", 0.38)
    r = Rules(table_copy)
    return generate_all(select(["inv_1", "nand2_1"]), r, cache=None)


def _m1_spacing_cut(library, rules, name):
    """Drawn into one cell, not through the rule table: inv_1's input pad (Metal1) widened towards
    the output strap until their gap, measured at the pad's height, is 0.04 below M1.b.
    Returns (cell, the box in which the kit must report M1.b, the planted gap)."""
    cell = library[1]["wr33_inv_1"][2].copy(name)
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
    return cell, (sx0 - gap - 0.01, py0 - gap, sx0 + 0.01, py1 + gap), gap   # the marker is euclidean


@pytest.fixture(scope="module")
def drc_faults(library, rules, tmp_path_factory):
    """Both planted DRC faults in ONE kit DRC run, each in its own part of the top, far apart:
    the lowered-rule cells (alone and abutted, as suite.check_gds places the library) and the
    M1.b cut in a copy of inv_1. {category: [(x, y, cell)]}, the check GDS's `where`, the M1.b
    cell's name, box, gap and offset."""
    work = tmp_path_factory.mktemp("drc_faults")
    table = work / "sg13g2.csv"
    shutil.copy(ROOT / "rules" / "sg13g2.csv", table)
    tpl, gen = _lowered_rule_library(table)
    low = work / "lowered.gds"
    where = suite.check_gds(low, tpl, gen, Rules(table))
    lowered = {c.name: c for c in gdstk.read_gds(str(low)).cells}
    name = "wr33_inv_1__m1b"
    cut, box, gap = _m1_spacing_cut(library, rules, name)
    top = gdstk.Cell("wr33_drc_faults")
    top.add(gdstk.Reference(lowered[suite.DRC_TOP], (0, 0)))
    offset = (0.0, -20 * tpl.height)               # far below the lone cells of the other part
    top.add(gdstk.Reference(cut, offset))
    gds = write_library(work / "faults.gds", [top], rules)
    found, _ = drc.run_drc(gds, top.name, work / "drc")
    return found, where, name, box, gap, offset


def test_planted_lowered_rule_fails_drc(drc_faults, planted):
    """pSD.j1 lowered to 0.38 in a copy of the rule table: the kit DRC of the regenerated cells
    must report pSD.j1 in them."""
    found, where, *_ = drc_faults
    ours = set(where) | {suite.DRC_TOP, "wr33_abut"}
    hits = [pt for pt in found.get("pSD.j1", []) if pt[2] in ours]
    assert planted("pSD.j1 rule row lowered to 0.38", "kit DRC", hits), f"lowered pSD.j1 not caught: {found}"


def test_planted_metal1_spacing_cut_fails_drc(drc_faults, rules, planted):
    """The kit DRC must report M1.b at inv_1's widened input pad."""
    found, _, name, (x0, y0, x1, y1), gap, (ox, oy) = drc_faults
    near = [(x, y) for x, y, cell in found.get("M1.b", [])
            if (cell == name and x0 <= x <= x1 and y0 <= y <= y1)
            or (cell != name and x0 <= x - ox <= x1 and y0 <= y - oy <= y1)]   # reported in the top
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


def _renamed(cell, tag):
    """A copy of a gdstk cell named <cell>__<tag> (a fault's own circuit in the shared run)."""
    return cell.copy(f"{cell.name}__{tag}")


def _renamed_cdl(name, tag, text=None):
    text = cdl_path(name).read_text() if text is None else text
    new = re.sub(rf"^(\.SUBCKT\s+){name}\b", rf"\g<1>{name}__{tag}", text, flags=re.M | re.I)
    assert new != text, f"no .SUBCKT {name} to rename"
    return new


def _without_poly_contact(cell, rules):
    """inv_1 without its only poly contact (node A)."""
    poly = gdstk.boolean(_shapes(cell, rules, "GatPoly"), [], "or")
    conts = [p for p in _shapes(cell, rules, "Cont") if any(all(q.contain(tuple(pt)) for pt in p.points) for q in poly)]
    assert len(conts) == 1, "inv_1 should have exactly one poly contact"
    cell.remove(conts[0])


def _without_inner_contacts(cell, rules):
    """a21oi_1 without the contact column of its A1 PMOS drain (inner node p1)."""
    gates = _shapes(cell, rules, "GatPoly")
    pact = next(a for a in _shapes(cell, rules, "Activ")            # PMOS diffusion: upper, gated
                if a.bounding_box()[0][1] > 2 and gdstk.boolean(a, gates, "and"))
    x_first = min(c.bounding_box()[0][0] for c in _shapes(cell, rules, "Cont") if gdstk.boolean(c, pact, "and"))
    col = [c for c in _shapes(cell, rules, "Cont") if gdstk.boolean(c, pact, "and") and c.bounding_box()[0][0] == x_first]
    assert len(col) > 1, "expected one contact column on the A1 PMOS drain"
    cell.remove(*col)


def _swapped_labels(cell, rules):
    """A1 and B1 of a21oi_1 (asymmetric: A1 is in the AND pair) swapped in the layout."""
    ly, tt = rules.layer("Metal1.text")
    labels = {lb.text: lb for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)}
    labels["A1"].text, labels["B1"].text = "B1", "A1"


@pytest.fixture(scope="module")
def lvs_faults(library, rules, inv_without_psd_tap_contacts, tmp_path_factory):
    """Every planted LVS fault as its own renamed cell (and CDL) in ONE kit LVS run, as the
    library is checked (suite.run_lvs), beside an unchanged renamed copy of each faulted cell
    that must match (the harness itself is no fault). {tag: (matched, why)}."""
    _, gen = library
    inv, a21, fill = "wr33_inv_1", "wr33_a21oi_1", "wr33_fill_4"
    wide = _device_size(cdl_path(inv).read_text(), "MN0", "w", 0.2)
    faults = {"tap": (inv, lambda c: None, None), "cdlwidth": (inv, lambda c: None, wide),
              "poly": (inv, lambda c: _without_poly_contact(c, rules), None),
              "inner": (a21, lambda c: _without_inner_contacts(c, rules), None),
              "swap": (a21, lambda c: _swapped_labels(c, rules), None),
              "device": (fill, lambda c: c.add(*[s.copy() for s in gen[inv][2].polygons]), None),
              "inv": (inv, lambda c: None, None), "a21oi": (a21, lambda c: None, None),
              "fill": (fill, lambda c: None, None)}
    step = rules["grid"]                  # one manufacturing-grid step: just past the compare's tolerance
    text = cdl_path(a21).read_text()
    for tag, dev, what, d in (("wplus", "MN0", "w", step), ("wminus", "MP1", "w", -step),
                              ("lplus", "MN1", "l", step), ("lminus", "MP0", "l", -step)):
        faults[tag] = (a21, lambda c: None, _device_size(text, dev, what, d))
    faults["portorder"] = (a21, lambda c: None, _ports_swapped(text, a21, "A1", "B1"))
    for tag, fixture in CASE_CDLS.items():              # the same faults as written by hand elsewhere
        faults[tag] = (a21, lambda c: None, fixture.read_text())
    cells, cdls = [], {}
    for tag, (name, edit, cdl) in faults.items():
        cell = _renamed(inv_without_psd_tap_contacts if tag == "tap" else gen[name][2], tag)
        edit(cell)
        cells.append(cell)
        cdls[cell.name] = _renamed_cdl(name, tag, cdl)
    orders = {f"{name}__{tag}": suite.pin_order(gen[name][0]) for tag, (name, _, _) in faults.items()}
    res, log, _ = lvs.run_cells(cells, cdls, orders, tmp_path_factory.mktemp("lvs_faults"), rules)
    out = {tag: res[f"{name}__{tag}"] for tag, (name, _, _) in faults.items()}
    assert out["inv"][0] and out["a21oi"][0] and out["fill"][0], f"unchanged copies must match: {out} (log {log})"
    return out


FIXTURES = ROOT / "tests" / "fixtures"
CASE_CDLS = {"caseorder": FIXTURES / "lvs_port_order_wr33_a21oi_1.cdl",
             "casewidth": FIXTURES / "lvs_width_step_wr33_a21oi_1.cdl"}
SHARED_CASES = {"caseorder": ROOT.parent / "shared" / "cases" / "c-lvs-port-order" / "wr33_a21oi_1.cdl",
                "casewidth": ROOT.parent / "shared" / "cases" / "c-lvs-width-step" / "wr33_a21oi_1.cdl"}


def test_case_cdls_are_the_shared_files():
    """The two hand-edited CDLs are copies of the shared cases, byte for byte, where those exist."""
    for tag, path in SHARED_CASES.items():
        if path.is_file():
            assert CASE_CDLS[tag].read_bytes() == path.read_bytes(), tag


def test_case_cdls_fail_lvs(lvs_faults, planted):
    """a21oi_1's CDL with A1 and B1 swapped in the .SUBCKT line, and with MN0 0.845 um wide."""
    for tag, why_word in (("caseorder", "documented pin order"), ("casewidth", "do not match")):
        ok, why = lvs_faults[tag]
        assert planted(f"{CASE_CDLS[tag].name} in place of the hand CDL", "kit LVS", not ok and why_word in why), why


def _device_size(text, dev, what, delta):
    """CDL text with device `dev`'s w or l changed by `delta` um."""
    new = re.sub(rf"^({dev} .* {what}=)([\d.]+)u", lambda m: f"{m.group(1)}{round(float(m.group(2)) + delta, 4):g}u",
                 text, count=1, flags=re.M)
    assert new != text, f"no {what}= on {dev}"
    return new


def _ports_swapped(text, name, a, b):
    """CDL text with ports `a` and `b` of .SUBCKT `name` swapped in its .SUBCKT line (devices unchanged)."""
    line = re.search(rf"^\.SUBCKT {name} (.*)$", text, re.M | re.I)
    ports = line.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = b, a
    return text[:line.start(1)] + " ".join(ports) + text[line.end(1):]


@pytest.mark.parametrize("tag,fault", [("wplus", "MN0 width +1 grid step (0.845 um)"), ("wminus", "MP1 width -1 grid step"),
                                       ("lplus", "MN1 length +1 grid step (0.605 um)"),
                                       ("lminus", "MP0 length -1 grid step")])
def test_planted_device_size_one_step_fails_lvs(lvs_faults, planted, tag, fault):
    """One device of a21oi_1's hand CDL one manufacturing-grid step (5 nm) wider, narrower, longer or
    shorter than drawn: just past the compare's tolerance, each alone in the run must mismatch
    while the unchanged a21oi_1 beside it matches."""
    ok, why = lvs_faults[tag]
    assert planted(f"a21oi_1 hand CDL {fault}", "kit LVS (device size)", not ok and "do not match" in why), why


def test_planted_port_order_fails_lvs(lvs_faults, planted):
    """a21oi_1's hand CDL with A1 and B1 swapped in its .SUBCKT line, devices unchanged: a user
    instantiating it by position in the documented order (A1 A2 B1 Y VDD VSS) gets A1 and B1
    crossed, and LVS must say so."""
    ok, why = lvs_faults["portorder"]
    assert planted("a21oi_1 .SUBCKT ports B1 A2 A1 Y VDD VSS", "kit LVS (pin order)",
                   not ok and "documented pin order" in why), why


def test_documented_pin_order_is_one(library):
    """The order LVS instantiates by is the Verilog module's ports then VDD VSS, and the LEF's PINs."""
    from wardrow.views import lef
    _, gen = library
    text = (ROOT / "lib" / "wr33.v").read_text()
    lef_pins = {m: list(p) for m, p in lef.read_pins((ROOT / "lib" / "wr33.lef").read_text()).items()}
    for name, (d, _, _) in gen.items():
        m = re.search(rf"^module {name}(?: \(([^)]*)\))?;", text, re.M)
        ports = [x.strip() for x in (m.group(1) or "").split(",") if x.strip()] if m else None
        assert ports is not None and suite.pin_order(d) == ports + ["VDD", "VSS"], name
        assert lef_pins[name] == suite.pin_order(d), name


def test_planted_uncontacted_tap_fails_lvs(lvs_faults, planted):
    """Without its tap contacts inv_1's NMOS bulk (PWell) is not joined to VSS inside the cell:
    the kit LVS against the unchanged hand CDL must mismatch. (The tap cell itself has no
    device, so the kit deck compares nothing there: only the tap check sees that copy.)"""
    ok, why = lvs_faults["tap"]
    assert planted("wr33_inv_1: pSD tap contacts removed", "kit LVS", not ok), why


def test_planted_wrong_cdl_fails_lvs(lvs_faults, planted):
    """LVS reads the verdict, not the exit code: a CDL with a wrong width must mismatch."""
    ok, why = lvs_faults["cdlwidth"]
    assert planted("inv_1 hand CDL NMOS width +0.2 um", "kit LVS", not ok), why


def test_planted_missing_poly_contact_fails_lvs(lvs_faults, planted):
    """The only contact of inv_1's input node (its poly contact) removed: A no longer reaches
    the gate and LVS must mismatch."""
    ok, why = lvs_faults["poly"]
    assert planted("inv_1 only poly contact (node A) removed", "kit LVS", not ok), why


def test_planted_missing_inner_sd_contact_fails_lvs(lvs_faults, planted):
    """a21oi_1's inner PMOS node p1 (no pin) joins two drain columns by Metal1; every contact of
    the leftmost column (the A1 PMOS drain, its one contact column) removed: that drain floats
    off p1 and LVS must mismatch."""
    ok, why = lvs_faults["inner"]
    assert planted("a21oi_1 inner node p1: A1 PMOS drain contact column removed", "kit LVS", not ok), why


def test_planted_device_in_fill_fails_lvs(lvs_faults, planted):
    """fill_4 (its CDL holds no device, so the kit compare drops it) with inv_1's shapes drawn
    in: the kit extraction finds the transistors and the fill must fail."""
    ok, why = lvs_faults["device"]
    assert planted("fill_4 with inv_1's transistors drawn in", "kit LVS (device-less cell)", not ok), why


def test_planted_swapped_inputs_fail_lvs(lvs_faults, planted):
    """A1 and B1 of a21oi_1 (asymmetric: A1 is in the AND pair) swapped in the layout: as a
    subcircuit the cell still matches by topology; its pins name the wrong nets."""
    ok, why = lvs_faults["swap"]
    assert planted("a21oi_1 A1/B1 labels swapped", "kit LVS", not ok and "pin" in why), why
