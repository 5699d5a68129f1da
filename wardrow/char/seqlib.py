"""Liberty groups of a sequential cell (wardrow.char.seq results) for the template
wardrow/views/templates/liberty.lib.j2, and the groups a description implies (what the
integrity check expects of a flop).

A flop's groups: ff (IQ, IQN) from cells.Flop; clock : true on the clock; per output a
rising_edge arc from the clock (non_unate, cell_rise/fall and transitions over clock transition
x load) and the reset arc from RESET_B (clear on the IQ output, cell_fall; preset on the IQN
output, cell_rise: Liberty's clear arcs time only an output fall, preset arcs only a rise): an
unconditional group holding, point by point, the worst over the clock's levels, then one group
per level (`when : "!CLK"`, `when : "CLK"`, with sdf_cond), as a combinational arc's side states;
setup_rising and hold_rising on D, recovery_rising and removal_rising on RESET_B (constraint
tables over constrained x clock transition, rise_constraint for a rising D / RESET_B release,
fall_constraint for a falling D); min_pulse_width on the clock (rise_constraint: high pulse,
fall_constraint: low pulse) and on RESET_B (fall_constraint: low pulse) over the pin's own
transition; internal_power per input pin (edges that change no output, over its transition) and
on the IQ output (edges that do, related to the clock and RESET_B); leakage per state with `when`
over the inputs and the IQ output."""
from . import nldm
from .seq import roles, state_pins

CONSTRAINT_TEMPLATE = "constraint_7x7"
WIDTH_TEMPLATE = "width_7"
PIN_POWER_TEMPLATE = "passive_power_7"
CHECKS = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
          "removal": "removal_rising"}


def _rows(table):
    from .liberty import rows
    return rows(table)


def _group(pin, type_, template, tables, sense=""):
    return dict(pin=pin, type=type_, sense=sense, when="", sdf_cond="", delay_template=template,
                tables=[dict(name=n, rows=_rows(t)) for n, t in tables])


def templates():
    """Library-level templates a flop uses (besides the delay and power ones of its drive)."""
    from .liberty import num
    idx = ", ".join(num(s) for s in nldm.SLEWS_NS)
    return [dict(kind="lu_table_template", name=CONSTRAINT_TEMPLATE, variables=["constrained_pin_transition",
                 "related_pin_transition"], indices=[idx, idx]),
            dict(kind="lu_table_template", name=WIDTH_TEMPLATE, variables=["constrained_pin_transition"],
                 indices=[idx]),
            dict(kind="power_lut_template", name=PIN_POWER_TEMPLATE, variables=["input_transition_time"],
                 indices=[idx])]


def output_arcs(cell):
    """[(related pin, output, timing_type, timing_sense, [tables])] the description implies."""
    r = roles(cell)
    out = []
    for o in cell.outputs:
        out.append((r.clk, o, "rising_edge", "non_unate",
                    ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]))
        out.append((r.rst, o, "clear", "positive_unate", ["cell_fall", "fall_transition"]) if o == r.q else
                   (r.rst, o, "preset", "negative_unate", ["cell_rise", "rise_transition"]))
    return out


def input_checks(cell):
    """[(constrained pin, related pin, timing_type, [tables], (kind, edge) | pulse kinds)]."""
    r = roles(cell)
    return [(r.d, r.clk, "setup_rising", ["rise_constraint", "fall_constraint"], [("setup", "rise"), ("setup", "fall")]),
            (r.d, r.clk, "hold_rising", ["rise_constraint", "fall_constraint"], [("hold", "rise"), ("hold", "fall")]),
            (r.rst, r.clk, "recovery_rising", ["rise_constraint"], [("recovery", "rise")]),
            (r.rst, r.clk, "removal_rising", ["rise_constraint"], [("removal", "rise")]),
            (r.clk, r.clk, "min_pulse_width", ["rise_constraint", "fall_constraint"], ["mpw_high", "mpw_low"]),
            (r.rst, r.rst, "min_pulse_width", ["fall_constraint"], ["mpw_rst"])]


def _input(cell, p, res):
    from .liberty import num
    r, (cr, cf) = roles(cell), res["cap"][p]
    timings = []
    for pin, rel, type_, names, keys in input_checks(cell):
        if pin != p:
            continue
        if type_ == "min_pulse_width":
            timings.append(_group(rel, type_, WIDTH_TEMPLATE, [(n, [res["pulses"][k]]) for n, k in zip(names, keys)]))
        else:
            timings.append(_group(rel, type_, CONSTRAINT_TEMPLATE,
                                  [(n, res["constraints"][k]) for n, k in zip(names, keys)]))
    rise, fall = res["power"]["pins"][p]
    powers = [dict(pin="", when="", power_template=PIN_POWER_TEMPLATE,
                   tables=[dict(name="rise_power", rows=_rows([rise])), dict(name="fall_power", rows=_rows([fall]))])]
    return dict(name=p, cap=num((cr + cf) / 2), rise=num(cr), fall=num(cf), clock=p == r.clk, timings=timings,
                powers=powers)


def reset_states(cell):
    """[(clock level, when, sdf_cond)] of a reset arc's groups per clock level."""
    from .liberty import sdf_cond, when
    r = roles(cell)
    return [(lv, when((r.clk,), (lv,)), sdf_cond((r.clk,), (lv,))) for lv in (0, 1)]


def _output(cell, o, res):
    from .liberty import max_capacitance, num
    r, d = roles(cell), nldm.drive(cell)
    timings = []
    for rel, out, type_, sense, names in output_arcs(cell):
        if out != o:
            continue
        tabs = res["clk_q"][o] if type_ == "rising_edge" else res["clear"][o]
        timings.append(_group(rel, type_, f"delay_7x7_x{d}", [(n, tabs[n]) for n in names], sense))
        if type_ != "rising_edge":
            for lv, w, cond in reset_states(cell):
                st = res["clear_states"][o][lv]
                timings.append(dict(_group(rel, type_, f"delay_7x7_x{d}", [(n, st[n]) for n in names], sense),
                                    when=w, sdf_cond=cond))
    powers = []
    if o == r.q:
        for rel, key in ((r.clk, "clk"), (r.rst, "clear")):
            powers.append(dict(pin=rel, when="", power_template=f"power_7x7_x{d}",
                               tables=[dict(name=f"{e}_power", rows=_rows(res["power"][key][e]))
                                       for e in ("rise", "fall") if e in res["power"][key]]))
    clear = res["clear"][o]
    tr = clear.get("rise_transition") or clear.get("fall_transition")
    arcs = [res["clk_q"][o], {"rise_transition": tr, "fall_transition": tr, "pin": r.rst, "out": o}]
    arcs[0] = dict(arcs[0], pin=r.clk, out=o)
    return dict(name=o, function=cell.functions[o], max_cap=num(max_capacitance(res["loads"], arcs)),
                timings=timings, powers=powers)


def cell_context(cell, area, res):
    """Template context of one flop (the keys of liberty.cell_context, and ff, clock, input
    timings and powers)."""
    from .liberty import num, when
    leak, pins = res["leakage"], state_pins(cell)
    ff = cell.ff
    return dict(name=cell.name, area=num(area), filler=False, leakage=num(sum(leak.values()) / len(leak) * 1e9),
                leakages=[dict(when=when(pins, st), value=num(leak[st] * 1e9)) for st in sorted(leak)],
                inputs=[_input(cell, p, res) for p in sorted(cell.pins_in)],
                outputs=[_output(cell, o, res) for o in cell.outputs],
                ff=dict(names='"IQ","IQN"', clocked=ff.clocked_on, next=ff.next_state, reset=ff.clear))
