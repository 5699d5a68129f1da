"""Cell LEF from the generated geometry (the same layouts the GDS is written from), and the
check that every LEF pin lies on the cell's Metal1 of that net in the GDS. A cell with in-cell
Metal2 gets OBS for exactly those Metal2 shapes and their Via1 cuts (never a full-cell Metal2
OBS: the block router reaches the pins through Metal2, DRT-0073).
Usage: python -m wardrow.views.lef [OUT] [CELL ...]   (default lib/wr33.lef, the cells of CELLS)"""
import re
import sys
from pathlib import Path

import gdstk
import jinja2

from .. import ROOT
from ..cli import guarded, write_text_atomic
from ..library import generate_all, select

OUT = ROOT / "lib" / "wr33.lef"
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _rects(rects, snap):
    """Sorted distinct rectangles on the grid (`snap`: the rule table's), those without area
    left out: a zero-width RECT adds no metal, and OpenROAD's antenna checker (repair_antennas,
    check_antennas) aborts on such a pin shape (an assertion in ant::findNodesWithIntersection;
    wr33_buf_16 Y had two)."""
    out = {(snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1)) for r in rects}
    return sorted((x0, y0, x1, y1) for x0, y0, x1, y1 in out if x1 > x0 and y1 > y0)


def macro(desc, lay, snap):
    klass = CLASSES.get(desc.kind, "CORE")
    if desc.kind == "logic" and not desc.pins_in:
        klass = "CORE TIEHIGH" if desc.function == "1" else "CORE TIELOW"
    pins = []
    for net in list(desc.pins_in) + list(desc.outputs):
        pins.append(dict(name=net, direction="INPUT" if net in desc.pins_in else "OUTPUT", use="SIGNAL",
                         shape=None, rects=_rects(lay.pins[net], snap)))
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        pins.append(dict(name=net, direction="INOUT", use=use, shape="ABUTMENT", rects=_rects(lay.m1_nets[net][:1], snap)))
    pinned = set(desc.pins_in) | set(desc.outputs)
    # Metal1 of a pin's net that reaches the pin only through Metal2 or poly is OBS, not pin
    obs = [r for net, rs in lay.m1_nets.items() for r in rs if net not in pinned or r not in lay.pins[net]]
    rails = {r for net in ("VDD", "VSS") for r in _rects(lay.m1_nets[net][:1], snap)}
    return dict(name=lay.name, klass=klass, width=lay.width, pins=pins,
                obs=[r for r in _rects(obs, snap) if r not in rails],
                obs_v1=_rects(lay.shapes.get("Via1", []), snap), obs_m2=_rects(lay.shapes.get("Metal2", []), snap))


def render(tpl, gen):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                             keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    return env.get_template("wr33.lef.j2").render(
        lib=tpl.r.param("lib_name"), site=tpl.site_name, site_w=tpl.site, height=tpl.height,
        macros=[macro(d, lay, tpl.r.snap) for d, lay, _ in gen.values()], f=lambda v: f"{v:.3f}")


def read_pins(text):
    """{macro: {pin: [(x0, y0, x1, y1)]}} from LEF text (our own format)."""
    out, macro_name, pin = {}, None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro_name, pin = t[1], None
            out[macro_name] = {}
        elif t[0] == "PIN" and macro_name:
            pin = t[1]
            out[macro_name][pin] = []
        elif t[0] == "END" and pin and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "RECT" and pin:
            out[macro_name][pin].append(tuple(float(v) for v in t[1:] if v != ";"))
    return out


def check_pins(lef_text, gds_cells, rules):
    """Problems (empty = pass): a LEF pin rectangle not inside the GDS Metal1 of that cell, or
    on Metal1 that does not carry the pin's label."""
    ly, tt = rules.layer("Metal1.text")
    problems = []
    for name, pins in read_pins(lef_text).items():
        cell = gds_cells.get(name)
        if cell is None:
            problems.append(f"{name}: in LEF, not in GDS")
            continue
        m1 = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == rules.layer("Metal1")], [], "or")
        labels = [(lb.text, lb.origin) for lb in cell.labels if (lb.layer, lb.texttype) == (ly, tt)]
        for pin, rects in pins.items():
            for r in rects:
                x0, y0, x1, y1 = r
                box = gdstk.rectangle((x0, y0), (x1, y1))
                home = [m for m in m1 if not gdstk.boolean(box, m, "not")]
                if not home:
                    problems.append(f"pin {pin} of {name} is off its Metal1 shape: LEF rect {r} is not inside "
                                    "the cell's Metal1")
                elif not any(m.contain(o) for m in home for t, o in labels if t == pin):
                    problems.append(f"pin {pin} of {name} is off its Metal1 shape: LEF rect {r} lies on Metal1 "
                                    f"without label {pin}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else OUT
    def body():
        tpl, gen = generate_all(select(argv[1:]))
        write_text_atomic(out, render(tpl, gen))
        return f"wrote {out} ({len(gen)} macros)"
    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
