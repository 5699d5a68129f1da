"""Run the flow scripts on one block: synthesis, place and route, GDS merge, kit DRC, kit LVS.
Every step writes into the block's folder (build/flow/<block>/) and its own log; a failing
tool stops with one line naming the step and its log."""
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, WardrowError, proc
from ..cells import CELLS, SCHMITTS
from ..cli import write_text_atomic
from ..env import kit_env, kit_path, tool, tool_threads
from ..library import BUILD, cdl_path
from ..verify.drc import run_drc
from ..verify.lvs import run_lvs

FLOW = ROOT / "flow"
LIB_DIR = Path(os.environ.get("WARDROW_LIB_DIR", ROOT / "lib"))   # Liberty folder (env: try a new one)
LEF = ROOT / "lib" / "wr33.lef"
LIB_GDS = BUILD / "gds" / "wardrow33.gds"
CORNER = "ss_2p97v_125c"                     # the slow corner: synthesis and repair map with it
FILLERS = "wr33_fill_4 wr33_fill_2 wr33_fill_1"
# Clock-tree synthesis builds from our buffers only (OpenROAD picks among them by its own
# characterization); the root buffer drives the tree from the clock port: a buf_4 drives a
# block of tens of sinks with a slew well inside the flops' tables, a larger one only leaks more.
CTS_BUFFERS = "wr33_buf_2 wr33_buf_4 wr33_buf_8 wr33_buf_16"
CTS_ROOT = "wr33_buf_4"
# Timing corners of a routed block and the kit's OpenRCX rules each is timed with
# (docs/specification.md, section 4: every corner on the kit's reference rules; its min/max set
# disagrees with them by 2x in capacitance, so it bounds nothing).
STA_CORNERS = ("ss_2p97v_125c", "tt_3p30v_27c", "ff_3p63v_m40c")
RCX_DIR = ("libs.tech", "librelane", "openrcx")
RCX_RULES = {c: "IHP_rcx_patterns.rules" for c in
             ("ss_2p97v_125c", "tt_3p30v_27c", "tt_3p30v_125c", "ff_3p63v_m40c", "ff_3p63v_125c")}
OUTPUTS = (".trial.v", ".def", ".odb", ".routed.v", ".cdl", ".lvs.cdl", ".gds") + \
    tuple(sorted({f".{Path(RCX_RULES[c]).stem}.spef" for c in STA_CORNERS}))
FORBIDDEN = re.compile(r"creating black box|no table models|table template .*not found|"
                       r"module .* not found|^Error", re.I | re.M)


def liberty(corner, lib_dir=LIB_DIR):
    path = Path(lib_dir) / f"wr33_{corner}.lib"
    if not path.is_file():
        raise WardrowError(f"Liberty {path} missing (make char CORNER={corner})")
    return path


def rcx_rules(corner):
    """The kit's OpenRCX rules file a corner's wires are extracted with (RCX_RULES)."""
    return kit_path(*RCX_DIR, RCX_RULES[corner])


def spef(run, corner):
    """The routed block's parasitics for `corner`: OpenRCX with rcx_rules(corner), one file per
    rules file (corners on the same rules share it)."""
    return rules_spef(run, RCX_RULES[corner])


def rules_spef(run, rules):
    """The routed block's SPEF from the OpenRCX rules file named `rules`."""
    return run.path(f".{Path(rules).stem}.spef")


def dont_use(cells=CELLS):
    """Cells neither ABC nor the resizer may pick: taps, fillers, ties and the Schmitt buffers
    (an input conditioner: to a synthesis tool only a slower buffer). Every other cell, whatever
    its drive, is free to use."""
    held = {c.name for c in SCHMITTS}
    return " ".join(c.name for c in cells if c.kind != "logic" or not c.pins_in or c.name in held)


def rail_width(lef=LEF):
    """The Metal1 rail width of the cells, from the VDD/VSS pins of every MACRO in our LEF."""
    widths = set()
    for m in re.finditer(r"PIN (VDD|VSS)\n(.*?)END \1", Path(lef).read_text(), re.S):
        for y0, y1 in re.findall(r"RECT [-\d.]+ ([-\d.]+) [-\d.]+ ([-\d.]+) ;", m.group(2)):
            widths.add(round(float(y1) - float(y0), 4))
    if len(widths) != 1:
        raise WardrowError(f"{lef}: expected one rail width over all cells, found {sorted(widths) or 'none'}")
    return widths.pop()


def run_tool(cmd, log, what, env=None, timeout=3600):
    """Run a tool with its output in `log`; a non-zero exit is an error naming the log."""
    log = Path(log)
    t0 = time.time()
    p = proc.run([str(c) for c in cmd], env=env, capture_output=True, text=True, timeout=timeout)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()] or [""]
        first = next((ln for ln in lines if re.search(r"error", ln, re.I)), lines[-1])
        raise WardrowError(f"{what} failed (exit {p.returncode}): {first.strip()[:200]}; see {log}")
    return p.stdout + p.stderr, time.time() - t0


@dataclass
class Run:
    """One block's results: its folder and the files the steps wrote."""
    block: object
    out: Path

    def path(self, suffix):
        return self.out / f"{self.block.top}{suffix}"


def _env(block, out, lib, **extra):
    e = dict(os.environ)
    e.update(WR_LIB=str(lib), WR_TOP=block.top, WR_OUT=str(out), WR_PERIOD=str(block.period),
             WR_INPUT_TRAN=str(block.input_tran), WR_LOAD=str(block.load), WR_DONT_USE=dont_use(),
             WR_CLOCK=block.clock)
    e.update({k: str(v) for k, v in extra.items()})
    return e


def synth(run, lib, say=print):
    """Yosys onto our Liberty only -> <top>.synth.v."""
    out = run.path(".synth.v")
    out.unlink(missing_ok=True)
    say(f"{run.block.name}: synthesis (yosys)")
    env = _env(run.block, run.out, lib, WR_VERILOG=" ".join(str(s) for s in run.block.sources),
               WR_OUT=out, WR_TIEHI="wr33_tiehi Y", WR_TIELO="wr33_tielo Y", WR_BUF="wr33_buf_2 A Y")
    run_tool([tool("yosys"), "-c", FLOW / "synth.tcl"], run.out / "yosys.log", "yosys", env)
    return out


def _openroad(run, env, stage, log, say):
    """One flow/pnr.tcl process at `stage` (trial or final); its progress lines through `say`."""
    env = dict(env, WR_STAGE=stage)
    text, dt = run_tool([tool("openroad"), "-exit", "-no_init", "-no_splash", FLOW / "pnr.tcl"],
                        run.out / log, "openroad", env)
    for line in text.splitlines():
        if line.startswith("wardrow-flow:"):
            say(f"{run.block.name}: {line.split(':', 1)[1].strip()}")
    return dt


def master_cdls():
    """Every cell's hand CDL, checked (library.cdl_path), in path order as before."""
    return sorted(cdl_path(c.name) for c in CELLS)


def pnr(run, lib, rail_w=None, say=print):
    """OpenROAD: with repair a trial placement and repair first (its own process, pnr_trial.log)
    whose netlist the core is sized for; floorplan, tracks, taps, PDN, placement, repair, clock
    tree and hold repair (a registered block), routing, fillers -> DEF, ODB, Verilog, CDL, one SPEF
    per timing corner (OpenRCX on the detailed routes with that corner's rules)."""
    say(f"{run.block.name}: place and route (openroad)")
    b = run.block
    cdl = " ".join(str(p) for p in master_cdls())
    env = _env(b, run.out, lib, WR_TECH_LEF=kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
               WR_LEF=LEF, WR_NETLIST=run.path(".synth.v"), WR_SITE="wr33site",
               WR_RAIL_W=rail_w if rail_w is not None else rail_width(), WR_UTIL=b.util, WR_CDL=cdl,
               WR_TAP="wr33_tap", WR_FILL=FILLERS, WR_TAP_DIST=b.tap_dist, WR_STRAP_PITCH=b.strap_pitch,
               WR_REPAIR=int(b.repair), WR_MAX_FANOUT=b.max_fanout, WR_SETUP_MARGIN=b.setup_margin, WR_PAD=b.pad,
               WR_THREADS=tool_threads(), WR_CTS_BUFS=CTS_BUFFERS,
               WR_RCX=" ".join(sorted({f"{Path(RCX_RULES[c]).stem} {rcx_rules(c)}" for c in STA_CORNERS})),
               WR_CTS_ROOT=CTS_ROOT, WR_HOLD_MARGIN=b.hold_margin)
    for suffix in OUTPUTS:                          # never read a result left by an older run
        run.path(suffix).unlink(missing_ok=True)
    dt = 0.0
    if b.repair:
        dt += _openroad(run, env, "trial", "pnr_trial.log", say)
        env["WR_NETLIST"] = str(run.path(".trial.v"))
    dt += _openroad(run, env, "final", "pnr.log", say)
    say(f"{b.name}: place and route done in {dt:.0f} s")
    masters = [p.read_text() for p in master_cdls()]
    write_text_atomic(run.path(".lvs.cdl"), "\n".join(masters + [run.path(".cdl").read_text()]))


def merge(run, lib_gds=LIB_GDS, say=print):
    """KLayout: the routed DEF with our cells' GDS -> <top>.gds."""
    if not Path(lib_gds).is_file():
        raise WardrowError(f"library GDS {lib_gds} missing: run `make` (python -m wardrow build)")
    say(f"{run.block.name}: GDS merge (klayout)")
    tech = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyt")
    lefs = f"{kit_path('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')} {LEF.resolve()}"
    text, _ = run_tool([tool("klayout"), "-zz", "-r", FLOW / "merge_gds.py", "-rd", f"lyt={tech}",
                        "-rd", f"lefs={lefs}", "-rd", f"defin={run.path('.def').resolve()}",
                        "-rd", f"gds={Path(lib_gds).resolve()}", "-rd", f"top={run.block.top}",
                        "-rd", f"out={run.path('.gds').resolve()}"], run.out / "merge.log", "GDS merge", kit_env())
    if "Warning" in text:
        raise WardrowError(f"GDS merge warned: {text.splitlines()[0]}; see {run.out / 'merge.log'}")
    return run.path(".gds")


def drc(run, say=print):
    """Kit DRC (extra rules on, --no_density) -> {category: [(x, y, cell)]}."""
    say(f"{run.block.name}: kit DRC")
    v, dt = run_drc(run.path(".gds"), run.block.top, run.out / "drc")
    counts = f" {dict((k, len(p)) for k, p in v.items())}" if v else ""
    say(f"{run.block.name}: kit DRC: {sum(map(len, v.values()))} violations{counts} in {dt:.0f} s")
    return v


def lvs(run, cdl=None, run_dir=None, say=print):
    """Kit LVS in deep mode against the routed CDL (our cell CDLs as masters) -> matched."""
    say(f"{run.block.name}: kit LVS (deep)")
    ok, dt, log = run_lvs(run.path(".gds"), run.block.top, cdl or run.path(".lvs.cdl"), run_dir or run.out / "lvs",
                          mode="deep")
    say(f"{run.block.name}: kit LVS: {'match' if ok else 'MISMATCH'} in {dt:.0f} s ({log})")
    return ok


def implement(block, out_root=BUILD / "flow", lib_dir=LIB_DIR, lib_gds=LIB_GDS, rail_w=None, say=print):
    """Synthesis, place and route, merge of one block -> Run."""
    run = place_and_route(block, out_root, lib_dir, rail_w, say)
    merge(run, lib_gds, say)
    return run


def place_and_route(block, out_root=BUILD / "flow", lib_dir=LIB_DIR, rail_w=None, say=print):
    """Synthesis and place and route of one block (the views: LEF, Liberty; no GDS yet) -> Run."""
    out = Path(out_root) / block.name
    out.mkdir(parents=True, exist_ok=True)
    run = Run(block, out)
    lib = liberty(CORNER, lib_dir)
    synth(run, lib, say)
    pnr(run, lib, rail_w, say)
    return run
