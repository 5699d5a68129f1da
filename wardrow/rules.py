"""The rule table (rules/sg13g2.csv), the layer table (rules/layers.csv) and the
template parameters (rules/template.csv): every number the generator uses comes from here."""
import csv
import math
import os
from pathlib import Path

from . import ROOT, WardrowError

RULES_CSV = ROOT / "rules" / "sg13g2.csv"
LAYERS_CSV = ROOT / "rules" / "layers.csv"
TEMPLATE_CSV = ROOT / "rules" / "template.csv"


def _read(path, columns):
    path = Path(path)
    if not path.is_file():
        raise WardrowError(f"{path}: table not found")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0][: len(columns)] != columns:
        raise WardrowError(f"{path}:1: header must start with {','.join(columns)}")
    out = {}
    for n, row in enumerate(rows[1:], start=2):
        if not row or not "".join(row).strip():
            continue
        if len(row) < len(columns):
            raise WardrowError(f"{path}:{n}: malformed row {row!r}: expected {len(columns)} columns")
        rec = dict(zip(columns, row))
        key = rec[columns[0]]
        if key in out:
            raise WardrowError(f"{path}:{n}: duplicate row {key}")
        out[key] = (n, rec)
    return out


def _number(path, line, name, text):
    try:
        v = float(text)
    except ValueError:
        raise WardrowError(f"{path}:{line}: row {name}: value {text!r} is not a number") from None
    if not math.isfinite(v) or v < 0:
        raise WardrowError(f"{path}:{line}: row {name}: value {text!r} must be a finite number >= 0")
    return v


def read_layers(path=None):
    """{name: (layer, datatype)} of the layer table (rules/layers.csv)."""
    out = {}
    for k, (n, rec) in _read(path or LAYERS_CSV, ["name", "layer", "datatype"]).items():
        try:
            out[k] = (int(rec["layer"]), int(rec["datatype"]))
        except ValueError:
            raise WardrowError(f"{LAYERS_CSV}:{n}: layer {k}: layer/datatype must be integers") from None
    return out


def read_template(path=None):
    """{param: text} of the template table (rules/template.csv). The cell descriptions
    (wardrow.cells) read their counts from it alone, without the rule table."""
    return {k: rec["value"] for k, (n, rec) in _read(path or TEMPLATE_CSV, ["param", "value", "unit"]).items()}


def template_param(table, name, kind=str):
    """One template parameter as `kind`; a missing or malformed one is an error naming it."""
    try:
        text = table[name]
    except KeyError:
        raise WardrowError(f"template parameter {name} missing from {TEMPLATE_CSV}") from None
    try:
        return kind(text)
    except ValueError:
        raise WardrowError(f"{TEMPLATE_CSV}: {name}={text!r} is not a {kind.__name__}") from None


def template_counts(table, name):
    """A template parameter that lists whole numbers ('1 2 4'), as a tuple of ints >= 1."""
    words = template_param(table, name).split()
    if not words or not all(w.isdigit() and int(w) >= 1 for w in words):
        raise WardrowError(f"{TEMPLATE_CSV}: {name}={table[name]!r} is not a list of whole numbers >= 1")
    return tuple(int(w) for w in words)


class Rules:
    """Read-only access: rules['Gat.a3'] -> 0.45 (um). A missing rule is an error naming it."""

    def __init__(self, rules_csv=None, layers_csv=None, template_csv=None):
        self.rules_csv = Path(rules_csv or os.environ.get("WARDROW_RULES") or RULES_CSV)
        raw = _read(self.rules_csv, ["rule", "value", "unit", "kit_key", "source"])
        self.rows = {k: rec for k, (n, rec) in raw.items()}
        self._v = {k: _number(self.rules_csv, n, k, rec["value"]) for k, (n, rec) in raw.items()}
        self.layers = read_layers(layers_csv)
        self.template = read_template(template_csv)

    def tables(self):
        """Everything read from the three tables, in a fixed order (a cache key: layoutcache)."""
        return sorted(self._v.items()), sorted(self.layers.items()), sorted(self.template.items())

    def with_template(self, **params):
        """A copy with some template parameters replaced (row-height studies)."""
        import copy
        new = copy.copy(self)
        new.template = dict(self.template, **{k: str(v) for k, v in params.items()})
        return new

    def __getitem__(self, name):
        try:
            return self._v[name]
        except KeyError:
            raise WardrowError(f"rule {name} missing from the rule table {self.rules_csv}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise WardrowError(f"layer {name} missing from the layer table {LAYERS_CSV}") from None

    def param(self, name, kind=str):
        return template_param(self.template, name, kind)

    def counts(self, name):
        return template_counts(self.template, name)

    # grid helpers: every coordinate the generator emits is on the manufacturing grid; x / grid
    # is rounded to grid_digits first, so float noise never moves a value a whole grid step
    def up(self, x):
        g = self["grid"]
        return math.ceil(round(x / g, self.param("grid_digits", int))) * g

    def down(self, x):
        g = self["grid"]
        return math.floor(round(x / g, self.param("grid_digits", int))) * g

    def snap(self, x):
        g = self["grid"]
        return round(x / g) * g

    def ceil_to(self, x, step):
        """Smallest multiple of `step` >= x (both on the grid)."""
        g = self["grid"]
        n, m = round(x / g), round(step / g)
        return self.snap(-(-n // m) * m * g)
