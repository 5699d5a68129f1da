"""The Schmitt-trigger buffers (cells.SCHMITTS). The library-wide checks hold them like
every other cell (kit DRC alone and in the abutment array, kit LVS, taps, XOR, the logic check,
the Liberty and its integrity); here: what is particular to them (sticks and the sizing rule of
the feedback devices, extraction, LEF, the feedback width as a real parameter of the layout) and
the thresholds of the extracted cells against their limits (docs/reports/schmitt.md), with
planted faults."""
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from wardrow.cells import CELLS, SCHMITTS, _devices, by_name, feedback_apart
from wardrow.char import liberty, schmitt
from wardrow.env import kit_path, tool
from wardrow.gds import write_library
from wardrow.library import cdl_path, generate_all, select
from wardrow.rules import Rules
from wardrow.sizing import device_widths, feedback, stack_depths
from wardrow.template import Template
from wardrow.verify import drc
from wardrow.verify.extract import read_subckt
from wardrow.verify.lvs import run_lvs
from wardrow.views import lef

ROOT = Path(__file__).resolve().parent.parent
NAMES = [c.name for c in SCHMITTS]
JOBS = int(os.environ.get("JOBS", "2"))


@pytest.fixture(scope="module")
def schmitts(library):
    tpl, gen = library
    return tpl, {n: gen[n] for n in NAMES}


@pytest.fixture(scope="module")
def schmitt_nets(extracted):
    return {n: extracted[n] for n in NAMES}


# ---- description, sticks, sizing -----------------------------------------------------------

def test_in_the_library_and_found_by_name():
    assert NAMES == ["wr33_schmitt_1", "wr33_schmitt_2"]
    assert set(NAMES) <= {c.name for c in CELLS}
    assert [c.name for c in select(NAMES)] == NAMES and by_name("schmitt_1").function == "A"


@pytest.mark.parametrize("name", NAMES)
def test_every_stick_keeps_the_devices_and_sets_the_feedback_apart(name):
    cell = by_name(name)
    k = int(name[-1])
    for n, p in [(cell.n, cell.p)] + list(cell.alts):
        assert feedback_apart((n, p)), (n, p)
        assert len(feedback(n, "VSS")) == 1 and len(feedback(p, "VDD")) == 1, (n, p)
        assert Counter(g for _, g, _ in _devices(n)) == Counter(A=2, s=1 + k), n
        assert Counter(g for _, g, _ in _devices(p)) == Counter(A=2, s=1 + k), p


def test_never_picked_by_synthesis_or_resizer():
    from wardrow.flow import run
    assert set(NAMES) <= set(run.dont_use(CELLS).split())
    assert not {"wr33_buf_2", "wr33_inv_1"} & set(run.dont_use(CELLS).split())


def test_feedback_apart_refuses_shared_diffusion():
    assert feedback_apart(("VSS A nx A s|nx s VDD", "VDD A px A s|px s VSS"))
    assert not feedback_apart(("VSS A nx s VDD|nx A s", "VDD A px s VSS|px A s"))


def test_feedback_device_lies_on_no_stack_and_takes_the_ratio(rules):
    assert stack_depths("VSS A nx A s|nx s VDD|VSS s X", "VSS", {"s", "X"}) == [2, 2, None, 1]
    cell = by_name("schmitt_1")
    for ratio in (1.0, 0.5):
        tpl = Template(Rules().with_template(feedback_ratio=ratio))
        for row, rail, ws in zip((cell.n, cell.p), ("VSS", "VDD"), device_widths(cell, tpl)):
            fb = feedback(row, rail)
            body = {w for i, w in enumerate(ws) if i not in fb}
            assert len(body) == 1, ws
            assert ws[fb[0]] == pytest.approx(tpl.r.down(body.pop() * ratio)), (ratio, ws)


@pytest.mark.parametrize("name", NAMES)
def test_hand_cdl_widths_follow_the_rule(name, rules, schmitts):
    """The hand CDL's devices, as (kind, W, L), equal those the rule gives the sticks the layout
    was drawn from (feedback devices at feedback_ratio)."""
    tpl, gen = schmitts
    cell = by_name(name)
    want = Counter()
    for kind, ws, l in zip("np", device_widths(cell, tpl), (tpl.ln_default, tpl.lp_default)):
        want.update((kind, round(w, 3), l) for w in ws)
    got = Counter()
    for line in cdl_path(name).read_text().splitlines():
        m = re.search(r"sg13_hv_(n|p)mos w=([\d.]+)u l=([\d.]+)u", line)
        if m:
            got[(m.group(1), round(float(m.group(2)), 3), float(m.group(3)))] += 1
    assert got == want


# ---- layout checks -----------------------------------------------------------------------

def _strap(lay, tpl, rules):
    """The Metal1 the router drew for VDD between the device bands: the strap that brings VDD to
    the NMOS feedback device's diffusion."""
    lo, hi = tpl.yn0 + tpl.wn_max, tpl.yp1 - tpl.wp_max
    return [r for r in lay.m1_nets["VDD"] if r.y0 >= lo - rules["M1.a"] and r.y1 <= hi + rules["M1.a"]]


def test_planted_cut_feedback_strap_fails_lvs(schmitts, rules, tmp_path, planted):
    """The Metal1 strap between the bands that joins the NMOS feedback device's drain to VDD cut
    out of wr33_schmitt_1: that drain floats and LVS must mismatch."""
    tpl, gen = schmitts
    _, lay, cell = gen["wr33_schmitt_1"]
    strap = _strap(lay, tpl, rules)
    assert strap, "no VDD Metal1 between the bands"
    cut = cell.copy("wr33_schmitt_1")
    m1 = [p for p in cut.polygons if (p.layer, p.datatype) == rules.layer("Metal1")]
    holes = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in strap]
    cut.remove(*m1)
    ly, dt = rules.layer("Metal1")
    cut.add(*gdstk.boolean(m1, holes, "not", layer=ly, datatype=dt))
    gds = write_library(tmp_path / "cut.gds", [cut], rules)
    ok, _, log = run_lvs(gds, "wr33_schmitt_1", cdl_path("wr33_schmitt_1"), tmp_path / "lvs")
    assert planted("wr33_schmitt_1: VDD strap to the NMOS feedback device cut", "kit LVS", not ok), log


def test_narrower_feedback_is_drawn_clean(tmp_path):
    """feedback_ratio is a real parameter of the layout: at 0.5 wr33_schmitt_1's feedback
    devices are drawn half as wide (their own Activ), the cell is kit-DRC clean and matches its
    hand CDL with those two widths halved."""
    r = Rules().with_template(feedback_ratio=0.5)
    tpl, gen = generate_all([by_name("schmitt_1")], r)
    wn, wp = device_widths(by_name("schmitt_1"), tpl)
    half = {"n": wn[feedback(by_name("schmitt_1").n, "VSS")[0]], "p": wp[feedback(by_name("schmitt_1").p, "VDD")[0]]}
    assert half["n"] < max(wn) and half["p"] < max(wp)
    gds = write_library(tmp_path / "half.gds", [gen["wr33_schmitt_1"][2]], r)
    found, _ = drc.run_drc(gds, "wr33_schmitt_1", tmp_path / "drc")
    assert not found, found
    cdl = cdl_path("wr33_schmitt_1").read_text()
    for dev, kind in (("MN2", "n"), ("MP2", "p")):
        cdl = re.sub(rf"^({dev} .* w=)[\d.]+u", lambda m: f"{m.group(1)}{half[kind]:g}u", cdl, flags=re.M)
    assert cdl.count(f"w={half['n']:g}u") == 1 and cdl.count(f"w={half['p']:g}u") == 1
    (tmp_path / "half.cdl").write_text(cdl)
    ok, _, log = run_lvs(gds, "wr33_schmitt_1", tmp_path / "half.cdl", tmp_path / "lvs")
    assert ok, log


def test_extracted_devices_and_parasitics(schmitt_nets):
    for name, k in zip(NAMES, (1, 2)):
        cell, ports, text = read_subckt(schmitt_nets[name])
        devs = re.findall(r"^X\S+ .* (sg13_hv_[np]mos) ", text, re.M)
        assert cell == name and sorted(ports) == ["A", "VDD", "VSS", "X"]
        assert Counter(devs) == Counter(sg13_hv_nmos=3 + k, sg13_hv_pmos=3 + k), devs
        assert re.search(r"^R", text, re.M) and re.search(r"^C", text, re.M), "no R or C extracted"


def test_lef_pins_on_metal1_and_read_by_openroad(schmitts, rules, tmp_path):
    tpl, gen = schmitts
    text = lef.render(tpl, gen)
    assert lef.check_pins(text, {n: g for n, (_, _, g) in gen.items()}, rules) == []
    path = tmp_path / "schmitt.lef"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit_path('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')}\n"
                      f"read_lef {path}\n")
    p = subprocess.run([tool("openroad"), "-exit", "-no_init", str(script)], capture_output=True, text=True,
                       timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and f"created {len(NAMES)} library cells" in log, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log


# ---- thresholds ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def thresholds(schmitt_nets, workdir):
    return schmitt.measure_netlists(schmitt_nets, workdir / "schmitt_dc", JOBS)


def test_extracted_thresholds_within_limits(thresholds):
    assert len(thresholds) == len(NAMES) * len(liberty.CORNERS)
    bad = schmitt.problems(thresholds)
    assert not bad, bad


# ---- the limits, case by case: VT+ <= 0.70 VDD, VT- >= 0.30 VDD, hysteresis >= 0.20 VDD, the
# output below 0.10 VDD and above 0.90 VDD at the sweep ends. Each case moves one figure of one
# cell at one corner just past a limit (must fail, alone) or just inside it (must pass), while
# every other cell and corner sits well inside.

def _inside(vdd):
    return {"vt_rise": 0.60 * vdd, "vt_fall": 0.38 * vdd, "lo_up": 0.0, "lo_dn": 0.0, "hi_up": vdd, "hi_dn": vdd}


LIMIT_CASES = [  # (figure changes as fractions of VDD, the term that must fail or None)
    ({"vt_rise": 0.705}, "VT+"), ({"vt_rise": 0.695}, None),
    ({"vt_fall": 0.295}, "VT-"), ({"vt_fall": 0.305}, None),
    ({"vt_rise": 0.58, "vt_fall": 0.385}, "hysteresis"), ({"vt_rise": 0.59, "vt_fall": 0.385}, None),
    ({"lo_up": 0.105}, "output does not reach"), ({"lo_up": 0.095}, None),
    ({"lo_dn": 0.105}, "output does not reach"), ({"lo_dn": 0.095}, None),
    ({"hi_up": 0.895}, "output does not reach"), ({"hi_up": 0.905}, None),
    ({"hi_dn": 0.895}, "output does not reach"), ({"hi_dn": 0.905}, None),
]


@pytest.mark.parametrize("change,term", LIMIT_CASES, ids=lambda x: str(x))
def test_limit_case_alone(change, term, planted):
    """One cell at one corner moved just past (or inside) one limit among ten cell-corners inside
    every limit: exactly that one fails, on that one term, or none does."""
    res = {(c, k): _inside(v[1]) for c in NAMES for k, v in liberty.CORNERS.items()}
    key = (NAMES[-1], "ss_2p97v_125c")
    vdd = liberty.CORNERS[key[1]][1]
    res[key] = dict(res[key], **{f: x * vdd for f, x in change.items()})
    bad = schmitt.problems(res)
    if term is None:
        assert bad == {}, bad
        return
    caught = list(bad) == [key] and len(bad[key]) == 1 and bad[key][0].startswith(term)
    assert planted(f"Schmitt {key[0]} {key[1]}: {change} (x VDD)", f"Schmitt limit: {term}", caught), bad


def test_choice_keeps_its_margin():
    """The sweep's choice (`choose`) keeps 0.03 VDD inside every limit at every corner: the
    widest ratio with one corner's VT+ 0.02 VDD inside its limit is passed over, one 0.04 VDD
    inside is taken."""
    def sweep_res(widest_vt_rise):
        res = {(r, k, False): dict(_inside(v[1]), vt_fall=0.36 * v[1]) for r in schmitt.RATIOS
               for k, v in liberty.CORNERS.items()}
        vdd = liberty.CORNERS["ff_3p63v_m40c"][1]
        res[(max(schmitt.RATIOS), "ff_3p63v_m40c", False)]["vt_rise"] = widest_vt_rise * vdd
        return res
    widest, next_ = sorted(schmitt.RATIOS)[-1], sorted(schmitt.RATIOS)[-2]
    assert schmitt.choose(sweep_res(0.68)) == next_
    assert schmitt.choose(sweep_res(0.66)) == widest


def test_committed_threshold_report_is_current(thresholds):
    path = ROOT / "docs" / "reports" / "schmitt.md"
    assert path.read_text() == schmitt.report(thresholds), f"{path} is stale: run `make schmitt`"


def _without_feedback(text):
    """Extracted netlist text without its feedback devices (an NMOS on VDD, a PMOS on VSS)."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if line.startswith("X") and len(t) > 5:
            rail = {"sg13_hv_nmos": "VDD", "sg13_hv_pmos": "VSS"}.get(t[5])
            if rail and rail in (t[1].split(".")[0], t[3].split(".")[0]):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def test_planted_feedback_removed_fails_thresholds(schmitt_nets, tmp_path, planted):
    """wr33_schmitt_1's extracted netlist with both feedback devices removed is a plain buffer:
    its sweep up and down switch at one input, no hysteresis, and the limits must say so."""
    name, ports, text = read_subckt(schmitt_nets["wr33_schmitt_1"])
    bare = _without_feedback(text)
    assert bare.count("sg13_hv_") == text.count("sg13_hv_") - 2, "the plant did not remove two devices"
    corner = "tt_3p30v_27c"
    r = schmitt.thresholds(name, ports, bare, corner, tmp_path / "bare")
    problems = schmitt.verdict(r, corner)
    assert abs(r["vt_rise"] - r["vt_fall"]) < 0.01, r
    assert planted("wr33_schmitt_1 extracted netlist without its feedback devices", "Schmitt threshold limits",
                   any(p.startswith("hysteresis") for p in problems)), problems


def test_planted_half_feedback_fails_limits(tmp_path, planted):
    """The limits are tight enough to catch a wrong feedback width: at feedback_ratio 0.5 (the
    rule's schematic) the hysteresis falls below its limit."""
    cell = by_name("schmitt_1")
    tpl = Template(Rules().with_template(feedback_ratio=0.5))
    corner = "tt_3p30v_27c"
    r = schmitt.thresholds(cell.name, ["A", "X", "VDD", "VSS"], schmitt.stick_subckt(cell, tpl), corner,
                           tmp_path / "half")
    problems = schmitt.verdict(r, corner)
    assert planted("feedback_ratio 0.5 (schematic of wr33_schmitt_1)", "Schmitt threshold limits",
                   any(p.startswith("hysteresis") for p in problems)), (r, problems)


def test_sweep_choice_is_the_rule_table():
    """rules/template.csv feedback_ratio is the ratio docs/reports/schmitt_sweep.md chose."""
    text = (ROOT / "docs" / "reports" / "schmitt_sweep.md").read_text()
    marked = re.findall(r"^\| ([\d.]+) \*\*\(feedback_ratio\)\*\* \|.*\| yes \|$", text, re.M)
    assert marked, "the sweep report marks no chosen ratio inside the limits"
    assert float(marked[0]) == Rules().param("feedback_ratio", float)
    assert re.search(rf"Chosen: \*\*{marked[0]}\*\*", text)
