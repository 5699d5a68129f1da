"""The rule table against the kit's own files; bad tables stop with a clear message."""
import csv
import json
import re

import pytest

from wardrow import WardrowError
from wardrow.env import kit_path
from wardrow.rules import LAYERS_CSV, Rules

REQUIRED = ("Gat.a Gat.a3 Gat.a4 Gat.b Gat.b1 Gat.c Gat.d Act.a Act.b Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f "
            "Cnt.g1 Cnt.g2 M1.a M1.b M1.c1 M1.d M1.e pSD.a pSD.c pSD.c1 pSD.i1 pSD.j1 NW.a NW.c1 NW.d1 NW.e1 "
            "NW.f1 TGO.a TGO.c TGO.f LU.a LU.b V1.a V1.b V1.c1 M2.a M2.b M2.c M2.c1 M2.d").split()
DECK = ("libs.tech", "klayout", "tech", "drc")


def kit_json():
    return json.loads(kit_path(*DECK, "rule_decks", "sg13g2_tech_default.json").read_text())["drc_rules"]


def mod_json():
    p = kit_path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
    return json.loads(p.read_text())["drc_rules"]


def test_required_rows_present(rules):
    missing = [r for r in REQUIRED if r not in rules.rows]
    assert not missing, f"rule table lacks {missing}"


def test_values_equal_kit(rules):
    """Every row equals the kit deck's JSON (default and the run-time mod file), the deck's
    output() text where it states a value, and the tech LEF for the pitches. A row whose source
    is the deck itself (a rule the JSON lacks, e.g. M2.c1) must have its value stated there."""
    default, mod = kit_json(), mod_json()
    maximal = kit_path(*DECK, "rule_decks", "sg13g2_maximal.drc").read_text()
    lef = kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef").read_text()
    bad = []
    for name, row in rules.rows.items():
        v, key = float(row["value"]), row["kit_key"]
        if row["source"].endswith(".lef"):
            layer = name.split(".")[0]
            m = re.search(rf"LAYER {layer}\s.*?PITCH\s+([0-9.]+)", lef, re.S)
            kit = [float(m.group(1))] if m else [None]
        elif row["source"] == "sg13g2_maximal.drc":
            m = re.search(rf'output\("{re.escape(key)}", "[^"]*= ([0-9.]+)"', maximal)
            kit = [float(m.group(1))] if m else [None]
        else:
            kit = [default.get(key), mod.get(key, default.get(key))]
            m = re.search(rf'output\("{re.escape(name)}", "[^"]*= ([0-9.]+)"', maximal)
            if m:
                kit.append(float(m.group(1)))
        if any(k is None or abs(float(k) - v) > 1e-9 for k in kit):
            bad.append((name, v, kit))
    assert not bad, f"rows differ from the kit: {bad}"


def test_layers_equal_kit(rules):
    text = kit_path(*DECK, "rule_decks", "layers_def.drc").read_text()
    bad = []
    for row in csv.DictReader(open(LAYERS_CSV)):
        m = re.search(rf"^{row['kit_key']}\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)
        if not m or (int(m.group(1)), int(m.group(2))) != (int(row["layer"]), int(row["datatype"])):
            bad.append(row["name"])
    assert not bad, f"layers differ from layers_def.drc: {bad}"


def test_mistyped_row_is_caught(table_copy):
    """A planted typo in a copy of the table fails the comparison with the kit."""
    from conftest import set_rule
    set_rule(table_copy, "Cnt.f", 0.10)
    r = Rules(table_copy)
    with pytest.raises(AssertionError):
        test_values_equal_kit(r)


def test_mistyped_deck_row_is_caught(table_copy, planted):
    """A row read from the deck's output() text (no JSON key) is checked as strictly."""
    from conftest import set_rule
    set_rule(table_copy, "M2.c1", 0.04)
    try:
        test_values_equal_kit(Rules(table_copy))
        caught = False
    except AssertionError as e:
        caught = "M2.c1" in str(e)
    assert planted("M2.c1 row (source: the deck's output text) typed 0.04", "rule table vs kit", caught)


def test_malformed_row(table_copy):
    with open(table_copy, "a") as f:
        f.write("Gat.zz,abc,um,x,y,z\n")
    with pytest.raises(WardrowError, match=r"Gat.zz.*not a number"):
        Rules(table_copy)


def test_short_row(table_copy):
    with open(table_copy, "a") as f:
        f.write("Gat.zz,0.1\n")
    with pytest.raises(WardrowError, match="malformed row"):
        Rules(table_copy)


def test_missing_rule_names_itself(table_copy):
    lines = [l for l in table_copy.read_text().splitlines() if not l.startswith("pSD.j1,")]
    table_copy.write_text("\n".join(lines) + "\n")
    from wardrow.library import generate_all, select
    with pytest.raises(WardrowError, match=r"rule pSD.j1 missing"):
        generate_all(select(["inv_1"]), Rules(table_copy))
