"""Our tap check (the kit's LU.b counts an uncontacted pSD tap): every tap diffusion is
contacted and its contacts sit on the rail's Metal1 (pSD tap -> VSS, n-well tap -> VDD);
every cell except fill carries at least one tap of each kind; no Metal1 shape joins two labels."""
import gdstk


def _layer(polys, rules, name):
    ly, dt = rules.layer(name)
    return [p for p in polys if p.layer == ly and p.datatype == dt]


def _area(ps):
    return sum(p.area() for p in ps)


def check_cell(cell, rules, need_taps=True):
    """Return a list of problems (empty = pass) for one gdstk cell."""
    flat = cell.copy(cell.name + "_flat").flatten()
    polys = flat.polygons
    activ = gdstk.boolean(_layer(polys, rules, "Activ"), [], "or")
    poly = _layer(polys, rules, "GatPoly")
    psd = _layer(polys, rules, "pSD")
    nw = _layer(polys, rules, "NWell")
    cont = _layer(polys, rules, "Cont")
    m1 = gdstk.boolean(_layer(polys, rules, "Metal1"), [], "or")
    ly, tt = rules.layer("Metal1.text")
    labels = [(lb.text, lb.origin) for lb in flat.labels if lb.layer == ly and lb.texttype == tt]
    problems, found = [], {"VSS": 0, "VDD": 0}
    for m in m1:
        names = sorted({t for t, o in labels if m.contain(o)})
        if len(names) > 1:
            problems.append(f"{cell.name}: Metal1 shorts {' and '.join(names)}")
    for a in activ:
        if gdstk.boolean(a, poly, "and"):
            continue                                   # a device, not a tap
        in_psd = abs(_area(gdstk.boolean(a, psd, "and")) - a.area()) < 1e-6
        in_nw = _area(gdstk.boolean(a, nw, "and")) > 1e-6
        if in_psd and not in_nw:
            rail, kind = "VSS", "pSD substrate tap"
        elif in_nw and not _area(gdstk.boolean(a, psd, "and")):
            rail, kind = "VDD", "n-well tap"
        else:
            problems.append(f"{cell.name}: Activ at {_where(a)} is neither a pSD tap in PWell nor an n-tap in NWell")
            continue
        found[rail] += 1
        cs = [c for c in cont if gdstk.boolean(c, [a], "and")]
        if not cs:
            problems.append(f"{cell.name}: {kind} at {_where(a)} has no contact")
            continue
        for c in cs:
            centre = _centre(c)
            nets = {t for t, o in labels for m in m1 if m.contain(o) and m.contain(centre)}
            if nets != {rail}:
                problems.append(f"{cell.name}: {kind} contact at {centre[0]:.3f},{centre[1]:.3f} is on "
                                f"{'/'.join(sorted(nets)) or 'no labelled Metal1'}, not {rail}")
    if need_taps:
        for rail, kind in (("VSS", "pSD substrate tap"), ("VDD", "n-well tap")):
            if not found[rail]:
                problems.append(f"{cell.name}: no {kind} under {rail}")
    return problems


def _centre(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _where(p):
    x, y = _centre(p)
    return f"{x:.3f},{y:.3f}"
