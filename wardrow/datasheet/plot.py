"""Delay against load of a cell's slowest arc at tt 27 C and ss 125 C, as a small SVG written
here (plain text: byte-for-byte reproducible, read by any Markdown viewer and by fpdf2)."""
import math

from . import facts

W, H = 360, 210                     # px
X0, X1, Y0, Y1 = 46, 350, 12, 172   # plot area
COLOURS = {"tt_3p30v_27c": "#3070ff", "ss_2p97v_125c": "#d03030"}


def slowest_arc(cell, data):
    """The arc key whose worst delay at ss 125 C and the largest load is largest."""
    arcs = facts.delay_groups(cell, data["ss_2p97v_125c"][cell.name])
    return max(arcs, key=lambda k: max(facts.at(arcs[k][t], arcs[k][t][1][-1])
                                       for t in ("cell_rise", "cell_fall") if t in arcs[k]))


def curves(cell, data, key):
    """{(corner, edge): [(load fF, delay ns)]} over the load grid at SLEW."""
    out = {}
    for c in facts.TIMING:
        g = facts.delay_groups(cell, data[c][cell.name])[key]
        for edge in ("rise", "fall"):
            if f"cell_{edge}" not in g:
                continue
            t = g[f"cell_{edge}"]
            out[c, edge] = [(load * 1e3, facts.at(t, load)) for load in t[1]]
    return out


def nice(v):
    """Smallest of 1, 2, 5 x 10^n at or above v."""
    e = 10 ** math.floor(math.log10(v))
    return next(m * e for m in (1, 2, 5, 10) if m * e >= v)


def delay_svg(cell, data):
    key = slowest_arc(cell, data)
    cs = curves(cell, data, key)
    xmax = max(x for pts in cs.values() for x, _ in pts)
    ymax = nice(max(y for pts in cs.values() for _, y in pts))
    sx = lambda x: X0 + (X1 - X0) * x / xmax          # noqa: E731
    sy = lambda y: Y1 - (Y1 - Y0) * max(y, 0) / ymax  # noqa: E731 (a negative delay sits on the axis)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}">',
           f'<rect x="0" y="0" width="{W}" height="{H}" fill="#ffffff"/>',
           f'<rect x="{X0}" y="{Y0}" width="{X1 - X0}" height="{Y1 - Y0}" fill="none" stroke="#808080"/>']
    for i in range(6):
        x, y = xmax * i / 5, ymax * i / 5
        out.append(_text(sx(x), Y1 + 12, f"{x:g}", "middle"))
        out.append(_text(X0 - 4, sy(y) + 3, f"{y:g}", "end"))
    out.append(_text((X0 + X1) / 2, H - 8, f"load (fF); {key[0]} -> {key[1]}, input transition "
                     f"{facts.SLEW} ns", "middle"))
    out.append(_text(10, (Y0 + Y1) / 2, "delay (ns)", "middle", rotate=True))
    for n, ((c, edge), pts) in enumerate(cs.items()):
        dash = ' stroke-dasharray="5,3"' if edge == "fall" else ""
        xy = " ".join(f"{sx(x):.1f},{sy(y):.1f}" for x, y in pts)
        out.append(f'<polyline points="{xy}" fill="none" stroke="{COLOURS[c]}" stroke-width="1.5"{dash}/>')
        ly = Y0 + 12 + 12 * n
        out.append(f'<line x1="{X0 + 8}" y1="{ly - 3}" x2="{X0 + 28}" y2="{ly - 3}" stroke="{COLOURS[c]}" '
                   f'stroke-width="1.5"{dash}/>')
        out.append(_text(X0 + 32, ly, f"{facts.corner_label(c)} {edge}", "start"))
    return "\n".join(out + ["</svg>"]) + "\n"


def _text(x, y, s, anchor, rotate=False):
    rot = f' transform="rotate(-90 {x:.1f} {y:.1f})"' if rotate else ""
    return (f'<text x="{x:.1f}" y="{y:.1f}" font-family="Helvetica" font-size="9" '
            f'text-anchor="{anchor}"{rot}>{s}</text>')
