# Negotiated-congestion router on poly and Metal1

import heapq
import math
from collections import Counter

from dotgen.place import RAILS, SIDES, PlanError, snap

LAYERS = ("m1", "poly")
PRESSURE_LIMIT = 50.0


def gap(a, b):
    """Least distance between two rectangles (x1, y1, x2, y2); 0 where they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def around(x, y, width, height):
    return (snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


class Fixed:
    """Shapes drawn before routing, each with its net (None for Activ)."""

    def __init__(self):
        self.shapes = {"Metal1": [], "GatPoly": [], "Activ": [], "Cont": [], "keepout": []}

    def add(self, layer, rect, net=None):
        self.shapes[layer].append((rect, net))


class Grid:
    """Routing nodes at every slot and row, on Metal1 and poly."""

    def __init__(self, placement, fixed, slots):
        self.placement = placement
        self.g = placement.geometry
        self.rules = placement.rules
        self.fixed = fixed
        self.xs = slots
        self.ys = self.g.rows
        r = self.rules.rule
        self.space = {"m1": r("M1_b"), "poly": r("Gat_b")}
        g = self.g
        self.wire = {"m1": (g.metal, g.metal), "poly": (g.poly, g.poly)}
        self.pad = {"m1": (g.metal_pad, g.metal_pad_height), "poly": (g.poly_pad, g.poly_pad)}
        self._reach()

    def nodes(self):
        for i in range(len(self.xs)):
            for j in range(len(self.ys)):
                for layer in LAYERS:
                    yield (i, j, layer)

    def rect(self, node, pad=False):
        i, j, layer = node
        w, h = (self.pad if pad else self.wire)[layer]
        return around(self.xs[i], self.ys[j], w, h)

    def cont(self, node):
        i, j, _ = node
        return around(self.xs[i], self.ys[j], self.g.cont, self.g.cont)

    # which nets a node or via may serve at all
    def _blocked(self, layer, rect, net, via=False):
        r = self.rules.rule
        fixed = self.fixed.shapes
        metal = layer == "m1"
        for shape, owner in fixed["Metal1" if metal else "GatPoly"] + (fixed["keepout"] if metal else []):
            if owner != net and gap(rect, shape) < self.space[layer] - 1e-9:
                return True
        if not metal:
            for shape, _ in fixed["Activ"]:
                if gap(rect, shape) < r("Gat_d") - 1e-9:
                    return True
        return False

    def _reach(self):
        """Precompute, for each node, the nodes whose shapes it would come too near."""
        self.conflict = {}
        reach = max(self.g.poly_pad, self.g.metal_pad) + max(self.space.values())
        for node in self.nodes():
            i, j, layer = node
            near = {("w", "w"): [], ("w", "p"): [], ("p", "w"): [], ("p", "p"): []}
            for i2 in range(len(self.xs)):
                if abs(self.xs[i2] - self.xs[i]) > reach:
                    continue
                for j2 in range(len(self.ys)):
                    if abs(self.ys[j2] - self.ys[j]) > reach:
                        continue
                    other = (i2, j2, layer)
                    for a in ("w", "p"):
                        for b in ("w", "p"):
                            if other == node or gap(self.rect(node, a == "p"), self.rect(other, b == "p")) \
                                    < self.space[layer] - 1e-9:
                                near[(a, b)].append(other)
            self.conflict[node] = near

    def allowed(self, node, net):
        return not self._blocked(node[2], self.rect(node), net)

    def via_allowed(self, i, j, net):
        r = self.rules.rule
        m1, poly = (i, j, "m1"), (i, j, "poly")
        if self._blocked("m1", self.rect(m1, True), net) or self._blocked("poly", self.rect(poly, True), net):
            return False
        cont = self.cont(m1)
        for shape, _ in self.fixed.shapes["Activ"]:
            if gap(cont, shape) < r("Cnt_e") - 1e-9:
                return False
        for shape, _ in self.fixed.shapes["Cont"]:
            if gap(cont, shape) < r("Cnt_b") - 1e-9:
                return False
        return True


class Router:
    """Routes every net again in each pass, making shared or too-near nodes
    dearer from pass to pass, for a fixed count of passes."""

    def __init__(self, grid, terminals, order, settings):
        self.grid = grid
        self.terminals = terminals
        self.order = order
        (self.poly_cost, self.via_cost, self.contact_row_cost, self.history_step, self.growth,
         self.metal_rise_cost, self.poly_run_cost) = settings
        self.history = Counter()
        self.allowed = {}
        self.via_ok = {}
        for net in order:
            self.allowed[net] = {n for n in grid.nodes() if grid.allowed(n, net)}
            self.via_ok[net] = {(i, j) for i in range(len(grid.xs)) for j in range(len(grid.ys))
                                if grid.via_allowed(i, j, net)}
            for group in terminals[net]:
                for node in group:
                    self.allowed[net].add(node)
        self.routes = {}
        self.passes = 0
        self.verbose = False

    # occupancy
    def _occupy(self, net, route, sign):
        for node in route["nodes"]:
            pad = node[:2] in route["vias"] or node in route["pads"]
            kind = "p" if pad else "w"
            for other in self.grid.conflict[node][(kind, "w")]:
                self.blocked[other][net] += sign
            for other in self.grid.conflict[node][(kind, "p")]:
                self.pad_blocked[other][net] += sign

    def _others(self, counter, net):
        return sum(v for k, v in counter.items() if k != net and v > 0)

    # Each node costs its length plus its history, times the count of other
    # nets too near it; the history only grows, the pressure grows each pass
    # up to PRESSURE_LIMIT, so that late passes still weigh the history.
    def node_cost(self, node, net, pressure, step):
        others = self._others(self.blocked[node], net)
        return (step + self.history[node]) * (1.0 + pressure * others)

    def via_penalty(self, i, j, net, pressure):
        others = (self._others(self.pad_blocked[(i, j, "m1")], net)
                  + self._others(self.pad_blocked[(i, j, "poly")], net))
        return (self.via_cost + self.history[(i, j, "via")]) * (1.0 + pressure * others)

    def run(self, passes):
        """Negotiate for a fixed count of passes; keep the routes of the pass
        with the fewest clashes."""
        grid = self.grid
        self.blocked = {n: Counter() for n in grid.nodes()}
        self.pad_blocked = {n: Counter() for n in grid.nodes()}
        pressure = 0.5
        best = None
        for number in range(1, passes + 1):
            self.passes = number
            for net in self.order:
                if net in self.routes:
                    self._occupy(net, self.routes[net], -1)
                route = self.connect(net, pressure)
                if route is None:
                    return [net], "unjoined"
                self.routes[net] = route
                self._occupy(net, route, +1)
            clashes = self.clashes()
            if self.verbose:
                print(f"pass {number}: {len(clashes)} clashes")
            if best is None or len(clashes) < best[0]:
                best = (len(clashes), dict(self.routes))
            if not clashes:
                return [], "joined"
            for key, _ in clashes:
                self.history[key] += self.history_step
            pressure = min(pressure * self.growth, PRESSURE_LIMIT)

        # back to the best pass
        for net in self.order:
            self._occupy(net, self.routes[net], -1)
        self.routes = best[1]
        for net in self.order:
            self._occupy(net, self.routes[net], +1)
        nets = sorted({net for _, net in self.clashes()})
        return nets, "crossing"

    def clashes(self):
        found = []
        for net, route in self.routes.items():
            for node in route["nodes"]:
                pad = node[:2] in route["vias"] or node in route["pads"]
                counter = self.pad_blocked[node] if pad else self.blocked[node]
                if self._others(counter, net):
                    found.append((node, net))
            for i, j in route["vias"]:
                if self._others(self.pad_blocked[(i, j, "m1")], net) or \
                        self._others(self.pad_blocked[(i, j, "poly")], net):
                    found.append(((i, j, "via"), net))
        return found

    def connect(self, net, pressure):
        groups = [set(g) for g in self.terminals[net]]
        route = {"nodes": set(), "edges": set(), "vias": set(), "pads": set()}
        for group in groups:
            if len(group) == 1:
                route["nodes"] |= group
        route["pads"] = {n for g in groups for n in g if n in self.grid.pads}
        tree = set(groups.pop(0))
        if len(tree) > 1:
            tree = set()
            groups.insert(0, set(self.terminals[net][0]))
        while groups:
            if not tree:
                # start from the first lone terminal, reaching the big group last
                lone = [g for g in groups if len(g) == 1]
                start = lone[0] if lone else groups[0]
                groups.remove(start)
                tree = set(start)
                continue
            targets = set().union(*groups)
            path = self.search(net, tree, targets, route, pressure)
            if path is None:
                return None
            for a, b in zip(path, path[1:]):
                route["nodes"] |= {a, b}
                if a[2] != b[2]:
                    route["vias"].add(a[:2])
                else:
                    route["edges"].add(frozenset((a, b)))
            tree |= set(path)
            end = path[-1]
            for group in [g for g in groups if end in g or g & tree]:
                if len(group) > 1:
                    tree.add(end)
                else:
                    tree |= group
                groups.remove(group)
        return route

    def search(self, net, sources, targets, route, pressure):
        grid = self.grid
        allowed, via_ok = self.allowed[net], self.via_ok[net]
        near_vias = set()
        for i, j in route["vias"]:
            for other in grid.conflict[(i, j, "m1")][("p", "p")]:
                if abs(grid.xs[other[0]] - grid.xs[i]) < grid.g.cont + grid.rules.rule("Cnt_b") - 1e-9 \
                        and other[1] == j:
                    near_vias.add(other[:2])
        frontier = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(frontier)
        cost = {node: 0.0 for node in sources}
        back = {}
        contact_rows = (grid.g.bottom, grid.g.top)
        while frontier:
            spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            i, j, layer = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                i2, j2 = i + di, j + dj
                if 0 <= i2 < len(grid.xs) and 0 <= j2 < len(grid.ys):
                    length = abs(grid.xs[i2] - grid.xs[i]) + abs(grid.ys[j2] - grid.ys[j])
                    step = length * (self.poly_cost if layer == "poly" else 1.0)
                    if dj == 0 and j in contact_rows:
                        step += self.contact_row_cost * length

                    # Metal1 runs along the channel and poly across it
                    if layer == "m1" and dj != 0 and j not in contact_rows and j2 not in contact_rows:
                        step *= self.metal_rise_cost
                    if layer == "poly" and dj == 0:
                        step *= self.poly_run_cost
                    moves.append(((i2, j2, layer), step))
            if (i, j) in via_ok and (i, j) not in near_vias:
                other = (i, j, "poly" if layer == "m1" else "m1")
                moves.append((other, self.via_penalty(i, j, net, pressure)))
            for nxt, step in moves:
                if nxt not in allowed:
                    continue
                total = spent + self.node_cost(nxt, net, pressure, step)
                if total < cost.get(nxt, math.inf) - 1e-12:
                    cost[nxt] = total
                    back[nxt] = node
                    heapq.heappush(frontier, (total, nxt))
        return None
