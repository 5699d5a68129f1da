"""Liberty integrity: what a Liberty file must say about our cells, checked without simulating.

Per cell of every file:
- function: each output's `function` equals the cell description's and the Verilog model's
  (`assign` in lib/wr33.v), evaluated over every input state;
- area: equals the LEF SIZE (width x height of lib/wr33.lef);
- pins: the description's inputs and outputs with their directions, nothing more;
- arcs: one per (input, output) the output depends on, nothing more; per sensitizing side state one
  timing group (`when`, `sdf_cond`) plus the worst-state default when there are several, the sense
  (positive or negative unate) of the function in each state, non_unate on a default whose states
  differ; internal_power one group per state;
- tables: delay and output transition strictly increasing with load along every row (a larger
  load is never faster), transitions positive; a leakage entry per input state, positive for a
  cell with inputs, and cell_leakage_power their mean;
- max_capacitance (flops too): on every output with a timing arc and only there; the load at which
  the slowest output transition of one of its arcs (per state) reaches the largest input-transition
  index (linear between loads, the largest load when none does), recomputed from the file's own
  tables, within REL once their rounding is allowed for; no transition beyond that index already
  at the smallest load;
- provenance (wardrow.char.provenance): the file unedited since characterization, characterized
  by today's characterizer, models and ngspice, and (with --netlists) on today's extracted netlists.

Usage: python -m wardrow.char.integrity LIB... [--netlists DIR]   (DIR/<cell>/<cell>.spice)
Exit 1 and one line per problem."""
import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, WardrowError
from ..cli import exit_code
from . import libread, nldm, provenance
from .delay import evaluate
from .liberty import sdf_cond, when

LEF = ROOT / "lib" / "wr33.lef"
VERILOG = ROOT / "lib" / "wr33.v"
REL = 1e-5                            # a number written with 6 significant digits


def lef_sizes(text):
    """{macro: width x height} of a LEF text."""
    return {m.group(1): float(m.group(2)) * float(m.group(3))
            for m in re.finditer(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M | re.S)}


def verilog_functions(text):
    """{module: {output: expression in our syntax}} from the `assign` lines of a Verilog view."""
    out = {}
    for m in re.finditer(r"^module (\w+).*?^endmodule", text, re.M | re.S):
        for a in re.finditer(r"^\s*assign (\w+) = (.+?);", m.group(0), re.M):
            expr = a.group(2).replace("~", "!").replace("1'b1", "1").replace("1'b0", "0")
            out.setdefault(m.group(1), {})[a.group(1)] = expr
    return out


def _same_function(want, got, pins):
    """None when `got` (an expression) equals `want` over every state of `pins`, else why not."""
    try:
        for st in itertools.product((0, 1), repeat=len(pins)):
            v = dict(zip(pins, st))
            if evaluate(want, v) != evaluate(got, v):
                return f"differs at {' '.join(f'{p}={x}' for p, x in v.items()) or 'the only state'}"
    except Exception:                                  # a name or operator evaluate does not know
        return "is not an expression of the cell's inputs"
    return None


def function_problems(cell, corner, entry, verilog):
    at, bad = f"{cell.name} {corner}", []
    for o in cell.outputs:
        for src, got in (("Liberty", entry["functions"].get(o)), ("Verilog", verilog.get(cell.name, {}).get(o))):
            if cell.kind != "logic" and src == "Verilog":
                continue                               # tie cells: constants, checked in the Liberty
            if got is None:
                bad.append(f"{at}: no {src} function for output {o}")
            elif (why := _same_function(cell.function, got, cell.pins_in)):
                bad.append(f"{at}: {src} function of {o} \"{got}\" {why} from the description's \"{cell.function}\"")
    return bad


def pin_problems(cell, corner, entry):
    want = {**{p: "input" for p in cell.pins_in}, **{o: "output" for o in cell.outputs}}
    return [f"{cell.name} {corner}: pins {entry['pins']}, the description implies {want}"] \
        if entry["pins"] != want else []


def area_problems(cell, corner, entry, sizes):
    from .netlists import estimated_area, has_layout
    if not has_layout(cell):                           # no layout yet: the characterizer's estimate
        want = estimated_area(cell)
        return [] if abs(entry["area"] - want) <= REL * want else \
            [f"{cell.name} {corner}: area {entry['area']:g} um2, the estimate without layout is {want:.6g} um2"]
    lef = sizes.get(cell.name)
    if lef is None:
        return [f"{cell.name} {corner}: no MACRO in {LEF.name}"]
    if abs(entry["area"] - lef) > REL * lef:
        return [f"{cell.name} {corner}: area {entry['area']:g} um2, LEF SIZE gives {lef:.6g} um2"]
    return []


def arc_problems(cell, corner, entry):
    """Arcs and their groups against the description (see the module doc)."""
    at, bad = f"{cell.name} {corner}", []
    todo = nldm.arcs_of(cell)
    want = {(p, o) for p, o, _, _ in todo}
    if set(entry["arcs"]) != want or entry["checks"] or entry["ff"]:
        return [f"{at}: arcs {sorted(entry['arcs'])} and sequential groups {sorted(entry['checks'])}"
                f"{' and an ff group' if entry['ff'] else ''}, the description implies {sorted(want)} only"]
    for (pin, out), g in state_groups(cell).items():
        groups, whens = entry["arcs"][(pin, out)], [w for _, w in g]
        here = f"{at}: {pin}->{out}"
        short = sorted({n for tabs in groups.values() for n in libread.TABLES if n not in tabs})
        if short:
            bad.append(f"{here}: a timing group without {', '.join(short)}")
            continue
        expect = sorted(set(whens) | ({""} if len(g) > 1 else set()))
        if sorted(groups) != expect:
            bad.append(f"{here}: timing groups when {sorted(groups)}, sensitizing states {expect}")
            continue
        senses = {w: {todo[k][3]} for k, w in g}
        senses[""] = {todo[k][3] for k, _ in g}        # the default covers every state
        for w, s in entry["sense"][(pin, out)].items():
            want = ("non_unate" if len(senses[w]) > 1 else
                    "positive_unate" if True in senses[w] else "negative_unate")
            if s != want:
                bad.append(f"{here} when \"{w}\": timing_sense {s}, the function makes it {want}")
        for k, w in g:
            side, got = todo[k][2], entry["sdf_cond"][(pin, out)][w]
            if got != (sdf_cond(list(side), list(side.values())) if w else ""):
                bad.append(f"{here}: sdf_cond \"{got}\" does not match when \"{w}\"")
        if sorted(entry["power"].get((pin, out), [])) != sorted(whens):
            bad.append(f"{here}: internal_power groups when {entry['power'].get((pin, out))}, states {whens}")
        if len(g) > 1:
            bad += worst_problems(here, groups)
    return bad


def state_groups(cell):
    """{(pin, out): [(arc index into nldm.arcs_of, when)]}: "" when the arc has one state."""
    out = {}
    for k, (pin, out_pin, side, _) in enumerate(nldm.arcs_of(cell)):
        out.setdefault((pin, out_pin), []).append((k, when(list(side), list(side.values()))))
    return {key: [(k, w if len(g) > 1 else "") for k, w in g] for key, g in out.items()}


def worst_problems(at, groups):
    """The default group must equal, point by point, the largest value over the state groups."""
    bad = []
    for n in libread.TABLES:
        worst = np.max([t[n][2] for w, t in groups.items() if w], axis=0)
        default = groups[""][n][2]
        off = np.argwhere(default != worst)
        if len(off):
            i, j = off[0]
            bad.append(f"{at} {n}: the default group is not the worst state at point [{i}][{j}]: "
                       f"default {default[i, j]:.6g} ns, worst state {worst[i, j]:.6g} ns")
    return bad


def monotonic_problems(cell, corner, entry):
    """Delay and transition grow with load along every row; transitions are positive (of the
    tables there are: a missing one is arc_problems')."""
    bad = []
    for (pin, out), groups in sorted(entry["arcs"].items()):
        for w, tabs in sorted(groups.items()):
            state = f' when "{w}"' if w else ""
            for n, table in tabs.items():
                bad += table_problems(f"{cell.name} {corner}: {pin}->{out}{state} {n}", n, table)
    return bad


def table_problems(here, name, table):
    """A delay or transition table of an output arc: transitions positive, every row growing
    with load."""
    _, i2, v = table
    bad = []
    if "transition" in name and not (v > 0).all():
        i, j = np.argwhere(~(v > 0))[0]
        bad.append(f"{here}: transition {v[i, j]:g} ns at point [{i}][{j}]")
    down = np.argwhere(~(v[:, 1:] > v[:, :-1]))
    if len(down):
        i, j = down[0]
        bad.append(f"{here}: {v[i, j + 1]:g} ns at load {i2[j + 1]:g} pF is not above {v[i, j]:g} ns at "
                   f"{i2[j]:g} pF (row {i}): a larger load is never faster")
    return bad


def output_transitions(entry, out):
    """(label, table) of every output-transition table of a group driving `out`. An arc with state
    groups counts by its states: the characterizer sets the limit per state, and the default's
    pointwise worst, interpolated, can cross earlier than any one state does."""
    for (pin, o), groups in sorted(entry["arcs"].items()):
        for w, tabs in sorted(groups.items()):
            if o == out and (w or len(groups) == 1):
                yield from ((f"{pin}->{o}{f' when {w}' if w else ''} {n}", t)
                            for n, t in sorted(tabs.items()) if "transition" in n)
    for (pin, o, kind), g in sorted(entry["checks"].items()):
        if o == out:
            yield from ((f"{pin}->{o} {kind} {n}", t) for n, t in sorted(g["tables"].items()) if "transition" in n)


def load_at_limit(table, scale=1.0):
    """Load at which the slowest transition (over the input transitions) of `table`, values x
    `scale`, reaches the largest input-transition index, linear between the last load within it
    and the first beyond; the largest load when none is beyond; None when the smallest is."""
    slews, loads, values = table
    limit, slowest = max(slews), values.max(axis=0) * scale
    above = np.flatnonzero(slowest > limit)
    if not len(above):
        return loads[-1]
    j = above[0]
    if j == 0:
        return None
    return loads[j - 1] + (limit - slowest[j - 1]) * (loads[j] - loads[j - 1]) / (slowest[j] - slowest[j - 1])


def _load_bounds(tables):
    """The smallest load at the limit over `tables`, as the tables' 6 significant digits allow it
    (every value x (1 +- REL/2), half their last digit: the load falls as a value rises)."""
    def at(scale):
        return min(t[1][0] if (x := load_at_limit(t, scale)) is None else x for _, t in tables)
    return at(1 + REL / 2), at(1 - REL / 2)


def max_capacitance_problems(cell, corner, entry):
    """Each output's max_capacitance against its transition tables (see the module doc)."""
    at, bad = f"{cell.name} {corner}", []
    for out in sorted(p for p, d in entry["pins"].items() if d == "output"):
        tables, got = list(output_transitions(entry, out)), entry["max_cap"].get(out)
        if not tables:
            if got is not None:
                bad.append(f"{at}: {out} max_capacitance {got:g} pF without a timing arc to set it")
            continue
        if got is None:
            bad.append(f"{at}: output {out} without max_capacitance")
            continue
        early = [(label, t) for label, t in tables if load_at_limit(t) is None]
        for label, (slews, loads, v) in early:
            bad.append(f"{at}: {label} {v[:, 0].max():g} ns at the smallest load {loads[0]:g} pF exceeds the "
                       f"largest input transition {max(slews):g} ns")
        if early:
            continue
        low, high = _load_bounds(tables)
        if not low * (1 - REL) <= got <= high * (1 + REL):    # the attribute's own 6 digits
            want, label = min((load_at_limit(t), label) for label, t in tables)
            bad.append(f"{at}: {out} max_capacitance {got:g} pF, its slowest transition ({label}) reaches "
                       f"the largest input transition at {want:.6g} pF")
    return bad


def leakage_problems(cell, corner, entry):
    at = f"{cell.name} {corner}"
    want = {when(cell.pins_in, st) if cell.pins_in else "" for st in nldm.states(cell)}
    leak = entry["leakage"]
    if set(leak) != want:
        return [f"{at}: leakage_power when {sorted(leak)}, input states {sorted(want)}"]
    bad = [f"{at}: leakage when \"{w}\" is {v:g} nW" for w, v in sorted(leak.items())
           if v < 0 or (cell.pins_in and v == 0)]
    mean = sum(leak.values()) / len(leak)
    if abs(entry["cell_leakage"] - mean) > REL * max(abs(mean), 1e-9):
        bad.append(f"{at}: cell_leakage_power {entry['cell_leakage']:g} nW, mean of the states {mean:.6g} nW")
    return bad


def cell_problems(cell, corner, entry, sizes, verilog):
    if cell.ff:
        from . import seqcheck
        return (seqcheck.problems(cell, corner, entry, verilog) + pin_problems(cell, corner, entry)
                + area_problems(cell, corner, entry, sizes) + max_capacitance_problems(cell, corner, entry))
    return (function_problems(cell, corner, entry, verilog) + pin_problems(cell, corner, entry)
            + area_problems(cell, corner, entry, sizes) + arc_problems(cell, corner, entry)
            + monotonic_problems(cell, corner, entry) + leakage_problems(cell, corner, entry)
            + max_capacitance_problems(cell, corner, entry))


def check(path, cells=None, netlists=None, lef_text=None, verilog_text=None):
    """Every problem of one Liberty file; netlists {cell: extracted text} or None."""
    from ..cells import CELLS
    from ..library import select
    from .recheck import corner_of
    path = Path(path)
    corner = corner_of(path)
    cells = select(cells)
    data = libread.read(path)
    sizes = lef_sizes(LEF.read_text() if lef_text is None else lef_text)
    verilog = verilog_functions(VERILOG.read_text() if verilog_text is None else verilog_text)
    known = {c.name for c in CELLS}
    bad = [f"{path.name}: {c} is not a cell of the description" for c in sorted(set(data) - known)]
    for c in cells:
        if c.name not in data:
            bad.append(f"{path.name}: no cell {c.name}")
        else:
            bad += cell_problems(c, corner, data[c.name], sizes, verilog)
    return bad + provenance.problems(path.name, path.read_text(), netlists)


def read_netlists(folder, names=None):
    from ..library import select
    folder = Path(folder)
    out = {}
    for c in select(names):
        f = folder / c.name / f"{c.name}.spice"
        if not f.is_file():
            raise WardrowError(f"no extracted netlist {f}")
        out[c.name] = f.read_text()
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m wardrow.char.integrity", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--netlists", help="folder of extracted netlists (<cell>/<cell>.spice) to compare")
    ap.add_argument("--cells", nargs="*", help="the cells the files must hold (default: every cell of CELLS)")
    a = ap.parse_args(argv)

    def body():
        nets = read_netlists(a.netlists, a.cells) if a.netlists else None
        bad = [b for lib in a.libs for b in check(lib, cells=a.cells or None, netlists=nets)]
        for b in bad:
            print(b)
        print(f"integrity of {len(a.libs)} Liberty files: {len(bad)} problems")
        return 1 if bad else 0
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
