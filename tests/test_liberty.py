"""Liberty per corner from the extracted cells (wardrow.char.liberty):
- integrity (wardrow.char.integrity) of every committed corner: functions against the description
  and the Verilog model, area against the LEF, pins, arcs and their groups, monotonic tables,
  and its provenance: unedited since characterization, characterized by today's characterizer,
  models and ngspice on today's extracted netlists (extracted here). Characterization is
  deterministic, so this proves what regenerating all four corners (45 min on 2 cores) proved;
- a sample of cells is characterized afresh and must equal its committed text byte for byte;
- OpenSTA reads every committed Liberty without a warning and times a small netlist; through a
  multi-state arc (a21oi B1) its max delay is the default (worst-state) group's and its min
  delay the best state's;
- liberty-parser reads it back: 7 x 7 tables, a leakage entry per input state, sane capacitances;
- re-simulation (wardrow.char.recheck): every arc of every cell in every side state at an
  off-grid point and at a table edge within 10 % of its simulation, the default within 10 % of
  the worst state, every leakage entry within 10 % of a second bench; at every corner one entry
  of each kind scaled just past the limit (x 0.88, x 1.13) is the one problem, just inside
  (x 0.96, x 1.04) none;
- planted faults, each caught by the check that should catch it: a leakage entry halved
  (re-simulation), a delay halved at a point the re-simulation does not read, a wrong function,
  a wrong area, a per-state entry above its default (integrity);
- a point that cannot be measured stops the run naming cell, arc, corner and grid point, and no
  Liberty is written."""
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS, by_name
from wardrow.char import integrity, libread, liberty, nldm, recheck, seq

COMMITTED = ("tt_3p30v_27c", "tt_3p30v_125c", "ss_2p97v_125c", "ff_3p63v_m40c")
LIB = ROOT / "lib"
CASES = ROOT / "tests" / "cases"
JOBS = int(os.environ.get("JOBS", "2"))
STA_BAD = re.compile(r"warning|error|not found|black box|no table models|table template", re.I)
SAMPLE = ("wr33_inv_1", "wr33_a21oi_1", "wr33_nor3_1")     # one, several and a stack of side states


@pytest.fixture(scope="session")
def netlists(extracted):
    """{cell: extracted .spice} of every cell (conftest: extracted once per session)."""
    return extracted


@pytest.mark.parametrize("corner", COMMITTED)
def test_integrity_committed(corner, netlists):
    texts = {c: p.read_text() for c, p in netlists.items()}
    bad = integrity.check(LIB / f"wr33_{corner}.lib", netlists=texts)
    assert not bad, "\n".join(bad[:20])


def _cell_text(text, name):
    """The text of one cell group, from `  cell (name) {` to its closing brace."""
    m = re.search(rf"^  cell \({name}\) {{\n.*?^  }}\n", text, re.M | re.S)
    assert m, f"no cell {name}"
    return m.group(0)


def test_sample_regenerates_identically(tmp_path):
    """Characterization is deterministic and today's run gives the committed bytes: the sample
    cells at the typical corner, afresh, equal their committed blocks and netlist digests."""
    corner = COMMITTED[0]
    paths, dt = liberty.characterize(corner, list(SAMPLE), tmp_path / "lib", tmp_path / "build", jobs=JOBS,
                                     progress=lambda m: print(m, flush=True))
    print(f"characterized {len(SAMPLE)} cells in {dt:.1f} s")
    new, old = paths[corner].read_text(), (LIB / f"wr33_{corner}.lib").read_text()
    for c in SAMPLE:
        assert _cell_text(new, c) == _cell_text(old, c), f"{c}: lib/wr33_{corner}.lib is stale (make libs)"
        line = re.search(rf"^/\* wardrow netlist {c} \w+ \*/$", new, re.M).group(0)
        assert line in old, f"{c}: netlist digest {line} not in the committed Liberty"


def run_sta(tmp_path, lib, body):
    script = tmp_path / "sta.tcl"
    script.write_text(f"read_liberty {lib}\n{body}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", COMMITTED)
def test_opensta_reads_and_times(corner, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("sta not on PATH")
    lib = LIB / f"wr33_{corner}.lib"
    rc, log = run_sta(tmp_path, lib, f"read_verilog {CASES / 'sta_chain.v'}\nlink_design sta_chain\n"
                                     f"read_sdc {CASES / 'sta_chain.sdc'}\n"
                                     "puts WR-MAX\nreport_checks -path_delay max -fields {slew cap}\n"
                                     "puts WR-MIN\nreport_checks -path_delay min\nputs WR-END\n"
                                     "foreach c [get_lib_cells wr33_*] { report_lib_cell [get_full_name $c] }\n")
    bad = [l for l in log.splitlines() if STA_BAD.search(l)]
    assert rc == 0 and not bad, log
    for c in CELLS:
        assert f"Cell {c.name}" in log, c.name
    arrivals = [float(re.search(r"^\s*(-?[\d.]+)\s+data arrival time", log[log.index(a):], re.M).group(1))
                for a in ("WR-MAX", "WR-MIN")]
    assert 0 < arrivals[1] < arrivals[0] < 20, log
    for u in ("u1/Y", "u2/Y", "u3/Y", "u4/Y"):
        assert u in log, f"path does not run through {u}"


def _stage(report, pin):
    """(cap or None, slew, delay, edge ^/v) of `pin`'s line in a report_checks -fields {slew cap}."""
    m = re.search(rf"^\s*([\d.]+)?\s+([\d.]+)\s+(-?[\d.]+)\s+-?[\d.]+ ([v^]) {re.escape(pin)} \(", report, re.M)
    assert m, f"no line for {pin} in\n{report}"
    return (float(m.group(1)) if m.group(1) else None), float(m.group(2)), float(m.group(3)), m.group(4)


@pytest.mark.parametrize("corner", COMMITTED)
def test_opensta_takes_worst_state(corner, tmp_path):
    """Through a21oi B1 (three side states, the first the fastest): OpenSTA's max delay is the
    default group's (the worst state), its min delay the best state's, at STA's own slew and load."""
    lib = LIB / f"wr33_{corner}.lib"
    rc, log = run_sta(tmp_path, lib, f"read_verilog {CASES / 'sta_chain.v'}\nlink_design sta_chain\n"
                                     f"read_sdc {CASES / 'sta_chain.sdc'}\n" + "".join(
                                         f"puts WR-{m.upper()}\nreport_checks -through u3/B1 -path_delay {m} "
                                         "-fields {slew cap input_pin} -digits 6\n" for m in ("max", "min")))
    assert rc == 0 and not [l for l in log.splitlines() if STA_BAD.search(l)], log
    groups = libread.read(lib)["wr33_a21oi_1"]["arcs"][("B1", "Y")]
    assert len(groups) == 4, sorted(groups)
    for mode in ("MAX", "MIN"):
        part = log[log.index(f"WR-{mode}"):]
        slew = _stage(part, "u3/B1")[1]
        cap, _, delay, edge = _stage(part, "u3/Y")
        at = {w: libread.interpolate(g["cell_rise" if edge == "^" else "cell_fall"], slew, cap, extrapolate=True)
              for w, g in groups.items()}
        states = [v for w, v in at.items() if w]
        assert at[""] >= max(states) - 2e-5 and at[""] - min(states) > 1e-3, (mode, at)
        want = at[""] if mode == "MAX" else min(states)
        assert delay == pytest.approx(want, abs=2e-5), (mode, delay, at, part)


@pytest.mark.parametrize("corner", COMMITTED)
def test_parser_tables(corner):
    data = libread.read(LIB / f"wr33_{corner}.lib")
    assert sorted(data) == sorted(c.name for c in CELLS)
    for cell in CELLS:
        d = data[cell.name]
        if cell.ff:                  # a flop: a state per input state and stored value, no combinational arc
            assert len(d["leakage"]) == len(seq.states(cell)) and not d["arcs"] and d["checks"], cell.name
            for (_, _, kind), g in d["checks"].items():     # pulse widths: one row over the pin's transition
                want = (1, 7) if kind == "min_pulse_width" else (7, 7)
                assert all(v.shape == want for _, _, v in g["tables"].values()), (cell.name, kind)
            continue
        assert len(d["leakage"]) == 2 ** len(cell.pins_in), cell.name
        assert all(v >= 0 for v in d["leakage"].values())
        if cell.pins_in:
            assert all(v > 0 for v in d["leakage"].values()), cell.name
        assert sorted(d["caps"]) == sorted(cell.pins_in)
        # plausible pin capacitance per unit of drive (inv_16's A is sixteen unit gates)
        assert all(0.0005 < v / nldm.drive(cell) < 0.1 for v in d["caps"].values()), (cell.name, d["caps"])
        assert sorted(d["arcs"]) == sorted({(p, o) for p, o, _, _ in nldm.arcs_of(cell)}), cell.name
        for (p, o), groups in d["arcs"].items():
            for w, tabs in groups.items():
                for n, (_, _, v) in tabs.items():
                    assert v.shape == (7, 7), (cell.name, p, w, n)
                    if "transition" in n:
                        assert (v > 0).all(), (cell.name, p, w, n)
                    else:          # delay grows with load along every row
                        assert (v[:, 1:] > v[:, :-1]).all(), (cell.name, p, w, n, v)


def test_side_states_counted():
    """Every sensitizing side state is an arc: a22oi A1 three, a221oi C1 nine, nand/nor one."""
    def count(name, pin):
        return sum(1 for a in nldm.arcs_of(by_name(name)) if a[0] == pin)
    assert [a[2] for a in nldm.arcs_of(by_name("wr33_a22oi_1")) if a[0] == "A1"] == \
        [dict(A2=1, B1=b1, B2=b2) for b1, b2 in ((0, 0), (0, 1), (1, 0))]
    assert (count("wr33_a221oi_1", "C1"), count("wr33_a21oi_1", "A1"), count("wr33_a21oi_1", "B1")) == (9, 1, 3)
    assert count("wr33_nand4_1", "C") == count("wr33_nor2_1", "A") == 1


def test_arcs_that_are_not_unate():
    """xor2 A->X follows A at B=0 and inverts it at B=1: two states of opposite sense, a non_unate
    default group; the Verilog view measures one state of each sense; mux2 A0->X stays unate."""
    from wardrow.char.delay import arcs, unate
    xor = by_name("wr33_xor2_1")
    assert [(a[2], a[3]) for a in nldm.arcs_of(xor) if a[0] == "A"] == [(dict(B=0), True), (dict(B=1), False)]
    assert not unate(xor, "A", "X") and unate(by_name("wr33_mux2_1"), "A0", "X")
    assert [a[3] for a in arcs(xor) if a[0] == "B"] == [True, False]
    states = [dict(positive=True), dict(positive=False)]
    assert (liberty.sense(states), liberty.sense(states[:1]), liberty.sense(states[1:])) == \
        ("non_unate", "positive_unate", "negative_unate")


# The re-check's limit: an entry within 10 % of the simulation passes, beyond it fails. Cases just
# past it on each side and just inside, for every kind of entry, one entry at a time.
MUST_FAIL, MUST_PASS = (0.88, 1.13), (0.96, 1.04)
LIMIT_CELLS = ("wr33_nand2_1", "wr33_dfrbp_1")


def scaled(data, reading, factor):
    """A copy of the Liberty cells `data` with the one entry `reading` reads scaled by `factor`:
    a leakage value, or the table value at the grid point it reads."""
    import copy
    cell = copy.deepcopy(data[reading.cell])
    head, *path = reading.where
    if head == "leakage":
        cell["leakage"][path[0]] *= factor
        return {**data, reading.cell: cell}
    parent = cell["arcs"][path[0]][path[1]] if head == "arcs" else cell["checks"][path[0]]["tables"]
    i1, i2, v = parent[path[-1]]
    (i,), (j,) = (np.flatnonzero(np.isclose(ix, x)) for ix, x in zip((i1, i2), reading.point))
    v = v.copy()
    v[i, j] *= factor
    parent[path[-1]] = (i1, i2, v)
    return {**data, reading.cell: cell}


def on_grid(data, reading):
    """Does `reading` read its table at a grid point (or a leakage value)?"""
    if not reading.point:
        return True
    head, *path = reading.where
    cell = data[reading.cell]
    node = cell["arcs"][path[0]][path[1]] if head == "arcs" else cell["checks"][path[0]]["tables"]
    i1, i2, _ = node[path[-1]]
    return all(np.isclose(ix, x).any() for ix, x in zip((i1, i2), reading.point))


def limit_cases(readings, data):
    """(reading, factor, must fail) for the first grid-point reading of every kind of every
    LIMIT_CELLS cell, at each factor of MUST_FAIL and MUST_PASS."""
    picked = {}
    for r in readings:
        if r.cell in LIMIT_CELLS and on_grid(data, r):
            picked.setdefault((r.cell, r.kind), r)
    return [(r, f, f in MUST_FAIL) for r in picked.values() for f in MUST_FAIL + MUST_PASS]


@pytest.mark.cost(150)
@pytest.mark.parametrize("corner", COMMITTED)
def test_recheck_committed(netlists, tmp_path, corner, planted):
    """Every entry of the committed corner within the limit of its simulation; then, on the same
    readings, one entry scaled just past the limit (x 0.88, x 1.13) is the one problem found
    while every other passes, and scaled just inside (x 0.96, x 1.04) passes: for delay,
    transition, constraint and leakage, of a combinational cell and the flop."""
    readings = recheck.simulate([corner], build=tmp_path, jobs=JOBS, netlists=netlists)
    data = libread.read(LIB / f"wr33_{corner}.lib")
    bad = recheck.compare(readings, data)
    assert not bad, "\n".join(bad)
    cases = limit_cases(readings, data)
    assert {(r.cell, r.kind) for r, _, _ in cases} == \
        {(c, k) for c in LIMIT_CELLS for k in recheck.KINDS if (c, k) != ("wr33_nand2_1", "constraint")}
    wrong = {}
    for r, f, fail in cases:
        found = recheck.compare([x for x in readings if x.cell == r.cell], scaled(data, r, f))
        named = f"{r.corner}: {r.name}" + (f" at {r.at}: " if r.at else ": ")
        if not (len(found) == 1 and named in found[0] if fail else not found):
            wrong.setdefault(r.kind, []).append(f"{r.cell} {r.name} at {r.at or '-'} x {f}: {found or 'passed'}")
    for kind in recheck.KINDS:
        planted(f"{corner}: one {kind} entry x {' / x '.join(map(str, MUST_FAIL))} "
                f"(x {' / x '.join(map(str, MUST_PASS))} passes)", "re-simulation limit", kind not in wrong)
    assert not wrong, "\n".join(w for ws in wrong.values() for w in ws)


CELL = "wr33_nand2_1"


def _cell_block(text, name):
    a = text.index(f"  cell ({name}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    return a, b


def plant(text, cell, anchor, row, col, factor=0.5):
    """Scale by `factor` entry [row][col] of the first `values` table after `anchor` inside
    `cell`'s block (row None: the `value : x` line after the anchor)."""
    a, b = _cell_block(text, cell)
    k = text.index(anchor, a, b)
    if row is None:
        m = re.compile(r"value : ([-\d.e]+) ;").search(text, k, b)
        return text[:m.start(1)] + repr(float(m.group(1)) * factor) + text[m.end(1):]
    v = text.index("values (", k, b)
    rows = list(re.finditer(r'"([^"]+)"', text[v:b]))
    m = rows[row]
    vals = [x.strip() for x in m.group(1).split(",")]
    vals[col] = repr(float(vals[col]) * factor)
    s, e = v + m.start(1), v + m.end(1)
    return text[:s] + ", ".join(vals) + text[e:]


def _planted_copy(tmp_path, bad_text, text):
    assert bad_text != text, "the planted fault changed nothing"
    path = tmp_path / f"wr33_{COMMITTED[0]}.lib"
    path.write_text(bad_text)
    return path


def test_planted_leakage_halved_caught_by_recheck(netlists, tmp_path, planted):
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    path = _planted_copy(tmp_path, plant(text, CELL, 'when : "A&B"', None, None), text)
    bad = recheck.recheck([path], [CELL], build=tmp_path / "b", jobs=1, netlists=netlists, progress=print)
    assert planted(f"{CELL} leakage when A&B halved", "re-simulation (make charcheck)",
                   len(bad) == 1 and 'leakage when "A&B"' in bad[0]), bad


def _integrity(tmp_path, bad_text, text, cell):
    return integrity.check(_planted_copy(tmp_path, bad_text, text), cells=[cell])


def test_planted_delay_halved_off_the_resimulated_points(tmp_path, planted):
    """cell_rise of nand2_1 A->Y halved at a grid point neither re-simulated point reads (the
    off-grid point's four neighbours, the edge point): integrity's monotonic check catches it."""
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    cell = by_name(CELL)
    i, j = 5, 2
    _, _, (oi, oj) = recheck.off_grid(cell)
    assert (i, j) not in [(oi + a, oj + b) for a in (0, 1) for b in (0, 1)] + [(0, len(nldm.LOADS_PF_X1) - 1)]
    bad = _integrity(tmp_path, plant(text, CELL, 'related_pin : "A"', i, j), text, CELL)
    assert planted(f"{CELL} A->Y cell_rise[{i}][{j}] halved", "Liberty integrity (monotonic)",
                   any("A->Y cell_rise" in b and "never faster" in b for b in bad)), bad


def test_planted_wrong_function_caught(tmp_path, planted):
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    a, b = _cell_block(text, CELL)
    bad_text = text[:a] + text[a:b].replace('function : "!(A&B)"', 'function : "!(A|B)"') + text[b:]
    bad = _integrity(tmp_path, bad_text, text, CELL)
    assert planted(f"{CELL} function !(A&B) written as !(A|B)", "Liberty integrity (function)",
                   any("Liberty function of Y" in x for x in bad)), bad


def test_planted_wrong_area_caught(tmp_path, planted):
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    a, b = _cell_block(text, CELL)
    bad_text = text[:a] + re.sub(r"area : ([\d.]+) ;", lambda m: f"area : {float(m.group(1)) * 1.1:g} ;",
                                 text[a:b], count=1) + text[b:]
    bad = _integrity(tmp_path, bad_text, text, CELL)
    assert planted(f"{CELL} area x 1.1", "Liberty integrity (area = LEF SIZE)",
                   any("LEF SIZE" in x for x in bad)), bad


def test_wrong_verilog_function_caught():
    verilog = integrity.verilog_functions((LIB / "wr33.v").read_text())
    verilog["wr33_a21oi_1"]["Y"] = "!((A1&B1)|A2)"
    entry = libread.read(LIB / f"wr33_{COMMITTED[0]}.lib", cells=["wr33_a21oi_1"])["wr33_a21oi_1"]
    bad = integrity.function_problems(by_name("wr33_a21oi_1"), COMMITTED[0], entry, verilog)
    assert len(bad) == 1 and "Verilog function of Y" in bad[0], bad


def test_stuck_output_names_cell_arc_corner_point(netlists, tmp_path):
    """An output that never follows its input: an error naming it all, never a table entry."""
    cell = by_name("wr33_inv_1")
    text = netlists[cell.name].read_text()
    stuck = re.sub(r"^(R\d+) A A\.t0 ", r"\1 VSS A.t0 ", text, flags=re.M)   # gate tied low
    assert stuck != text
    net = tmp_path / "stuck.spice"
    net.write_text(stuck)
    with pytest.raises(WardrowError) as e:
        nldm.characterize(cell, net, COMMITTED[0], "tt", 3.3, 27, tmp_path / "run")
    msg = str(e.value)
    assert all(s in msg for s in (cell.name, COMMITTED[0], "A->Y", "input transition", "load")), msg


def test_failed_point_writes_no_liberty(monkeypatch, tmp_path):
    """Input edges far too close for the output to settle: the run stops, no file is written."""
    monkeypatch.setattr(nldm, "HOLD", 1e-12)
    monkeypatch.setattr(nldm, "HOLD_PER_PF", 0.0)
    with pytest.raises(WardrowError) as e:
        liberty.characterize(COMMITTED[0], ["wr33_inv_1"], tmp_path / "lib", tmp_path / "build", jobs=1,
                             progress=lambda m: None)
    msg = str(e.value)
    assert all(s in msg for s in ("wr33_inv_1", COMMITTED[0], "A->Y", "input transition", "load")), msg
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


def test_unknown_corner_is_one_line_error():
    with pytest.raises(WardrowError, match="unknown corner 'tt_9v'"):
        liberty.characterize("tt_9v", ["wr33_inv_1"])


def test_planted_state_above_default_caught(tmp_path, planted):
    """One entry of a non-first state's cell_rise doubled: the default group is no longer the
    worst, and the integrity check says so."""
    cell = "wr33_a21oi_1"
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    bad = _integrity(tmp_path, plant(text, cell, 'when : "A1&!A2" ;', 0, 0, factor=2.0), text, cell)
    assert planted(f"{cell} B1->Y when A1&!A2 cell_rise[0][0] doubled", "Liberty integrity (default = worst)",
                   any("B1->Y cell_rise: the default group is not the worst state at point [0][0]" in b
                       for b in bad)), bad


def test_planted_edit_caught_by_provenance(tmp_path):
    """Any edit after characterization, even one no physics check sees, breaks the content digest."""
    text = (LIB / f"wr33_{COMMITTED[0]}.lib").read_text()
    bad = _integrity(tmp_path, plant(text, CELL, 'related_pin : "A"', 3, 3, factor=1.01), text, CELL)
    assert bad == [f"wr33_{COMMITTED[0]}.lib: edited after characterization (content digest does not match)"], bad
