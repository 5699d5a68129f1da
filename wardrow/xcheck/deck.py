"""One ngspice deck of the cross-check: the corner read from a Liberty header, the ports of an
extracted .subckt, linear PWL ramps, the run itself (one thread, its own folder) and the `.meas`
values it prints. Nothing here comes from the characterizer."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import WardrowError, proc
from ..env import kit_env, kit_path, tool

MEAS = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I)


@dataclass(frozen=True)
class Corner:
    name: str             # tt_3p30v_27c
    vdd: float            # V
    temp: float           # C
    section: str          # mos_tt

    def models(self):
        return f".lib {kit_path('libs.tech', 'ngspice', 'models', 'cornerMOShv.lib')} {self.section}"


def _header_value(text, key):
    m = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    if not m:
        raise WardrowError(f"Liberty header has no {key}")
    return float(m.group(1))


def corner_of(text):
    """The corner of a Liberty text from its own header: library name wr33_<corner>[_subset],
    nom_voltage, nom_temperature; the kit model section from the corner's process letters. A
    header whose nom_voltage or nom_temperature disagrees with its own name raises."""
    m = re.search(r"^library\s*\(\s*\"?wr33_(\w+?)(?:_subset)?\"?\s*\)", text, re.M)
    if not m:
        raise WardrowError("Liberty has no library (wr33_<corner>) group")
    name = m.group(1)
    parts = re.fullmatch(r"(tt|ss|ff|sf|fs)_(\d)p(\d+)v_(m?)(\d+)c", name)
    if not parts:
        raise WardrowError(f"library wr33_{name}: not a <process>_<v>p<vv>v_<temp>c corner name")
    vdd, temp = _header_value(text, "nom_voltage"), _header_value(text, "nom_temperature")
    p, whole, frac, minus, deg = parts.groups()
    if abs(float(f"{whole}.{frac}") - vdd) > 1e-9 or abs((-1 if minus else 1) * float(deg) - temp) > 1e-9:
        raise WardrowError(f"library wr33_{name}: nom_voltage {vdd:g} / nom_temperature {temp:g} "
                           f"disagree with the corner name")
    return Corner(name, vdd, temp, f"mos_{p}")


def include(netlist):
    """The `.include` line of a netlist by its absolute path: ngspice runs in the deck's own
    folder, so a path relative to the caller's folder would name nothing there."""
    return f".include {Path(netlist).resolve()}"


def subckt_ports(netlist):
    """(name, [ports]) of the first .subckt of an extracted netlist, continuation lines joined:
    the instance is wired by port name, whatever order the extractor chose."""
    words, seen = [], False
    for line in Path(netlist).read_text().splitlines():
        if not seen and line.lower().startswith(".subckt"):
            words, seen = line.split()[1:], True
        elif seen and line.startswith("+"):
            words += line[1:].split()
        elif seen:
            break
    if not words:
        raise WardrowError(f"{netlist}: no .subckt")
    return words[0], [w for w in words[1:] if "=" not in w]


def instance(name, netlist, nets):
    """`X<name> ... <subckt>` with each port on nets[port] (every port must be given)."""
    sub, ports = subckt_ports(netlist)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise WardrowError(f"{sub}: no net given for port {missing[0]}")
    return f"X{name} " + " ".join(nets[p] for p in ports) + f" {sub}"


class Wave:
    """A piecewise-linear source: levels held between linear ramps whose 20-80 % time is the
    given transition (a 0-100 % ramp of transition / 0.6)."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, t, level, transition):
        """Ramp to `level` starting at t (s); the 50 % point is t + full / 2."""
        full = transition / 0.6
        if t < self.points[-1][0]:
            raise WardrowError(f"PWL edge at {t:g} s before the previous one ends")
        if level != self.level:
            self.points += [(t, self.level), (t + full, level)]
        return t + full / 2

    def pwl(self):
        return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in self.points) + ")"


def meas_lines(text):
    """{name: value} of every `name = value` line an ngspice batch run printed (a measurement
    that failed prints none)."""
    out = {}
    for line in text.splitlines():
        m = MEAS.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


# ngspice's notes on its ways to a DC operating point, in the order it tries them: gmin stepping
# (dynamic, true, spice3), source stepping, then the transient op (a pseudo-transient run to a
# steady state); each ends "failed" or "completed" / "finished successfully"
DC_NOTE = re.compile(r"((?:\w+ )?gmin stepping|source stepping|transient op)\b.*?"
                     r"(failed|completed|finished successfully)", re.I)


def dc_point_problems(log):
    """[] when ngspice reached a DC operating point, else one line: the last of its notes on
    the ways it tried decides (a stepping that failed before a later way succeeded is no fault;
    a run that needed no stepping has no note)."""
    notes = [m.groups() for m in map(DC_NOTE.search, log.splitlines()) if m]
    if notes and notes[-1][1].lower() == "failed":
        return [f"no DC operating point: {', '.join(w for w, r in notes if r.lower() == 'failed')} failed"]
    return []


def run(deck, folder, timeout=600):
    """Write `deck` into `folder` (its own, one per run) beside the kit's .spiceinit, run ngspice
    in batch, return ({measurement: value}, log). ngspice errors raise WardrowError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # num_threads: ngspice's OpenMP device loop would take a second core for nothing on cells
    # this small (OMP_NUM_THREADS is not read); one thread also keeps every sum in one order
    init = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        p = proc.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=kit_env(), capture_output=True,
                     text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise WardrowError(f"ngspice timed out after {timeout} s in {folder}") from None
    log = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [l.strip() for l in log.splitlines() if re.search(r"\berror\b", l, re.I) and "measure" not in l.lower()]
    bad += dc_point_problems(log)
    if p.returncode != 0 or bad:
        raise WardrowError(f"ngspice failed in {folder}: {bad[0] if bad else f'exit {p.returncode}'}")
    return meas_lines(p.stdout), log


def dc_form(netlist, path):
    """Write to `path` the extracted subcircuit as a DC operating point sees it: every resistor
    of the extracted network shorted (its nodes merged, into the port when one is among them),
    every capacitor dropped, the devices kept. The split nodes of the full network leave some
    operating points unsolvable (a22oi at ff -40 C: gmin and source stepping fail); at leakage
    currents the drop across those resistors is far below a nanovolt."""
    lines = Path(netlist).read_text().splitlines()
    name, ports = subckt_ports(netlist)
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    body = [l for l in lines if l[:1].upper() in ("X", "R")]
    for l in body:
        if l[0].upper() == "R":
            a, b = root(l.split()[1]), root(l.split()[2])
            if a != b:
                if a in ports and b in ports:
                    raise WardrowError(f"{netlist}: ports {a} and {b} joined by a resistor")
                keep, drop = (a, b) if a in ports or (b not in ports and a < b) else (b, a)
                parent[drop] = keep
    out = [f".subckt {name} {' '.join(ports)}"]
    for l in body:
        if l[0].upper() == "X":
            w = l.split()
            out.append(" ".join([w[0], *(root(n) for n in w[1:5]), *w[5:]]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out + [".ends", ""]))
    return Path(path)
