"""Block flow: the M/A counter decode, the whole counter with its registers
and a block of every cell, synthesised onto our Liberty, placed and routed by OpenROAD (the
counter with a clock tree of our buffers and hold repair), merged with our GDS, clean in the kit
DRC, matching in the kit LVS; the decode and the counter simulated against their reference
model; planted faults caught."""
import re
import shutil
from pathlib import Path

import pytest

from wardrow import ROOT, WardrowError
from wardrow.cells import CELLS
from wardrow.char import libread
from wardrow.flow import __main__ as flow_cli
from wardrow.flow import applied, blocks, run, sim, timing, utilreport
from wardrow.gds import write_library
from test_limits_flow import liberty_leakage

CASES = ROOT / "tests" / "cases"
DIVIDE = {(12, 4): 100, (11, 2): 90, (13, 6): 110}


@pytest.fixture(scope="module")
def flow_root(tmp_path_factory):
    return tmp_path_factory.mktemp("flow")


@pytest.fixture(scope="module")
def flow_gds(flow_root, library, rules):
    """The library GDS, wanted only by the merge: place and route run on the views (LEF,
    Liberty) while the library is still being generated."""
    return write_library(flow_root / "wardrow33.gds", [g for _, _, g in library[1].values()], rules)


def implement(block, flow_root, request, **kw):
    """run.implement with the library GDS asked for only when the merge needs it."""
    r = run.place_and_route(block, flow_root, **kw)
    run.merge(r, request.getfixturevalue("flow_gds"))
    return r


@pytest.fixture(scope="module")
def decode(flow_root, request):
    return implement(blocks.demo(), flow_root, request)


@pytest.fixture(scope="module")
def counter(flow_root, request):
    """The whole counter, placed, clock tree built, routed and merged once for every test below."""
    return implement(blocks.counter(), flow_root, request)


@pytest.fixture(scope="module")
def allcells(flow_root, request):
    return implement(blocks.allcells(flow_root / "allcells"), flow_root, request)


@pytest.fixture(scope="module")
def util085(flow_root, request):
    """The ~4000 um2 core-sizing block at utilisation 0.85 (P&R and merge: about 80 s on 2 cores;
    kit DRC and LVS of it at 0.78 and 0.85 are in docs/reports/flow_util.md, make flowutil)."""
    return implement(blocks.util_block(0.85), flow_root, request)


def masters(netlist):
    return set(re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist.read_text(), re.M)) - {"module"}


def test_rail_width_from_lef():
    assert run.rail_width() == pytest.approx(0.26)


def test_unknown_block_is_one_line_error(tmp_path):
    with pytest.raises(WardrowError, match="unknown block 'nope'"):
        blocks.get("nope", tmp_path)


@pytest.mark.parametrize("args, msg", [
    (["--period", "0"], "--period 0: the clock period must be a positive"),
    (["--period", "-1.5"], "--period -1.5: the clock period must be a positive"),
    (["--period", "fast"], "--period fast: the clock period must be a positive"),
    (["--util", "1"], "--util 1: the utilisation must lie strictly between 0 and 1"),
    (["--util", "0"], "--util 0: the utilisation must lie strictly between 0 and 1"),
    (["--util", "0.9x"], "--util 0.9x: the utilisation must lie strictly between 0 and 1")])
def test_bad_period_or_util_is_one_line_error(args, msg, capsys, tmp_path):
    assert flow_cli.main(args + ["--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and msg in err
    assert not any(tmp_path.iterdir())


def test_period_and_util_accepted():
    assert blocks.check_options("2.5", "0.85") == (2.5, 0.85)
    assert blocks.check_options() == (None, None)


def test_dont_use_is_taps_fillers_ties_only():
    names = set(run.dont_use().split())
    schmitts = {c.name for c in CELLS if c.base.startswith("schmitt_")}
    assert names == {c.name for c in CELLS if c.kind in ("tap", "fill")} | {"wr33_tiehi", "wr33_tielo"} | schmitts
    assert not any(n.startswith(("wr33_inv_", "wr33_buf_", "wr33_nand2_")) for n in names)


def test_decode_synthesised_at_ss_with_delay_target(decode):
    log = (decode.out / "yosys.log").read_text()
    assert "wr33_ss_2p97v_125c.lib" in log and "wr33_tt_" not in log
    assert f"&nf -D {int(blocks.PERIOD * 1000 + 0.5)}" in log   # Tcl rounds half up: 1455 ps


def test_decode_maps_onto_wr33_only(decode):
    for suffix in (".synth.v", ".routed.v"):
        used = masters(decode.path(suffix))
        assert used and all(m.startswith("wr33_") for m in used), used


def test_decode_drc_clean(decode):
    assert run.drc(decode) == {}


def test_decode_lvs_match(decode):
    assert run.lvs(decode)


@pytest.mark.parametrize("suffix", [".synth.v", ".routed.v"])
def test_decode_divides(decode, suffix):
    vec_bad, ratios, div_bad = sim.run_all(decode.path(suffix), decode.out / "sim" / suffix.strip("."))
    assert vec_bad == [] and div_bad == []
    assert len(ratios) == len(sim.reference().settings()) == 99
    for setting, n in DIVIDE.items():
        assert ratios[setting] == [n] * 3


def test_planted_wrong_gate_caught_by_simulation(decode, tmp_path):
    text = decode.path(".synth.v").read_text()
    assert "wr33_nand2_1 " in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("wr33_nand2_1 ", "wr33_nor2_1 ", 1))
    assert sim.check_vectors(sim.simulate("tb_exhaustive", bad, tmp_path), sim.reference())


def test_planted_swapped_net_caught_by_lvs(decode, tmp_path):
    text = decode.path(".lvs.cdl").read_text()
    m = re.search(r"^(X\S+) (\S+) (\S+) VDD VSS wr33_inv_1$", text, re.M)
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text[:m.start()] + f"{m.group(1)} {m.group(3)} {m.group(2)} VDD VSS wr33_inv_1" + text[m.end():])
    assert not run.lvs(decode, cdl=bad, run_dir=tmp_path / "lvs")


@pytest.mark.cost(60)
def test_planted_rail_width_caught_by_drc(flow_root, request):
    """Followpins at 0.44 um (not the cells' 0.26 um): OpenROAD routes it without complaint."""
    b = blocks.demo()
    b.name = "ma_decode_rail044"
    r = implement(b, flow_root, request, rail_w=0.44)
    v = run.drc(r)
    assert any(k.startswith("M1.") for k in v), v


def test_decode_timing_reported(decode):
    res = timing.sta(decode)
    assert set(res) == set(timing.CORNERS)
    for r in res.values():
        assert r["arrival"] > 0 and r["required"] == pytest.approx(blocks.PERIOD, abs=1e-3)
        assert r["slack"] == pytest.approx(r["required"] - r["arrival"], abs=2e-3)
    assert res["ss_2p97v_125c"]["arrival"] > res["tt_3p30v_27c"]["arrival"]
    assert "| worst path |" in timing.report(decode, res)


def test_decode_meets_687p5MHz_at_ss(decode):
    """Issue 10: the routed decode closes 1.4545 ns at ss_2p97v_125c on the routed wires' parasitics."""
    res = timing.sta(decode)["ss_2p97v_125c"]
    assert res["required"] == pytest.approx(1.4545, abs=1e-3)
    assert timing.slack_met(res["slack"]), f"ss slack {res['slack']:.3f} ns ({res['start']} -> {res['end']})"


def test_decode_timing_from_routed_wires(decode):
    """The SPEF OpenSTA reads is OpenRCX's on the detailed routes: every extracted net, with
    coupling capacitances (estimate_parasitics writes none)."""
    nets = int(re.search(r"RCX-0045\] Extract (\d+) nets", (decode.out / "pnr.log").read_text()).group(1))
    spef = run.spef(decode, run.CORNER).read_text()
    assert spef.count("*D_NET") == nets > 0
    cap_sections = re.findall(r"^\*CAP\n(.*?)^\*RES", spef, re.M | re.S)
    coupling = [ln for sec in cap_sections for ln in sec.splitlines() if len(ln.split()) == 4]
    assert cap_sections and any(float(ln.split()[3]) > 0 for ln in coupling)


def test_each_corner_timed_on_its_rules(decode):
    """Each timing corner reads the SPEF OpenRCX extracted with the rules the specification pairs
    it with (docs/specification.md, section 4), every net of the routed block in it."""
    nets = run.spef(decode, run.CORNER).read_text().count("*D_NET")
    for c in run.STA_CORNERS:
        path = run.spef(decode, c)
        assert path.name == f"{decode.block.top}.{Path(run.RCX_RULES[c]).stem}.spef"
        assert path.read_text().count("*D_NET") == nets > 0, c


def test_decode_timed_as_specified(decode, tmp_path):
    """What OpenSTA applied, read back from OpenSTA (flow/sta.tcl: write_sdc and every net's wire
    capacitance per corner), is what docs/specification.md asks: nothing wrong, and every net of
    the SPEF of each corner's rules compared at every corner (wardrow.flow.applied)."""
    timing.sta_paths(decode, out=tmp_path)
    nets = applied.spef_totals(run.spef(decode, run.CORNER))
    spef_of = lambda rules: run.rules_spef(decode, rules)                  # noqa: E731
    assert applied.problems(decode, timing.CORNERS, tmp_path / "applied", spef_of) == []
    for c in timing.CORNERS:
        sdc_file, wire_file = applied.files(tmp_path / "applied", c)
        wires = applied.read_wires(wire_file.read_text())
        assert set(nets) <= set(wires) and sum(v > 0 for v, _ in wires.values()) == len(nets) > 40, c
        sdc = applied.read_sdc(sdc_file.read_text())
        directions = applied.ports(decode.path(".routed.v")).values()
        assert len(sdc["values"]) == sum(2 if d == "inout" else 1 for d in directions) > 20, c


def test_decode_leakage_is_the_liberty_sum(decode):
    """The decode's leakage figures (the timing report's) at ss and tt 125 C: the sum over its
    routed cells, counted here by pattern, of cell_leakage_power and of each cell's largest
    leakage_power, read from the committed Liberty by pattern."""
    cells = re.findall(r"^\s*(wr33_\w+)\s+\\?\S+\s*\(", decode.path(".routed.v").read_text(), re.M)
    got = timing.leakage(decode)
    for c in timing.LEAK_CORNERS:
        text = (ROOT / "lib" / f"wr33_{c}.lib").read_text()
        per = {m: liberty_leakage(text, m) for m in set(cells)}
        assert got[c][0] == pytest.approx(sum(per[m][0] for m in cells), rel=1e-6), c
        assert got[c][1] == pytest.approx(sum(max(per[m][1]) for m in cells), rel=1e-6), c
        assert got[c][1] > sum(min(per[m][1]) for m in cells if per[m][1]) * 1.5, c


def test_allcells_timed_as_specified(allcells, tmp_path):
    """As for the decode: the block of every cell timed with the specified constraints and its
    own routed wires at every corner (sta_paths refuses anything else)."""
    paths = timing.sta_paths(allcells, out=tmp_path)
    assert set(paths) == set(timing.CORNERS)


STA_PLANTS = [      # (what, file, text, replacement, words of the problem, corners it must name)
    ("the SPEF loop reads nothing", "sta.tcl", "foreach {name spef} $::env(WR_SPEFS) { read_spef -corner $name $spef }",
     "foreach {name spef} $::env(WR_SPEFS) { }", "wire capacitance 0/0 pF", timing.CORNERS),
    ("the output load / 10", "block.sdc", "set_load $::env(WR_LOAD) [all_outputs]",
     "set_load [expr {$::env(WR_LOAD) / 10.0}] [all_outputs]", "load of port", timing.CORNERS),
    ("no SPEF at ff only", "sta.tcl", "foreach {name spef} $::env(WR_SPEFS) { read_spef -corner $name $spef }",
     'foreach {name spef} $::env(WR_SPEFS) { if {$name != "ff_3p63v_m40c"} { read_spef -corner $name $spef } }',
     "wire capacitance 0/0 pF", ("ff_3p63v_m40c",)),
    ("the period 2e-6 long", "block.sdc", "create_clock -name vclk -period $::env(WR_PERIOD)",
     "create_clock -name vclk -period [expr {$::env(WR_PERIOD) * 1.000002}]",
     "period", timing.CORNERS),
    ("one port's max load 2e-6 high", "block.sdc", "set_load $::env(WR_LOAD) [all_outputs]",
     "set_load $::env(WR_LOAD) [all_outputs]\nset_load -max [expr {$::env(WR_LOAD) * 1.000002}] [get_ports tc]",
     "load of port tc: max rise", timing.CORNERS),
    ("one port's min input transition 2e-6 low", "block.sdc", "set_input_transition $::env(WR_INPUT_TRAN) [all_inputs]",
     "set_input_transition $::env(WR_INPUT_TRAN) [all_inputs]\n"
     "set_input_transition -min [expr {$::env(WR_INPUT_TRAN) * 0.999998}] [get_ports {mcnt[0]}]",
     "input transition of port mcnt[0]: min rise", timing.CORNERS),
    ("one port's input delay 2 fs", "block.sdc", "set_input_delay 0 -clock [all_clocks] {*}$wr_ref $wr_data_inputs",
     "set_input_delay 0 -clock [all_clocks] {*}$wr_ref $wr_data_inputs\n"
     "set_input_delay 0.000002 -clock [all_clocks] [get_ports {aprog[1]}]", "input delay of port aprog[1]",
     timing.CORNERS),
    ("an output delay of 2 fs", "block.sdc", "set_output_delay 0 -clock [all_clocks] {*}$wr_ref [all_outputs]",
     "set_output_delay 0.000002 -clock [all_clocks] {*}$wr_ref [all_outputs]", "output delay of port", timing.CORNERS),
    ("a clock uncertainty of 2 fs", "block.sdc", "set_load $::env(WR_LOAD) [all_outputs]",
     "set_load $::env(WR_LOAD) [all_outputs]\nset_clock_uncertainty 0.000002 [all_clocks]", "clock uncertainty",
     timing.CORNERS),
    ("a late derate of 1.00001", "block.sdc", "set_load $::env(WR_LOAD) [all_outputs]",
     "set_load $::env(WR_LOAD) [all_outputs]\nset_timing_derate -late 1.00001", "timing derate", timing.CORNERS),
    ("a false path", "block.sdc", "set_load $::env(WR_LOAD) [all_outputs]",
     "set_load $::env(WR_LOAD) [all_outputs]\nset_false_path -to [get_ports tc]", "set_false_path", timing.CORNERS),
]


@pytest.mark.parametrize("what, name, old, new, words, corners", STA_PLANTS, ids=[p[0] for p in STA_PLANTS])
def test_planted_sta_input_caught(decode, tmp_path, planted, what, name, old, new, words, corners):
    """The block's timing with one thing changed in a copy of flow/ (the SPEF not read, a
    constraint just past its specified value): refused, naming the thing at the corners it is
    wrong at and no other."""
    flow = tmp_path / "flow"
    shutil.copytree(run.FLOW, flow)
    text = (flow / name).read_text()
    assert text.count(old) == 1
    (flow / name).write_text(text.replace(old, new))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(WardrowError, match="otherwise than specified"):
        timing.sta_paths(decode, flow=flow, out=out)
    found = applied.problems(decode, timing.CORNERS, out / "applied", lambda rules: run.rules_spef(decode, rules))
    named = {c for c in timing.CORNERS if any(f" at {c}:" in p for p in found)}
    caught = named == set(corners) and all(words in p for p in found)
    assert planted(f"OpenSTA on the decode: {what}", "what OpenSTA applied against the specification", caught), found


def test_util_085_places_and_routes_clean(util085):
    """Today's sizing: GPL sees at most the 0.85 asked (and not far below); DRT leaves nothing
    (run.implement fails on any DRT violation)."""
    floor, gpl, drt = utilreport.pnr_figures(util085.out / "pnr.log")
    assert utilreport.util_problems(gpl, drt, 0.85) == []
    assert "placement utilisation 0.850 (asked 0.850" in floor


def test_sta_guard_catches_black_box(decode, tmp_path):
    text = decode.path(".routed.v").read_text()
    (tmp_path / f"{decode.block.top}.routed.v").write_text(text.replace("wr33_inv_1 ", "wr33_nosuch ", 1))
    shutil.copy(run.spef(decode, run.CORNER), run.spef(run.Run(decode.block, tmp_path), run.CORNER))
    with pytest.raises(WardrowError, match="OpenSTA warned: .*black box"):
        timing.sta(run.Run(decode.block, tmp_path), corners=(run.CORNER,))


def test_allcells_uses_every_cell(allcells):
    placed = set(re.findall(r"^\s*- \S+ (wr33_\w+)", allcells.path(".def").read_text(), re.M))
    assert placed == {c.name for c in CELLS} and len(placed) == len(CELLS)


def test_allcells_drc_clean(allcells):
    assert run.drc(allcells) == {}


def test_allcells_lvs_match(allcells):
    assert run.lvs(allcells)


def synth_case(name, tmp_path):
    b = blocks.Block(name, name, [CASES / f"{name}.v"])
    r = run.Run(b, tmp_path)
    return run.synth(r, run.liberty(run.CORNER))


def test_ties_and_feedthrough_mapped(tmp_path):
    used = masters(synth_case("flow_ties", tmp_path))
    assert {"wr33_tiehi", "wr33_tielo", "wr33_buf_2"} <= used and all(m.startswith("wr33_") for m in used)


@pytest.mark.cost(30)
def test_ties_and_feedthrough_place_and_route(flow_root):
    """Ties and a port-to-port buffer through trial and final repair (two repair_design calls in
    one OpenROAD process crashed here): every one survives into the routed netlist."""
    b = blocks.Block("flow_ties", "flow_ties", [CASES / "flow_ties.v"])
    r = run.Run(b, flow_root / "flow_ties")
    r.out.mkdir(parents=True, exist_ok=True)
    lib = run.liberty(run.CORNER)
    run.synth(r, lib)
    run.pnr(r, lib)
    assert {"wr33_tiehi", "wr33_tielo", "wr33_buf_2"} <= masters(r.path(".routed.v"))
    assert r.path(".trial.v").is_file() and run.spef(r, run.CORNER).is_file()


def instances_of(netlist):
    """{instance: (master, {pin: net})} of a gate-level Verilog netlist (cells only; an escaped
    name without its backslash, as OpenSTA prints it)."""
    found = re.finditer(r"^\s*(wr33_\w+)\s+\\?(\S+)\s*\((.*?)\);", netlist.read_text(), re.M | re.S)
    return {m.group(2): (m.group(1), dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))) for m in found}


def test_flops_map_onto_the_library_flop(tmp_path):
    """A plain and a resettable register both become wr33_dfrbp_1 (the plain one's reset tied high)."""
    cells = instances_of(synth_case("flow_dff", tmp_path))
    flops = [pins for master, pins in cells.values() if master == "wr33_dfrbp_1"]
    ties = {pins["Y"] for master, pins in cells.values() if master == "wr33_tiehi"}
    assert len(flops) == 2 and {p["D"] for p in flops} == {"d"} and {p["CLK"] for p in flops} == {"clk"}
    assert sorted(p["RESET_B"] in ties for p in flops) == [False, True]


@pytest.mark.parametrize("case, built", [("flow_dff_neg", "an inverted clock"), ("flow_dff_set", "D and Q inverted")])
def test_missing_flop_kinds_built_exactly(case, built, tmp_path):
    """A falling-edge or a set flop (the library has neither) is built from the reset flop by
    dfflegalize, exactly: an inverter on the clock; the complement stored and read from Q_N."""
    cells = instances_of(synth_case(case, tmp_path))
    (flop,) = [pins for master, pins in cells.values() if master == "wr33_dfrbp_1"]
    inv = {pins["Y"]: pins["A"] for master, pins in cells.values() if master == "wr33_inv_1"}
    if case == "flow_dff_neg":
        assert inv.get(flop["CLK"]) == "clk" and flop["D"] == "d" and flop["Q"] == "q"
    else:
        assert inv.get(flop["D"]) == "d" and flop["Q_N"] == "q" and flop["RESET_B"] == "set_b"


@pytest.mark.parametrize("case, why", [
    ("flow_latch", "D latches are not supported"),
    ("flow_dffsr", "async set and reset are not supported"),
    ("flow_init", "selection is not empty: a:init")])
def test_planted_storage_the_library_lacks_refused(case, why, tmp_path, planted):
    """Storage no library flop can be: a latch, a flop with both set and reset, a register with
    an initial value (a flop has none at power-up; dfflibmap would drop it silently): refused,
    one line naming it."""
    with pytest.raises(WardrowError) as e:
        synth_case(case, tmp_path)
    msg = str(e.value)
    assert planted(f"{case}.v synthesised", "synthesis refuses it", "yosys failed" in msg and why in msg), msg
    assert "\n" not in msg


def test_planted_foreign_cell_refused(tmp_path):
    with pytest.raises(WardrowError, match="yosys failed.*[Aa]ssert"):
        synth_case("flow_foreign", tmp_path)


# ---- the whole counter: registers, clock tree, routed, simulated, timed -------------------


def rtl_table(text, name):
    """{setting: value} of a `case` table `name = N'dV;` of demo/ma_counter.v (default: the last setting)."""
    table = {}
    for block in re.finditer(r"case \((\w+)\)(.*?)endcase", text, re.S):
        for keys, value in re.findall(rf"([\d', d]+|default): {name} = \d+'d(\d+);", block.group(2)):
            for k in re.findall(r"'d(\d+)", keys) if keys != "default" else ["default"]:
                table[k] = int(value)
    return table


def test_counter_tables_are_the_searched_encoding():
    """The reload tables of the RTL are those demo/ma_encoding.py derives from its searched
    encoding (LM(M): M - 1 steps before the end state; RA(A): A steps before the kept state)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("ma_encoding", ROOT / "demo" / "ma_encoding.py")
    enc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(enc)
    lm, ra = enc.tables()
    text = (ROOT / "demo" / "ma_counter.v").read_text()
    rtl_lm, rtl_ra = rtl_table(text, "lm"), rtl_table(text, "ra")
    assert {int(k): v for k, v in rtl_lm.items() if k not in ("default", "0")} | {15: rtl_lm["default"]} == lm
    assert rtl_lm["0"] == lm[1]                                  # M = 0 counts as 1
    assert {int(k): v for k, v in rtl_ra.items() if k != "default"} | {7: rtl_ra["default"]} == ra


def test_counter_maps_onto_wr33_only(counter):
    for suffix in (".synth.v", ".routed.v"):
        used = masters(counter.path(suffix))
        assert used and all(m.startswith("wr33_") for m in used), used
    flops = [m for m, _ in instances_of(counter.path(".routed.v")).values() if m.startswith("wr33_dfrbp")]
    assert len(flops) == 13


def test_counter_clock_tree_of_our_buffers(counter):
    """Every flop's clock comes through the tree CTS built, of the buffers it was given only; the
    clock port drives the root alone."""
    cells = instances_of(counter.path(".routed.v"))
    driver = {pins[out]: (name, master) for name, (master, pins) in cells.items() for out in ("Y", "X") if out in pins}
    allowed = set(run.CTS_BUFFERS.split())
    tree = {name for name in cells if name.startswith("clkbuf")}
    assert tree and {cells[n][0] for n in tree} <= allowed
    for name, (master, pins) in cells.items():
        if master.startswith("wr33_dfrbp"):
            src, src_master = driver[pins["CLK"]]
            assert src in tree and src_master in allowed, (name, src, src_master)
    roots = [n for n, (m, pins) in cells.items() if "clk" in pins.values()]
    assert roots == ["clkbuf_0_clk"] and cells[roots[0]][0] == run.CTS_ROOT


def test_counter_drc_clean(counter):
    assert run.drc(counter) == {}


def test_counter_lvs_match(counter):
    assert run.lvs(counter)


def test_counter_divides_by_every_setting(counter):
    """The routed netlist behind a behavioural prescaler, one Icarus run: every valid (M, A) from
    reset, its mc and tc cycle by cycle as the reference's and its ratio N = 8 M + A."""
    ratios, bad = sim.run_counter(counter.path(".routed.v"), counter.out / "sim" / "routed")
    assert bad == []
    assert len(ratios) == len(sim.reference().settings()) == 99
    assert sorted(r[0] for r in ratios.values()) == sorted(8 * m + a for m, a in sim.reference().settings())
    for setting, n in DIVIDE.items():
        assert ratios[setting] == [n] * 3


def test_planted_wrong_polarity_caught_by_counter_simulation(counter, tmp_path, planted):
    """One flop of the M count read from the wrong output (Q and Q_N swapped in the routed netlist)."""
    text = counter.path(".routed.v").read_text()
    m = re.search(r"(wr33_dfrbp_1 \\?sf\S*\s+\(.*?)\.Q\((\w+)\),\s*\.Q_N\((\w+)\)", text, re.S)
    assert m, "no M-count flop in the routed netlist"
    bad = tmp_path / "swapped.v"
    bad.write_text(text[:m.start(2)] + m.group(3) + text[m.end(2):m.start(3)] + m.group(2) + text[m.end(3):])
    ratios, wrong = sim.run_counter(bad, tmp_path)
    assert planted("ma_counter: Q and Q_N of an M-count flop swapped", "counter simulation", wrong), ratios


@pytest.fixture(scope="module")
def counter_paths(counter):
    return timing.sta_paths(counter)


def test_counter_timing_reported(counter, counter_paths):
    """OpenSTA on the routed counter with the clock propagated through the tree: the fastest clock
    from the worst flop-to-flop path is clock to output + logic + setup - skew, slower at ss than
    at tt; the ports are timed at a flop's clock pin, not at the clock port."""
    paths = counter_paths
    assert set(paths) == set(timing.CORNERS)
    flops = {n for n, (m, _) in instances_of(counter.path(".routed.v")).items() if m.startswith("wr33_dfrbp")}
    fastest = {}
    for c, kinds in paths.items():
        assert set(kinds) == {"max", "reg", "min", "pulse"}
        reg = kinds["reg"]
        assert reg["start"] in flops and reg["end"] in flops and reg["launch"] > 0.2
        f = timing.fastest_clock(reg, blocks.PERIOD)
        assert f["clk_to_q"] > 0 and f["logic"] > 0 and f["setup"] > 0
        assert f["period"] == pytest.approx(f["clk_to_q"] + f["logic"] + f["setup"] - f["skew"], abs=3e-3)
        assert kinds["max"]["slack"] <= reg["slack"]
        ports = [p for p in (kinds["max"], kinds["min"]) if p["start"] not in flops]
        assert all(p["launch"] > 0.2 for p in ports)
        fastest[c] = f["period"]
    assert fastest["ss_2p97v_125c"] > fastest["tt_3p30v_27c"]
    text = timing.counter_report(counter, paths)
    assert "| corner | fastest clock (ns) |" in text and f"{fastest['ss_2p97v_125c']:.3f}" in text


def test_counter_hold_met(counter_paths):
    """Hold is met at both corners on the routed wires (hold repair after the clock tree)."""
    assert timing.hold_problems(counter_paths) == []
