"""The largest and smallest values that the flop's removal trial, the datasheet PDF and the
pin-access check take, each on unequal synthetic inputs given in both orders, no simulation:
- the removal trial judges the highest Q and the lowest Q_N in its window: its deck's
  measurements, read here on made-up waveforms, catch a capture glitch on one output while the
  other output stays put, whether the higher bump comes first or last;
- a PDF table column is as wide as its widest entry, wherever that entry is in the column, and
  a table too wide for its column is refused with that width; the sections start below the
  taller of the pictures side by side;
- the pin-access check takes the cell width from the rightmost prBoundary edge, and the Metal2
  landing of a via on a pin as the wider of M2.a and V1.a + 2 x M2.c."""
import re
from pathlib import Path

import gdstk
import numpy as np
import pytest

from conftest import set_rule
from wardrow import WardrowError
from wardrow.datasheet import pdf
from wardrow.rules import Rules
from wardrow.template import Template
from wardrow.verify import access
from wardrow.xcheck import flopbench as fb
from wardrow.xcheck.deck import Corner

TT = Corner("tt_3p30v_27c", 3.3, 27.0, "mos_tt")
FLOP_PORTS = ".subckt wr33_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS\n.ends\n"
REMOVAL = ("removal_rising", "rise_constraint")


# ---- the removal trial: the highest Q and the lowest Q_N of each window --------------------

def _measure(deck, waves):
    """{name: value} of the deck's MAX / MIN (FROM .. TO) and FIND (AT) measurements of v(node),
    read on `waves` {node: [(t, v)]} (piecewise linear), as the simulator reports them."""
    out = {}
    for name, kind, node, a, b in re.findall(r"^\.meas tran (\w+) (MAX|MIN) v\((\w+)\) FROM=(\S+) TO=(\S+)$",
                                             deck, re.M):
        t, v = np.array(waves[node]).T
        ts = np.union1d(np.linspace(float(a), float(b), 4001), t[(t >= float(a)) & (t <= float(b))])
        ys = np.interp(ts, t, v)
        out[name] = ys.max() if kind == "MAX" else ys.min()
    for name, node, at in re.findall(r"^\.meas tran (\w+) FIND v\((\w+)\) AT=(\S+)$", deck, re.M):
        t, v = np.array(waves[node]).T
        out[name] = float(np.interp(float(at), t, v))
    return out


def _bumps(rest, ta, tb, heights):
    """A level `rest` with one triangular bump per height (V from rest), spread over [ta, tb]
    and back at rest well before tb."""
    pts, span = [(0.0, rest), (ta, rest)], (tb - ta) / (len(heights) + 1)
    for n, h in enumerate(heights, 1):
        mid = ta + n * span
        pts += [(mid - span / 4, rest), (mid, rest + h), (mid + span / 4, rest)]
    return pts + [(tb + 1e-9, rest)]


def _removal(tmp_path, q_heights, qn_depths):
    """(verdict of the unsafe removal trial, of the safe one): in the unsafe trial's window Q
    rises by each of q_heights (x VDD) and falls back, Q_N dips by each of qn_depths and comes
    back; the safe trial's outputs stay at their reset levels."""
    net = tmp_path / "flop.spice"
    net.write_text(FLOP_PORTS)
    vdd = TT.vdd
    deck, marks = fb.trial_bench(TT, net, REMOVAL, (0.2, 0.4), 0.2, 0.2, (0.005, 0.005))
    (_, ta, tb, newq), (_, ta1, tb1, _) = marks
    assert newq is None
    q = _bumps(0.0, ta, tb, [h * vdd for h in q_heights]) + [(ta1, 0.0), (tb1 + 1e-9, 0.0)]
    qn = _bumps(vdd, ta, tb, [-d * vdd for d in qn_depths]) + [(ta1, vdd), (tb1 + 1e-9, vdd)]
    got = fb.trial_verdicts(_measure(deck, {"q": q, "qn": qn}), marks, vdd, None)
    return got[0][0], got[1][0]


@pytest.mark.parametrize("bumps", [(0.30, 0.55), (0.55, 0.30)], ids=["higher-last", "higher-first"])
def test_removal_trial_catches_a_q_glitch_alone(tmp_path, planted, bumps):
    """Q rises past VDD / 2 and falls back inside the window, Q_N does not move: the trial is a
    capture, whether the higher of Q's two bumps comes first or last; both bumps under VDD / 2
    (0.45 VDD the higher) keep it a removal."""
    unsafe, safe = _removal(tmp_path, bumps, ())
    assert safe
    assert planted(f"removal trial: Q up to {max(bumps)} VDD and back ({bumps[0]} then {bumps[1]}), Q_N still",
                   "flop constraint trial (removal)", not unsafe)
    assert _removal(tmp_path, tuple(min(b, 0.45) for b in bumps), ()) == (True, True)


@pytest.mark.parametrize("dips", [(0.30, 0.55), (0.55, 0.30)], ids=["deeper-last", "deeper-first"])
def test_removal_trial_catches_a_qn_glitch_alone(tmp_path, planted, dips):
    """Q_N dips past VDD / 2 and comes back inside the window, Q does not move: the trial is a
    capture, whether the deeper of Q_N's two dips comes first or last; both dips short of
    VDD / 2 (0.45 VDD the deeper) keep it a removal."""
    unsafe, safe = _removal(tmp_path, (), dips)
    assert safe
    assert planted(f"removal trial: Q_N down by {max(dips)} VDD and back ({dips[0]} then {dips[1]}), Q still",
                   "flop constraint trial (removal)", not unsafe)
    assert _removal(tmp_path, (), tuple(min(d, 0.45) for d in dips)) == (True, True)


# ---- the datasheet PDF: column widths, the pictures' row -----------------------------------

def _doc():
    from fpdf import FPDF
    doc = FPDF(format="A4", unit="mm")
    doc.set_margins(pdf.MARGIN, pdf.MARGIN, pdf.MARGIN)
    doc.add_page()
    pdf._column(doc, 0, 20.0)
    doc.set_font(pdf.FONT, size=pdf.SIZE)
    return doc


def _rows(n, reverse):
    """A header and two rows: column 0's widest entry (n x "W") in the header, column 1's in the
    last row (or the rows in the reverse order)."""
    rows = [["W" * n, "h"], ["i", "ii"], ["ii", "W" * n]]
    return rows[::-1] if reverse else rows


@pytest.mark.parametrize("reverse", [False, True], ids=["as-given", "reversed"])
def test_pdf_column_is_its_widest_entry(reverse):
    doc = _doc()
    rows = _rows(10, reverse)
    want = [max(doc.get_string_width(r[i]) for r in rows) + 2.5 for i in range(2)]
    drawn, cell = [], doc.cell

    def record(w, *args, **kw):
        drawn.append(w)
        return cell(w, *args, **kw)
    doc.cell = record
    pdf._table(doc, rows)
    assert len(drawn) == 6
    for n, w in enumerate(drawn):
        assert w == pytest.approx(want[n % 2]), (n, drawn, want)


@pytest.mark.parametrize("reverse", [False, True], ids=["as-given", "reversed"])
def test_pdf_too_wide_table_refused_with_its_width(reverse, planted):
    doc = _doc()
    rows = _rows(25, reverse)
    width = sum(max(doc.get_string_width(r[i]) for r in rows) + 2.5 for i in range(2))
    assert width > doc.epw > sum(min(doc.get_string_width(r[i]) for r in rows) + 2.5 for i in range(2))
    with pytest.raises(WardrowError) as e:
        pdf._table(doc, rows)
    said = re.search(r"is (\d+) mm wide, the column (\d+) mm", str(e.value))
    assert planted(f"PDF table of two {width:.0f} mm columns' widest entries in a {doc.epw:.0f} mm column",
                   "datasheet PDF table width", said is not None and int(said.group(1)) == round(width)), str(e.value)


def _png(path, w, h):
    from PIL import Image
    Image.new("RGB", (w, h), (255, 255, 255)).save(path)
    return path.name


@pytest.mark.parametrize("reverse", [False, True], ids=["taller-last", "taller-first"])
def test_pdf_sections_start_below_the_taller_picture(tmp_path, reverse):
    names = [_png(tmp_path / "low.png", 200, 100), _png(tmp_path / "tall.png", 200, 160)]
    names = names[::-1] if reverse else names
    doc, y = _doc(), 30.0
    assert pdf._pictures(doc, names, Path(tmp_path), y) == pytest.approx(y + pdf.COL_W * 160 / 200)


# ---- pin access: the cell width, the via landing -------------------------------------------

def _pin_cell(rules, tpl, boundary, pin_x, metal2=()):
    """A cell with prBoundary rectangles [(x0, x1)] (full height) in the given order, pin A's
    label at (pin_x, height / 2) on a Metal1 pad that holds a Via1, and Metal2 rectangles."""
    c = gdstk.Cell("wr33_pin_probe")
    h = tpl.height
    for x0, x1 in boundary:
        c.add(gdstk.rectangle((x0, 0), (x1, h), *rules.layer("prBoundary")))
    y = h / 2
    c.add(gdstk.rectangle((pin_x - 0.2, y - 0.3), (pin_x + 0.2, y + 0.3), *rules.layer("Metal1")))
    ly, tt = rules.layer("Metal1.text")
    c.add(gdstk.Label("A", (pin_x, y), layer=ly, texttype=tt))
    for (x0, y0), (x1, y1) in metal2:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), *rules.layer("Metal2")))
    return c


@pytest.mark.parametrize("order", [0, 1], ids=["wider-last", "wider-first"])
def test_pin_access_width_is_the_rightmost_boundary_edge(rules, order):
    """prBoundary drawn as two rectangles, 0 .. 3 and 3 .. 6 sites, in either order: the cell is
    6 sites wide, so a pin on the track 5 sites in is interior and one on the right edge is not."""
    tpl = Template(rules)
    w = 6 * tpl.site
    parts = [(0.0, w / 2), (w / 2, w)]
    parts = parts[::-1] if order else parts
    inside = _pin_cell(rules, tpl, parts, 5 * tpl.m2_pitch)
    assert access.problems(inside, tpl, rules) == []
    edge = _pin_cell(rules, tpl, parts, w)
    found = access.problems(edge, tpl, rules)
    assert len(found) == 1 and "not on an interior Metal2 track" in found[0], found


@pytest.mark.parametrize("rule,value", [("M2.a", 0.30), ("M2.c", 0.055)],
                         ids=["M2.a-wider", "via-enclosure-wider"])
def test_pin_access_landing_is_the_wider_metal2(table_copy, planted, rule, value):
    """A table where one of M2.a (0.30 um) and V1.a + 2 x M2.c (0.19 + 0.11 um) is 0.10 um wider
    than the other: the landing is 0.30 um wide either way, and an in-cell Metal2 run one grid
    step nearer than M2.b to its side is reported; at M2.b exactly, nothing."""
    set_rule(table_copy, rule, value)
    rules = Rules(table_copy)
    tpl = Template(rules)
    half = max(rules["M2.a"], rules["V1.a"] + 2 * rules["M2.c"]) / 2
    assert half == pytest.approx(0.15) and abs(rules["M2.a"] - (rules["V1.a"] + 2 * rules["M2.c"])) > 0.09
    w, x, y = 6 * tpl.site, 3 * tpl.m2_pitch, tpl.height / 2

    def found(gap):
        left = x + half + gap
        run = ((left, y - 1.0), (left + 0.2, y + 1.0))
        return access.problems(_pin_cell(rules, tpl, [(0.0, w)], x, [run]), tpl, rules)
    assert found(rules["M2.b"]) == []
    near = found(rules["M2.b"] - rules["grid"])
    assert planted(f"Metal2 run {rules['M2.b'] - rules['grid']:.3f} um beside a 0.30 um via landing ({rule} = {value})",
                   "pin access", len(near) == 1 and "pin A" in near[0] and "M2.b" in near[0]), near
