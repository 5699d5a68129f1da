"""Magic parasitic extraction (wardrow.verify.extract): ports, devices against the hand CDL,
parasitic R and C present, and the extracted inverter simulates with the kit's HV models. The
netlists are the run's one extraction of the library (conftest `extracted`)."""
from collections import Counter

import pytest

from wardrow import WardrowError
from wardrow.char import spice
from wardrow.gds import write_library
from wardrow.library import cdl_path
from wardrow.verify.extract import extract_cell, read_subckt

CELLS = ["wr33_inv_1", "wr33_a21oi_1",          # and every multi-stage cell (cross-connected stages)
         "wr33_xor2_1", "wr33_xor2_2", "wr33_xnor2_1", "wr33_xnor2_2", "wr33_mux2_1", "wr33_mux2_2"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def num(s):
    s = s.lower()
    return float(s[:-1]) * SCALE[s[-1]] if s[-1] in SCALE else float(s)


def devices(text, prefix):
    """Counter of (model, W um, L um) of the device lines starting with `prefix` (M or X)."""
    out = Counter()
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0].upper() == prefix and len(f) > 5:
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in f[6:] if "=" in w)}
            out[f[5], round(num(p["w"]) * 1e6, 3), round(num(p["l"]) * 1e6, 3)] += 1
    return out


def elements(text, kind):
    return [l for l in text.splitlines() if l[:1].upper() == kind]




@pytest.mark.parametrize("cell", CELLS)
def test_extracted_ports_devices_parasitics(extracted, cell):
    name, ports, text = read_subckt(extracted[cell])
    ref_name, ref_ports, ref_text = read_subckt(cdl_path(cell))
    assert name == cell
    assert sorted(ports) == sorted(ref_ports), f"ports {ports} vs CDL {ref_ports}"
    assert devices(text, "X") == devices(ref_text, "M")
    caps = [l for l in elements(text, "C") if num(l.split()[3]) > 0]
    res = [l for l in elements(text, "R") if num(l.split()[3]) > 0]
    assert caps, "no parasitic capacitor"
    assert res, "no parasitic resistor"


@pytest.mark.parametrize("vin, expect", [(0.0, 3.3), (3.3, 0.0)])
def test_extracted_inverter_dc(extracted, workdir, vin, expect):
    name, ports, text = read_subckt(extracted["wr33_inv_1"])
    node = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    deck = "\n".join([
        "* extracted wr33_inv_1 DC operating point",
        spice.models("tt"),
        text,
        f"X1 {' '.join(node[p] for p in ports)} {name}",
        "VDD vdd 0 3.3",
        f"VA a 0 {vin}",
        ".control", "op", "let vy = v(y)", "print vy", ".endc", ".end", ""])
    vals, _ = spice.run(deck, workdir / f"extract_inv_op_{vin}")
    assert abs(vals["vy"] - expect) <= 0.33, f"A={vin}: Y={vals['vy']}"


def test_missing_cell_names_it(library, rules, tmp_path):
    gds = write_library(tmp_path / "extract.gds", [library[1]["wr33_inv_1"][2]], rules)
    with pytest.raises(WardrowError, match="wr33_nope") as e:
        extract_cell(gds, "wr33_nope", tmp_path / "extract_nope")
    assert "\n" not in str(e.value)
    assert not list((tmp_path / "extract_nope").glob("*.spice"))
