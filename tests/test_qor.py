"""QoR bench beside the peer (wardrow.char.qor, `make qor`):
- the peer fixture is the shared file, byte for byte (when ../shared/peer_qor.csv exists), and
  covers the 11 cells at the three corners;
- the bench on inv_1 and nand2_1 reproduces the committed docs/reports/qor.csv: every figure
  within 0.1 % plus one unit of its printed last digit (ngspice runs on one thread: repeated
  runs print identical figures here);
- planted faults: a doubled load is caught by that comparison; a wrong peer row or a slow
  drive-1 transition changes the verdict;
- the geo-mean / target logic on a hand-made case (tests/cases/qor_*.csv, worked by hand)."""
import pytest

from wardrow import ROOT, WardrowError
from wardrow.char import qor
from wardrow.gds import write_library
from wardrow.library import generate_all, select

CASES = ROOT / "tests" / "cases"
SHARED = ROOT.parent / "shared" / "peer_qor.csv"
BENCH_CELLS = ("wr33_inv_1", "wr33_nand2_1")


def test_fixture_is_the_shared_file():
    if SHARED.is_file():
        assert qor.FIXTURE.read_bytes() == SHARED.read_bytes(), "run make peer-fixture"
    peer, header = qor.read_figures(qor.FIXTURE)
    assert set(peer) == {(c, k) for c in qor.CELLS for k in qor.QOR_CORNERS}
    assert any(qor.BENCH in h for h in header), "the peer's bench is not the one qor reproduces"


@pytest.fixture(scope="module")
def bench_gds(tmp_path_factory, rules):
    root = tmp_path_factory.mktemp("qor")
    _, gen = generate_all(select(BENCH_CELLS), rules)
    gds = root / "qor.gds"
    write_library(gds, [g for _, _, g in gen.values()], rules)
    return root, gds


def bench(bench_gds, loads_ff=qor.LOADS_FF):
    root, gds = bench_gds
    figs = qor.run_bench(BENCH_CELLS, gds, root / f"run{loads_ff[0]}", jobs=3, loads_ff=loads_ff,
                         progress=lambda m: None)
    return qor.ours_by_base(figs)


def committed():
    after, _ = qor.read_figures(ROOT / "docs" / "reports" / "qor.csv")
    return after


def test_bench_reproduces_committed_figures(bench_gds):
    got = bench(bench_gds)
    assert len(got) == len(BENCH_CELLS) * len(qor.QOR_CORNERS)
    assert qor.differences(got, committed()) == [], "docs/reports/qor.csv is stale (run make qor)"


def test_doubled_load_is_caught(bench_gds):
    got = bench(bench_gds, loads_ff=tuple(2 * x for x in qor.LOADS_FF))
    diff = qor.differences(got, committed())
    assert any("tpd_worst_ps_50fF" in d for d in diff) and any("tpd_worst_ps_10fF" in d for d in diff)


def case():
    ours, _ = qor.read_figures(CASES / "qor_ours.csv")
    peer, _ = qor.read_figures(CASES / "qor_peer.csv")
    return ours, peer, ("inv_1", "nand2_1", "buf_2")


def test_targets_on_hand_case():
    ours, peer, cells = case()
    got = {label: (round(g, 4), ok) for label, g, _, ok in qor.verdicts(ours, peer, cells)}
    assert got == {"ss delay 50 fF": (1.2599, True), "ss delay 10 fF": (1.4422, False),
                   "worst-state leakage ss 125 C": (0.5, True), "area": (0.9283, False),
                   "drive-1 output transition ss 50 fF (ps, worst: nand2_1)": (1499.0, True)}


def test_wrong_peer_row_changes_verdict():
    ours, peer, cells = case()
    peer[("inv_1", "ss_2.97V_125C")]["tpd_worst_ps_50fF"] = 50.0      # ratio 4 -> 8: geo 1.587
    assert dict((l, ok) for l, _, _, ok in qor.verdicts(ours, peer, cells))["ss delay 50 fF"] is False
    ours[("nand2_1", "ss_2.97V_125C")]["trans_worst_ps_50fF"] = 1501.0
    assert qor.verdicts(ours, peer, cells)[-1][3] is False
    del peer[("buf_2", "ss_2.97V_125C")]
    with pytest.raises(WardrowError, match="buf_2"):
        qor.verdicts(ours, peer, cells)


def test_bad_input_one_line(tmp_path, capsys):
    bad = tmp_path / "peer.csv"
    bad.write_text("cell,corner,area_um2\nsg13g2_hv_inv_1,tt_3.3V_27C,x\n")
    with pytest.raises(WardrowError, match="bad row"):
        qor.read_figures(bad)
    assert qor.main(["--cells", "inv_9"]) == 2
    assert "not one of the peer's cells" in capsys.readouterr().err


# ---- the targets, case by case: geo-mean ours/peer ss delay at 50 fF and 10 fF <= 1.3, worst-state
# leakage <= 0.75, area <= 0.9, the worst drive-1 output transition <= 1500 ps. Each case moves one
# target just past its limit (must fail, alone) or just inside (must pass), every other well inside.

def _uniform(ratios, trans_ps=1000.0):
    """(ours, peer, cells): three cells whose every figure is the peer's times ratios[field]
    (1 where not given), drive-1 transitions at `trans_ps`."""
    cells = ("inv_1", "nand2_1", "buf_2")
    peer = {(c, k): {f: 100.0 for f in qor.FIELDS} for c in cells for k in qor.QOR_CORNERS}
    ours = {key: {f: v * ratios.get(f, 1.0) for f, v in figs.items()} for key, figs in peer.items()}
    for (c, k), figs in ours.items():
        figs["trans_worst_ps_50fF"] = trans_ps
    return ours, peer, cells


INSIDE = {"tpd_worst_ps_50fF": 1.2, "tpd_worst_ps_10fF": 1.2, "leak_max_pA": 0.6, "area_um2": 0.8}
TARGET_CASES = [  # (field, ratio, label of the verdict that must fail or None)
    ("tpd_worst_ps_50fF", 1.32, "ss delay 50 fF"), ("tpd_worst_ps_50fF", 1.28, None),
    ("tpd_worst_ps_10fF", 1.32, "ss delay 10 fF"), ("tpd_worst_ps_10fF", 1.28, None),
    ("leak_max_pA", 0.77, "worst-state leakage ss 125 C"), ("leak_max_pA", 0.73, None),
    ("area_um2", 0.92, "area"), ("area_um2", 0.88, None),
]


@pytest.mark.parametrize("field,ratio,label", TARGET_CASES)
def test_target_case_alone(field, ratio, label, planted):
    ours, peer, cells = _uniform(dict(INSIDE, **{field: ratio}))
    failed = [l for l, _, _, ok in qor.verdicts(ours, peer, cells) if not ok]
    if label is None:
        assert failed == []
        return
    assert planted(f"QoR geo-mean {field} x {ratio}", f"QoR target: {label}", failed == [label]), failed


@pytest.mark.parametrize("ps,fails", [(1501.0, True), (1499.0, False)])
def test_transition_case_one_cell(ps, fails):
    """One drive-1 cell's transition just past 1500 ps (or inside) while the others are far
    inside: only the transition verdict moves."""
    ours, peer, cells = _uniform(INSIDE)
    ours[("nand2_1", "ss_2.97V_125C")]["trans_worst_ps_50fF"] = ps
    failed = [l for l, _, _, ok in qor.verdicts(ours, peer, cells) if not ok]
    assert failed == (["drive-1 output transition ss 50 fF (ps, worst: nand2_1)"] if fails else [])


@pytest.mark.parametrize("field", ["tpd_worst_ps_50fF", "leak_max_pA"])
@pytest.mark.parametrize("over", [1.1, 0.9])
@pytest.mark.parametrize("sign", [1, -1])
def test_bench_difference_case(field, over, sign):
    """The bench comparison (figures within 0.1 % plus one unit of the printed last digit): one
    figure of one cell off by 1.1 times that allowance on either side is the one difference found,
    0.9 times it is none."""
    committed_figs = committed()
    got = {k: dict(v) for k, v in committed_figs.items()}
    key = sorted(got)[0]
    y = committed_figs[key][field]
    allowance = 1e-3 * abs(y) + 10 ** -qor.DIGITS.get(field, 1)
    got[key][field] = y + sign * over * allowance
    diff = qor.differences(got, committed_figs)
    assert diff == ([f"{' '.join(key)} {field}: {qor.fmt(field, got[key][field])} != {qor.fmt(field, y)}"]
                    if over > 1 else [])
