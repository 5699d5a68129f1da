"""OpenROAD-flow-scripts on the wardrow platform (platform/).

python -m wardrow.orfs DESIGN [--report docs/reports/orfs.md] [--work build/orfs]
                              [--platforms wardrow ihp-sg13g2]
Stages ORFS's own ihp-sg13g2 design DESIGN with its PLATFORM line changed to wardrow and nothing
else (build/orfs/designs/wardrow/DESIGN/config.mk; the design's other files are linked where
they lie), runs the installed ORFS ($FLOW_HOME) on it to the final GDS, and the same design
on the kit's ihp-sg13g2 platform beside it; then on each final GDS the kit's DRC
(--no_density) and LVS (deep mode, the verdict read from its log), and OpenSTA at each
platform's slow corner on the parasitics OpenRCX extracted from the detailed routes. Every run
starts from an empty work folder. Exit 1 when our GDS fails DRC or LVS, 2 on an error."""
import argparse
import json
import os
import re
import shutil
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, WardrowError, proc
from .cli import exit_code, write_text_atomic
from .env import kit_env, tool, tool_threads
from .flow.run import FORBIDDEN, run_tool
from .library import BUILD, cdl_subckts
from .verify.drc import run_drc
from .verify.lvs import has_devices_text, run_lvs

PLATFORM_DIR = ROOT / "platform"
OURS = "wardrow"
KIT = "ihp-sg13g2"
WORK = BUILD / "orfs"
STA_TCL = ROOT / "flow" / "orfs_sta.tcl"
PLATFORM_LINE = re.compile(r"^([ \t]*export[ \t]+PLATFORM[ \t]*\??=[ \t]*)ihp-sg13g2[ \t]*$", re.M)
# variables of the make that called us: ORFS must see none of them (its jobserver is not ours)
MAKE_ENV = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")


def say(msg):
    print(f"wardrow-orfs: {msg}", flush=True)


def flow_home():
    """$FLOW_HOME, the flow/ folder of the installed OpenROAD-flow-scripts."""
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise WardrowError("FLOW_HOME is not set (the flow/ folder of an OpenROAD-flow-scripts install)")
    if not (Path(home) / "Makefile").is_file() or not (Path(home) / "scripts" / "variables.mk").is_file():
        raise WardrowError(f"FLOW_HOME={home} is not an OpenROAD-flow-scripts flow/ folder (no Makefile, "
                           f"scripts/variables.mk)")
    return Path(home)


def kit_designs():
    """Names of the designs ORFS ships for the kit's platform."""
    return sorted(p.parent.name for p in (flow_home() / "designs" / KIT).glob("*/config.mk"))


def kit_config(design):
    """ORFS's own config.mk of `design` on the kit's platform."""
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", design or ""):
        raise WardrowError(f"DESIGN={design!r} is not a design name (e.g. DESIGN=gcd)")
    path = flow_home() / "designs" / KIT / design / "config.mk"
    if not path.is_file():
        raise WardrowError(f"unknown DESIGN={design}: no {path} (known: {' '.join(kit_designs())})")
    return path


def platform_swapped(text):
    """The kit design's config.mk with its one PLATFORM line naming wardrow instead."""
    found = PLATFORM_LINE.findall(text)
    if len(found) != 1:
        raise WardrowError(f"expected one 'export PLATFORM = {KIT}' line in the design's config.mk, found {len(found)}")
    return PLATFORM_LINE.sub(lambda m: m.group(1) + OURS, text)


def stage(design, root):
    """A design home under `root` where `design` runs on wardrow: designs/wardrow/<design>/ holds
    the kit's config.mk with the PLATFORM line changed and a link to each other file of the kit's
    design folder (the SDC, ...); designs/src links ORFS's sources. -> (config.mk, design home)."""
    kit = kit_config(design)
    home = Path(root) / "designs"
    folder = home / OURS / design
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for f in kit.parent.iterdir():
        if f.name != "config.mk":
            (folder / f.name).symlink_to(f)
    src = home / "src"
    if src.is_symlink() or src.exists():
        src.unlink()
    src.symlink_to(flow_home() / "designs" / "src")
    config = folder / "config.mk"
    write_text_atomic(config, platform_swapped(kit.read_text()))
    return config, home


@dataclass
class OrfsRun:
    """One design on one platform: its work folder, make variables and results."""
    platform: str
    design: str                     # DESIGN_NICKNAME: the folder name under results/<platform>/
    work: Path
    config: Path
    variables: dict = field(default_factory=dict)   # make command-line variables
    seconds: float = 0.0
    cpu: float = 0.0

    def folder(self, kind):
        return self.work / kind / self.platform / self.design / "base"

    def result(self, name):
        return self.folder("results") / name

    @property
    def top(self):
        m = re.search(r"^DESIGN (\S+) ;", self.result("6_final.def").read_text(), re.M)
        if not m:
            raise WardrowError(f"{self.result('6_final.def')}: no DESIGN line")
        return m.group(1)


def _env(threads):
    e = kit_env()                               # PDK=ihp-sg13g2: the machine sets sky130A
    for k in MAKE_ENV:
        e.pop(k, None)
    e["NUM_CORES"] = str(threads)
    return e


def make_args(run, threads, *targets):
    args = [tool("make"), "-C", flow_home(), f"DESIGN_CONFIG={run.config}", f"WORK_HOME={run.work}",
            f"NUM_CORES={threads}"]
    args += [f"{k}={v}" for k, v in run.variables.items()]
    return [str(a) for a in args] + list(targets)


def make_variable(run, name, threads=1):
    """The value ORFS's make gives a variable of this run (its print-<name> target)."""
    p = proc.run(make_args(run, threads, f"print-{name}"), env=_env(threads), capture_output=True, text=True,
                 timeout=300)
    m = re.search(rf"^{name}: (.*)$", p.stdout, re.M)
    if p.returncode or not m:
        raise WardrowError(f"ORFS make print-{name} failed (exit {p.returncode}): "
                           f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return m.group(1).strip()


def orfs_make(run, log, threads, *targets, report=say):
    """ORFS's make on `targets`, its output in `log`; each stage it starts reported. -> seconds."""
    t0 = time.time()
    c0 = _children_cpu()
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        stages = StageWatcher(log, lambda stage: report(f"{run.design} on {run.platform}: {stage}"))
        stages.start()
        try:
            p = proc.run(make_args(run, threads, *targets), env=_env(threads), stdout=out, stderr=out)
        finally:
            stages.finish()
    if p.returncode:
        text = log.read_text(errors="replace").splitlines()
        first = next((ln for ln in text if re.search(r"\berror\b", ln, re.I)), text[-1] if text else "")
        raise WardrowError(f"ORFS make {' '.join(targets)} on {run.platform} failed (exit {p.returncode}): "
                           f"{first.strip()[:200]}; see {log}")
    run.cpu += _children_cpu() - c0
    return time.time() - t0


def _children_cpu():
    t = os.times()
    return t.children_user + t.children_system


class StageWatcher(threading.Thread):
    """Reports each 'Running <script>, stage <stage>' line of a growing ORFS log, once a second
    while make runs (make itself runs through wardrow.proc, which kills it on a stop)."""

    def __init__(self, log, report):
        super().__init__(daemon=True)
        self.log, self.report, self.done, self.seen = Path(log), report, threading.Event(), 0

    def scan(self):
        text = self.log.read_text(errors="replace")
        end = text.rfind("\n") + 1
        for m in re.finditer(r"^Running (\S+), stage (\S+)$", text[self.seen:end], re.M):
            self.report(m.group(2))
        self.seen = max(self.seen, end)

    def run(self):
        while not self.done.wait(1.0):
            self.scan()

    def finish(self):
        self.done.set()
        self.join()
        self.scan()


def implement(run, threads=None, report=say):
    """ORFS from an empty work folder to the final GDS and the LVS netlist (its 6_final_concat.cdl:
    6_final.cdl written by ORFS's cdl.tcl, then the platform's CDL_FILE)."""
    threads = threads or tool_threads()
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(run.work / kind / run.platform / run.design, ignore_errors=True)
    log = run.work / f"{run.platform}_{run.design}.log"
    run.seconds = orfs_make(run, log, threads, "all", report=report)
    concat = run.folder("objects") / "6_final_concat.cdl"
    orfs_make(run, run.work / f"{run.platform}_{run.design}_cdl.log", threads, str(concat), report=report)
    for f in (run.result("6_final.gds"), concat):
        if not f.is_file():
            raise WardrowError(f"ORFS wrote no {f}; see {log}")
    report(f"{run.design} on {run.platform}: final GDS in {run.seconds:.0f} s ({run.cpu:.0f} s CPU)")
    return run


def drc(run, report=say):
    """Kit DRC (extra rules on, --no_density) of the final GDS -> {category: count}."""
    v, dt = run_drc(run.result("6_final.gds"), run.top, run.work / "drc" / run.platform / run.design)
    counts = {k: len(p) for k, p in sorted(v.items())}
    report(f"{run.design} on {run.platform}: kit DRC: {sum(counts.values())} violations"
           f"{' ' + str(counts) if counts else ''} in {dt:.0f} s")
    return counts


def lvs(run, cdl=None, report=say):
    """Kit LVS in deep mode of the final GDS against ORFS's CDL -> (matched, log)."""
    cdl = cdl or run.folder("objects") / "6_final_concat.cdl"
    ok, dt, log = run_lvs(run.result("6_final.gds"), run.top, cdl, run.work / "lvs" / run.platform / run.design,
                          mode="deep")
    report(f"{run.design} on {run.platform}: kit LVS: {'match' if ok else 'MISMATCH'} in {dt:.0f} s ({log})")
    return ok, log


def sta(run, libs, report=say):
    """OpenSTA on the final netlist and parasitics with `libs` -> {ws, tns, period, path}."""
    out = run.work / "sta" / run.platform / run.design
    out.mkdir(parents=True, exist_ok=True)
    rpt = out / "slow.rpt"
    env = dict(os.environ, WR_LIBS=" ".join(str(p) for p in libs), WR_TOP=run.top,
               WR_NETLIST=str(run.result("6_final.v")), WR_SDC=str(run.result("6_final.sdc")),
               WR_SPEF=str(run.result("6_final.spef")), WR_REPORT=str(rpt))
    text, _ = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", STA_TCL], out / "sta.log", "sta", env)
    bad = [ln for ln in text.splitlines() if FORBIDDEN.search(ln) or "Warning" in ln]
    if bad:
        raise WardrowError(f"OpenSTA warned: {bad[0]}; see {out / 'sta.log'}")
    res = parse_sta(rpt.read_text())
    report(f"{run.design} on {run.platform}: slow corner: worst setup slack {res['ws']:.3f} ns, "
           f"TNS {res['tns']:.3f} ns, clock period {res['period']:.3f} ns")
    return res


def parse_sta(text):
    def num(pat):
        m = re.search(pat, text, re.M)
        if not m:
            raise WardrowError(f"OpenSTA report: no {pat!r}")
        return float(m.group(1))
    periods = {float(p) for p in re.findall(r"^clock \S+ period ([-\d.]+)$", text, re.M)}
    if len(periods) != 1:
        raise WardrowError(f"OpenSTA report: expected one clock period, found {sorted(periods) or 'none'}")
    return dict(ws=num(r"^worst slack (?:max )?([-\d.]+)"), tns=num(r"^tns (?:max )?([-\d.]+)"),
                period=periods.pop(), path=text)


def metrics(run):
    """ORFS's own figures of the finished run (6_report.json): areas in um2, cells without the
    fillers (ORFS counts them apart), utilisation of the core by those cells."""
    path = run.folder("logs") / "6_report.json"
    try:
        fin = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise WardrowError(f"ORFS metrics {path} unreadable: {e}")
    want = {"die": "finish__design__die__area", "core": "finish__design__core__area",
            "cells": "finish__design__instance__area__stdcell", "count": "finish__design__instance__count__stdcell",
            "util": "finish__design__instance__utilization__stdcell",
            "fill_count": "finish__design__instance__count__class:fill_cell"}
    missing = [k for k in want.values() if k not in fin]
    if missing:
        raise WardrowError(f"ORFS metric {missing[0]} missing in {path}")
    return {name: fin[key] for name, key in want.items()}


def time_split(run):
    """Seconds of the run in DRT's pin access (the global route stage's `pin_access` and the
    detailed router's own, DRT-0267 after DRT-0166) and in the resizer's `repair_timing`, from
    ORFS's logs ('Took N seconds: <command>' of every command over its threshold)."""
    logs = {f.name: f.read_text(errors="replace") for f in sorted(run.folder("logs").glob("*.log"))}
    took = [(int(s), cmd) for text in logs.values() for s, cmd in re.findall(r"^Took (\d+) seconds: (\S+)", text, re.M)]
    drt = re.search(r"DRT-0166\] Complete pin access\.\s*\n.*?elapsed time = (\d+):(\d+):(\d+)",
                    logs.get("5_2_route.log", ""))
    drt_pa = int(drt.group(1)) * 3600 + int(drt.group(2)) * 60 + int(drt.group(3)) if drt else 0
    return dict(pin_access=sum(s for s, c in took if c == "pin_access") + drt_pa,
                repair_timing=sum(s for s, c in took if c == "repair_timing"))


def runs(design, work, platforms):
    """The runs of `design`: on wardrow (staged, one line changed) and on the kit's platform."""
    out = []
    for p in platforms:
        if p == OURS:
            config, home = stage(design, work)
            out.append(OrfsRun(OURS, design, work, config, {"PLATFORM_DIR": PLATFORM_DIR, "DESIGN_HOME": home}))
        elif p == KIT:
            out.append(OrfsRun(KIT, design, work, kit_config(design)))
        else:
            raise WardrowError(f"unknown platform {p!r} (known: {OURS} {KIT})")
    return out


def measure(run, threads, report=say):
    """Run one design on one platform and check it -> a row of figures."""
    implement(run, threads, report)
    slow = make_variable(run, "SLOW_LIB_FILES").split()
    used = make_variable(run, "LIB_FILES").split()
    row = dict(platform=run.platform, seconds=run.seconds, cpu=run.cpu, slow=slow, used=used,
               **metrics(run), **time_split(run), sta=sta(run, slow, report))
    row["drc"] = drc(run, report)
    row["lvs"], _ = lvs(run, report=report)
    row["fill"] = make_variable(run, "FILL_CELLS").split()
    row["active_fill"] = fillers_with_devices(row["fill"], make_variable(run, "CDL_FILE").split())
    return row


def fillers_with_devices(fillers, cdls):
    """The filler masters whose CDL subcircuit holds a device: ORFS's cdl.tcl writes 6_final.cdl
    without the filler instances (write_cdl without -include_fillers), so the kit LVS finds their
    devices in the layout only."""
    subckts = {}
    for path in cdls:
        subckts.update(cdl_subckts(Path(path).read_text(errors="replace")))
    return [f for f in fillers if f in subckts and has_devices_text("\n".join(subckts[f][1]))]


def changed_lines(design, work):
    """The lines of the staged config.mk that differ from the kit's (the one PLATFORM line)."""
    kit = kit_config(design).read_text().splitlines()
    ours = (Path(work) / "designs" / OURS / design / "config.mk").read_text().splitlines()
    return [(a, b) for a, b in zip(kit, ours) if a != b] + ([("", "(line count differs)")] if len(kit) != len(ours) else [])


def _lib(paths):
    return ", ".join(f"`{Path(p).name}`" for p in paths)


def report(design, rows, changed, threads, load):
    cols = [r["platform"] for r in rows]
    by = {r["platform"]: r for r in rows}

    def line(label, fmt):
        return f"| {label} | " + " | ".join(fmt(by[c]) for c in cols) + " |"
    drc_text = lambda r: "clean" if not r["drc"] else f"{sum(r['drc'].values())} ({', '.join(f'{k} {n}' for k, n in r['drc'].items())})"
    lines = [f"# `{design}` through OpenROAD-flow-scripts on the wardrow platform", "",
             f"Generated by `make orfs DESIGN={design}` (`python -m wardrow.orfs {design} --report ...`). "
             f"ORFS as installed (`$FLOW_HOME`) runs its own `{design}` design from empty work folders (`build/orfs/`) "
             f"to the final GDS: on `platform/` with one line of the design's `config.mk` changed, "
             + "; ".join(f"`{a.strip()}` -> `{b.strip()}`" for a, b in changed) +
             f", and on the kit's `{KIT}` platform as shipped. The kit's DRC (`run_drc.py --no_density`, "
             "extra rules on) and LVS (`run_lvs.py --run_mode=deep` against ORFS's `6_final.cdl` plus the "
             "platform's cell CDL, verdict from the log) check each `6_final.gds`; OpenSTA times "
             "`6_final.v` with `6_final.spef` (OpenRCX on the detailed routes) and `6_final.sdc`, clocks "
             f"propagated, at each platform's slow-corner Liberty (`SLOW_LIB_FILES`). ORFS ran with "
             f"`NUM_CORES={threads}`; load average of the machine {load[0]:.1f} before and {load[1]:.1f} after "
             "(of its {n} CPUs): run times are those of a shared machine.".replace("{n}", str(os.cpu_count())), "",
             "| | " + " | ".join(f"`{c}`" for c in cols) + " |", "|---|" + "---|" * len(cols),
             line("Liberty ORFS maps and repairs on (`LIB_FILES`)", lambda r: _lib(r["used"])),
             line("cells (without the fillers): count, area (um2)", lambda r: f"{r['count']:.0f}, {r['cells']:.0f}"),
             line("core utilisation by those cells", lambda r: f"{r['util']:.3f}"),
             line("core / die area (um2)", lambda r: f"{r['core']:.0f} / {r['die']:.0f}"),
             line("slow corner (`SLOW_LIB_FILES`)", lambda r: _lib(r["slow"])),
             line("clock period (ns)", lambda r: f"{r['sta']['period']:.3f}"),
             line("worst setup slack at the slow corner (ns)", lambda r: f"{r['sta']['ws']:.3f}"),
             line("total negative slack at the slow corner (ns)", lambda r: f"{r['sta']['tns']:.3f}"),
             line("ORFS run time to the final GDS: wall, CPU (s)", lambda r: f"{r['seconds']:.0f}, {r['cpu']:.0f}"),
             line("of it in DRT pin access (twice: global and detailed route), in repair_timing (s)",
                  lambda r: f"{r['pin_access']}, {r['repair_timing']}"),
             line("kit DRC violations", drc_text),
             line("kit LVS (deep)", lambda r: "match" if r["lvs"] else "MISMATCH")]
    for r in rows:
        if not r["lvs"] and r["active_fill"]:
            lines += ["", f"`{r['platform']}` LVS: ORFS's `6_final.cdl` (`scripts/cdl.tcl`, `write_cdl` without "
                      f"`-include_fillers`) leaves the filler instances out, and of its `FILL_CELLS` "
                      f"{', '.join(f'`{f}`' for f in r['active_fill'])} hold transistors in the platform's CDL: "
                      "the layout has devices the netlist has not."]
    ours = by.get(OURS)
    if ours and ours["sta"]["ws"] < 0:
        lines += ["", f"The SDC's clock is the kit design's ({ours['sta']['period']:.3f} ns, made for the 1.2 V "
                  f"core cells); on the 3.3 V thick-oxide cells the worst path at ss 2.97 V 125 C misses it by "
                  f"{-ours['sta']['ws']:.3f} ns."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.orfs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design", nargs="?", help="a design of ORFS's ihp-sg13g2 platform, e.g. gcd")
    ap.add_argument("--report", help="write the markdown report here")
    ap.add_argument("--work", default=str(WORK), help="work folder (default build/orfs)")
    ap.add_argument("--platforms", nargs="+", default=[OURS, KIT], help=f"default: {OURS} {KIT}")
    ap.add_argument("--check", action="store_true", help="only check FLOW_HOME and the design name")
    a = ap.parse_args(argv)

    def body():
        if not a.design:
            raise WardrowError(f"a DESIGN is needed, e.g. DESIGN=gcd (known: {' '.join(kit_designs())})")
        kit_config(a.design)
        if a.check:
            return 0
        work = Path(a.work).resolve()
        threads = tool_threads()
        load0 = os.getloadavg()[0]
        rows = [measure(r, threads) for r in runs(a.design, work, a.platforms)]
        if a.report:
            write_text_atomic(a.report, report(a.design, rows, changed_lines(a.design, work), threads,
                                               (load0, os.getloadavg()[0])))
            say(f"wrote {a.report}")
        ours = [r for r in rows if r["platform"] == OURS]
        bad = [r for r in ours if r["drc"] or not r["lvs"]]
        return 1 if bad else 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
