"""Pin access for the block router: every signal label of a cell sits on Metal1 at an interior
Metal2-track x, where a Via1 fits inside the Metal1 with its V1.c1 enclosure, and the Metal2 of
that via (M2.c, M2.c1 endcaps) keeps M2.b from every in-cell Metal2 (OBS in the LEF, whatever
its net). Read from the GDS cell alone."""
import gdstk

RAILS = ("VDD", "VSS")


def _layer(cell, rules, name):
    return [p for p in cell.polygons if (p.layer, p.datatype) == rules.layer(name)]


def problems(cell, tpl, rules):
    """[one line per pin that the block router cannot reach] of one gdstk cell."""
    r, out = rules, []
    width = tpl.site * round(max(p.bounding_box()[1][0] for p in _layer(cell, rules, "prBoundary")) / tpl.site)
    m1 = gdstk.boolean(_layer(cell, rules, "Metal1"), [], "or")
    m2 = _layer(cell, rules, "Metal2")
    ly, tt = rules.layer("Metal1.text")
    cut = r["V1.a"] / 2 + r["V1.c1"]
    w2 = max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"]) / 2
    cap = r["V1.a"] / 2 + r["M2.c1"]
    eps = rules.param("gds_precision", float) / rules.param("gds_unit", float)
    for lb in cell.labels:
        if (lb.layer, lb.texttype) != (ly, tt) or lb.text in RAILS:
            continue
        x, y = lb.origin
        k = round(x / tpl.m2_pitch)
        if abs(x - k * tpl.m2_pitch) > eps or not 0 < k < round(width / tpl.m2_pitch):
            out.append(f"{cell.name}: pin {lb.text} at x={x:.3f} is not on an interior Metal2 track")
            continue
        box = [(x - cut, y - cut), (x + cut, y - cut), (x + cut, y + cut), (x - cut, y + cut)]
        if not any(all(m.contain(pt) for pt in box) for m in m1):
            out.append(f"{cell.name}: pin {lb.text} at {x:.3f},{y:.3f} cannot take a Via1 on its Metal1")
        landing = gdstk.rectangle((x - w2, y - cap), (x + w2, y + cap))
        keep = gdstk.offset(landing, r["M2.b"] - eps, join="round")
        if m2 and gdstk.boolean(keep, m2, "and"):
            out.append(f"{cell.name}: pin {lb.text} at {x:.3f},{y:.3f}: in-cell Metal2 closer than M2.b "
                       "to the Metal2 of a via on the pin")
    return out
