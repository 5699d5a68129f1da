"""Worst-state leakage of a cell from its hand CDL: I(VDD) at the DC operating point of every
input state, all states as separate instances on separate supplies in one ngspice run.
(.options gmin does not reach the PSP junctions in ngspice 45, so no artificial junction
conductance is added: the figure is the devices' own leakage.)"""
import itertools
import re
from pathlib import Path

from .. import WardrowError
from . import spice

SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)\s+(.*)$", re.I | re.M)


def read_cdl(path):
    """(name, ports, inputs, body lines) of the one subcircuit in a CDL file."""
    text = Path(path).read_text()
    m = SUBCKT.search(text)
    if not m:
        raise WardrowError(f"{path}: no .SUBCKT")
    name, ports = m.group(1), m.group(2).split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    dirs = dict(t.split(":") for t in info.group(1).split()) if info else {}
    inputs = [p for p in ports if dirs.get(p) == "I"]
    body = text[m.end():text.upper().index(".ENDS")].strip().splitlines()
    return name, ports, inputs, [l for l in body if l.strip() and not l.startswith("*")]


def subckt(cdl_path, lmin=False):
    """The CDL as an ngspice subcircuit (M -> X for the kit's HV subcircuit models). With
    lmin, every device at the deck minimum L (the 'before' reference)."""
    name, ports, inputs, body = read_cdl(cdl_path)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for l in body:
        t = l.split()
        if t[0][0].upper() == "M":
            t[0] = "X" + t[0]
            if lmin:
                t = [re.sub(r"^l=.*", "l=0.45u" if "nmos" in l else "l=0.4u", x, flags=re.I) for x in t]
        lines.append(" ".join(t))
    lines.append(f".ends {name}")
    return name, ports, inputs, "\n".join(lines)


def leakage(cdl_path, run_dir, corner="tt", vdd=3.3, temp=125, lmin=False):
    """{state tuple: amps} for every input state of the cell."""
    name, ports, inputs, sub = subckt(cdl_path, lmin)
    deck = [f"* leakage {name} {corner} {vdd} V {temp} C", spice.models(corner), f".temp {temp}", sub,
            f"VHI hi 0 {vdd}"]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    ctl = [".control", "op"]
    for i, st in enumerate(states):
        conn = {p: ("hi" if st[inputs.index(p)] else "0") for p in inputs}
        conn["VSS"] = "0"
        conn["VDD"] = f"vd{i}"
        args = [conn.get(p, f"{p.lower()}_{i}") for p in ports]
        deck += [f"VDD{i} vd{i} 0 {vdd}", f"X{i} {' '.join(args)} {name}"]
        ctl += [f"let i{i} = -vdd{i}#branch", f"print i{i}"]
    ctl += ["quit", ".endc", ".end"]
    vals, _ = spice.run("\n".join(deck + ctl) + "\n", run_dir)
    try:
        return {st: vals[f"i{i}"] for i, st in enumerate(states)}, inputs
    except KeyError as e:
        raise WardrowError(f"{name}: ngspice printed no leakage for state {e}") from None
