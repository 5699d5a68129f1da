"""What OpenSTA applied when it timed a routed block, read back from OpenSTA itself and held to
docs/specification.md: per timing corner the constraints it holds (its own `write_sdc`) and every
net's wire capacitance from the parasitics it read for that corner (flow/sta.tcl writes both).

Compared: the clock (period; its port for a registered block, none for a virtual clock; a
registered block's clock propagated), the input and output delay of every data port (a
registered block's at a flop's clock pin, `-reference_pin`), the input transition of every
input and the load of every output (min and max, rise and fall: each one OpenSTA can hold
apart), clock uncertainty and timing derate (none, or the specified value), against section 2;
each net's wire capacitance, max and min, against the total of its `*D_NET` in the SPEF that
OpenRCX wrote from the rules section 4 pairs with the corner; no other constraint. An inout
port (the supplies) is an input and an output to OpenSTA, and so here."""
import re
from pathlib import Path

from .. import WardrowError
from .. import spec as spec_file

COMBOS = tuple((m, e) for m in ("min", "max") for e in ("rise", "fall"))
KNOWN = {"current_design", "create_clock", "set_propagated_clock", "set_input_delay", "set_output_delay",
         "set_input_transition", "set_load", "set_clock_uncertainty", "set_timing_derate"}
SPEC_ROWS = {"period": "clock period", "clock port": "sdc clock port", "input transition": "sdc input transition",
             "output load": "sdc output load", "io delay": "sdc input and output delay",
             "derate": "sdc timing derate", "uncertainty": "sdc clock uncertainty"}
# OpenSTA keeps a constraint in single precision (1.4545 reads back 1.454499960); a SPEF total
# prints 6 significant digits (docs/specification.md, section 6)
REL_SDC = 1e-6
REL_WIRE = 1e-5


def files(prefix, corner):
    """(constraints, wires) files flow/sta.tcl writes for `corner` under WR_APPLIED=`prefix`."""
    return Path(f"{prefix}.{corner}.sdc"), Path(f"{prefix}.{corner}.wires")


def wanted(block, spec=None):
    """{what: value} the specification asks of `block`'s timing: the period its row gives (or the
    block's own when given on the command line), the clock port of a registered block (None: a
    virtual clock), the constraints of section 2."""
    rows = spec or spec_file.read()
    get = {k: rows[r]["value"] for k, r in SPEC_ROWS.items()}
    out = {k: float(v) for k, v in get.items() if k != "clock port"}
    out["clock port"] = get["clock port"] if block.clock else None
    if block.period_given:
        out["period"] = block.period
    return out


def wire_rules(corner, spec=None):
    """The OpenRCX rules file section 4 of the specification pairs with `corner`."""
    rows = spec or spec_file.read()
    row = rows.get(f"{corner} wire RC")
    if row is None:
        raise WardrowError(f"the specification pairs no wire RC with corner {corner}")
    return row["value"]


def tokens(line):
    """Tcl words of one SDC line: a [..] or {..} group (nested) is one word."""
    out, word, depth = [], "", 0
    for ch in line.strip():
        if ch.isspace() and depth == 0:
            if word:
                out.append(word)
            word = ""
            continue
        depth += (ch in "[{") - (ch in "]}")
        word += ch
    return out + ([word] if word else [])


def objects(word):
    """Names of a `[get_ports {a b[0]}]` word (or a bare name)."""
    m = re.fullmatch(r"\[get_\w+\s+(.*)\]", word, re.S)
    names = []
    for braced, bare in re.findall(r"\{([^{}]*)\}|(\S+)", m.group(1) if m else word):
        names += braced.split() if braced else [bare]
    return names


NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def command(line):
    """(name, {flag: value or True}, [numbers], [objects]) of one SDC command."""
    words = tokens(line)
    takes_value = {"-name", "-period", "-clock", "-reference_pin", "-waveform"}
    flags, numbers, objs, i = {}, [], [], 1
    while i < len(words):
        w = words[i]
        if w.startswith("-") and not NUMBER.fullmatch(w):
            flags[w] = words[i + 1] if w in takes_value and i + 1 < len(words) else True
            i += 2 if w in takes_value else 1
            continue
        if NUMBER.fullmatch(w):
            numbers.append(float(w))
        else:
            objs += objects(w)
        i += 1
    return words[0] if words else "", flags, numbers, objs


def combos(flags):
    """The (min/max, rise/fall) pairs a command's flags set (none given: all)."""
    mm = [m for m in ("min", "max") if f"-{m}" in flags] or ["min", "max"]
    rf = [e for e in ("rise", "fall") if f"-{e}" in flags] or ["rise", "fall"]
    return [(m, e) for m in mm for e in rf]


def read_sdc(text):
    """{clocks: {name: dict(period, ports, propagated)}, delays: {(kind, port): {combo: (value,
    reference)}}, values: {(kind, port): {combo: value}} (input transition, load summed over pin
    and wire load), uncertainty: [values], derate: [values], unknown: [commands]} of a write_sdc."""
    out = dict(clocks={}, delays={}, values={}, uncertainty=[], derate=[], unknown=[])
    for line in re.sub(r"\\\n", " ", text).splitlines():         # a command continued on the next line
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, flags, nums, objs = command(line)
        if name not in KNOWN:
            out["unknown"].append(name)
        elif name == "create_clock":
            out["clocks"][flags.get("-name", objs[0] if objs else "")] = dict(
                period=float(flags["-period"]), ports=objs, propagated=False)
        elif name == "set_propagated_clock":
            for c in objs:
                out["clocks"].setdefault(c, dict(period=None, ports=[], propagated=False))["propagated"] = True
        elif name in ("set_input_delay", "set_output_delay"):
            kind = name[4:]
            for p in objs:
                slot = out["delays"].setdefault((kind, p), {})
                for c in combos(flags):
                    slot[c] = (nums[0], "-reference_pin" in flags)
        elif name in ("set_input_transition", "set_load"):
            kind = "input_transition" if name == "set_input_transition" else \
                "wire_load" if "-wire_load" in flags else "load"
            for p in objs:
                slot = out["values"].setdefault((kind, p), {})
                slot.update({c: nums[0] for c in combos(flags)})
        elif name == "set_clock_uncertainty":
            out["uncertainty"].append(nums[0])
        elif name == "set_timing_derate":
            out["derate"].append(nums[0])
    for (kind, p), wire in [kv for kv in out["values"].items() if kv[0][0] == "wire_load"]:
        del out["values"][(kind, p)]                   # a port's load: its pin load plus wire load
        pin = out["values"].setdefault(("load", p), {})
        pin.update({c: pin.get(c, 0.0) + v for c, v in wire.items()})
    return out


def ports(netlist):
    """{port: direction} of a gate-level Verilog module, each bus bit on its own (name[i])."""
    out = {}
    for d, msb, lsb, names in re.findall(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);",
                                         Path(netlist).read_text(), re.M):
        for n in (x.strip().lstrip("\\") for x in names.split(",")):
            if msb:
                lo, hi = sorted((int(msb), int(lsb)))
                out.update({f"{n}[{i}]": d for i in range(lo, hi + 1)})
            else:
                out[n] = d
    return out


def _off(got, want, rel):
    return abs(got - want) > rel * max(abs(want), 1e-30) if want else abs(got) > rel


def _port_value_problems(where, sdc, kind, label, port_list, want, rel):
    out = []
    for p in port_list:
        slot = sdc["values"].get((kind, p), {})
        bad = [f"{m} {e} {slot[(m, e)]:g}" if (m, e) in slot else f"{m} {e} none" for m, e in COMBOS
               if (m, e) not in slot or _off(slot[(m, e)], want, rel)]
        if bad:
            out.append(f"{where}: {label} of port {p}: {', '.join(bad)}; the specification's is {want:g}")
    return out


def _delay_problems(where, sdc, kind, port_list, want, rel, referenced):
    out = []
    for p in port_list:
        slot = sdc["delays"].get((kind, p), {})
        bad = [f"{m} {e} {slot[(m, e)][0]:g}" if (m, e) in slot else f"{m} {e} none" for m, e in COMBOS
               if (m, e) not in slot or _off(slot[(m, e)][0], want, rel)]
        bad += [f"{m} {e} not at a flop's clock pin" for m, e in COMBOS
                if referenced and (m, e) in slot and not slot[(m, e)][1]]
        if bad:
            out.append(f"{where}: {kind.replace('_', ' ')} of port {p}: {', '.join(bad)}; the specification's is "
                       f"{want:g} ns{' at a flop clock pin' if referenced else ''}")
    return out


def _clock_problems(where, sdc, want):
    clocks, rel = sdc["clocks"], REL_SDC
    if len(clocks) != 1:
        return [f"{where}: {len(clocks)} clocks ({', '.join(sorted(clocks)) or 'none'}); the specification's is one"]
    (name, clk), = clocks.items()
    out = []
    if clk["period"] is None or _off(clk["period"], want["period"], rel):
        out.append(f"{where}: clock {name} period {clk['period']}; the specification's is {want['period']:g} ns")
    port = want["clock port"]
    if clk["ports"] != ([port] if port else []):
        out.append(f"{where}: clock {name} on {clk['ports'] or 'no port (virtual)'}; the specification's is "
                   f"{port or 'a virtual clock'}")
    if bool(port) != clk["propagated"]:
        out.append(f"{where}: clock {name} {'ideal' if port else 'propagated'}; a registered block's clock is "
                   f"propagated through its tree, a virtual one ideal")
    return out


def sdc_problems(where, sdc, directions, want):
    """Problem lines of one corner's constraints (read_sdc) against `want` (wanted)."""
    rel = REL_SDC
    ins = sorted(p for p, d in directions.items() if d in ("input", "inout"))
    outs = sorted(p for p, d in directions.items() if d in ("output", "inout"))
    data_ins = [p for p in ins if p != want["clock port"]]
    referenced = want["clock port"] is not None
    out = _clock_problems(where, sdc, want)
    out += _delay_problems(where, sdc, "input_delay", data_ins, want["io delay"], rel, referenced)
    out += _delay_problems(where, sdc, "output_delay", outs, want["io delay"], rel, referenced)
    out += _port_value_problems(where, sdc, "input_transition", "input transition", ins, want["input transition"], rel)
    out += _port_value_problems(where, sdc, "load", "load", outs, want["output load"], rel)
    out += [f"{where}: clock uncertainty {u:g}; the specification's is {want['uncertainty']:g} ns"
            for u in sdc["uncertainty"] if _off(u, want["uncertainty"], rel)]
    out += [f"{where}: timing derate {d:g}; the specification's is {want['derate']:g}"
            for d in sdc["derate"] if _off(d, want["derate"], rel)]
    out += [f"{where}: {c}: a constraint the specification does not name" for c in sdc["unknown"]]
    return out


def spef_totals(path):
    """{net: total capacitance (pF)} of every *D_NET of a SPEF (names through its *NAME_MAP)."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()] if unit else 1.0
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*NAME_MAP", 1)[1].split("*PORTS")[0]
                            .split("*D_NET")[0], re.M)) if "*NAME_MAP" in text else {}
    return {names.get(n, n).replace("\\", ""): float(c) * scale
            for n, c in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M)}


def read_wires(text):
    """{net: (max pF, min pF)} of the wire capacitances flow/sta.tcl wrote (Farads, one net a line)."""
    out = {}
    for line in text.splitlines():
        name, hi, lo = line.rsplit(None, 2)
        out[name.replace("\\", "")] = (float(hi) * 1e12, float(lo) * 1e12)
    return out


def wire_problems(where, wires, totals, rel):
    """Problem lines of one corner's wire capacitances in OpenSTA against the SPEF's totals."""
    out = [f"{where}: net {n} of the SPEF is not in the netlist OpenSTA timed" for n in sorted(set(totals) - set(wires))]
    for n in sorted(wires):
        want = totals.get(n, 0.0)
        got = wires[n]
        if any(_off(g, want, rel) if want else g != 0.0 for g in got):
            have = f"{got[0]:.6g}/{got[1]:.6g} pF (max/min)"
            out.append(f"{where}: net {n}: wire capacitance {have}; " +
                       (f"the SPEF's is {want:.6g} pF" if n in totals else "the SPEF holds no such net"))
    return out


def problems(run, corners, prefix, spef_of, spec=None):
    """Problem lines of what OpenSTA applied at each corner (files under `prefix`); spef_of(rules
    name) is the routed block's SPEF from those rules."""
    rows = spec or spec_file.read()
    want = wanted(run.block, rows)
    directions = ports(run.path(".routed.v"))
    out = []
    for c in corners:
        sdc_file, wire_file = files(prefix, c)
        where = f"{run.block.name} at {c}"
        for f in (sdc_file, wire_file):
            if not f.is_file():
                raise WardrowError(f"OpenSTA wrote no {f.name}: what it applied at {c} cannot be read")
        out += sdc_problems(where, read_sdc(sdc_file.read_text()), directions, want)
        spef = Path(spef_of(wire_rules(c, rows)))
        if not spef.is_file():
            raise WardrowError(f"{spef}: no SPEF from the rules the specification pairs with {c}")
        out += wire_problems(where, read_wires(wire_file.read_text()), spef_totals(spef), REL_WIRE)
    return out
