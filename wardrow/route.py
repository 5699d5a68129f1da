"""Metal1 router for one cell: a negotiated rip-up-and-reroute on the cell's track grid.

Nodes are (slot, track): slots are the x of contact stripes, gates and Metal2 tracks, tracks
the Metal1 rows. Elements are the wires between neighbouring nodes and the square pads at
nodes (poly contacts, pin landings). Two elements of different nets conflict when their
rectangles are closer than M1.b; fixed shapes (rails, contact stripes) can never be crossed,
routed nets can, at a price that grows every time a net is ripped up, until no net is in
conflict with another."""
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


class Grid:
    def __init__(self, r, xs, ys, fixed, pad):
        self.r, self.xs, self.ys = r, xs, ys
        self.space = r["M1.b"]
        hw = r["M1.a"] / 2
        self.rects, self.pad_of, self.edge_of = [], {}, {}
        for i, x in enumerate(xs):
            for k, y in enumerate(ys):
                self.pad_of[(i, k)] = self._add(Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
                if i + 1 < len(xs):
                    self.edge_of[((i, k), (i + 1, k))] = self._add(Rect(x - hw, y - hw, xs[i + 1] + hw, y + hw))
                if k + 1 < len(ys):
                    self.edge_of[((i, k), (i, k + 1))] = self._add(Rect(x - hw, y - hw, x + hw, ys[k + 1] + hw))
        n = len(self.rects)
        self.static = [set() for _ in range(n)]      # nets of fixed shapes too close
        self.static_notch = [set() for _ in range(n)]  # ... of those, not touching (a notch)
        eps = tolerance(r)
        by_x = sorted(range(n), key=lambda e: self.rects[e].x0)
        x0s = [self.rects[e].x0 for e in by_x]
        widest = max(x.x1 - x.x0 for x in self.rects)
        for s, net in fixed:
            wide = min(s.x1 - s.x0, s.y1 - s.y0) > r["M1.e_w"]
            clear = (r["M1.e"] if wide else self.space) - eps
            lo = bisect.bisect_left(x0s, s.x0 - clear - widest)
            for e in by_x[lo:bisect.bisect_right(x0s, s.x1 + clear)]:
                a = self.rects[e]
                if a.dist(s) < clear:
                    self.static[e].add(net)
                    if _notch(a, s):
                        self.static_notch[e].add(net)
        self.conf = [[] for _ in range(n)]
        self.near = [[] for _ in range(n)]             # too close and not touching
        order = sorted(range(n), key=lambda e: self.rects[e].x0)
        reach = max(x.x1 - x.x0 for x in self.rects) + self.space
        limit = self.space - eps
        for a_pos, a in enumerate(order):
            ra = self.rects[a]
            for b in order[a_pos + 1:]:
                rb = self.rects[b]
                if rb.x0 - ra.x0 > reach:
                    break
                if rb.y0 - ra.y1 >= limit or ra.y0 - rb.y1 >= limit:   # cheap test first
                    continue
                if ra.dist(rb) < limit:
                    self.conf[a].append(b)
                    self.conf[b].append(a)
                    if _notch(ra, rb):
                        self.near[a].append(b)
                    if _notch(rb, ra):
                        self.near[b].append(a)

        self.adj = {}                                  # node -> [(neighbour, edge, length, vertical)]
        for node in self.pad_of:
            i, k = node
            self.adj[node] = [(m, self.edge(node, m), abs(xs[m[0]] - xs[i]) + abs(ys[m[1]] - ys[k]), m[1] != k)
                              for m in self.neighbours(node)]
        self._blocked = {}

    def blocked(self, net):
        """Elements `net` may never use: a fixed shape of another net too close, or a notch."""
        if net not in self._blocked:
            self._blocked[net] = {e for e in range(len(self.rects))
                                  if not self.static[e] <= {net} or net in self.static_notch[e]}
        return self._blocked[net]

    def _add(self, rect):
        self.rects.append(rect)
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

    def _occupy(self, net, elems, sign):
        for u in elems:
            for e in [u] + self.g.conf[u]:
                self.users[e][net] += sign
                if not self.users[e][net]:
                    del self.users[e][net]

    def _others(self, e, net):
        return [n for n in self.users[e] if n != net]

    def _ok(self, e, net, mine=()):
        """Usable by `net`: no fixed shape of another net too close, no same-net notch."""
        return e not in self.g.blocked(net) and not any(u in mine for u in self.g.near[e])

    def _price(self, e, net):
        return sum(1 + self.history[n] for n in self._others(e, net))

    def _search(self, net, sources, targets, mine):
        """Cheapest path from any source to any target node (target cost includes its pad);
        a bend costs one Metal1 pitch, so straight wires win over staircases."""
        g, big = self.g, self.g.ys[-1] * len(self.g.xs)    # a conflict costs more than any detour
        bend = g.ys[1] - g.ys[0]
        adj, near, blocked = g.adj, g.near, g.blocked(net)
        dist = {(s, None): 0 for s in sources}
        prev, heap = {}, [(0, s, None) for s in sources]
        heapq.heapify(heap)
        best = None
        while heap:
            d, n, way = heapq.heappop(heap)
            if d > dist.get((n, way), float("inf")) or (best and d >= best[0]):
                continue
            pad = targets.get(n, -1)
            if pad is None or (pad != -1 and self._ok(pad, net, mine)):
                total = d + (0 if pad is None else big * self._price(pad, net))
                if best is None or total < best[0]:
                    best = (total, (n, way))
            for m, e, step, w in adj[n]:
                if e in blocked or (mine and any(u in mine for u in near[e])):
                    continue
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
                    targets.setdefault(nd, (gi, None if k == "diff" else g.pad_of[nd]))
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
                elems.append(g.pad_of[path[-1]])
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
        raise NoRoute(queue[0] if queue else "?")
