"""Cell generator: a stick description (N row and P row of alternating diffusion and gate
nets, one shared gate order) becomes device columns, contacts, poly, and Metal1 wiring routed
on the template's track grid. Pins land where a Via1 fits at a Metal2-track x. A cell that no
stick variant routes in Metal1 alone is routed again with a second layer: vertical Metal2 on
the Metal2 tracks, with Via1 down to Metal1 (pins stay on Metal1)."""
from . import WardrowError, route, sizing
from .template import Rect, Template, tolerance

RAILS = ("VSS", "VDD")
OWN_RAIL = {"n": "VSS", "p": "VDD"}      # the rail each row's stripes run into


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

    def __init__(self, name, width, shapes, labels, pins, m1_nets=None, m2_nets=None):
        self.name, self.width, self.shapes, self.labels, self.pins = name, width, shapes, labels, pins
        self.m1_nets = m1_nets or {}        # every Metal1 rectangle by net (rails included)
        self.m2_nets = m2_nets or {}        # in-cell Metal2 by net (empty in a Metal1-only cell)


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
    for metal2 in (False, True):                 # Metal1 alone wherever any variant routes in it
        for n, p in sticks:
            try:
                return _logic(cell, tpl, n, p, metal2)
            except _Unroutable as e:
                first = first or e
    raise WardrowError(f"{first} ({len(sticks)} stick variants tried, in Metal1 and with Metal2)")


class _Unroutable(WardrowError):
    pass


class _Draft:
    """One stick variant of a cell on its way to a layout: the rows, sizes, columns and the
    shapes drawn so far. Each step below adds to it."""

    def __init__(self, cell, tpl, n_row, p_row):
        r = self.r = tpl.r
        self.cell, self.tpl, self.name = cell, tpl, cell.name
        n, p = Stick(self.name, "n", n_row), Stick(self.name, "p", p_row)
        if n.gates != p.gates:
            raise WardrowError(f"{self.name}: the n and p rows must share one gate order ({n.gates} vs {p.gates})")
        self.n, self.p, self.rows = n, p, {"n": n, "p": p}
        nets = set((n_row + " " + p_row).replace("|", " ").split())
        if len({x.lower() for x in nets}) != len(nets):      # SPICE and the CDL fold case
            raise WardrowError(f"{self.name}: net names that differ only in case: {sorted(nets)}")
        self.ln, self.lp = tpl.lengths(cell.length)
        if self.ln < r["Gat.a3"] or self.lp < r["Gat.a4"]:
            raise WardrowError(f"{self.name}: channel length below Gat.a3/Gat.a4")
        wn, wp = sizing.widths(cell, tpl, n_row, p_row)
        if wn > tpl.wn_max + r["grid"] / 2 or wp > tpl.wp_max + r["grid"] / 2:
            raise WardrowError(f"{self.name}: topology does not fit the row: wn {wn} / wp {wp} exceed the "
                               f"template bands {tpl.wn_max} / {tpl.wp_max}")
        self.band = {"n": (tpl.yn0, tpl.yn0 + wn), "p": (tpl.yp1 - wp, tpl.yp1)}
        dn, dp = sizing.device_widths(cell, tpl, n_row, p_row)      # a feedback device is narrower
        self.dev_band = {"n": [(tpl.yn0, tpl.yn0 + w) for w in dn], "p": [(tpl.yp1 - w, tpl.yp1) for w in dp]}
        self.lg = max(self.ln, self.lp)
        self.ports = set(cell.outputs) | set(cell.pins_in)
        self.count = {}
        for row in self.rows.values():
            for d in row.diffs:
                for net in d:
                    self.count[net] = self.count.get(net, 0) + 1
        self.end_ext = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]       # gate edge to Activ end

    def contacted(self, row, net):
        """Does this diffusion net need a contact (it connects to anything else)?"""
        other = self.p if row is self.n else self.n
        return (net in RAILS or net in self.ports or net in set(self.n.gates) or self.count[net] > 1
                or any(net in d for d in other.diffs))


def _columns(d):
    """Gate x positions (contacted or uncontacted pitch, wider at diffusion breaks) centred in a
    whole number of sites: sets d.gx and d.width."""
    r, lg = d.r, d.lg
    cont_gap = r["Cnt.a"] + 2 * r["Cnt.f"]
    brk_gap = 2 * d.end_ext + r["Act.b"]
    G = len(d.n.gates)
    gaps = []
    for i in range(1, G):
        need = r["Gat.b1"]
        for row in d.rows.values():
            diff = row.diffs[i]
            if len(diff) == 2:
                need = max(need, brk_gap)
            elif d.contacted(row, diff[0]):
                need = max(need, cont_gap)
        gaps.append(r.up(need))
    margin = r.up(max(r["Act.b"], r["M1.b"]) / 2)
    gx, x = [], margin + d.end_ext + lg / 2
    for i in range(G):
        gx.append(x)
        if i < G - 1:
            x += lg + gaps[i]
    content = x + lg / 2 + d.end_ext + margin
    d.width = r.ceil_to(content, d.tpl.site)
    shift = r.snap((d.width - content) / 2)
    d.gx = [r.snap(g + shift) for g in gx]


def _contacts_in(d, y0, y1):
    """Contact centres (y) that fit a device of y0..y1."""
    r, ca = d.r, d.r["Cnt.a"]
    h = y1 - y0 - 2 * r["Cnt.c"]
    k = int((h + r["Cnt.b"] + r["grid"] / 2) // (ca + r["Cnt.b"]))
    if k < 1:
        raise WardrowError(f"{d.name}: device width {y1 - y0:.3f} um too narrow for a contact")
    span = k * ca + (k - 1) * r["Cnt.b"]
    c0 = r.snap((y0 + y1) / 2 - span / 2 + ca / 2)
    return [r.snap(c0 + j * (ca + r["Cnt.b"])) for j in range(k)]


def _signal_contacts(d, key, all_cys):
    """The contacts of a signal stripe: those that keep the track next to the rail free (a lane
    over the devices), at least one."""
    r, ca, ys = d.r, d.r["Cnt.a"], d.tpl.track_ys()
    if key == "p":
        lim = ys[-1] - r["M1.a"] / 2 - r["M1.b"] - r["M1.c1"] - ca / 2
        return [c for c in all_cys if c <= lim + r["grid"] / 2] or all_cys[:1]
    lim = ys[0] + r["M1.a"] / 2 + r["M1.b"] + r["M1.c1"] + ca / 2
    return [c for c in all_cys if c >= lim - r["grid"] / 2] or all_cys[-1:]


def _diffusion(d):
    """Frame, Activ segments (split at diffusion breaks), contacts and their Metal1 stripes:
    sets d.S, d.m1 ((Rect, net), rails first) and d.stripes ((x, y0, y1, net, row))."""
    r, tpl, gx, lg, ca = d.r, d.tpl, d.gx, d.lg, d.r["Cnt.a"]
    S = {k: [] for k in ("Activ", "Cont", "GatPoly", "Metal1", "pSD", "NWell", "ThickGateOx", "prBoundary")}
    for k, v in tpl.frame(d.width).items():
        S[k] += v
    S["pSD"].append(tpl.pmos_psd(d.width))
    d.S, d.m1, d.stripes = S, [(S["Metal1"][0], "VSS"), (S["Metal1"][1], "VDD")], []
    G = len(gx)
    for key, row in d.rows.items():
        bands, own = d.dev_band[key], OWN_RAIL[key]
        xa, dev0 = gx[0] - lg / 2 - d.end_ext, 0
        for i, diff in enumerate(row.diffs):
            if len(diff) == 2:
                y0, y1 = bands[dev0]
                S["Activ"].append(_rect(xa, y0, gx[i - 1] + lg / 2 + d.end_ext, y1))
                xa, dev0 = gx[i] - lg / 2 - d.end_ext, i
        y0, y1 = bands[dev0]
        S["Activ"].append(_rect(xa, y0, gx[-1] + lg / 2 + d.end_ext, y1))
        for i, diff in enumerate(row.diffs):
            if i == 0:
                xs = [gx[0] - lg / 2 - r["Cnt.f"] - ca / 2]
            elif i == G:
                xs = [gx[-1] + lg / 2 + r["Cnt.f"] + ca / 2]
            elif len(diff) == 2:
                xs = [gx[i - 1] + lg / 2 + r["Cnt.f"] + ca / 2, gx[i] - lg / 2 - r["Cnt.f"] - ca / 2]
            else:
                xs = [(gx[i - 1] + gx[i]) / 2]
            for j, (net, cx) in enumerate(zip(diff, xs)):
                if not d.contacted(row, net):
                    if i in (0, G):
                        raise WardrowError(f"{d.name}: net {net} at the end of the {key} row connects to nothing")
                    continue
                all_cys = _contacts_in(d, *_diffusion_band(d, key, i, j))
                _stripe(d, key, net, r.snap(cx), all_cys if net == own else _signal_contacts(d, key, all_cys))


def _diffusion_band(d, key, i, part):
    """(y0, y1) of part `part` of diffusion i of a row: that of the devices beside it, which
    must agree (a feedback device of another width needs a diffusion of its own)."""
    row, bands = d.rows[key], d.dev_band[key]
    if len(row.diffs[i]) == 2:
        beside = [i - 1 + part]
    else:
        beside = [k for k in (i - 1, i) if 0 <= k < len(bands)]
    found = {bands[k] for k in beside}
    if len(found) > 1:
        raise _Unroutable(f"{d.name}: topology does not fit the row: devices of different widths share "
                          f"diffusion {'|'.join(row.diffs[i])} in the {key} row")
    return found.pop()


def _stripe(d, key, net, cx, cys):
    """Contacts at (cx, cys) and the Metal1 stripe over them (down or up to its rail)."""
    r, ca = d.r, d.r["Cnt.a"]
    for cy in cys:
        d.S["Cont"].append(Rect(cx - ca / 2, cy - ca / 2, cx + ca / 2, cy + ca / 2))
    sy0, sy1 = cys[0] - ca / 2 - r["M1.c1"], cys[-1] + ca / 2 + r["M1.c1"]
    if net == OWN_RAIL[key] == "VSS":
        sy0 = 0
    elif net == OWN_RAIL[key] == "VDD":
        sy1 = d.tpl.height
    # the other row's rail (a feedback device's) is a stripe like a signal's, routed in Metal1
    d.stripes.append((cx, sy0, sy1, net, key))
    d.m1.append((Rect(cx - ca / 2, sy0, cx + ca / 2, sy1), net))


def _poly(d):
    """Gate poly: ln wide up to Gat.d below the PMOS Activ, lp over the PMOS (a width step any
    lower would sit beside the poly bar that joins adjacent gates and make a Gat.b notch)."""
    jog = d.band["p"][0] - d.r["Gat.d"]
    for g in d.gx:
        d.S["GatPoly"].append(Rect(g - d.ln / 2, d.band["n"][0] - d.r["Gat.c"], g + d.ln / 2, jog))
        d.S["GatPoly"].append(Rect(g - d.lp / 2, jog, g + d.lp / 2, d.band["p"][1] + d.r["Gat.c"]))


def _terminals(d, xs, ys):
    """{net: [(kind, [grid nodes])]}: every signal stripe ('diff') and every run of adjacent
    gates of one net ('gate', its poly-contact tracks in the gap; a run is joined by a poly bar,
    one terminal that Metal1 of other nets crosses freely)."""
    r, ca = d.r, d.r["Cnt.a"]
    xi = {x: i for i, x in enumerate(xs)}
    ylo = d.band["n"][1] + r["Cnt.e"] + ca / 2
    yhi = d.band["p"][0] - r["Cnt.e"] - ca / 2
    poly_k = [k for k, y in enumerate(ys) if ylo - r["grid"] / 2 <= y <= yhi + r["grid"] / 2]
    if not poly_k:
        raise WardrowError(f"{d.name}: topology does not fit the row: no track for a poly contact")
    terms, home = {}, {}
    for cx, sy0, sy1, net, key in d.stripes:
        inside = [k for k, y in enumerate(ys) if sy0 <= y <= sy1]
        if not inside:
            raise WardrowError(f"{d.name}: stripe of {net} holds no track")
        if net == OWN_RAIL[key]:
            home.setdefault(net, []).extend((xi[cx], k) for k in inside)
            continue
        terms.setdefault(net, []).append(("diff", [(xi[cx], k) for k in inside]))
    for net in RAILS:               # a rail on the other row reaches any stripe already on it
        if net in terms:
            if net not in home:
                raise WardrowError(f"{d.name}: {net} on the wrong row and no {net} diffusion on its own row")
            terms[net].append(("diff", home[net]))
    runs = []
    for i, net in enumerate(d.n.gates):
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    bar_y = ys[poly_k[len(poly_k) // 2]]
    half = ca / 2 + r["Cnt.d"]
    for net, i0, i1 in runs:
        terms.setdefault(net, []).append(("gate", [(xi[d.gx[i]], k) for i in range(i0, i1 + 1) for k in poly_k]))
        if i1 > i0:
            d.S["GatPoly"].append(Rect(d.gx[i0], bar_y - half, d.gx[i1], bar_y + half))
    for net in d.cell.outputs:
        if net not in terms:
            raise WardrowError(f"{d.name}: output {net} is not on any diffusion")
    return terms


def _logic(cell, tpl, n_row, p_row, metal2=False):
    d = _Draft(cell, tpl, n_row, p_row)
    _columns(d)
    _diffusion(d)
    _poly(d)
    r = d.r
    pad = r.up(max(r["Cnt.a"] + 2 * r["M1.c1"], r["V1.a"] + 2 * r["V1.c1"], r["M1.d"] ** (1 / 2)))
    ys, tx = tpl.track_ys(), tpl.track_xs(d.width)
    xs = sorted(set([s[0] for s in d.stripes] + d.gx + tx))
    terms = _terminals(d, xs, ys)
    slots = {xs.index(x) for x in tx}
    if metal2:
        grid = route.Grid(r, xs, ys, d.m1, pad, sorted(slots), r.param("router_via_pitches", int) * tpl.m1_pitch)
    else:
        grid = route.Grid(r, xs, ys, d.m1, pad)
    rt = route.Router(grid, terms, d.ports, slots, r.param("router_rounds", int), r.param("router_patience", int))
    try:
        used = rt.run()
    except route.NoRoute as e:
        raise _Unroutable(f"{d.name}: topology does not fit the row: cannot route net {e}") from None
    return _assemble(d, grid, used, pad)


def _assemble(d, grid, used, pad):
    """The routed wires, notch fills, pads (poly contacts, pin landings), labels and per-net
    Metal1 of a routed draft -> CellLayout."""
    r, S, xs, ys, ca = d.r, d.S, grid.xs, grid.ys, d.r["Cnt.a"]
    shapes_m1 = [(grid.rects[e], net) for net, (elems, _, _) in used.items() for e in elems if not grid.layer[e]]
    _metal2(d, grid, used)
    pads = [(kind, net, (xs[nd[0]], ys[nd[1]])) for net, (_, ps, _) in used.items() for kind, nd in ps]
    pins = {net: (xs[pin[0]], ys[pin[1]]) for net, (_, _, pin) in used.items() if pin is not None}
    shapes_m1 += _fill_notches(r, d.name, d.m1 + shapes_m1)
    S["Metal1"] += [s for s, net in shapes_m1] + [s for s, net in d.m1[2:]]
    labels = [("VSS", d.width / 2, 0), ("VDD", d.width / 2, d.tpl.height)]
    for kind, net, (x, y) in pads:
        S["Metal1"].append(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
        if kind == "gate":
            S["Cont"].append(Rect(x - ca / 2, y - ca / 2, x + ca / 2, y + ca / 2))
            pp = ca / 2 + r["Cnt.d"]
            S["GatPoly"].append(Rect(x - pp, y - pp, x + pp, y + pp))
    labels += [(net, x, y) for net, (x, y) in pins.items()]
    m1_nets = {}
    for rect, net in d.m1 + shapes_m1:
        m1_nets.setdefault(net, []).append(rect)
    for kind, net, (x, y) in pads:
        m1_nets[net].append(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
    pin_shapes = {net: _joined_to(m1_nets[net], Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
                  for net, (x, y) in pins.items()}
    return CellLayout(d.name, d.width, S, labels, pin_shapes, m1_nets, d.m2_nets)


def _joined_to(rects, pin):
    """The Metal1 of a pin: the rectangles of its net joined to the pin pad in Metal1 (all of
    them, as they are, unless the net also runs through Metal2 or poly)."""
    seen, todo = set(), [i for i, q in enumerate(rects) if q.touches(pin)]
    while todo:
        i = todo.pop()
        if i not in seen:
            seen.add(i)
            todo += [j for j, q in enumerate(rects) if j not in seen and q.touches(rects[i])]
    return rects if len(seen) == len(rects) else [q for i, q in enumerate(rects) if i in seen]


def _metal2(d, grid, used):
    """Metal2 wires and Via1 cuts of the routed nets (a via's Metal1 pad is among the Metal1
    elements); the layers exist only in a cell that uses them. Sets d.m2_nets."""
    va = d.r["V1.a"]
    wires = {(e, net) for net, (elems, _, _) in used.items() for e in elems
             if grid.layer[e] and e not in grid.landings}
    vias = sorted({e for elems, _, _ in used.values() for e in elems if e in grid.vias})
    d.m2_nets = {}
    for e, net in sorted(wires, key=lambda w: (w[1], grid.rects[w[0]].x0, grid.rects[w[0]].y0)):
        rect, runs = grid.rects[e], d.m2_nets.setdefault(net, [])
        last = runs[-1] if runs else None
        # one rectangle per vertical run; two runs of a net closer than M2.b on one track join
        if last is not None and last.x0 == rect.x0 and rect.y0 - last.y1 < d.r["M2.b"]:
            last.y1 = max(last.y1, rect.y1)
        else:
            runs.append(Rect(rect.x0, rect.y0, rect.x1, rect.y1))
    for net in sorted(d.m2_nets):
        d.S.setdefault("Metal2", []).extend(d.m2_nets[net])
    for e in vias:
        c = grid.rects[e]
        x, y = (c.x0 + c.x1) / 2, (c.y0 + c.y1) / 2
        d.S.setdefault("Via1", []).append(Rect(x - va / 2, y - va / 2, x + va / 2, y + va / 2))


def _fill_notches(r, name, shapes):
    """Close every same-net Metal1 gap narrower than M1.b (a notch the kit DRC flags) with
    the hull of the two shapes, provided the fill keeps M1.b from every other net."""
    space, eps = r["M1.b"], tolerance(r)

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
