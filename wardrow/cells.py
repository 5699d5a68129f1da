"""Cell descriptions: topology as a stick diagram (N row and P row of alternating diffusion
and gate nets in one shared gate order; 'a|b' is a diffusion break). Drives and multi-stage
cells are composed from the base sticks (fingers, folds, chains), never copied. Device widths
and lengths come from the one sizing rule (wardrow.sizing, measured in docs/reports/sizing.md);
a description sets none. Geometry comes from wardrow.layout; the LVS reference is
cells/<name>/<name>.cdl, written by hand.

Net naming in sticks: ports and rails are upper case, internal nets lower case.

Drives and stages (every count is a row of rules/template.csv, read here: a description holds
no number):
  x k    drive k: every device as k parallel fingers side by side (internal nodes shared, one
         poly bar per input); inverters and buffer stages likewise; the drives of a cell are
         its row drives_<base>, or `drives` when it has none;
  taper  two-stage cells: the output stage has k fingers, the first stage k/taper_buf (buffers,
         a fanout of 4 per stage) or k/taper_stage (and3, whose nand3 first stage is slower), at
         least 1; multi-stage logic (STAGED: xor2, xnor2, mux2; SEQUENTIAL: the flip-flop) every
         stage that drives a cell output x k, every other stage x k/taper_stage;
  length a cell's channel lengths are the template's ln_<length> / lp_<length>: `default` for
         every cell the sizing rule sizes, `tie` for the tie cells (why: rules/template.csv).
"""
import functools
from dataclasses import dataclass

from . import WardrowError, sizing
from .rules import read_template, template_counts, template_param
from .sizing import RAILS

TABLE = read_template()          # rules/template.csv: drives, tapers and the stick-search limits


def _count(name):
    return template_param(TABLE, name, int)


@dataclass(frozen=True)
class Flop:
    """The storage of a sequential cell, as Liberty's ff group names it: the state IQ (and its
    complement IQN) takes `next_state` at the `clocked_on` edge; while `clear` is true IQ is 0."""
    clocked_on: str
    next_state: str
    clear: str = ""


@dataclass(frozen=True)
class Cell:
    base: str
    kind: str = "logic"          # logic | tap | fill
    n: str = ""                  # N row
    p: str = ""                  # P row, same gate order
    wn: float = None             # None = the sizing rule (wardrow.sizing); set only by tests
    wp: float = None
    length: str = "default"      # channel lengths: template rows ln_<length> and lp_<length>
    outputs: tuple = ()
    inputs: tuple = None         # default: every gate net that is upper case
    alts: tuple = ()             # further (n, p) sticks, tried in order when (n, p) does not route
    sites: int = 0               # width of tap/fill cells
    function: str = ""
    rule: str = ""               # sizing rule (see module docstring)
    prefix: str = "wr33_"
    ff: "Flop" = None            # sequential cells: the storage (Liberty ff group)
    out_functions: tuple = ()    # ((output, function), ...) where outputs differ; else `function`

    @property
    def name(self):
        return self.prefix + self.base

    @property
    def functions(self):
        """{output: function}; a sequential cell's outputs are functions of IQ / IQN."""
        return dict(self.out_functions) or {o: self.function for o in self.outputs}

    @property
    def pins_in(self):
        if self.inputs is not None:
            return tuple(self.inputs)
        gates = self.n.split()[1::2]
        return tuple(sorted({g for g in gates if g.isupper() or not g.islower()} - set(self.outputs)))


# ---- stick algebra ---------------------------------------------------------------------------

def _flip(row):
    """The row mirrored; a break 'a|b' read from the other side is 'b|a'."""
    return ["|".join(reversed(t.split("|"))) for t in reversed(row)]


def _rename(row, suffix, keep):
    """Rename the internal (lower-case) diffusion nets of one copy; gates stay shared."""
    def one(tok):
        return "|".join(t + suffix if t.islower() and t not in keep else t for t in tok.split("|"))
    return [one(t) if i % 2 == 0 else t for i, t in enumerate(row)]


def _join(a, b):
    """Concatenate two rows; equal end nets share a diffusion, others get a break."""
    left, right = a[-1].split("|")[-1], b[0].split("|")[0]
    mid = left if left == right else f"{left}|{right}"
    return a[:-1] + [mid] + b[1:]


def fingers(stick, k, keep=()):
    """k copies side by side, every other one mirrored, internal diffusion nets renamed per
    copy except those in `keep` (a stage output shared by all copies)."""
    n, p = stick[0].split(), stick[1].split()
    rn, rp = n, p
    for i in range(1, k):
        cn, cp = _rename(n, f"_{i}", keep), _rename(p, f"_{i}", keep)
        if i % 2:
            cn, cp = _flip(cn), _flip(cp)
        rn, rp = _join(rn, cn), _join(rp, cp)
    return " ".join(rn), " ".join(rp)


def _devices(row):
    """[(left net, gate, right net)] of one stick row, diffusion breaks resolved."""
    t = row.split()
    return [(t[i - 1].split("|")[-1], t[i], t[i + 1].split("|")[0]) for i in range(1, len(t), 2)]


def folds(stick, k, limit=_count("fold_limit"), keep=None):
    """Every device as k adjacent parallel fingers (one poly bar, internal nodes shared), gate
    columns in any order: consistent N/P sticks, fewest diffusion breaks first (ties in
    enumeration order), at most `limit` distinct ones that `keep` (a test of the (n, p) sticks)
    accepts. k is one count for every column or a list, one per column (a multi-stage cell's
    stages at their own drives). Breaks are counted
    from each column's end nets before any stick is written out, so a 5-input cell's 122880
    orders cost little."""
    import itertools
    cols = list(zip(_devices(stick[0]), _devices(stick[1])))
    ks = [k] * len(cols) if isinstance(k, int) else list(k)
    ends = []                                       # per column, row, flip: (first net, last net)
    for c, kc in zip(cols, ks):
        ends.append([[(a, b if kc % 2 else a), (b, a if kc % 2 else b)] for a, _, b in c])
    scored = []
    for order in itertools.permutations(range(len(cols))):
        for flips in itertools.product((0, 1), repeat=2 * len(cols)):
            breaks = 0
            for r in (0, 1):
                for j in range(1, len(order)):
                    prev = ends[order[j - 1]][r][flips[2 * (j - 1) + r]][1]
                    breaks += prev != ends[order[j]][r][flips[2 * j + r]][0]
            scored.append((breaks, order, flips))
    scored.sort(key=lambda f: f[0])
    seen, out = set(), []
    for _, order, flips in scored:
        rows = _folded_rows(cols, order, flips, ks)
        if rows not in seen and (keep is None or keep(rows)):
            seen.add(rows)
            out.append(rows)
            if len(out) == limit:
                break
    return out


def _folded_rows(cols, order, flips, ks):
    """(n, p) stick text of the columns in `order`, each row of column j flipped by flips[2j + row],
    column c as ks[c] fingers."""
    rows = [[], []]
    for j, c in enumerate(order):
        for r in (0, 1):
            a, g, b = cols[c][r]
            s, o = (a, b) if not flips[2 * j + r] else (b, a)
            seq = [s]
            for f in range(ks[c]):
                seq += [g, o if f % 2 == 0 else s]
            rows[r] = _join(rows[r], seq) if rows[r] else seq
    return " ".join(rows[0]), " ".join(rows[1])


def chain(first, second):
    """Two sticks side by side, oriented so that they share diffusion where they can."""
    best = None
    for fa in (False, True):
        for fb in (False, True):
            a = [r.split() for r in first]
            b = [r.split() for r in second]
            a = [_flip(r) for r in a] if fa else a
            b = [_flip(r) for r in b] if fb else b
            shared = sum(x[-1] == y[0] for x, y in zip(a, b))
            if best is None or shared > best[0]:
                best = (shared, a, b)
    _, a, b = best
    return " ".join(_join(a[0], b[0])), " ".join(_join(a[1], b[1]))


# ---- base sticks (drive 1) -------------------------------------------------------------------
INV = ("VSS A Y", "VDD A Y")
BASE = {
    "nand2": (("VSS B n1 A Y", "VDD B Y A VDD"), "!(A&B)"),
    "nand3": (("VSS C n2 B n1 A Y", "VDD C Y B VDD A Y"), "!(A&B&C)"),
    "nand4": (("VSS D n3 C n2 B n1 A Y", "Y D VDD C Y B VDD A Y"), "!(A&B&C&D)"),
    "nor2": (("VSS B Y A VSS", "VDD B p1 A Y"), "!(A|B)"),
    "nor3": (("Y C VSS B Y A VSS", "VDD C p2 B p1 A Y"), "!(A|B|C)"),
    "nor4": (("VSS D Y C VSS B Y A VSS", "VDD D p3 C p2 B p1 A Y"), "!(A|B|C|D)"),
    "a21oi": (("Y A1 n1 A2 VSS B1 Y", "p1 A1 VDD A2 p1 B1 Y"), "!((A1&A2)|B1)"),
    "a22oi": (("Y A1 n1 A2 VSS B2 n2 B1 Y", "p1 A1 VDD A2 p1 B2 Y B1 p1"), "!((A1&A2)|(B1&B2))"),
    "a211oi": (("Y A1 n1 A2 VSS B1 Y C1 VSS", "p1 A1 VDD A2 p1 B1 p2 C1 Y"), "!((A1&A2)|B1|C1)"),
    "a221oi": (("VSS C1 Y B1 n2|Y A1 n1 A2 VSS B2 n2", "Y C1 pb B1 pa A1 VDD A2 pa B2 pb"),
               "!((A1&A2)|(B1&B2)|C1)"),
    "o21ai": (("n1 A1 VSS A2 n1 B1 Y", "Y A1 p1 A2 VDD B1 Y"), "!((A1|A2)&B1)"),
    "o22ai": (("n1 A1 VSS A2 n1 B2 Y B1 n1", "Y A1 p1 A2 VDD B2 p2 B1 Y"), "!((A1|A2)&(B1|B2))"),
    "o211ai": (("n1 A1 VSS A2 n1 B1 n2 C1 Y", "Y A1 p1 A2 VDD B1 Y C1 VDD"), "!((A1|A2)&B1&C1)"),
}


def _inv_stage(a, y, k):
    s = (INV[0].replace("A", a).replace("Y", y), INV[1].replace("A", a).replace("Y", y))
    return fingers(s, k, keep=(y,))


def _logic(base, stick, fn, rule, out="Y", **kw):
    return Cell(base, n=stick[0], p=stick[1], outputs=(out,), function=fn, rule=rule, **kw)


# ---- multi-stage cells -----------------------------------------------------------------------
# Stages from the inputs to the output, each a base stick with its nets bound to the cell's
# (ports upper case, nets between stages lower case). The last stage drives the output at x k;
# the earlier ones taper like and3 (x k/2, at least 1).
STAGED = {
    # X = !((A&B) | nor(A,B)): 10 devices, two stages; A and B each drive two gates, no inverters
    "xor2": ((("nor2", {"A": "A", "B": "B", "Y": "q"}),
              ("a21oi", {"A1": "A", "A2": "B", "B1": "q", "Y": "X"})), "(A&!B)|(!A&B)", "X"),
    # Y = !((A|B) & nand(A,B)): the dual, 10 devices
    "xnor2": ((("nand2", {"A": "A", "B": "B", "Y": "q"}),
               ("o21ai", {"A1": "A", "A2": "B", "B1": "q", "Y": "Y"})), "(A&B)|(!A&!B)", "Y"),
    # X = S ? A1 : A0 (the kit's sg13g2_mux2 pins): S inverter, a22oi gives the inverted mux m,
    # output inverter
    "mux2": ((("inv", {"A": "S", "Y": "sn"}),
              ("a22oi", {"A1": "A0", "A2": "sn", "B1": "A1", "B2": "S", "Y": "m"}),
              ("inv", {"A": "m", "Y": "X"})), "(A0&!S)|(A1&S)", "X"),
}


# Sequential cells: stages as in STAGED, the storage as a Flop, one function per output.
SEQUENTIAL = {
    # Positive-edge D flip-flop with active-low asynchronous reset, from static gates only: the
    # three cross-coupled NAND latches of the classic edge-triggered flop (s1..s4: data and clock
    # latches, qa/qb: output latch), RESET_B into s2, s4 and qb, and an output inverter on each
    # side. No clock inverter and no transmission gate: every column has one gate net over its N
    # and P device, and the flop is indifferent to the clock's slew. The clock reaches two gates.
    "dfrbp": ((("nand2", {"A": "s4", "B": "s2", "Y": "s1"}),
               ("nand3", {"A": "CLK", "B": "s1", "C": "RESET_B", "Y": "s2"}),
               ("nand3", {"A": "CLK", "B": "s2", "C": "s4", "Y": "s3"}),
               ("nand3", {"A": "D", "B": "s3", "C": "RESET_B", "Y": "s4"}),
               ("nand2", {"A": "s2", "B": "qb", "Y": "qa"}),
               ("nand3", {"A": "s3", "B": "qa", "C": "RESET_B", "Y": "qb"}),
               ("inv", {"A": "qb", "Y": "Q"}),
               ("inv", {"A": "qa", "Y": "Q_N"})),
              Flop(clocked_on="CLK", next_state="D", clear="!RESET_B"),
              (("Q", "IQ"), ("Q_N", "IQN"))),
}


# Schmitt-trigger input buffer (hysteresis): the classic six-transistor inverting stage, whose
# N and P stacks of two on A each have a feedback device, gated by the stage output Y, from the
# middle of the stack to the opposite rail (its width: wardrow.sizing, feedback_ratio), then
# an output inverter (docs/template.md).
HYSTERETIC = {"schmitt": ("VSS A nx A Y|nx Y VDD", "VDD A px A Y|px Y VSS")}
SCHMITT = {
    "schmitt": ((("schmitt", {"A": "A", "Y": "s"}), ("inv", {"A": "s", "Y": "X"})), "A", "X"),
}


def _base_stick(base):
    return INV if base == "inv" else HYSTERETIC[base] if base in HYSTERETIC else BASE[base][0]


def _bind(stick, nets, tag):
    """A base stick with its ports renamed by `nets` and its own internal nets suffixed by
    `tag`, so that the internal nets of two stages never merge."""
    def one(tok):
        return "|".join(nets.get(t, t + tag if t.islower() else t) for t in tok.split("|"))
    return tuple(" ".join(one(t) for t in row.split()) for row in stick)


def _breaks(stick):
    return sum(tok.count("|") for tok in stick[0].split() + stick[1].split())


FOLD_COLUMNS = _count("fold_columns")     # most gate columns whose every order folds() enumerates
CHAIN_STICKS = _count("chain_sticks")     # most sticks staged() chains one by one
RANKED_ORDERS = _count("ranked_orders")   # stage orders, of the least dense, that staged() orients
RANKED_STICKS = _count("ranked_sticks")   # sticks it returns then


def staged(stages, k, variants=_count("staged_variants"), limit=_count("staged_limit")):
    """Sticks of a multi-stage cell at drive k, fewest diffusion breaks first; a stage that
    drives a cell output (its Y bound to a port) has k fingers, every other k/taper_stage. Up to
    FOLD_COLUMNS gate columns: every column order (folds, each stage's columns at its own
    finger count), so that stages interleave; beyond: every order of the stages side by side
    (chain), each stage in its first `variants` gate orders; when those are more than
    CHAIN_STICKS, the stage orders ranked by channel density instead (_ranked)."""
    import itertools
    import math
    bound, ks = [], []
    for i, (base, nets) in enumerate(stages):
        stick = _bind(_base_stick(base), nets, f"_s{i}")
        bound.append((stick, _stage(k, TAPER_STAGE) if nets["Y"].islower() else k))
        ks += [bound[-1][1]] * len(_devices(stick[0]))
    if len(ks) <= FOLD_COLUMNS:
        rows = [" ".join(_joined([s[r].split() for s, _ in bound])) for r in (0, 1)]
        if not feedback_in(rows):
            return folds(tuple(rows), ks, limit)
        every = folds(tuple(rows), ks, None, keep=feedback_apart)
        return sorted(every, key=strap_length)[:limit]         # stable: fewest breaks next
    options = [folds(s, kf)[:variants] for s, kf in bound]
    if math.factorial(len(stages)) * math.prod(len(o) for o in options) > CHAIN_STICKS:
        return _ranked(options, min(limit, RANKED_STICKS))
    found = []
    for order in itertools.permutations(range(len(stages))):
        for pick in itertools.product(*(options[i] for i in order)):
            stick = pick[0]
            for nxt in pick[1:]:
                stick = chain(stick, nxt)
            if stick not in found and feedback_apart(stick):
                found.append(stick)
    found.sort(key=lambda st: (strap_length(st), _breaks(st)))   # stable: ties keep enumeration order
    return found[:limit]


def _stage_nets(options):
    """{net: bitmask of the stages it touches} for nets that leave a stage (rails aside)."""
    masks = {}
    for i, opts in enumerate(options):
        for net in set(" ".join(opts[0]).replace("|", " ").split()) - {"VSS", "VDD"}:
            masks[net] = masks.get(net, 0) | 1 << i
    return [m for m in masks.values() if m & (m - 1)]


def _least_dense(options, count):
    """The `count` stage orders (a mirror image counted once) whose densest boundary between
    neighbouring stages is crossed by the fewest nets, then the fewest crossings in all: a
    depth-first walk that drops an order once it is denser than the count-th best so far."""
    import heapq
    masks, n, best = _stage_nets(options), len(options), []     # best: heap of (-max, -sum, order)

    def walk(order, used, worst, total):
        if len(order) == n:
            if order[0] < order[-1]:
                item = (-worst, -total, tuple(-i for i in order))
                if len(best) < count:
                    heapq.heappush(best, item)
                elif item > best[0]:
                    heapq.heapreplace(best, item)
            return
        for s in range(n):
            if used >> s & 1:
                continue
            now = used | 1 << s
            cut = sum(1 for m in masks if m & now and m & ~now) if len(order) < n - 1 else 0
            w, t = max(worst, cut), total + cut
            if len(best) == count and (-w, -t) < best[0][:2]:
                continue
            walk(order + [s], now, w, t)
    walk([], 0, 0, 0)
    return [tuple(-i for i in o) for _, _, o in sorted(best, reverse=True)]


def _oriented(options, order):
    """The stick of the stages in `order`, each in the variant (as drawn or mirrored) that
    gives the fewest diffusion breaks in all (dynamic programme over the stages)."""
    cands = []
    for i in order:
        seen = []
        for v in options[i]:
            for rows in ([r.split() for r in v], [_flip(r.split()) for r in v]):
                if rows not in seen:
                    seen.append(rows)
        cands.append(seen)
    cost = [(0, (j,)) for j in range(len(cands[0]))]
    for prev, cur in zip(cands, cands[1:]):
        cost = [min((c + (prev[path[-1]][0][-1] != v[0][0] or prev[path[-1]][1][-1] != v[1][0]), path + (j,))
                    for c, path in cost) for j, v in enumerate(cur)]
    _, path = min(cost)
    rows = [cands[0][path[0]][0], cands[0][path[0]][1]]
    for vs, j in zip(cands[1:], path[1:]):
        rows = [_join(rows[0], vs[j][0]), _join(rows[1], vs[j][1])]
    return " ".join(rows[0]), " ".join(rows[1])


def _density(stick):
    """(most nets crossing one gap between gate columns, crossings in all) of a stick."""
    pos = {}
    for row in stick:
        for i, tok in enumerate(row.split()):
            for net in tok.split("|"):
                if net not in ("VSS", "VDD"):
                    pos.setdefault(net, []).append(i)
    cuts = [sum(1 for p in pos.values() if min(p) < x < max(p)) for x in range(2, 2 * len(_devices(stick[0])), 2)]
    return max(cuts), sum(cuts)


def _ranked(options, limit):
    """Sticks of many stages side by side: the RANKED_ORDERS least dense stage orders, each
    oriented for the fewest diffusion breaks, by fewest breaks, then least dense."""
    found = {}
    for order in _least_dense(options, RANKED_ORDERS):
        stick = _oriented(options, order)
        found.setdefault(stick, (_breaks(stick), *_density(stick)))
    return sorted(found, key=lambda s: found[s])[:limit]      # stable: ties keep order rank


def feedback_apart(stick):
    """Does every feedback device (wardrow.sizing.feedback: on the other row's rail) sit in a
    diffusion of its own kind? Its width differs from its row's, and nothing else in its row
    shares its opposite-rail diffusion. True for a stick without feedback devices."""
    return all(_row_apart(row, rail) for row, rail in zip(stick, RAILS))


@functools.lru_cache(maxsize=None)
def _row_apart(row, rail):
    fb = set(sizing.feedback(row, rail))
    kinds, dev = [set()], 0
    for tok in row.split()[2::2]:                # the diffusion right of each device
        kinds[-1].add(dev in fb)
        dev += 1
        if "|" in tok:
            kinds.append(set())
    return all(len(k) < 2 for k in kinds)


def feedback_in(stick):
    return any(sizing.feedback(row, rail) for row, rail in zip(stick, RAILS))


def strap_length(stick):
    """Over every diffusion on the other row's rail (a feedback device's), the distance in half
    diffusion positions to the nearest diffusion of that rail in the other row, which the cell
    router joins it to across the gap: the shorter, the fewer nets the strap cuts. 0 without
    feedback devices."""
    total = 0
    for r, rail in enumerate(RAILS):
        other = RAILS[1 - r]
        home = _positions(stick[1 - r], other)
        for x in _positions(stick[r], other):
            total += min((abs(x - h) for h in home), default=len(stick[r].split()))
    return total


@functools.lru_cache(maxsize=None)
def _positions(row, net):
    """Half diffusion positions of `net`'s diffusions in a stick row (a break's two sides are
    one half position either side of its own)."""
    out = []
    for i, tok in enumerate(row.split()[0::2]):
        parts = tok.split("|")
        out += [2 * i + 2 * j - len(parts) + 1 for j, x in enumerate(parts) if x == net]
    return tuple(out)


def _joined(rows):
    out = rows[0]
    for r in rows[1:]:
        out = _join(out, r)
    return out


OTHER_DRIVES = template_counts(TABLE, "drives")       # a cell without a row drives_<base> of its own
DRIVES = {k[len("drives_"):]: template_counts(TABLE, k) for k in TABLE if k.startswith("drives_")}
TAPER_BUF = _count("taper_buf")
TAPER_STAGE = _count("taper_stage")


def drives(base):
    return DRIVES.get(base, OTHER_DRIVES)


def _stage(k, ratio):
    return max(1, k // ratio)


def _library():
    cells = [Cell("tap", kind="tap", sites=_count("tap_sites"), rule="taps only")]
    cells += [Cell(f"fill_{n}", kind="fill", sites=n, rule="no devices") for n in template_counts(TABLE, "fill_sites")]
    for k in drives("inv"):
        cells.append(_logic(f"inv_{k}", fingers(INV, k), "!A", f"rule, x{k}"))
    for k in drives("buf"):
        first = _stage(k, TAPER_BUF)
        cells.append(_logic(f"buf_{k}", chain(_inv_stage("A", "x", first), _inv_stage("x", "Y", k)), "A",
                            f"rule, x{first} then x{k}"))
    cells.append(Cell("tiehi", n="VSS n n", p="VDD n Y", length="tie", outputs=("Y",), inputs=(),
                      function="1", rule="tie"))
    cells.append(Cell("tielo", n="VSS n Y", p="VDD n n", length="tie", outputs=("Y",), inputs=(),
                      function="0", rule="tie"))
    for name, (stick, fn) in BASE.items():
        for k in drives(name):
            if k == 1:                                  # other gate orders: alternatives
                alts = tuple(v for v in folds(stick, 1) if v != tuple(stick))
                cells.append(_logic(f"{name}_1", stick, fn, "rule, x1", alts=alts))
                continue
            f = folds(stick, k)
            cells.append(_logic(f"{name}_{k}", f[0], fn, f"rule, x{k}", alts=tuple(f[1:])))
    for name, (stages, fn, out) in STAGED.items():
        for k in drives(name):
            sticks = staged(stages, k)
            first = _stage(k, TAPER_STAGE)
            cells.append(_logic(f"{name}_{k}", sticks[0], fn, f"rule, {len(stages)} stages x{first} then x{k}",
                                out=out, alts=tuple(sticks[1:])))
    nand3 = BASE["nand3"][0]
    for k in drives("and3"):
        first = _stage(k, TAPER_STAGE)
        x = (nand3[0].replace("Y", "x"), nand3[1].replace("Y", "x"))
        x = x if first == 1 else folds(x, first)[0]
        cells.append(_logic(f"and3_{k}", chain(_inv_stage("x", "Y", k), x), "A&B&C",
                            f"rule, nand3 x{first} then x{k}"))
    return cells


def _sequential():
    """The flip-flops at their drives (the output inverters x k, every other stage
    x k/taper_stage), composed like the multi-stage logic (staged)."""
    cells = []
    for name, (stages, ff, outs) in SEQUENTIAL.items():
        for k in drives(name):
            stick, *alts = staged(stages, k)
            cells.append(Cell(f"{name}_{k}", n=stick[0], p=stick[1], alts=tuple(alts),
                              outputs=tuple(o for o, _ in outs),
                              inputs=tuple(sorted({v for _, nets in stages for p_, v in nets.items()
                                                   if p_ != "Y" and not v.islower()})),
                              function=outs[0][1], out_functions=outs, ff=ff,
                              rule=f"rule, {len(stages)} stages x{_stage(k, TAPER_STAGE)}, output inverters x{k}"))
    return cells


def _staged(table):
    """The multi-stage cells of `table` (name: (stages, function, output)) at their drives."""
    cells = []
    for name, (stages, fn, out) in table.items():
        for k in drives(name):
            sticks = staged(stages, k)
            cells.append(_logic(f"{name}_{k}", sticks[0], fn, f"rule, {len(stages)} stages x{_stage(k, TAPER_STAGE)} then x{k}",
                                out=out, alts=tuple(sticks[1:])))
    return cells


CELLS = _library() + _staged(SCHMITT) + _sequential()
FLOPS = [c for c in CELLS if c.ff]
SCHMITTS = [c for c in CELLS if c.base.startswith(tuple(SCHMITT))]


def by_name(name, cells=None):
    """Look a cell up by full or base name (the library, the flip-flops and the Schmitt
    buffers); an unknown name is an error listing the known ones."""
    cells = CELLS if cells is None else cells
    for c in cells:
        if name in (c.name, c.base):
            return c
    raise WardrowError(f"unknown cell {name!r}; known: {' '.join(c.name for c in cells)}")
