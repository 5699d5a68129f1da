"""Cell generator: a stick description (N row and P row of alternating diffusion and gate
nets, one shared gate order) becomes device columns, contacts, poly, and Metal1 wiring routed
on the template's track grid. Pins land where a Via1 fits at a Metal2-track x."""
from . import WardrowError, route, sizing
from .template import Rect, Template

RAILS = ("VSS", "VDD")


class Stick:
    """One row of the stick description: 'VSS A Y' = diffusion, gate, diffusion, ...;
    a diffusion token 'a|b' is a diffusion break (a ends, b starts)."""

    def __init__(self, cell, row, text):
        tok = text.split()
        if len(tok) % 2 == 0 or not tok[1:]:
            raise WardrowError(f"{cell}: {row} row {text!r}: expected diffusion gate diffusion ... (odd count >= 3)")
        self.gates = tok[1::2]
        self.diffs = [t.split("|") for t in tok[0::2]]
        for d in self.diffs:
            if len(d) > 2 or not all(d):
                raise WardrowError(f"{cell}: {row} row: bad diffusion token {'|'.join(d)!r}")
        if len(self.diffs[0]) > 1 or len(self.diffs[-1]) > 1:
            raise WardrowError(f"{cell}: {row} row: a diffusion break cannot be at the row end")


class CellLayout:
    """Geometry of one generated cell: shapes per layer, pins, labels and width."""

    def __init__(self, name, width, shapes, labels, pins, m1_nets=None):
        self.name, self.width, self.shapes, self.labels, self.pins = name, width, shapes, labels, pins
        self.m1_nets = m1_nets or {}        # every Metal1 rectangle by net (rails included)


def _rect(x0, y0, x1, y1):
    return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def generate(cell, tpl: Template):
    """Build the layout of a cell description (see wardrow.cells)."""
    if cell.kind in ("fill", "tap"):
        width = cell.sites * tpl.site
        shapes = tpl.frame(width, taps=cell.kind == "tap")
        shapes["pSD"].append(tpl.pmos_psd(width))   # a gap of 3 sites would leave a pSD.b notch
        labels = [("VSS", width / 2, 0), ("VDD", width / 2, tpl.height)]
        m1 = shapes["Metal1"]
        return CellLayout(cell.name, width, shapes, labels, {}, {"VSS": [m1[0]], "VDD": [m1[1]]})
    sticks = [(cell.n, cell.p)] + list(cell.alts)[: tpl.r.param("stick_candidates", int)]
    first = None
    for n, p in sticks:
        try:
            return _logic(cell, tpl, n, p)
        except _Unroutable as e:
            first = first or e
    raise WardrowError(f"{first} ({len(sticks)} stick variants tried)")


class _Unroutable(WardrowError):
    pass


def _logic(cell, tpl, n_row, p_row):
    r = tpl.r
    name = cell.name
    n, p = Stick(name, "n", n_row), Stick(name, "p", p_row)
    if n.gates != p.gates:
        raise WardrowError(f"{name}: the n and p rows must share one gate order ({n.gates} vs {p.gates})")
    ln = cell.ln or tpl.ln_default
    lp = cell.lp or tpl.lp_default
    if ln < r["Gat.a3"] or lp < r["Gat.a4"]:
        raise WardrowError(f"{name}: channel length below Gat.a3/Gat.a4")
    wn, wp = sizing.widths(cell, tpl, n_row, p_row)
    if wn > tpl.wn_max + r["grid"] / 2 or wp > tpl.wp_max + r["grid"] / 2:
        raise WardrowError(f"{name}: topology does not fit the row: wn {wn} / wp {wp} exceed the "
                           f"template bands {tpl.wn_max} / {tpl.wp_max}")
    lg = max(ln, lp)
    ports = set(cell.outputs) | set(cell.pins_in)
    gate_nets = set(n.gates)
    rows = {"n": n, "p": p}
    count = {}
    for row in rows.values():
        for d in row.diffs:
            for net in d:
                count[net] = count.get(net, 0) + 1

    def contacted(row, net):
        other = p if row is n else n
        return (net in RAILS or net in ports or net in gate_nets or count[net] > 1
                or any(net in d for d in other.diffs))

    # ---- x placement of columns -------------------------------------------------------
    end_ext = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]            # gate edge to Activ end
    cont_gap = r["Cnt.a"] + 2 * r["Cnt.f"]
    brk_gap = 2 * end_ext + r["Act.b"]
    G = len(n.gates)
    gaps = []
    for i in range(1, G):
        need = r["Gat.b1"]
        for row in rows.values():
            d = row.diffs[i]
            if len(d) == 2:
                need = max(need, brk_gap)
            elif contacted(row, d[0]):
                need = max(need, cont_gap)
        gaps.append(r.up(need))
    margin = r.up(max(r["Act.b"], r["M1.b"]) / 2)
    gx, x = [], margin + end_ext + lg / 2
    for i in range(G):
        gx.append(x)
        if i < G - 1:
            x += lg + gaps[i]
    content = x + lg / 2 + end_ext + margin
    width = r.ceil_to(content, tpl.site)
    shift = r.snap((width - content) / 2)
    gx = [r.snap(g + shift) for g in gx]

    S = {k: [] for k in ("Activ", "Cont", "GatPoly", "Metal1", "pSD", "NWell", "ThickGateOx", "prBoundary")}
    for k, v in tpl.frame(width).items():
        S[k] += v
    S["pSD"].append(tpl.pmos_psd(width))
    m1 = []                                         # (Rect, net)
    m1 += [(S["Metal1"][0], "VSS"), (S["Metal1"][1], "VDD")]
    band = {"n": (tpl.yn0, tpl.yn0 + wn), "p": (tpl.yp1 - wp, tpl.yp1)}
    ca = r["Cnt.a"]

    def contacts_in(y0, y1):
        h = y1 - y0 - 2 * r["Cnt.c"]
        k = int((h + r["Cnt.b"] + r["grid"] / 2) // (ca + r["Cnt.b"]))
        if k < 1:
            raise WardrowError(f"{name}: device width {y1 - y0:.3f} um too narrow for a contact")
        span = k * ca + (k - 1) * r["Cnt.b"]
        c0 = r.snap((y0 + y1) / 2 - span / 2 + ca / 2)
        return [r.snap(c0 + j * (ca + r["Cnt.b"])) for j in range(k)]

    stripes = []                                    # (x, y0, y1, net, row)
    for key, row in rows.items():
        y0, y1 = band[key]
        # Activ segments (split at diffusion breaks)
        xa = gx[0] - lg / 2 - end_ext
        for i, d in enumerate(row.diffs):
            if len(d) == 2:
                xe = gx[i - 1] + lg / 2 + end_ext
                S["Activ"].append(_rect(xa, y0, xe, y1))
                xa = gx[i] - lg / 2 - end_ext
        S["Activ"].append(_rect(xa, y0, gx[-1] + lg / 2 + end_ext, y1))
        # contacts
        all_cys = contacts_in(y0, y1)
        # signal stripes keep the track next to the rail free (a lane over the devices):
        # only the contacts that leave M1.b to a wire on that track
        ys_all = tpl.track_ys()
        if key == "p":
            lim = ys_all[-1] - r["M1.a"] / 2 - r["M1.b"] - r["M1.c1"] - ca / 2
            signal_cys = [c for c in all_cys if c <= lim + r["grid"] / 2] or all_cys[:1]
        else:
            lim = ys_all[0] + r["M1.a"] / 2 + r["M1.b"] + r["M1.c1"] + ca / 2
            signal_cys = [c for c in all_cys if c >= lim - r["grid"] / 2] or all_cys[-1:]
        for i, d in enumerate(row.diffs):
            if i == 0:
                xs = [gx[0] - lg / 2 - r["Cnt.f"] - ca / 2]
            elif i == G:
                xs = [gx[-1] + lg / 2 + r["Cnt.f"] + ca / 2]
            elif len(d) == 2:
                xs = [gx[i - 1] + lg / 2 + r["Cnt.f"] + ca / 2, gx[i] - lg / 2 - r["Cnt.f"] - ca / 2]
            else:
                xs = [(gx[i - 1] + gx[i]) / 2]
            for net, cx in zip(d, xs):
                if not contacted(row, net):
                    if i in (0, G):
                        raise WardrowError(f"{name}: net {net} at the end of the {key} row connects to nothing")
                    continue
                cx = r.snap(cx)
                cys = all_cys if net in RAILS else signal_cys
                for cy in cys:
                    S["Cont"].append(Rect(cx - ca / 2, cy - ca / 2, cx + ca / 2, cy + ca / 2))
                sy0, sy1 = cys[0] - ca / 2 - r["M1.c1"], cys[-1] + ca / 2 + r["M1.c1"]
                if net == "VSS":
                    sy0 = 0
                elif net == "VDD":
                    sy1 = tpl.height
                elif net in RAILS:
                    raise WardrowError(f"{name}: rail {net} on the wrong row")
                stripes.append((cx, sy0, sy1, net, key))
                m1.append((Rect(cx - ca / 2, sy0, cx + ca / 2, sy1), net))
    # poly
    # the gate is ln wide up to Gat.d below the PMOS Activ, lp over the PMOS: a width step any lower
    # would sit beside the poly bar that joins adjacent gates and make a Gat.b notch
    jog = band["p"][0] - r["Gat.d"]
    for g in gx:
        S["GatPoly"].append(Rect(g - ln / 2, band["n"][0] - r["Gat.c"], g + ln / 2, jog))
        S["GatPoly"].append(Rect(g - lp / 2, jog, g + lp / 2, band["p"][1] + r["Gat.c"]))

    # ---- routing ---------------------------------------------------------------------
    pad = r.up(max(ca + 2 * r["M1.c1"], r["V1.a"] + 2 * r["V1.c1"], r["M1.d"] ** (1 / 2)))
    ys = tpl.track_ys()
    tx = tpl.track_xs(width)
    xs = sorted(set([s[0] for s in stripes] + gx + tx))
    xi = {x: i for i, x in enumerate(xs)}
    ylo = band["n"][1] + r["Cnt.e"] + ca / 2
    yhi = band["p"][0] - r["Cnt.e"] - ca / 2
    poly_k = [k for k, y in enumerate(ys) if ylo - r["grid"] / 2 <= y <= yhi + r["grid"] / 2]
    if not poly_k:
        raise WardrowError(f"{name}: topology does not fit the row: no track for a poly contact")

    terms = {}                                      # net -> list of terminal groups (list of nodes)
    for cx, sy0, sy1, net, key in stripes:
        if net in RAILS:
            continue
        inside = [k for k, y in enumerate(ys) if sy0 <= y <= sy1]
        if not inside:
            raise WardrowError(f"{name}: stripe of {net} holds no track")
        terms.setdefault(net, []).append(("diff", [(xi[cx], k) for k in inside]))
    # adjacent gates of one net are joined by a poly bar across the gap: one terminal, and
    # Metal1 of other nets crosses the bar freely
    runs = []
    for i, net in enumerate(n.gates):
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    bar_y = ys[poly_k[len(poly_k) // 2]]
    half = ca / 2 + r["Cnt.d"]
    for net, i0, i1 in runs:
        terms.setdefault(net, []).append(("gate", [(xi[gx[i]], k) for i in range(i0, i1 + 1) for k in poly_k]))
        if i1 > i0:
            S["GatPoly"].append(Rect(gx[i0], bar_y - half, gx[i1], bar_y + half))
    for net in cell.outputs:
        if net not in terms:
            raise WardrowError(f"{name}: output {net} is not on any diffusion")

    grid = route.Grid(r, xs, ys, m1, pad)
    rt = route.Router(grid, terms, ports, {xi[x] for x in tx}, r.param("router_rounds", int),
                      r.param("router_patience", int))
    try:
        used = rt.run()
    except route.NoRoute as e:
        raise _Unroutable(f"{name}: topology does not fit the row: cannot route net {e}") from None
    shapes_m1 = [(grid.rects[e], net) for net, (elems, _, _) in used.items() for e in elems]
    pads = [(kind, net, (xs[nd[0]], ys[nd[1]])) for net, (_, ps, _) in used.items() for kind, nd in ps]
    pins = {net: (xs[pin[0]], ys[pin[1]]) for net, (_, _, pin) in used.items() if pin is not None}
    shapes_m1 += _fill_notches(r, name, m1 + shapes_m1)
    S["Metal1"] += [s for s, net in shapes_m1] + [s for s, net in m1[2:]]
    labels = [("VSS", width / 2, 0), ("VDD", width / 2, tpl.height)]
    for kind, net, (x, y) in pads:
        S["Metal1"].append(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
        if kind == "gate":
            S["Cont"].append(Rect(x - ca / 2, y - ca / 2, x + ca / 2, y + ca / 2))
            pp = ca / 2 + r["Cnt.d"]
            S["GatPoly"].append(Rect(x - pp, y - pp, x + pp, y + pp))
    for net, (x, y) in pins.items():
        labels.append((net, x, y))
    m1_nets = {}
    for rect, net in m1 + shapes_m1:
        m1_nets.setdefault(net, []).append(rect)
    for kind, net, (x, y) in pads:
        m1_nets[net].append(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
    pin_shapes = {net: m1_nets[net] for net in pins}
    return CellLayout(name, width, S, labels, pin_shapes, m1_nets)


def _fill_notches(r, name, shapes):
    """Close every same-net Metal1 gap narrower than M1.b (a notch the kit DRC flags) with
    the hull of the two shapes, provided the fill keeps M1.b from every other net."""
    space, eps = r["M1.b"], r["grid"] / 2

    def key(rect, net):                      # one fill per place: a repeated hull would pair anew
        return net, tuple(round(v / r["grid"]) for v in (rect.x0, rect.y0, rect.x1, rect.y1))
    fills, work, done = [], list(shapes), set()
    seen = {key(s, n) for s, n in shapes}
    i = 0
    while i < len(work):
        a, na = work[i]
        for j in range(i + 1, len(work)):
            b, nb = work[j]
            if na != nb or (i, j) in done or a.touches(b) or a.dist(b) >= space - eps:
                continue
            done.add((i, j))
            hull = Rect(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))
            if (a.x0 < b.x1 and b.x0 < a.x1) or (a.y0 < b.y1 and b.y0 < a.y1):
                # facing edges: fill only the gap between them over their common run
                x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                hull = Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if key(hull, na) in seen:
                continue
            if any(o != na and hull.dist(s) < space - eps for s, o in work):
                raise _Unroutable(f"{name}: topology does not fit the row: notch in net {na} cannot be filled")
            seen.add(key(hull, na))
            fills.append((hull, na))
            work.append((hull, na))
        i += 1
    return fills
