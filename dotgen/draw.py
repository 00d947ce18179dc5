# Cell drawing: placement, fixed shapes, routing and painting

from dotgen.paint import Painter
from dotgen.place import RAILS, SIDES, PlanError, Placement, snap
from dotgen.route import Fixed, Grid, Router, around

# router settings tried in turn: poly cost, via cost, contact row cost,
# history step, pressure growth, Metal1 rise cost, poly run cost
SETTINGS = ((1.5, 0.8, 1.0, 0.3, 1.05, 2.0, 2.0), (1.0, 0.8, 1.0, 0.3, 1.05, 2.0, 2.0),
            (1.5, 0.8, 1.0, 0.3, 1.1, 3.0, 3.0))
PASSES = 300


class Cell:
    """One cell on its way from circuit and plan to shapes."""

    def __init__(self, circuit, plan, rules):
        self.circuit = circuit
        self.plan = plan
        self.rules = rules
        self.placement = Placement(circuit, plan, rules)
        self.name = circuit.name
        self.width = self.placement.width
        self.fixed = Fixed()
        self.pins = {}
        self._devices()
        self._pins()
        self._rails()
        self.grid = Grid(self.placement, self.fixed, self._slots())
        self.grid.pads = set()
        self.terminals = self._terminals()
        self.router = None

    def fail(self, message):
        raise PlanError(f"{self.name}: {message}")

    # Activ, gates and diffusion contacts
    def _devices(self):
        p, g, r = self.placement, self.placement.geometry, self.rules.rule
        for side in SIDES:
            for strip in p.strips[side]:
                for finger in strip.fingers:
                    self.fixed.add("Activ", self._activ(finger, strip))
        self.gate_row = {}
        for finger in p.fingers():
            x = p.columns[finger.column].x
            low, high = self._extent(finger)
            endcap = r("Gat_c")
            gate = finger.device.gate
            self.fixed.add("GatPoly", (snap(x - finger.l / 2), snap(low - endcap),
                                       snap(x + finger.l / 2), snap(high + endcap)), gate)

            # the gate's end in the first row whose poly keeps clear of its Activ
            keep = r("Gat_d") + g.poly / 2
            if finger.side == "n":
                row = min(j for j, y in enumerate(g.rows) if y >= high + keep - 1e-9)
                stub = (x - g.poly / 2, high + endcap, x + g.poly / 2, g.rows[row] + g.poly / 2)
            else:
                row = max(j for j, y in enumerate(g.rows) if y <= low - keep + 1e-9)
                stub = (x - g.poly / 2, g.rows[row] - g.poly / 2, x + g.poly / 2, low - endcap)
            self.gate_row[finger.name] = row
            if stub[3] > stub[1] + 1e-9:
                self.fixed.add("GatPoly", tuple(snap(v) for v in stub), gate)
        for node in p.nodes():
            if not node.contact:
                continue
            y = g.rows[g.contact_row(node.side)]
            self.fixed.add("Cont", around(node.x, y, g.cont, g.cont), node.net)
            self.fixed.add("Metal1", around(node.x, y, g.metal_pad, g.metal_pad_height), node.net)
            if node.net in RAILS:
                rail = g.height - g.rail if node.net == "VDD" else g.rail
                self.fixed.add("Metal1", (snap(node.x - g.metal / 2), min(y, rail),
                                          snap(node.x + g.metal / 2), max(y, rail)), node.net)

    def _extent(self, finger):
        g = self.placement.geometry
        if finger.side == "n":
            return g.nmos_bottom, snap(g.nmos_bottom + finger.w)
        return snap(g.pmos_top - finger.w), g.pmos_top

    def _activ(self, finger, strip):
        """Activ of one finger, across its shared nodes; a wider finger stops
        short of a narrower neighbour's gate by Gat_d."""
        p, g, r = self.placement, self.placement.geometry, self.rules.rule
        low, high = self._extent(finger)
        x = p.columns[finger.column].x
        left = right = None
        ends = []
        for node in strip.nodes:
            if node.right is finger:
                if node.left is None:
                    left = node.x - g.contact_end
                    ends.append(x - finger.l / 2 - left)
                else:
                    left = p.columns[node.left.column].x + node.left.l / 2
                    if finger.w > node.left.w + 1e-9:
                        left += r("Gat_d")
                        ends.append(x - finger.l / 2 - left)
            if node.left is finger:
                if node.right is None:
                    right = node.x + g.contact_end
                    ends.append(right - x - finger.l / 2)
                else:
                    right = p.columns[node.right.column].x - node.right.l / 2
                    if finger.w > node.right.w + 1e-9:
                        right -= r("Gat_d")
                        ends.append(right - x - finger.l / 2)
        if left is None or right is None:
            self.fail(f"finger {finger.name} has no node on one side")
        if ends and min(ends) < r("Act_c") - 1e-9:
            self.fail(f"finger {finger.name}: its diffusion ends nearer its gate than Act_c")
        return (snap(left), low, snap(right), high)

    # signal pins: Metal1 bars long enough for two Metal2 tracks, kept clear
    def _pins(self):
        p, g = self.placement, self.placement.geometry
        stretch = 2 * self.rules.row("metal2_pitch") + self.rules.row("via1_pad_length")
        half_pad = self.rules.row("via1_pad_width") / 2
        margin = self.rules.rule("M1_b") / 2
        pins = self.plan.get("pins", {})
        for port in self.circuit.ports:
            if port not in RAILS and port not in pins:
                self.fail(f"port {port} has no pin in the plan")
        for net, (track, device) in pins.items():
            if net not in self.circuit.ports or net in RAILS:
                self.fail(f"pin {net} is no signal port of the circuit")
            if not 0 <= track < len(g.channel):
                self.fail(f"pin {net} is on track {track}, outside the channel of {len(g.channel)}")
            columns = [c for c in p.columns
                       if any(f is not None and f.device.name == device for f in c.fingers.values())]
            if not columns:
                self.fail(f"pin {net} names {device}, which the plan does not place")
            centre = (columns[0].x + columns[-1].x) / 2
            x1 = min(max(snap(centre - stretch / 2), margin), p.width - margin - stretch)
            x1 = snap(x1)
            y = g.channel[track]
            bar = (x1, snap(y - g.metal / 2), snap(x1 + stretch), snap(y + g.metal / 2))
            for other, placed in self.pins.items():
                keep = (placed[0], snap(placed[1] - half_pad + g.metal / 2), placed[2],
                        snap(placed[3] + half_pad - g.metal / 2))
                near = max(keep[0] - bar[2], bar[0] - keep[2], 0.0), \
                    max(keep[1] - bar[3] - half_pad + g.metal / 2, bar[1] - keep[3] - half_pad + g.metal / 2, 0.0)
                if max(near) < self.rules.rule("M1_b") - 1e-9:
                    self.fail(f"pins {other} and {net} leave no room for each other's landings")
            self.pins[net] = bar
            self.fixed.add("Metal1", bar, net)
            self.fixed.add("keepout", (bar[0], snap(y - half_pad), bar[2], snap(y + half_pad)), net)

    def _rails(self):
        g, width = self.placement.geometry, self.placement.width
        self.fixed.add("Metal1", (0, -g.rail, width, g.rail), "VSS")
        self.fixed.add("Metal1", (0, g.height - g.rail, width, g.height + g.rail), "VDD")

    # routing columns: gates, contacts, and the middle of wide gaps
    def _slots(self):
        p, g = self.placement, self.placement.geometry
        xs = {snap(c.x) for c in p.columns}
        xs |= {node.x for node in p.nodes() if node.contact}
        xs = sorted(xs)
        filled = [xs[0]]
        for x in xs[1:]:
            while x - filled[-1] >= 2 * g.slot - 1e-9:
                filled.append(snap(filled[-1] + g.slot))
            filled.append(x)
        merged = []
        for x in filled:
            if not merged or x - merged[-1] > 1e-6:
                merged.append(x)
        return merged

    def slot(self, x):
        for i, value in enumerate(self.grid.xs):
            if abs(value - x) < 1e-6:
                return i
        self.fail(f"no routing column at x = {x}")

    # what each net must join
    def _terminals(self):
        p, g, grid = self.placement, self.placement.geometry, self.grid
        groups = {}
        for node in p.nodes():
            if node.contact and node.net not in RAILS:
                terminal = (self.slot(node.x), g.contact_row(node.side), "m1")
                grid.pads.add(terminal)
                groups.setdefault(node.net, []).append({terminal})
        for finger in p.fingers():
            terminal = (self.slot(p.columns[finger.column].x), self.gate_row[finger.name], "poly")
            groups.setdefault(finger.device.gate, []).append({terminal})
        for net, bar in self.pins.items():
            row = g.rows.index(snap((bar[1] + bar[3]) / 2))
            nodes = {(i, row, "m1") for i, x in enumerate(grid.xs)
                     if bar[0] + g.metal / 2 - 1e-9 <= x <= bar[2] - g.metal / 2 + 1e-9}
            if not nodes:
                self.fail(f"pin {net} covers no routing column")
            groups.setdefault(net, []).append(nodes)
        for net in RAILS:
            if net in groups:
                row = g.top if net == "VDD" else g.bottom
                rail = {(i, row, "m1") for i in range(len(grid.xs))
                        if grid.allowed((i, row, "m1"), net)}
                groups[net].insert(0, rail)
        return {net: found for net, found in groups.items() if len(found) > 1}

    def route(self, settings=SETTINGS, passes=PASSES):
        spans = {}
        for net, found in self.terminals.items():
            xs = [self.grid.xs[n[0]] for group in found for n in group]
            spans[net] = max(xs) - min(xs) if net not in RAILS else 0.0
        order = sorted(self.terminals, key=lambda n: (-spans[n], n))
        for number, setting in enumerate(settings, start=1):
            router = Router(self.grid, self.terminals, order, setting)
            failed, how = router.run(passes)
            if not failed:
                print(f"routed {self.name} with setting {number} in {router.passes} passes")
                self.router = router
                return router
            print(f"setting {number} of {len(settings)} leaves {', '.join(failed)} {how}")
        self.fail(f"no router setting joins every net; the last leaves {', '.join(failed)} {how}")


def draw(circuit, plan, rules):
    """Place, route and paint one cell; returns (klayout Layout, Cell)."""
    cell = Cell(circuit, plan, rules)
    cell.route()
    return Painter(cell).paint(), cell
