"""The sizing rule: one rule for every cell, no per-cell numbers (measured in
docs/reports/sizing.md, `make sizing`; parameters in rules/template.csv).

  L      NMOS at ln_default (0.60 um: graded range, leakage), PMOS at lp_default (0.50 um:
         off-leakage x rise delay does not depend on L, a shorter PMOS costs less area and
         input capacitance).
  unit   a single PMOS is wp_unit wide, a single NMOS wp_unit / pn_ratio (the ratio at which an
         inverter's rise and fall delays balance at 50 fF, tt).
  stack  a device in a series stack of k is unit x stack_gain_<n|p>[k] wide (the measured factor
         at which the stack drives like the unit device), up to the device band of the row;
         each stick row takes one width, that of its deepest stack.
  drive  drive k is k parallel fingers of every device (wardrow.cells).
  feedback  a device with a diffusion on the opposite rail (a Schmitt stage's hysteresis device,
         from the middle of a stack to the other rail) lies on no rail-to-output path: it is
         feedback_ratio x its row's width (the ratio sets the hysteresis, measured in
         docs/reports/schmitt_sweep.md).
Stack depth is read from the stick: the fewest devices in series on a path from a rail to a
stage output (an output port or a net that drives a gate) through the device."""
import math

from . import WardrowError

RAILS = ("VSS", "VDD")


def _devices(row):
    t = row.split()
    return [(t[i - 1].split("|")[-1], t[i], t[i + 1].split("|")[0]) for i in range(1, len(t), 2)]


def _hops(edges, sources, blocked):
    """Fewest devices from any source to every net, never passing through a `blocked` net."""
    dist = {s: 0 for s in sources}
    frontier = list(sources)
    while frontier:
        nxt = []
        for net in frontier:
            if net in blocked and net not in sources:
                continue
            for a, b in edges:
                for u, v in ((a, b), (b, a)):
                    if u == net and v not in dist:
                        dist[v] = dist[net] + 1
                        nxt.append(v)
        frontier = nxt
    return dist


def feedback(row, rail):
    """Indices of the feedback devices of a stick row whose own rail is `rail`: those with a
    diffusion on the opposite rail."""
    other = RAILS[1 - RAILS.index(rail)]
    return [i for i, (a, _, b) in enumerate(_devices(row)) if other in (a, b)]


def stack_depths(row, rail, stage_outputs):
    """[depth] of every device of one stick row, in row order; None for a feedback device."""
    devs = _devices(row)
    fb = set(feedback(row, rail))
    edges = [(a, b) for i, (a, _, b) in enumerate(devs) if i not in fb]
    outs = set(stage_outputs)
    terminals = outs | set(RAILS)
    from_rail = _hops(edges, [rail], terminals)
    to_out = _hops(edges, sorted(outs), terminals)
    depths = []
    for i, (a, g, b) in enumerate(devs):
        if i in fb:
            depths.append(None)
            continue
        best = min((from_rail.get(x, math.inf) + 1 + to_out.get(y, math.inf) for x, y in ((a, b), (b, a))))
        if best == math.inf:
            raise WardrowError(f"device {a}-{g}-{b} lies on no path from {rail} to a stage output")
        depths.append(best)
    return depths


def gain(tpl, kind, k):
    """The measured width factor of a stack of k (kind 'n' or 'p')."""
    table = [float(x) for x in tpl.r.param(f"stack_gain_{kind}").split()]
    if not 1 <= k <= len(table):
        raise WardrowError(f"a stack of {k} has no measured gain (stack_gain_{kind} covers 1..{len(table)})")
    return table[k - 1]


def widths(cell, tpl, n_row=None, p_row=None):
    """(wn, wp) of a logic cell by the rule, or the cell's own widths where it sets them."""
    n_row, p_row = n_row or cell.n, p_row or cell.p
    gates = set(n_row.split()[1::2])
    stage_out = set(cell.outputs) | {t for t in " ".join((n_row, p_row)).replace("|", " ").split()
                                     if t in gates}
    wp_unit = tpl.wp_unit
    wn_unit = tpl.r.snap(wp_unit / tpl.pn_ratio)
    out = []
    for kind, row, rail, unit, band, own in (("n", n_row, "VSS", wn_unit, tpl.wn_max, cell.wn),
                                             ("p", p_row, "VDD", wp_unit, tpl.wp_max, cell.wp)):
        if own:
            out.append(own)
            continue
        try:
            depths = [d for d in stack_depths(row, rail, stage_out) if d is not None]
            if not depths:
                raise WardrowError("every device is a feedback device (on the opposite rail)")
            k = max(depths)
        except WardrowError as e:
            raise WardrowError(f"{cell.name}: {kind} row: {e}") from None
        out.append(tpl.r.down(min(band, unit * gain(tpl, kind, k))))
    return tuple(out)


def feedback_width(tpl, row_width):
    """Width of a feedback device in a row of `row_width` (feedback_ratio, at most the row's)."""
    ratio = tpl.r.param("feedback_ratio", float)
    if not 0 < ratio <= 1:
        raise WardrowError(f"feedback_ratio {ratio:g}: must lie in (0, 1] (a feedback device is at most its row's width)")
    return tpl.r.down(row_width * ratio)


def device_widths(cell, tpl, n_row=None, p_row=None):
    """([width] of every N-row device, [width] of every P-row device), in row order: the row's
    width (widths), a feedback device feedback_width of it."""
    n_row, p_row = n_row or cell.n, p_row or cell.p
    out = []
    for row, rail, w in zip((n_row, p_row), RAILS, widths(cell, tpl, n_row, p_row)):
        fb = set(feedback(row, rail))
        out.append([feedback_width(tpl, w) if i in fb else w for i in range(len(_devices(row)))])
    return tuple(out)
