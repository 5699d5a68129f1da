"""Independent cross-check of a wardrow Liberty file: every entry type is compared, at a sample
of cells, arcs and table points, with a simulation of the library's extracted cells by benches
that share no code with the characterizer (wardrow.char's nldm, delay, spice, liberty, seq*,
netlists, recheck): our own decks, PWL stimuli, .meas measurements and port reading, and our own
reading of the corner from the Liberty header. Only the Liberty reader (wardrow.char.libread) is
shared. Modules: deck (one ngspice run), logic (Liberty expressions), comb (combinational
cells), flopbench / flop (the flip-flop), verdict (tolerances), pool (the runs), __main__ (CLI).

`check(...)` returns one line per problem; tolerances and why are in wardrow.xcheck.verdict."""
from pathlib import Path

from .. import WardrowError
from . import comb, flop
from .pool import Runner
from .deck import corner_of

__all__ = ["Runner", "check", "read", "corner_of"]


def read(lib, cells=None):
    """(Corner, {cell: entry}) of a Liberty file: the corner from its header, the entries by
    wardrow.char.libread."""
    from ..char import libread
    return corner_of(Path(lib).read_text()), libread.read(lib, cells)


def flop_states(entry):
    """Every leakage state of a flop entry as (Q, D, CLK, RESET_B), from its `when`s."""
    from .logic import literals
    out = []
    for when in entry["leakage"]:
        lit = literals(when)
        out.append(tuple(lit.get(p, 0) for p in ("Q", "D", "CLK", "RESET_B")))
    return out


def check(corner, data, netlists, runner, cells=None, arcs=None, flop_leak=None):
    """Problem lines of the entries `data` ({cell: libread entry}) of the cells `cells`
    (default all in data) at `corner`, simulating what `runner` has not yet. arcs: {cell:
    [(pin, out)]} restricts a combinational cell's arcs (default every arc); flop_leak: {cell:
    [(Q, D, CLK, RESET_B)]} the flop states whose leakage is simulated (default every state)."""
    out, todo, plans = [], {}, []
    for cell in cells or sorted(data):
        if cell not in data:
            raise WardrowError(f"no cell {cell} in the Liberty")
        if cell not in netlists:
            raise WardrowError(f"no extracted netlist of {cell}")
        entry = data[cell]
        if entry["ff"]:
            flop.pins(entry)
            states = tuple((flop_leak or {}).get(cell) or flop_states(entry))
            jobs = flop.jobs(corner, netlists[cell], entry, states)
            plans.append((cell, entry, "flop", states))
        else:
            chosen = list((arcs or {}).get(cell) or sorted(entry["arcs"]))
            jobs = comb.jobs(corner, netlists[cell], entry, chosen)
            plans.append((cell, entry, "comb", chosen))
        todo.update({(corner.name, cell, *k): f for k, f in jobs.items()})
    results = runner.results(todo)
    for cell, entry, kind, extra in plans:
        mine = {k[2:]: v for k, v in results.items() if k[:2] == (corner.name, cell)}
        if kind == "flop":
            out += flop.problems(cell, corner, entry, mine, extra)
        else:
            out += comb.problems(cell, corner, entry, mine, extra)
    return out
