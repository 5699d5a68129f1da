"""The Markdown datasheet of one cell, from wardrow.datasheet.facts (committed files only)."""
from pathlib import Path

import jinja2

from .. import WardrowError
from . import facts

ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                         keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                         undefined=jinja2.StrictUndefined)


def head(cols):
    """A Markdown table header and its rule line."""
    return f"| {' | '.join(cols)} |\n|{'---|' * len(cols)}"


def num(v):
    """Three significant digits, whole numbers from 100 up (no exponent in a page)."""
    return f"{v:.0f}" if abs(v) >= 100 else f"{v:.3g}"


def pw(nw):
    return num(nw * 1e3)


def short(corner):
    """'tt 27 C' from 'tt 3.30 V 27 C'."""
    label = facts.corner_label(corner).split()
    return f"{label[0]} {' '.join(label[3:])}"


def entry(data, corner, name):
    try:
        return data[corner][name]
    except KeyError:
        raise WardrowError(f"{name}: not in the {corner} Liberty") from None


def top_line(name, data):
    """The worst-state leakage at 125 C: tt, ss and, when read, ff."""
    out = []
    for c in ("tt_3p30v_125c", "ss_2p97v_125c", facts.FF_HOT):
        label = facts.corner_label(c).replace(" 125 C", "")
        if c in data:
            out.append(f"{label}: **{pw(facts.worst_leakage(entry(data, c, name)))} pW**")
        else:
            out.append(f"{label}: not built here (`make char CORNER={c}`, then `make datasheets "
                       f"FF125=lib/wr33_{c}.lib`: docs/library.md)")
    return " · ".join(out)


def state_rows(cell, data, corners):
    """Truth table rows with the leakage (pW) of each state per corner; the worst in bold (a
    flop: every input state with every value it can hold, IQ)."""
    es = [entry(data, c, cell.name) for c in corners]
    rows = []
    for values, when in facts.cell_states(cell):
        bits = [str(v) for v in values.values()] + [str(v) for v in facts.truth(cell, values).values()]
        leaks = []
        for c, e in zip(corners, es):
            v = facts.leakage(e, when, f"{c} {cell.name}")
            leaks.append(f"**{pw(v)}**" if v == facts.worst_leakage(e) and len(e["leakage"]) > 1 else pw(v))
        rows.append(bits + leaks)
    return rows


def pair(a, b, fmt):
    return f"{fmt(a)} / {fmt(b)}"


def ns(v):
    return f"{v:.3f}"


def _edge(g, name, load):
    """A table of a group at SLEW and `load`, "-" when the group has none (a clear arc's rise)."""
    return ns(facts.at(g[name], load)) if name in g else "-"


def arc_tables(cell, data):
    """(delay rows, transition rows, small fF, large fF) at SLEW, the two loads, per TIMING corner."""
    delays, trans, loads = [], [], set()
    for key in facts.delay_groups(cell, data[facts.TIMING[0]][cell.name]):
        d, t = [f"{key[0]} -> {key[1]}"], [f"{key[0]} -> {key[1]}"]
        for c in facts.TIMING:
            g = facts.delay_groups(cell, entry(data, c, cell.name))[key]
            _, small, large = facts.drive_points(next(v for k, v in g.items() if k.startswith("cell_")))
            loads.add((small, large))
            for load in (small, large):
                d.append(f"{_edge(g, 'cell_rise', load)} / {_edge(g, 'cell_fall', load)}")
                t.append(f"{_edge(g, 'rise_transition', load)} / {_edge(g, 'fall_transition', load)}")
        delays.append(d)
        trans.append(t)
    if len(loads) > 1:
        raise WardrowError(f"{cell.name}: load grids differ between arcs or corners: {sorted(loads)}")
    small, large = loads.pop()
    return delays, trans, small * 1e3, large * 1e3


def pin_rows(cell, data, small):
    """[pin, C per corner (fF), energy per corner (fJ rise / fall)] at SLEW and the small load."""
    rows = []
    for p in cell.pins_in:
        row = [p]
        es = [entry(data, c, cell.name) for c in facts.TIMING]
        row += [f"{e['caps'][p] * 1e3:.2f}" for e in es]
        for e in es:
            if cell.ff:                        # a flop pin's own edges (the outputs' are on Q)
                en = {k: facts.at1(e["pin_power"][p][f"{k}_power"]) for k in ("rise", "fall")}
            else:
                en = facts.energy(e, (p, cell.outputs[0]), small / 1e3)
            row.append(pair(en["rise"] * 1e3, en["fall"] * 1e3, num))
        rows.append(row)
    return rows


CHECKS = (("setup, D rise / fall", "setup_rising", "D"), ("hold, D rise / fall", "hold_rising", "D"),
          ("recovery, RESET_B release", "recovery_rising", "RESET_B"),
          ("removal, RESET_B release", "removal_rising", "RESET_B"))


def check_rows(cell, data):
    """[check, value per TIMING corner (ns)] of a flop at SLEW on both pins."""
    from ..char.seq import roles
    r, rows = roles(cell), []
    for label, kind, pin in CHECKS:
        row = [label]
        for c in facts.TIMING:
            g = entry(data, c, cell.name)["checks"][(r.clk, r.d if pin == "D" else r.rst, kind)]["tables"]
            row.append(" / ".join(ns(facts.at(g[t], facts.SLEW)) for t in ("rise_constraint", "fall_constraint")
                                  if t in g))
        rows.append(row)
    for label, pin, t in (("minimum pulse width, CLK high / low", r.clk, None), ("minimum pulse width, RESET_B low",
                                                                                 r.rst, "fall_constraint")):
        row = [label]
        for c in facts.TIMING:
            g = entry(data, c, cell.name)["checks"][(pin, pin, "min_pulse_width")]["tables"]
            names = (t,) if t else ("rise_constraint", "fall_constraint")
            row.append(" / ".join(ns(facts.at1(g[n])) for n in names))
        rows.append(row)
    return rows


def context(cell, data, size, site):
    """Template context of one cell page."""
    w, h = size
    leak = list(facts.CORNERS)
    ctx = dict(name=cell.name, kind=cell.kind, rule=cell.rule or "-", top=top_line(cell.name, data),
               width=f"{w:.2f}", height=f"{h:.2f}", area=f"{w * h:.2f}", site=f"{site:.2f}",
               sites=_count(round(w / site), "site"),
               function=function_text(cell), inputs=list(cell.pins_in), outputs=list(cell.outputs),
               leak_corners=[short(c) for c in leak], states=state_rows(cell, data, leak),
               state_cols=list(cell.pins_in) + (["IQ"] if cell.ff else []) + list(cell.outputs),
               checks=check_rows(cell, data) if cell.ff else [], ff=bool(cell.ff),
               leak_note=leak_note(cell), devices=facts.devices(cell.name), pins=[], plot=None,
               thresholds=facts.thresholds(cell.name),
               timing=[short(c) for c in facts.TIMING], slew=facts.SLEW, head=head)
    if cell.pins_in and cell.outputs:
        delays, trans, small, large = arc_tables(cell, data)
        ctx.update(delays=delays, transitions=trans, small=f"{small:g}", large=f"{large:g}",
                   pins=pin_rows(cell, data, small), plot=f"img/{cell.name}_delay.svg",
                   arc_cols=[f"{t}, {ld:g} fF" for t in ctx["timing"] for ld in (small, large)],
                   pin_cols=[f"C {t}" for t in ctx["timing"]] + [f"energy {t}" for t in ctx["timing"]])
    return ctx


def _count(n, word):
    return f"{n} {word}{'s' if n != 1 else ''}"


def function_text(cell):
    if cell.kind == "tap":
        return "Well tap: pSD substrate tap under VSS, n-well tap under VDD"
    if cell.kind == "fill":
        return "Filler: rails, NWell, pSD and ThickGateOx, no tap"
    if cell.ff:
        outs = ", ".join(f"{o} = {f}" for o, f in cell.functions.items())
        return (f"{outs}: IQ takes {cell.ff.next_state} at the rising edge of {cell.ff.clocked_on}; "
                f"{clear_text(cell)} clears it at once (asynchronous)")
    return f"{', '.join(cell.outputs)} = {cell.function}"


def clear_text(cell):
    """'RESET_B low' for clear "!RESET_B"."""
    c = cell.ff.clear
    return f"{c[1:]} low" if c.startswith("!") else f"{c} high"


def leak_note(cell):
    if not cell.pins_in and cell.kind == "logic":
        return "No DC path between the rails in the kit models: the extracted leakage reads 0."
    if cell.kind != "logic":
        return "No transistors: no leakage."
    return ("Worst state per corner in bold (VDD x the current into VSS at the DC operating point; "
            "see the Liberty header).")


def cell_page(cell, data, size, site):
    return ENV.get_template("cell.md.j2").render(**context(cell, data, size, site))
