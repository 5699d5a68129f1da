"""What a datasheet says about a cell, read from committed files only: the function (wardrow.cells),
the transistors (hand CDL), the size (lib/wr33.lef, from the generator's geometry) and every
electrical figure (committed Liberty, liberty-parser via wardrow.char.libread)."""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, WardrowError
from ..char import liberty, libread
from ..char.delay import evaluate
from ..char.leakage import read_cdl
from ..library import cdl_path

LIB = ROOT / "lib"
LEF = LIB / "wr33.lef"
COMMITTED = ("tt_3p30v_27c", "tt_3p30v_125c", "ss_2p97v_125c", "ff_3p63v_m40c")   # as `make libs`
CORNERS = ("tt_3p30v_27c", "tt_3p30v_125c", "ss_2p97v_125c")      # what every page reads
FF_HOT = "ff_3p63v_125c"                                          # only on demand: `make char`
TIMING = ("tt_3p30v_27c", "ss_2p97v_125c")          # delay, transition, capacitance, energy
SLEW = 0.1                                           # ns, 20-80 %: a grid point of every table
SMALL, LARGE = 1, 5                                  # load grid points: 10 fF x k and 100 fF x k


def liberty_path(corner):
    return LIB / f"wr33_{corner}.lib"


def read_corners(ff_hot=None):
    """{corner: libread data} of the committed corners, plus FF_HOT from the file `ff_hot` when
    given (never looked for on its own: a clean clone has none, and the committed pages must
    come out the same there)."""
    data = {FF_HOT: libread.read(ff_hot)} if ff_hot else {}
    data.update({c: libread.read(liberty_path(c)) for c in CORNERS})
    return data


def corner_label(corner):
    """'tt 3.30 V 27 C' from the characterizer's own corner table."""
    section, vdd, temp = liberty.CORNERS[corner]
    return f"{section} {vdd:.2f} V {temp} C"


def lef_sizes(path=LEF):
    """{macro: (width, height) um} from the SIZE line of every MACRO."""
    text = Path(path).read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?  SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)}


def lef_site(path=LEF):
    """(site name, width, height) um of the one SITE."""
    m = re.search(r"^SITE (\S+)\n(?:.*\n)*?  SIZE ([\d.]+) BY ([\d.]+) ;", Path(path).read_text(), re.M)
    if not m:
        raise WardrowError(f"{path}: no SITE")
    return m.group(1), float(m.group(2)), float(m.group(3))


@dataclass(frozen=True)
class Device:
    model: str
    gate: str
    ends: str        # the two diffusion nets, sorted
    w: float         # um
    l: float         # um
    ng: int
    count: int = 1   # parallel devices of this kind


def devices(name):
    """Transistors of the hand CDL, parallel devices of one kind (model, gate, ends, W, L, ng)
    counted together, in CDL order."""
    _, _, _, body = read_cdl(cdl_path(name))
    found = {}
    for line in body:
        t = line.split()
        if not t[0].upper().startswith("M"):
            continue
        p = dict(x.lower().split("=") for x in t[6:])
        d = Device(t[5], t[2], " ".join(sorted((t[1], t[3]))), _um(p["w"]), _um(p["l"]), int(p.get("ng", 1)))
        found[d] = found.get(d, 0) + 1
    return [Device(**{**d.__dict__, "count": n}) for d, n in found.items()]


SCHMITT_REPORT = ROOT / "docs" / "reports" / "schmitt.md"


def thresholds(name, path=SCHMITT_REPORT):
    """[(corner, VT+ V, VT- V, hysteresis mV)] of a Schmitt cell from the committed threshold
    report (`make schmitt`, extracted cells); [] for a cell it does not list."""
    rows = []
    for line in Path(path).read_text().splitlines() if Path(path).is_file() else []:
        t = [x.strip() for x in line.strip().strip("|").split("|")]
        if t[0] == name:
            rows.append((t[1], t[3], t[4], t[7]))
    return rows


def _um(v):
    if not v.endswith("u"):
        raise WardrowError(f"CDL value {v!r}: expected micrometres (u)")
    return float(v[:-1])


def states(pins):
    """[(values {pin: 0/1}, Liberty `when` string)] of every state of the inputs `pins`, in
    truth-table order."""
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        v = dict(zip(pins, bits))
        out.append((v, "&".join(p if b else f"!{p}" for p, b in v.items())))
    return out


def truth(cell, values):
    """{output: 0/1} of one input state (a flop's: of its inputs and stored value IQ); tap and
    fill cells have no outputs."""
    if cell.ff:
        iq = values["IQ"]
        return {o: evaluate(f, dict(IQ=iq, IQN=1 - iq)) for o, f in cell.functions.items()}
    return {o: evaluate(cell.function, values) for o in cell.outputs}


def cell_states(cell):
    """[(values {pin: 0/1}, Liberty `when`)] of the leakage states of a cell: its input states, or
    a flop's input states and stored value (values under "IQ", `when` over its IQ output)."""
    if not cell.ff:
        return states(cell.pins_in)
    from ..char import seq
    pins, q = tuple(cell.pins_in), seq.roles(cell).q
    return [(dict(zip(pins + ("IQ",), st)), "&".join(p if b else f"!{p}" for p, b in zip(pins + (q,), st)))
            for st in seq.states(cell)]


def delay_groups(cell, entry):
    """{(input, output): {table: (index_1, index_2, values)}} of a cell's delay arcs: the default
    group of each combinational arc, or a flop's clock and reset arcs."""
    if cell.ff:
        from ..char.seqlib import output_arcs
        return {(rel, o): entry["checks"][(rel, o, t)]["tables"] for rel, o, t, _, _ in output_arcs(cell)}
    return {key: groups[""] for key, groups in entry["arcs"].items()}


def leakage(entry, when, where):
    """One state's leakage (Liberty units) from a cell's libread entry; missing is an error."""
    if when not in entry["leakage"]:
        raise WardrowError(f"{where}: no leakage_power for state \"{when}\"")
    return entry["leakage"][when]


def worst_leakage(entry):
    """Largest per-state leakage; a cell without states (a kit filler) its cell_leakage_power."""
    return max(entry["leakage"].values(), default=entry["cell_leakage"])


def drive_points(table):
    """(slew, small load, large load) at which the pages read a table (all grid points)."""
    _, loads, _ = table
    return SLEW, loads[SMALL], loads[LARGE]


def at(table, load, slew=SLEW):
    return float(libread.interpolate(table, slew, load))


def at1(table, slew=SLEW):
    """A one-dimensional table (a pin's own energy, a pulse width) at `slew`, linear."""
    import numpy as np
    i1, _, v = table
    return float(np.interp(slew, i1, v[0]))


def energy(entry, key, load):
    """Mean over the state groups of one arc's internal energy ({rise, fall} in Liberty units)."""
    groups = entry["energy"][key].values()
    return {e: sum(at(g[f"{e}_power"], load) for g in groups) / len(groups) for e in ("rise", "fall")}
