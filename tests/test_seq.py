"""Sequential cells: characterization (wardrow.char.seq), Liberty groups, integrity and
re-simulation, the Verilog model and the logic check of a flop.

The flip-flops (cells.FLOPS) are library cells: characterized on their extracted netlist
(wardrow.char.netlists). A full 7 x 7 characterization takes tens of minutes per corner, so the
Liberty here is characterized on a 2 x 2 grid (the method is the same at every point; the
re-check reads its points inside that grid)."""
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wardrow import WardrowError
from wardrow.cells import CELLS, FLOPS, Flop, by_name
from wardrow.char import integrity, liberty, libread, netlists, nldm, recheck, seq
from wardrow.char.seqbench import Search

FLOP = by_name("wr33_dfrbp_1", FLOPS)
CORNER = "tt_3p30v_27c"
STA_BAD = re.compile(r"warning|error|not found|black box|no table models|table template", re.I)
SMALL = dict(SLEWS_NS=(0.1, 0.4), LOADS_PF_X1=(0.005, 0.035), CAP_POINT=(1, 0))
JOBS = int(os.environ.get("JOBS", "2"))


def test_roles_states_and_tasks():
    r = seq.roles(FLOP)
    assert (r.clk, r.d, r.rst, r.q, r.qn) == ("CLK", "D", "RESET_B", "Q", "Q_N")
    sts = seq.states(FLOP)
    assert len(sts) == 12 and all(st[-1] == 0 for st in sts if st[2] == 0)        # RESET_B low holds 0
    assert seq.run_events(r, seq.sequence(FLOP, "clk_q")) == [0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert seq.run_events(r, seq.sequence(FLOP, "clear")) == [0, 0, 1, 1, 0, 0, 0, 0]
    assert seq.run_events(r, seq.sequence(FLOP, "clear_clk")) == [0, 0, 1, 1, 1, 0, 0, 0, 0]
    for st in sts:
        assert seq.run_events(r, seq.state_events(FLOP, st))[-1] == st[-1]
    # 6 constraint searches, 3 pulse widths at D = 0 and D = 1, clock-to-output and the reset arc
    # at both clock levels per output, leakage
    assert len(seq.tasks(FLOP)) == 6 + 3 * 2 + 3 * 2 + 1


def test_unsupported_flop_is_one_line_error():
    bad = FLOP.__class__(**{**FLOP.__dict__, "ff": Flop(clocked_on="CLK", next_state="D", clear="RESET_B")})
    with pytest.raises(WardrowError, match="rising-edge D flop with an active-low clear"):
        seq.roles(bad)


def _times(wave, x):
    """Every PWL time of a Wave with w_x = x (the expressions are ngspice's and Python's)."""
    out = [0.0]
    for t0, t1, _ in wave.ramps:
        out += [eval(str(t), {"abs": abs, "w_x": x}) for t in (t0, t1)]
    return out


@pytest.mark.parametrize("kind,edge", list(seq.CONSTRAINTS) + [(k, d) for k in seq.PULSES for d in seq.START[k]])
def test_search_waveforms_in_time_order(kind, edge):
    """At both ends and the middle of every bracket, at the extreme transitions, every source's
    PWL times increase, the responding edge lies inside the transient and the fixed edges do not move."""
    for a, b in itertools.product((nldm.SLEWS_NS[0], nldm.SLEWS_NS[-1]), repeat=2):
        s = seq._search(FLOP, 3.3, kind, edge, a, None if kind in seq.PULSES else b)
        assert isinstance(s, Search) and s.lo < s.hi and s.t_from < s.t_resp < s.t_end
        for x in (s.lo, (s.lo + s.hi) / 2, s.hi):
            for pin, w in s.waves.items():
                t = _times(w, x)
                assert all(u < v for u, v in zip(t, t[1:])), (kind, edge, a, b, x, pin, t)
                assert t[-1] < s.t_end, (kind, pin, t[-1], s.t_end)


def test_benches_deterministic(tmp_path):
    """The same search and the same clock-to-output point twice: the same numbers."""
    net = netlists.schematic(FLOP, tmp_path / "net")
    runs = [(seq.search_bench(FLOP, net, CORNER, "setup", "rise", tmp_path / f"s{k}", points=[(0.1, 0.2)]),
             seq.sequence_bench(FLOP, net, CORNER, "clk_q", "Q", tmp_path / f"q{k}", points=[(0.1, 0.01)]))
            for k in (0, 1)]
    assert runs[0] == runs[1]


def _stuck(tmp_path):
    """The hand CDL with Q's inverter input tied low: Q never switches."""
    net = netlists.schematic(FLOP, tmp_path / "net")
    text = net.read_text()
    stuck = re.sub(r"^(XM[NP]16 Q) qb ", r"\1 VSS ", text, flags=re.M)
    assert stuck != text
    net.write_text(stuck)
    return net


def test_stuck_output_names_cell_arc_corner_point(tmp_path):
    with pytest.raises(WardrowError) as e:
        seq.sequence_bench(FLOP, _stuck(tmp_path), CORNER, "clk_q", "Q", tmp_path / "run", points=[(0.2, 0.01)])
    msg = str(e.value)
    assert all(s in msg for s in (FLOP.name, CORNER, "CLK->Q", "input transition 0.2 ns", "load 0.01 pF")), msg


def test_search_that_never_fails_stops(tmp_path, monkeypatch):
    """A bracket whose failing end still passes (LATE moved before the clock) is an error naming
    the cell, the check, the corner and the point, never a number."""
    monkeypatch.setattr(seq, "LATE", -1.5e-9)
    net = netlists.schematic(FLOP, tmp_path / "net")
    with pytest.raises(WardrowError) as e:
        seq.search_bench(FLOP, net, CORNER, "setup", "rise", tmp_path / "run", points=[(0.1, 0.1)])
    msg = str(e.value)
    assert all(s in msg for s in (FLOP.name, CORNER, "setup (rise", "D transition 0.1 ns", "never fails")), msg


def test_failed_flop_writes_no_liberty(tmp_path, monkeypatch):
    """The flop's netlist swapped for its hand CDL with the Q driver's gate on VSS (Q stuck
    high): the run stops naming the flop and writes no Liberty."""
    real = netlists.prepare

    def stuck(cells, build, *args, **kw):
        nets, areas = real(cells, build, *args, **kw)
        path = netlists.schematic(FLOP, Path(build) / "stuck")
        text = path.read_text()
        path.write_text(re.sub(r"^(XM[NP]16 Q) qb ", r"\1 VSS ", text, flags=re.M))
        assert path.read_text() != text
        nets[FLOP.name] = path
        return nets, areas
    monkeypatch.setattr(netlists, "prepare", stuck)
    for k, v in SMALL.items():
        monkeypatch.setattr(nldm, k, v)
    with pytest.raises(WardrowError, match=FLOP.name):
        liberty.characterize(CORNER, [FLOP.name], tmp_path / "lib", tmp_path / "build", jobs=JOBS, progress=lambda m: None)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


# ---- a flop Liberty on a small grid, read by OpenSTA, checked and re-simulated ------------------

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """(Liberty path, netlists {cell: path}) of wr33_dfrbp_1 with inv_1 and nand2_1 at tt on the
    2 x 2 grid SMALL; the grid and the re-check's interval stay patched for this module."""
    mp = pytest.MonkeyPatch()
    for k, v in SMALL.items():
        mp.setattr(nldm, k, v)
    mp.setattr(recheck, "INTERVAL", (0, 0))
    base = tmp_path_factory.mktemp("seqlib")
    names = [FLOP.name, "wr33_inv_1", "wr33_nand2_1"]
    paths, dt = liberty.characterize(CORNER, names, base / "lib", base / "build", jobs=JOBS,
                                     progress=lambda m: print(m, flush=True))
    print(f"characterized {names} on a 2 x 2 grid in {dt:.0f} s")
    nets = {n: base / "build" / "extract" / n / f"{n}.spice" for n in names}
    yield paths[CORNER], nets
    mp.undo()


def _sta(tmp_path, lib, body):
    if not shutil.which("sta"):
        pytest.fail("sta not on PATH")
    script = tmp_path / "sta.tcl"
    script.write_text(f"read_liberty {lib}\n{body}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300)
    return p.returncode, p.stdout + p.stderr


def test_opensta_times_register_path(small, tmp_path):
    """flop -> inv -> nand2 -> flop with a 687.5 MHz clock: OpenSTA reads the flop without a
    warning and reports setup and hold slack, recovery and removal, and the clock pulse width
    check, each from our tables."""
    lib, _ = small
    cases = liberty.ROOT / "tests" / "cases"
    rc, log = _sta(tmp_path, lib, f"read_verilog {cases / 'sta_seq.v'}\nlink_design sta_seq\n"
                                  f"read_sdc {cases / 'sta_seq.sdc'}\n"
                                  "puts WR-SETUP\nreport_checks -path_delay max -to f2/D\n"
                                  "puts WR-HOLD\nreport_checks -path_delay min -to f2/D\n"
                                  "puts WR-REC\nreport_checks -path_delay max -to f2/RESET_B\n"
                                  "puts WR-REM\nreport_checks -path_delay min -to f2/RESET_B\n"
                                  "puts WR-MPW\nreport_check_types -min_pulse_width -verbose\nputs WR-END\n")
    assert rc == 0 and not [l for l in log.splitlines() if STA_BAD.search(l)], log
    part = {k: log[log.index(f"WR-{k}"):] for k in ("SETUP", "HOLD", "REC", "REM", "MPW")}
    for k, what in (("SETUP", "library setup time"), ("HOLD", "library hold time"), ("REC", "library recovery time"),
                    ("REM", "library removal time"), ("MPW", "required pulse width (high)")):
        assert what in part[k] and "slack" in part[k], (k, part[k][:800])
    data = libread.read(lib)[FLOP.name]
    setup = data["checks"][("CLK", "D", "setup_rising")]["tables"]
    lo = min(float(v.min()) for v in (t[2] for t in setup.values()))
    hi = max(float(v.max()) for v in (t[2] for t in setup.values()))
    got = -float(re.search(r"(-?[\d.]+)\s+[-\d.]+\s+library setup time", part["SETUP"]).group(1))
    assert lo - 0.2 < got < hi + 0.2, (got, lo, hi)      # read from our table (extrapolated a little)


def test_subset_library_beside_the_library(small, tmp_path):
    """A subset's library is named apart (wr33_<corner>_subset), so OpenSTA reads it beside the
    committed library without a warning: the flops before they are in CELLS."""
    lib, _ = small
    assert liberty.library_name(CORNER, list(CELLS)) == f"wr33_{CORNER}"
    assert liberty.library_name(CORNER, [FLOP]) == f"wr33_{CORNER}_subset"
    committed = liberty.ROOT / "lib" / f"wr33_{CORNER}.lib"
    rc, log = _sta(tmp_path, committed, f"read_liberty {lib}\nreport_lib_cell {FLOP.name}\n")
    assert rc == 0 and not [l for l in log.splitlines() if STA_BAD.search(l)] and f"Cell {FLOP.name}" in log, log


def test_flop_liberty_integrity(small, view):
    """No problem against the committed Verilog view; the area is the layout's (LEF SIZE)."""
    lib, nets = small
    texts = {n: p.read_text() for n, p in nets.items()}
    bad = integrity.check(lib, cells=list(nets), netlists=texts, verilog_text=view[0].read_text())
    assert not bad, "\n".join(bad)
    d = libread.read(lib)[FLOP.name]
    assert d["ff"] == dict(names=("IQ", "IQN"), clocked_on="CLK", next_state="D", clear="!RESET_B")
    assert d["clocks"] == ["CLK"] and d["functions"] == {"Q": "IQ", "Q_N": "IQN"}
    assert netlists.has_layout(FLOP)
    assert d["area"] == pytest.approx(integrity.lef_sizes(integrity.LEF.read_text())[FLOP.name], rel=1e-5)


def _edit(lib, tmp_path, old, new, count=1):
    text = lib.read_text()
    a = text.index(f"  cell ({FLOP.name}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    part = text[a:b].replace(old, new, count)
    assert part != text[a:b], f"the planted fault changed nothing ({old!r})"
    path = tmp_path / lib.name
    path.write_text(text[:a] + part + text[b:])
    return path


def test_planted_wrong_next_state_caught(small, view, tmp_path, planted):
    lib, nets = small
    bad = integrity.check(_edit(lib, tmp_path, 'next_state : "D"', 'next_state : "!D"'), cells=[FLOP.name],
                          verilog_text=view[0].read_text())
    assert planted(f"{FLOP.name} ff next_state D written as !D", "Liberty integrity (ff group)",
                   any("ff next_state" in b for b in bad)), bad


def test_planted_clear_arc_as_combinational_caught(small, view, tmp_path, planted):
    lib, _ = small
    bad = integrity.check(_edit(lib, tmp_path, "timing_type : clear ;", "timing_type : combinational ;"),
                          cells=[FLOP.name], verilog_text=view[0].read_text())
    assert planted(f"{FLOP.name} RESET_B->Q clear arc written as combinational", "Liberty integrity (groups)",
                   any("the description implies" in b for b in bad)), bad


@pytest.mark.parametrize("arc", [("RESET_B", "Q_N", "preset"), ("RESET_B", "Q", "clear")])
def test_planted_reset_arc_of_one_clock_level_caught(small, planted, arc):
    """The reset arcs have one group per clock level and an unconditional group that bounds both:
    the unconditional group holding the clock-low level's tables (the best state given for the
    worst) is caught, and so is a clock level's group left out."""
    import copy
    from wardrow.char import seqcheck
    lib, _ = small
    entry = libread.read(lib)[FLOP.name]
    assert seqcheck.reset_state_problems(FLOP, CORNER, entry) == []
    low = copy.deepcopy(entry)
    low["checks"][arc]["tables"] = low["check_states"][arc]["!CLK"]["tables"]
    found = seqcheck.reset_state_problems(FLOP, CORNER, low)
    assert planted(f"{FLOP.name} {arc[0]}->{arc[1]} {arc[2]}: unconditional group = the clock-low group",
                   "Liberty integrity (reset arc per clock level)",
                   found and all("pointwise worst" in b for b in found)), found
    gone = copy.deepcopy(entry)
    del gone["check_states"][arc]["CLK"]
    assert any("per clock level" in b for b in seqcheck.reset_state_problems(FLOP, CORNER, gone))


def test_planted_hold_window_caught(small, view, tmp_path, planted):
    """A hold value of -1 ns: setup + hold would be a negative window, which no flop has."""
    lib, _ = small
    text = lib.read_text()
    a = text.index("timing_type : hold_rising ;", text.index(f"  cell ({FLOP.name})"))
    m = re.compile(r'"(-?[\d.e-]+),').search(text, a)
    path = tmp_path / lib.name
    path.write_text(text[:m.start(1)] + "-1" + text[m.end(1):])
    bad = integrity.check(path, cells=[FLOP.name], verilog_text=view[0].read_text())
    assert planted(f"{FLOP.name} hold_rising[0][0] = -1 ns", "Liberty integrity (setup-hold window)",
                   any("negative window" in b for b in bad)), bad


def test_recheck_and_planted_setup_halved(small, tmp_path, planted):
    """The re-simulation (clock-to-Q of Q at an off-grid and a table-edge point, setup of a rising
    and a falling D at an off-grid and a table-edge point, every leakage state with VDD at ground)
    finds the clean file within 10 % and catches a setup value halved where it reads."""
    lib, nets = small
    clean = recheck.recheck([lib], [FLOP.name], build=tmp_path / "clean", jobs=JOBS,
                            netlists={FLOP.name: nets[FLOP.name]}, progress=print)
    assert not clean, "\n".join(clean)
    text = lib.read_text()
    a = text.index("timing_type : setup_rising ;", text.index(f"  cell ({FLOP.name})"))
    m = re.compile(r'"(-?[\d.e-]+),').search(text, a)
    path = tmp_path / lib.name
    path.write_text(text[:m.start(1)] + repr(float(m.group(1)) / 2) + text[m.end(1):])
    bad = recheck.recheck([path], [FLOP.name], build=tmp_path / "planted", jobs=JOBS,
                          netlists={FLOP.name: nets[FLOP.name]}, progress=print)
    assert planted(f"{FLOP.name} setup_rising rise_constraint[0][0] halved", "re-simulation (setup)",
                   bad and all("setup (rise of D)" in b for b in bad)), bad


# ---- the Verilog model (Icarus, yosys) and the logic check of the flop ------------------------

@pytest.fixture(scope="module")
def view():
    """(path of the committed Verilog view lib/wr33.v, {flop: figures}): the flops' specify
    figures as the typical Liberty gives them (wardrow.views.verilog.figures)."""
    from wardrow.views.verilog import OUT, figures
    return OUT, figures(FLOPS)


def test_view_generator_with_flops_in_cells(view):
    """The committed view rendered afresh from the typical Liberty is the committed file byte for
    byte, and the flops' specify blocks hold the paths and the checks with those figures."""
    from wardrow.views.verilog import figures, render
    path, timing = view
    text = path.read_text()
    assert render(CELLS, figures(CELLS)) == text, "lib/wr33.v is stale (run make verilog)"
    mods = {m.group(1): m.group(0) for m in re.finditer(r"^module (\w+).*?^endmodule$", text, re.M | re.S)}
    assert set(mods) == {c.name for c in CELLS} and {f.name for f in FLOPS} <= set(mods)
    for f in FLOPS:
        m, t = mods[f.name], timing[f.name]
        assert "assign Q = IQ;" in m and "assign Q_N = ~IQ;" in m
        for src, o in (("posedge CLK", "Q"), ("posedge CLK", "Q_N"), ("negedge RESET_B", "Q"), ("negedge RESET_B", "Q_N")):
            pin = src.split()[1]
            want = tuple(f"{max(v, 0):.3f}" for v in t["paths"][(pin, o)])
            assert re.search(rf"\({src} => \({o} \+?: \w+\)\) = \({want[0]}, {want[1]}\);", m), (f.name, src, o, want)
        for check, name in (("$setup", "setup"), ("$hold", "hold"), ("$recovery", "recovery"), ("$removal", "removal")):
            assert re.search(rf"\{check}\(.*, {max(t['checks'][name], 0):.3f}, notifier\);", m), (f.name, check)
        assert len(re.findall(r"\$width\(", m)) == 3


def test_view_yosys_reads_without_warning(view):
    if not shutil.which("yosys"):
        pytest.fail("yosys not on PATH")
    path, _ = view
    p = subprocess.run(["yosys", "-p", f"read_verilog -lib {path}"], capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "warning" not in log.lower(), [l for l in log.splitlines() if "arning" in l]
    assert set(re.findall(r"representation for module `\\(\w+)'", log)) == {c.name for c in CELLS}


def _icarus(path, tmp_path, body, flops=1):
    """Run a bench of `flops` wr33_dfrbp_1 (the first gets CLK, D, RESET_B; each next one the
    previous one's Q as D) on the view; return its printed lines."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog not on PATH")
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg CLK, D, RESET_B;", f"  wire [{flops - 1}:0] Q, QN;"]
    for k in range(flops):
        tb.append(f"  wr33_dfrbp_1 f{k} (.CLK(CLK), .D({'D' if k == 0 else f'Q[{k - 1}]'}), .RESET_B(RESET_B), "
                  f".Q(Q[{k}]), .Q_N(QN[{k}]));")
    tb += ["  initial begin", "    #0.001 CLK = 0; D = 0; RESET_B = 0;"] + [f"    {l}" for l in body]
    tb += ["    $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    c = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(path), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    return subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout.splitlines()


def _show(label):
    return f'$display("{label} %b %b", Q, QN);'


def test_view_clean_sequence_has_no_x(view, tmp_path):
    """Reset, release, then D = 1, 1, 0, 1, 0 with wide margins: never an X, Q follows D."""
    lines = ["#5 RESET_B = 1;"]
    for d in (1, 1, 0, 1, 0):
        lines += [f"#5 D = {d};", "#5 CLK = 1;", "#5 CLK = 0;", "#1 " + _show(f"D{d}")]
    got = [l.split() for l in _icarus(view[0], tmp_path, lines) if l.startswith("D")]
    assert [(l[1], l[2]) for l in got] == [(l[0][1], "0" if l[0][1] == "1" else "1") for l in got] and len(got) == 5


def _violation(view, tmp_path, lines):
    """Q and Q_N after `lines` (run after a reset, its release and a capture of 1)."""
    pre = ["#5 RESET_B = 1;", "#5 D = 1;", "#5 CLK = 1;", "#5 CLK = 0;", "#1 " + _show("BEFORE")]
    out = {l.split()[0]: l.split()[1:] for l in _icarus(view[0], tmp_path, pre + lines + ["#3 " + _show("AFTER")])}
    assert out["BEFORE"] == ["1", "0"], out
    return out["AFTER"]


def _limit(view, name):
    return max(view[1]["wr33_dfrbp_1"]["checks"][name], 0.0)


PAST = 0.002        # ns: a case this far past a check's limit must give X, this far inside must not


def test_view_setup_violation_gives_x(view, tmp_path):
    s = _limit(view, "setup")
    assert s > 0.05
    assert _violation(view, tmp_path, [f"#5 D = 0;", f"#{s - PAST:.4f} CLK = 1;", "#5 CLK = 0;"]) == ["x", "x"]
    assert _violation(view, tmp_path, [f"#5 D = 0;", f"#{s + PAST:.4f} CLK = 1;", "#5 CLK = 0;"]) == ["0", "1"]


def test_view_hold_check(view, tmp_path):
    """D changing inside the hold limit after the edge gives X; at the edge's own time step (a
    zero-delay netlist) or past the limit it does not."""
    h = _limit(view, "hold")
    if h > PAST:        # as removal below: a limit of 0 has no time just past it
        assert _violation(view, tmp_path, ["#5 D = 0;", "#5 CLK = 1;", f"#{h - PAST:.4f} D = 1;", "#5 CLK = 0;"]) == ["x", "x"]
    assert _violation(view, tmp_path, ["#5 D = 0;", "#5 CLK = 1; D <= 1;", "#5 CLK = 0;"]) == ["0", "1"]
    assert _violation(view, tmp_path, ["#5 D = 0;", "#5 CLK = 1;", f"#{h + PAST:.4f} D = 1;", "#5 CLK = 0;"]) == ["0", "1"]


def test_view_recovery_and_removal(view, tmp_path):
    r, m = _limit(view, "recovery"), _limit(view, "removal")
    assert r > 0.05
    reset = ["#5 RESET_B = 0;", "#5 D = 1;"]
    assert _violation(view, tmp_path, reset + ["#5 RESET_B = 1;", f"#{r - PAST:.4f} CLK = 1;", "#5 CLK = 0;"]) == ["x", "x"]
    assert _violation(view, tmp_path, reset + ["#5 RESET_B = 1;", f"#{r + PAST:.4f} CLK = 1;", "#5 CLK = 0;"]) == ["1", "0"]
    if m > PAST:        # a removal limit of 0 has no time just past it: the release in the edge's step is legal
        assert _violation(view, tmp_path, reset + ["#5 CLK = 1;", f"#{m - PAST:.4f} RESET_B = 1;", "#5 CLK = 0;"]) == ["x", "x"]
    assert _violation(view, tmp_path, reset + ["#5 CLK = 1;", f"#{m + PAST:.4f} RESET_B = 1;", "#5 CLK = 0;"]) == ["0", "1"]


@pytest.mark.parametrize("pulse", ["width_high", "width_low", "width_rst"])
def test_view_pulse_width_violation_gives_x(view, tmp_path, pulse):
    w = _limit(view, pulse)
    assert w > 0.05
    short, wide = f"{w - PAST:.4f}", f"{w + PAST:.4f}"
    seqs = {"width_high": lambda t: ["#5 D = 0;", "#5 CLK = 1;", f"#{t} CLK = 0;"],
            "width_low": lambda t: ["#5 D = 0;", "#5 CLK = 1;", "#5 CLK = 0;", f"#{t} CLK = 1;", "#5 CLK = 0;"],
            "width_rst": lambda t: ["#5 RESET_B = 0;", f"#{t} RESET_B = 1;"]}
    assert _violation(view, tmp_path, seqs[pulse](short)) == ["x", "x"], pulse
    assert _violation(view, tmp_path, seqs[pulse](wide)) in (["0", "1"], ["1", "0"]), pulse


def test_view_zero_delay_shift_register_has_no_x(view, tmp_path):
    """Three flops in a chain, no delays anywhere: D of the next flop changes in the time step of
    the edge that launched it, and that is no hold violation."""
    lines = ["#5 RESET_B = 1;"]
    for d in (1, 0, 1, 1, 0, 0):
        lines += [f"#5 D = {d};", "#5 CLK = 1;", "#5 CLK = 0;", "#1 " + _show("S")]
    got = [l.split()[1] for l in _icarus(view[0], tmp_path, lines, flops=3) if l.startswith("S")]
    assert got == ["001", "010", "101", "011", "110", "100"], got     # Q[2:0]: the last three D, newest right


def test_flop_logic_against_view(view, tmp_path):
    """The flop (hand CDL until its layout exists) at tt and ss: a reset, its release and a
    clocked sequence (both D values, both Q edges, holds, a reset pulse on a 1) against Icarus."""
    from wardrow.char.logic import seq_bench
    net = netlists.schematic(FLOP, tmp_path / "net")
    for corner in ("tt", "ss"):
        n, fails = seq_bench(FLOP, net, view[0], corner, tmp_path / corner)
        assert n > 20 and not fails, fails


def test_planted_reset_cut_fails_logic(view, tmp_path, planted):
    """RESET_B no longer reaches the output latch (qb's NAND3 gets VDD for RESET_B): a reset with Q
    high leaves it high."""
    from wardrow.char.logic import seq_bench
    net = netlists.schematic(FLOP, tmp_path / "net")
    text = net.read_text()
    cut = re.sub(r"^(XM[NP]15 \S+) RESET_B ", r"\1 VDD ", text, flags=re.M)
    assert cut != text
    net.write_text(cut)
    n, fails = seq_bench(FLOP, net, view[0], "tt", tmp_path / "tt")
    assert planted(f"{FLOP.name} RESET_B cut from the output latch", "logic (flop sequence vs Verilog)",
                   any("Q " in f or "Q =" in f for f in fails)), fails


def test_datasheet_page_of_a_flop(small, monkeypatch):
    """The datasheet code on a flop (its Liberty read for every corner a page reads; the size
    estimated, as no LEF holds it yet): leakage per input state and stored value, the clock and
    reset arcs, the timing checks, the delay plot, the kit's own dfrbp beside it."""
    from wardrow.datasheet import compare, facts, pages, plot
    monkeypatch.setattr(facts, "SMALL", 0)            # the 2 x 2 grid's loads
    monkeypatch.setattr(facts, "LARGE", 1)
    lib, _ = small
    entry = libread.read(lib)
    data = {c: entry for c in set(facts.CORNERS) | set(facts.TIMING)}
    site = 0.48
    page = pages.cell_page(FLOP, data, (netlists.estimated_area(FLOP) / 5.88, 5.88), site)
    assert "IQ takes D at the rising edge of CLK; RESET_B low clears it" in page
    assert "| CLK | D | RESET_B | IQ | Q | Q_N |" in page
    assert len(re.findall(r"^\| [01] \| [01] \| [01] \| [01] \| [01] \| [01] \|", page, re.M)) == 12
    for row in ("setup, D rise / fall", "hold, D rise / fall", "recovery, RESET_B release", "removal, RESET_B release",
                "minimum pulse width, CLK high / low", "minimum pulse width, RESET_B low", "CLK -> Q", "RESET_B -> Q_N"):
        assert f"| {row} |" in page, row
    assert "<polyline" in plot.delay_svg(FLOP, data)
    match, kit = compare.read_kit([FLOP])
    assert match[FLOP.name] == "sg13g2_dfrbp_1"
    row = compare.rows([FLOP], data, match, kit)[0]
    assert row[5] == "sg13g2_dfrbp_1" and "-" not in row[2:5] + row[6:9], row
