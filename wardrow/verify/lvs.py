"""Kit LVS (run_lvs.py) against the hand-written CDL. run_lvs.py exits 0 on a mismatch, so the
verdict is read from its log (one cell, `run_lvs`) or from its cross-reference (many cells in one
run, `run_cells`)."""
import json
import shutil
import time
from pathlib import Path

import gdstk

from .. import WardrowError, proc
from ..env import kit_env, kit_path, kit_python
from ..gds import write_library

MATCH = "Congratulations! Netlists match."
XREF = Path(__file__).resolve().parent.parent / "klayout" / "lvs_xref.py"
TOP = "wr33_lvs_all"


def has_devices(cdl):
    """True when a CDL subcircuit holds a device line (M, R, C, D, Q, X)."""
    return has_devices_text(Path(cdl).read_text())


def has_devices_text(text):
    return any(t and t[0].upper() in "MRCDQX" for t in (line.strip() for line in text.splitlines()))


def run_lvs(gds, cell, cdl, run_dir, mode="flat", timeout=900):
    """Return (matched: bool, seconds, log path). A cell whose CDL holds no device (tap,
    fill) cannot be compared by the kit deck, which drops device-less circuits: for it the
    kit extraction must find no device either."""
    script = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cdl = Path(cdl)
    if not cdl.is_file():
        raise WardrowError(f"{cell}: hand CDL {cdl} missing")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)                     # never read a verdict left by an older run
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(script), f"--layout={Path(gds).resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={cell}", f"--run_dir={run_dir.resolve()}", f"--run_mode={mode}"]
    empty = not has_devices(cdl)
    if empty:
        cmd.append("--net_only")
    t0 = time.time()
    p = proc.run(cmd, env=kit_env(), capture_output=True, text=True, timeout=timeout)
    dt = time.time() - t0
    log = run_dir / "run_lvs.log"
    text = p.stdout + p.stderr
    for f in sorted(run_dir.glob("*.log")):
        if f != log:
            text += f.read_text(errors="replace")
    log.write_text(text)
    if empty:
        nets = list(run_dir.glob("*_extracted.cir"))
        return bool(nets) and not any(has_devices(n) for n in nets), dt, log
    return MATCH in text, dt, log


def _top(cells):
    """The layout top of `run_cells`: every cell once, in a row, a cell height apart,
    every label of a cell repeated at the top as `<cell>__<label>` (VSS as VSS): each labelled
    net then reaches the top, so it is a pin of the cell's circuit, named after its label."""
    top, x = gdstk.Cell(TOP), 0.0
    gap = max(c.bounding_box()[1][1] - c.bounding_box()[0][1] for c in cells)
    for c in cells:
        (x0, _), (x1, _) = c.bounding_box()
        top.add(gdstk.Reference(c, (x - x0, 0)))
        for lb in c.labels:
            top.add(gdstk.Label(_top_net(c.name, lb.text), (lb.origin[0] + x - x0, lb.origin[1]),
                                layer=lb.layer, texttype=lb.texttype))
        x += x1 - x0 + gap
    return top


def _top_net(cell, pin):
    """The top net of a cell's pin: VSS is one net (the substrate joins every cell's VSS through
    its pSD taps, in the layout as on silicon), every other pin its own."""
    return "VSS" if pin == "VSS" else f"{cell}__{pin}"


def _top_cdl(cdls, orders):
    """Every hand CDL, then the top subcircuit that instantiates each cell on its own nets BY
    POSITION in the library's documented pin order (`orders` {name: [pin]}, as the Verilog module
    and the LEF list them), as a user instantiates it: a .SUBCKT line whose ports are in another
    order crosses those nets at the top."""
    out, inst = [], []
    for k, (name, text) in enumerate(cdls.items()):
        out.append(text.rstrip("\n"))
        inst.append(f"X{k} {' '.join(_top_net(name, p) for p in orders[name])} {name}")
    return "\n".join(out + [f".SUBCKT {TOP}", *inst, ".ENDS", ""])


def order_problem(name, text, order):
    """'' when the CDL's .SUBCKT line lists its ports in the documented `order`, else why not."""
    from ..library import cdl_subckts
    ports = cdl_subckts(text).get(name, ([], []))[0]
    if list(ports) == list(order):
        return ""
    return f"CDL ports {' '.join(ports)} are not in the documented pin order {' '.join(order)}"


def _subckt_devices(netlist_text):
    """{subcircuit name (lower case): has a device line} of a KLayout-extracted netlist."""
    out, cur = {}, None
    for line in netlist_text.splitlines():
        t = line.strip()
        if t.upper().startswith(".SUBCKT"):
            cur = t.split()[1].lower()
            out[cur] = False
        elif t.upper().startswith(".ENDS"):
            cur = None
        elif cur and t and t[0].upper() in "MRCDQ":
            out[cur] = True
    return out


def _verdict(pair):
    """(matched, why) of one circuit pair of the cross-reference: the kit's compare must match it
    and every pin must pair with the schematic pin of its own name (run alone, the cell is the
    top and the deck's flag_missing_ports checks exactly this; as a subcircuit, a pin pairs by
    topology, and A1/B1 labels swapped on a symmetric stack would pass unseen)."""
    if pair is None:
        return False, "not in the cross-reference (no circuit extracted)"
    if pair["status"] != "Match":
        return False, f"netlists do not match ({pair['status']})"
    for lay, sch in pair["pins"]:
        if not lay:
            return False, f"CDL pin {sch} has no pin in the layout"
        if not sch:
            return False, f"layout pin {lay} has no pin in the CDL"
        if lay.upper() != sch.upper():
            return False, f"layout pin {lay} is CDL pin {sch}"
    return True, "match"


def run_cells(cells, cdls, orders, run_dir, rules, timeout=1800):
    """Kit LVS of many cells in ONE run (deep mode) against their CDLs: `cells` gdstk cells,
    `cdls` {cell name: CDL text holding .SUBCKT <name>}, `orders` {cell name: [pin]} the
    documented pin order (pins in, outputs, VDD, VSS). Returns ({name: (matched, why)}, log,
    seconds). A cell matches when the kit's compare matches it pin by pin name AND its .SUBCKT
    line lists the ports in the documented order (instantiated by position, a swapped pair would
    cross two nets). A cell whose CDL holds no device (tap, fill) is dropped by the kit's compare:
    for it the kit extraction must find no device either. The run's own verdict must agree: a
    mismatch that no cell explains is an error."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)                     # never read a verdict left by an older run
    run_dir.mkdir(parents=True)
    gds = write_library(run_dir / f"{TOP}.gds", [_top(cells)], rules)
    cdl = run_dir / f"{TOP}.cdl"
    cdl.write_text(_top_cdl(cdls, orders))
    script = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [kit_python(), str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={TOP}", f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    t0 = time.time()
    p = proc.run(cmd, env=kit_env(), capture_output=True, text=True, timeout=timeout)
    log = run_dir / "run_lvs.log"
    said = p.stdout + p.stderr + "".join(f.read_text(errors="replace") for f in sorted(run_dir.glob("*.log")))
    log.write_text(said)
    db = run_dir / f"{TOP}.lvsdb"
    xref = run_dir / "xref.json"
    if not db.is_file():
        raise WardrowError(f"kit LVS wrote no database (exit {p.returncode}); see {log}")
    x = proc.run([kit_python(), str(XREF), str(db), str(xref)], env=kit_env(), capture_output=True, text=True,
                 timeout=timeout)
    if x.returncode or not xref.is_file():
        raise WardrowError(f"cannot read the LVS cross-reference {db}: {(x.stderr or x.stdout).strip()[-200:]}")
    pairs = {(c["layout"] or c["schematic"]).lower(): c for c in json.loads(xref.read_text())}
    extracted = _subckt_devices("".join(f.read_text() for f in run_dir.glob("*_extracted.cir")))
    res = {}
    for name, text in cdls.items():
        crossed = order_problem(name, text, orders[name])
        if crossed:
            res[name] = (False, crossed)
        elif has_devices_text(text):
            res[name] = _verdict(pairs.get(name.lower()))
        else:
            dev = extracted.get(name.lower(), False)
            res[name] = (not dev, "no device, as in the CDL" if not dev else "the layout holds a device; the CDL none")
    if all(ok for ok, _ in res.values()) and MATCH not in said:
        raise WardrowError(f"kit LVS of {len(cells)} cells: every cell matches but the run does not; see {log}")
    return res, log, time.time() - t0
