"""Cell router: a negotiated rip-up-and-reroute on the cell's track grid, in Metal1 and, when
asked, in Metal2 above it.

Metal1 nodes are (slot, track): slots are the x of contact stripes, gates and Metal2 tracks,
tracks the Metal1 rows. Elements are the wires between neighbouring nodes and the square pads
at nodes (poly contacts, pin landings). Two elements of different nets on one layer conflict
when their rectangles are closer than the layer's spacing (M1.b, M2.b); fixed shapes (rails,
contact stripes) can never be crossed, routed nets can, at a price that grows every time a net
is ripped up, until no net is in conflict with another.

The second layer (Grid(..., m2_slots=...)): Metal2 nodes (slot, track, 1) only at the slots of
the tech LEF's Metal2 tracks, joined by vertical Metal2 wires only (Metal2's routing direction),
and a Via1 from each to the Metal1 node below it, which takes a Metal1 pad there. A via costs
`via_cost` um of wire, so Metal1 wins wherever it routes at all."""
import bisect
import heapq
from collections import Counter, defaultdict

from .template import Rect, tolerance


class NoRoute(Exception):
    pass


def _notch(a, b):
    """Would `a` beside same-net `b` (closer than M1.b, not touching) form a notch? A wire
    that merely stops short of `b` along its own axis is a continuation the path closes."""
    if a.touches(b):
        return False
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    vertical, horizontal = a.y1 - a.y0 > a.x1 - a.x0, a.x1 - a.x0 > a.y1 - a.y0
    if vertical and dx == 0:
        return False
    if horizontal and dy == 0:
        return False
    return True


VIA = 2            # the "way" of a via step (False: horizontal wire, True: vertical wire)


class Grid:
    def __init__(self, r, xs, ys, fixed, pad, m2_slots=(), via_cost=0):
        self.r, self.xs, self.ys = r, xs, ys
        self.space = r["M1.b"]
        hw = r["M1.a"] / 2
        self.rects, self.pad_of, self.edge_of = [], {}, {}
        self.layer, self.vias, self.landings = [], set(), set()   # per element 0 Metal1, 1 Metal2
        for i, x in enumerate(xs):
            for k, y in enumerate(ys):
                self.pad_of[(i, k)] = self._add(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
                if i + 1 < len(xs):
                    self.edge_of[((i, k), (i + 1, k))] = self._add(Rect(x - hw, y - hw, xs[i + 1] + hw, y + hw))
                if k + 1 < len(ys):
                    self.edge_of[((i, k), (i, k + 1))] = self._add(Rect(x - hw, y - hw, x + hw, ys[k + 1] + hw))
        self.spaces = [self.space]                    # per layer (a via conflicts as its Metal1 pad)
        self.via_of, self.landing_of = {}, {}
        if m2_slots:
            self._metal2(m2_slots, pad)
        n = len(self.rects)
        self.static = [set() for _ in range(n)]      # nets of fixed shapes too close
        self.static_notch = [set() for _ in range(n)]  # ... of those, not touching (a notch)
        eps = tolerance(r)
        by_x = sorted(range(n), key=lambda e: self.rects[e].x0)
        x0s = [self.rects[e].x0 for e in by_x]
        widest = max(x.x1 - x.x0 for x in self.rects)
        for s, net in fixed:                          # fixed shapes are Metal1
            wide = min(s.x1 - s.x0, s.y1 - s.y0) > r["M1.e_w"]
            clear = (r["M1.e"] if wide else self.space) - eps
            lo = bisect.bisect_left(x0s, s.x0 - clear - widest)
            for e in by_x[lo:bisect.bisect_right(x0s, s.x1 + clear)]:
                a = self.rects[e]
                if not self.layer[e] and a.dist(s) < clear:
                    self.static[e].add(net)
                    if _notch(a, s):
                        self.static_notch[e].add(net)
        self.conf = [[] for _ in range(n)]
        self.near = [[] for _ in range(n)]             # too close and not touching
        order = sorted(range(n), key=lambda e: self.rects[e].x0)
        reach = max(x.x1 - x.x0 for x in self.rects) + max(self.spaces)
        for a_pos, a in enumerate(order):
            ra, la = self.rects[a], self.layer[a]
            limit = self.spaces[la] - eps
            for b in order[a_pos + 1:]:
                rb = self.rects[b]
                if rb.x0 - ra.x0 > reach:
                    break
                if self.layer[b] != la:
                    continue
                if rb.y0 - ra.y1 >= limit or ra.y0 - rb.y1 >= limit:   # cheap test first
                    continue
                if ra.dist(rb) < limit:
                    self.conf[a].append(b)
                    self.conf[b].append(a)
                    if _notch(ra, rb):
                        self.near[a].append(b)
                    if _notch(rb, ra):
                        self.near[b].append(a)

        self.adj = {}                                  # node -> [(neighbour, edge, length, way)]
        for node in self.pad_of:
            i, k = node
            self.adj[node] = [(m, self.edge(node, m), abs(xs[m[0]] - xs[i]) + abs(ys[m[1]] - ys[k]), m[1] != k)
                              for m in self.neighbours(node)]
        for (i, k), e in self.via_of.items():
            up = (i, k, 1)
            self.adj[(i, k)].append((up, e, via_cost, VIA))
            wires = [(m, self.edge(up, m), abs(ys[m[1]] - ys[k]), True)
                     for m in ((i, k - 1, 1), (i, k + 1, 1)) if m[:2] in self.via_of]
            self.adj[up] = wires + [((i, k), e, via_cost, VIA)]
        # a conflict costs more than any detour
        self.big = self.ys[-1] * len(self.xs) + via_cost * len(self.via_of)
        # Metal2 price factor of the clean-up (Router._tidy): a via then costs as much as a
        # Metal1 wire across the cell, a conflict still far more
        self.lift = (xs[-1] - xs[0]) / via_cost if via_cost else 1
        self._blocked = {}

    def _metal2(self, slots, pad):
        """Metal2 wires on the Metal2-track slots, vertical only, and a via (with its Metal1 pad)
        at every node. A wire reaches past its end nodes far enough to enclose the via by M2.c1
        and, alone between two neighbouring tracks, to hold the M2.d area. A landing (never
        drawn) is the Metal2 of the via the block router drops on a pin: a pin takes it, so no
        in-cell Metal2 of another net comes closer to it than M2.b."""
        r, xs, ys = self.r, self.xs, self.ys
        w = self.m2_width(r)
        ext = r.up(max(r["V1.a"] / 2 + r["M2.c1"], (r["M2.d"] / w - (ys[1] - ys[0])) / 2))
        cap = r["V1.a"] / 2 + r["M2.c1"]
        self.spaces.append(r["M2.b"])
        for i in slots:
            x = xs[i]
            for k, y in enumerate(ys):
                self.via_of[(i, k)] = self._add(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2), 0, True)
                self.landing_of[(i, k)] = self._add(Rect(x - w / 2, y - cap, x + w / 2, y + cap), 1)
                self.landings.add(self.landing_of[(i, k)])
                if k + 1 < len(ys):
                    self.edge_of[((i, k, 1), (i, k + 1, 1))] = self._add(
                        Rect(x - w / 2, y - ext, x + w / 2, ys[k + 1] + ext), 1)
        for (i, k), e in self.via_of.items():
            self.edge_of[((i, k), (i, k, 1))] = e

    @staticmethod
    def m2_width(r):
        return r.up(max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"]))

    def blocked(self, net):
        """Elements `net` may never use: a fixed shape of another net too close, or a notch."""
        if net not in self._blocked:
            self._blocked[net] = {e for e in range(len(self.rects))
                                  if not self.static[e] <= {net} or net in self.static_notch[e]}
        return self._blocked[net]

    def _add(self, rect, layer=0, via=False):
        self.rects.append(rect)
        self.layer.append(layer)
        if via:
            self.vias.add(len(self.rects) - 1)
        return len(self.rects) - 1

    def edge(self, a, b):
        return self.edge_of[(a, b) if a < b else (b, a)]

    def neighbours(self, node):
        i, k = node
        for m in ((i - 1, k), (i + 1, k), (i, k - 1), (i, k + 1)):
            if 0 <= m[0] < len(self.xs) and 0 <= m[1] < len(self.ys):
                yield m


class Router:
    """Route every net of `terms` ({net: [(kind, [nodes])]}, kind 'diff' | 'gate'), then give
    each port a pin pad on a Metal2-track slot."""

    def __init__(self, grid, terms, ports, track_slots, rounds, patience):
        self.g, self.terms, self.ports = grid, terms, ports
        self.track_slots, self.rounds, self.patience = track_slots, rounds, patience
        self.users = [Counter() for _ in grid.rects]      # element -> nets in conflict with it
        self.used = {}                                    # net -> (elements, pads, pin)
        self.history = Counter()
        self.no_vias = False                              # Metal1 only, on a two-layer grid
        self.lift = 1                                     # price factor of Metal2 wire and vias

    def _landing(self, kind, node):
        """The elements a target node takes: its pad, and for a pin on a two-layer grid the
        Metal2 landing of the block router's via."""
        pad = self.g.pad_of[node]
        return (pad, self.g.landing_of[node]) if kind == "pin" and node in self.g.landing_of else (pad,)

    def _occupy(self, net, elems, sign):
        for u in elems:
            for e in [u] + self.g.conf[u]:
                self.users[e][net] += sign
                if not self.users[e][net]:
                    del self.users[e][net]

    def _others(self, e, net):
        return [n for n in self.users[e] if n != net]

    def _ok(self, e, net, mine=()):
        """Usable by `net`: no fixed shape of another net too close, no same-net notch; a pin
        landing also keeps its own net's Metal2 away (that is OBS to the block router)."""
        if e in self.g.landings and any(u in mine for u in self.g.conf[e]):
            return False
        return e not in self.g.blocked(net) and not any(u in mine for u in self.g.near[e])

    def _price(self, e, net):
        return sum(1 + self.history[n] for n in self._others(e, net))

    def _search(self, net, sources, targets, mine):
        """Cheapest path from any source to any target node (target cost includes its pad);
        a bend costs one Metal1 pitch, so straight wires win over staircases."""
        g, big = self.g, self.g.big
        bend = g.ys[1] - g.ys[0]
        adj, near, blocked = g.adj, g.near, g.blocked(net)
        landed = {e for e in mine if e in g.landings}
        dist = {(s, None): 0 for s in sources}
        prev, heap = {}, [(0, s, None) for s in sources]
        heapq.heapify(heap)
        best = None
        while heap:
            d, n, way = heapq.heappop(heap)
            if d > dist.get((n, way), float("inf")) or (best and d >= best[0]):
                continue
            pads = targets.get(n, -1)
            if pads is None or (pads != -1 and all(self._ok(e, net, mine) for e in pads)):
                total = d + (0 if pads is None else big * sum(self._price(e, net) for e in pads))
                if best is None or total < best[0]:
                    best = (total, (n, way))
            for m, e, step, w in adj[n]:
                if e in blocked or (mine and any(u in mine for u in near[e])) or (self.no_vias and e in g.vias):
                    continue
                if landed and g.layer[e] and any(u in landed for u in g.conf[e]):
                    continue                                  # Metal2 over the net's own pin landing
                if self.lift != 1 and (g.layer[e] or e in g.vias):
                    step = step * self.lift
                users = self.users[e]
                price = sum(1 + self.history[u] for u in users if u != net) if users else 0
                nd = d + step + big * price + (bend if way is not None and w != way else 0)
                if nd < dist.get((m, w), float("inf")):
                    dist[(m, w)], prev[(m, w)] = nd, (n, way)
                    heapq.heappush(heap, (nd, m, w))
        if best is None:
            return None
        state, path = best[1], [best[1][0]]
        while state in prev:
            state = prev[state]
            path.append(state[0])
        return path[::-1]

    def _route_net(self, net):
        g = self.g
        groups = [(k, [nd for nd in nodes if k == "diff" or self._ok(g.pad_of[nd], net)])
                  for k, nodes in self.terms[net]]
        if net in self.ports:
            groups.append(("pin", [(i, k) for i in self.track_slots for k in range(len(g.ys))
                                   if self._ok(g.pad_of[(i, k)], net)]))
        if any(not nodes for _, nodes in groups):
            raise NoRoute(net)
        kind0, tree = groups[0]
        floating = kind0 == "gate"
        elems, pads, pin = [], [], None
        rest = groups[1:]
        while rest:
            targets = {}
            for gi, (k, nodes) in enumerate(rest):
                for nd in nodes:
                    targets.setdefault(nd, (gi, None if k == "diff" else self._landing(k, nd)))
            path = self._search(net, tree, {nd: p for nd, (gi, p) in targets.items()}, set(elems))
            if path is None:
                raise NoRoute(net)
            if floating:
                pads.append(("gate", path[0]))
                elems.append(g.pad_of[path[0]])
                tree, floating = [path[0]], False
            elems += [g.edge(a, b) for a, b in zip(path, path[1:])]
            tree = tree + path[1:]
            gi = targets[path[-1]][0]
            k, _ = rest.pop(gi)
            if k != "diff":
                pads.append((k, path[-1]))
                elems += self._landing(k, path[-1])
                if k == "pin":
                    pin = path[-1]
        if floating:
            best = min(tree, key=lambda nd: self._price(g.pad_of[nd], net))
            pads.append(("gate", best))
            elems.append(g.pad_of[best])
        return elems, pads, pin

    def run(self):
        queue = sorted(self.terms, key=lambda n: -len(self.terms[n]))
        for _ in range(self.rounds):
            if not queue:
                return self.used
            net = queue.pop(0)
            if net in self.used:
                self._occupy(net, self.used.pop(net)[0], -1)
            elems, pads, pin = self._route_net(net)
            victims = {v for e in elems for v in self._others(e, net)}
            for v in sorted(victims):
                self._occupy(v, self.used.pop(v)[0], -1)
                self.history[v] += 1
                if self.history[v] > self.patience:      # a net that keeps losing will not fit
                    raise NoRoute(v)
                queue.append(v)
            self._occupy(net, elems, +1)
            self.used[net] = (elems, pads, pin)
            if not queue and self.g.vias:
                self._tidy()
        raise NoRoute(queue[0] if queue else "?")

    def _tidy(self):
        """Metal2 only where Metal1 does not route: every net that uses a via is routed again,
        the other nets staying where they are, first in Metal1 alone, else with Metal2 and vias
        at `lift` times their price; a new route is kept when it is free of conflicts and uses
        less Metal2 (fewer vias, then less wire) than the old."""
        better = True
        while better:                       # until a pass improves no net (each pass must)
            better = False
            for net in sorted(self.used):
                old = self.used[net]
                if not any(e in self.g.vias for e in old[0]):
                    continue
                self._occupy(net, old[0], -1)
                for no_vias, lift in ((True, 1), (False, self.g.lift)):
                    self.no_vias, self.lift = no_vias, lift
                    try:
                        new = self._route_net(net)
                    except NoRoute:
                        new = None
                    if new is not None and not any(self._others(e, net) for e in new[0]) \
                            and self._metal2(new[0]) < self._metal2(old[0]):
                        old, better = new, True
                        break
                self.no_vias, self.lift = False, 1
                self._occupy(net, old[0], +1)
                self.used[net] = old

    def _metal2(self, elems):
        """(vias, Metal2 wire length) of a net's elements."""
        g = self.g
        wire = sum(g.rects[e].y1 - g.rects[e].y0 for e in set(elems) if g.layer[e] and e not in g.landings)
        return sum(1 for e in set(elems) if e in g.vias), wire
