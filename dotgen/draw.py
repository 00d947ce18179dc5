# Cell drawing on klayout.db

import heapq
import math

import klayout.db as db

RAILS = ("VDD", "VSS")


class PlanError(ValueError):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Geometry:
    """Every distance the drawing uses, derived from the rule table."""

    def __init__(self, rules):
        r, d = rules.rule, rules.drawing
        self.rules = rules
        self.width = d("device_width")
        self.nmos_bottom = d("nmos_bottom")
        self.nmos_top = snap(self.nmos_bottom + self.width)
        self.pmos_top = d("pmos_top")
        self.pmos_bottom = snap(self.pmos_top - self.width)
        self.height = rules.row("height")
        self.site = rules.row("site")
        self.slot = d("slot_pitch")
        self.edge = d("edge_slot")
        self.pitch = d("track_pitch")
        self.pin_length = d("pin_length")
        self.cont = r("Cnt_a")
        self.poly = r("Gat_a")
        self.metal = r("M1_a")
        self.poly_pad = snap(self.cont + 2 * r("Cnt_d"))
        # Metal1 over a Cont: end caps on the left and right, none above and below
        self.metal_pad = snap(self.cont + 2 * r("M1_c1"))
        self.metal_pad_height = self.cont
        self.endcap = r("Gat_c")

        # contact rows in the diffusions
        self.contact_n = snap((self.nmos_bottom + self.nmos_top) / 2)
        self.contact_p = snap((self.pmos_bottom + self.pmos_top) / 2)

        # channel tracks between the diffusions, spread evenly
        low = max(self.nmos_top + r("Cnt_e") + self.cont / 2,
                  self.contact_n + self.metal_pad_height / 2 + r("M1_b") + self.metal / 2)
        high = min(self.pmos_bottom - r("Cnt_e") - self.cont / 2,
                   self.contact_p - self.metal_pad_height / 2 - r("M1_b") - self.metal / 2)
        count = int(math.floor((high - low) / self.pitch + 1e-9)) + 1
        step = math.floor((high - low) / max(count - 1, 1) / rules.grid + 1e-9) * rules.grid
        self.track_step = snap(step)
        self.tracks = [snap(low + k * step) for k in range(count)]
        self.rows = [self.contact_n] + self.tracks + [self.contact_p]
        self.check()

    def check(self):
        r = self.rules.rule
        rail = self.rules.row("rail_width") / 2
        tap = self.rules.row("tap_activ_half")
        faults = []
        if self.width < self.cont + 2 * r("Cnt_c") - 1e-9:
            faults.append("device_width leaves no room for a contact (Cnt_c)")
        if self.nmos_bottom - self.endcap - tap < r("Gat_d") - 1e-9:
            faults.append("nmos_bottom puts the gate end cap too near the ptap (Gat_d)")
        if self.height - tap - self.pmos_top - self.endcap < r("Gat_d") - 1e-9:
            faults.append("pmos_top puts the gate end cap too near the ntap (Gat_d)")
        if self.contact_n - self.metal_pad_height / 2 - rail < r("M1_b") - 1e-9:
            faults.append("NMOS contacts too near the VSS rail (M1_b)")
        if self.height - rail - self.contact_p - self.metal_pad_height / 2 < r("M1_b") - 1e-9:
            faults.append("PMOS contacts too near the VDD rail (M1_b)")
        if self.rules.row("psd_top") - self.pmos_top < r("pSD_i") - 1e-9:
            faults.append("pmos_top leaves the PMOS gates too near the pSD edge (pSD_i)")
        if self.rules.row("nwell_bottom") - self.nmos_top < r("NW_d") - 1e-9:
            faults.append("the NWell comes too near the NMOS (NW_d)")
        if self.nmos_bottom - self.rules.row("psd_tap_half") < r("pSD_j") - 1e-9:
            faults.append("nmos_bottom puts the NMOS gates too near the ptap pSD (pSD_j)")
        if self.slot < self.poly / 2 + r("Gat_b") + self.poly_pad / 2 - 1e-9:
            faults.append("slot_pitch too small for a poly pad beside a gate (Gat_b)")
        if self.slot < self.poly / 2 + r("Cnt_f") + self.cont / 2 - 1e-9:
            faults.append("slot_pitch too small for a contact beside a gate (Cnt_f)")
        if self.pitch < self.metal + r("M1_b") - 1e-9 or self.pitch < self.poly + r("Gat_b") - 1e-9:
            faults.append("track_pitch too small for two wires (M1_b, Gat_b)")
        if len(self.tracks) < 2:
            faults.append("the channel holds fewer than two tracks")

        # what a via keeps other nets from
        step = self.track_step
        self.via_halo = step < self.poly_pad / 2 + r("Gat_b") + self.poly / 2 - 1e-9
        self.via_diagonal = math.hypot(max(self.slot - self.poly_pad, 0),
                                       max(step - self.poly_pad, 0)) < r("Gat_b") - 1e-9
        self.via_side = self.slot - self.poly_pad < r("Gat_b") - 1e-9
        self.via_stack = step - self.poly_pad < r("Gat_b") - 1e-9
        if faults:
            raise PlanError("rule table: " + "; ".join(faults))

    def gate_clearance(self, length):
        """Distance from a gate's centre to the contact column beside it."""
        r = self.rules.rule
        need = max(self.slot, length / 2 + r("Gat_b") + self.poly_pad / 2,
                   length / 2 + r("Cnt_f") + self.cont / 2)
        return snap(need)


class Slot:
    def __init__(self, x, kind, column=None):
        self.x = x
        self.kind = kind          # "sd", "gate" or "gap"
        self.column = column      # plan column number of a gate slot


class Layout:
    """A placed cell: slots, diffusion nets, terminals and routes."""

    def __init__(self, circuit, plan, rules):
        self.circuit = circuit
        self.plan = plan
        self.geometry = Geometry(rules)
        self.rules = rules
        self.name = circuit.name
        self.place()
        self.diffusions()
        self.terminals()

    def fail(self, message, column=None):
        where = f"{self.name}" + (f", column {column}" if column is not None else "")
        raise PlanError(f"{where}: {message}")

    # place the gate and contact columns
    def place(self):
        g = self.geometry
        devices = {d.name: d for d in self.circuit.devices}
        used = set()
        self.slots = [Slot(g.edge, "sd")]
        self.gates = []       # (slot index, pmos device or None, nmos device or None)
        self.cuts = set()     # slot indices of gap slots
        if not isinstance(self.plan, dict) or not self.plan.get("columns"):
            self.fail("the plan has no columns")
        for number, column in enumerate(self.plan["columns"], start=1):
            if column == "spare":
                column = (None, None)
            if column == "break":
                if not self.gates or self.slots[-1].kind != "sd" or len(self.slots) < 2 \
                        or self.slots[-2].kind == "gap":
                    self.fail("a break must follow a gate column", number)
                x = self.slots[-1].x
                self.slots.append(Slot(snap(x + g.slot), "gap", number))
                self.cuts.add(len(self.slots) - 1)
                self.slots.append(Slot(snap(x + 2 * g.slot), "sd"))
                continue
            if not isinstance(column, tuple) or len(column) != 2:
                self.fail(f"is not a (PMOS, NMOS) pair: {column!r}", number)
            pair = []
            for name, kind in zip(column, ("pmos", "nmos")):
                if name is None:
                    pair.append(None)
                    continue
                if name not in devices:
                    self.fail(f"names {name}, which the circuit does not have", number)
                device = devices[name]
                if device.kind != kind:
                    self.fail(f"puts {kind} side device {name}, which is {device.kind}", number)
                if name in used:
                    self.fail(f"places {name} a second time", number)
                if abs(device.w - g.width) > 1e-6:
                    self.fail(f"{name} is {device.w} um wide and does not fit the "
                              f"{g.width} um row", number)
                used.add(name)
                pair.append(device)
            length = max([d.l for d in pair if d] or [0.13])
            step = g.gate_clearance(length)
            x = snap(self.slots[-1].x + step)
            self.slots.append(Slot(x, "gate", number))
            self.gates.append((len(self.slots) - 1, pair[0], pair[1], length, number))
            self.slots.append(Slot(snap(x + step), "sd"))
        missing = [d.name for d in self.circuit.devices if d.name not in used]
        if missing:
            self.fail("the plan leaves out " + ", ".join(missing))
        right = self.slots[-1].x + g.edge
        self.width = snap(math.ceil(right / g.site - 1e-9) * g.site)

    # orient devices and name the diffusion nets
    def diffusions(self):
        self.sd_net = {"p": {}, "n": {}}
        self.joined = {"p": {}, "n": {}}
        self.runs = {"p": [], "n": []}
        self.orient = {}
        for side, index in (("p", 1), ("n", 2)):
            edge = None
            run = None
            for k, gate in enumerate(self.gates):
                slot, device = gate[0], gate[index]
                left, right = slot - 1, slot + 1
                if left - 1 in self.cuts:
                    edge, run = None, None
                ahead = None
                if k + 1 < len(self.gates) and self.gates[k + 1][0] == slot + 2:
                    ahead = self.gates[k + 1][index]
                if device is not None:
                    options = [(device.source, device.drain), (device.drain, device.source)]
                    if edge is not None:
                        options = [o for o in options if o[0] == edge]
                        if not options:
                            self.fail(f"diffusion net {edge} meets {device.name}, which has "
                                      f"{device.source} and {device.drain}; a break is needed",
                                      gate[4])
                    elif ahead is not None:
                        options.sort(key=lambda o: o[1] not in (ahead.source, ahead.drain))
                    chosen = options[0]
                    if run is None:
                        run = [left, right]
                        self.runs[side].append(run)
                    run[1] = right
                    self.sd_net[side][left] = chosen[0]
                    self.sd_net[side][right] = chosen[1]
                    self.orient[device.name] = (left, right)
                    edge = chosen[1]
                elif edge is not None and ahead is not None and edge in (ahead.source, ahead.drain):
                    run[1] = right
                    self.sd_net[side][right] = edge
                    self.joined[side][right] = self.joined[side].get(left, left)
                else:
                    edge, run = None, None

    # collect what each net must join
    def terminals(self):
        g = self.geometry
        top, bottom = len(g.rows) - 1, 0
        self.net_terms = {}
        self.rail_contacts = []
        groups = {}

        def add(net, node, group):
            self.net_terms.setdefault(net, {}).setdefault(group, set()).add(node)

        # diffusion nodes of each net; slots joined across an empty column are one node
        nodes = {}
        for side in ("p", "n"):
            for slot, net in self.sd_net[side].items():
                if self.slots[slot].kind == "sd":
                    nodes.setdefault(net, set()).add((side, self.joined[side].get(slot, slot)))

        # contacts on the diffusions
        gate_nets = {d.gate for d in self.circuit.devices}
        self.contacts = []
        self.exits = []
        for side, row in (("p", top), ("n", bottom)):
            for run_number, run in enumerate(self.runs[side]):
                for slot in range(run[0], run[1] + 1):
                    net = self.sd_net[side].get(slot)
                    if net is None or self.slots[slot].kind != "sd":
                        continue
                    node = self.joined[side].get(slot, slot)
                    if node != slot:
                        continue
                    if net in RAILS:
                        self.contacts.append((slot, row, net))
                        self.rail_contacts.append((slot, row, net))
                        add(net, (slot, row, "m1"), "rail")
                    elif net in gate_nets or net in self.circuit.ports or len(nodes[net]) > 1:
                        self.contacts.append((slot, row, net))
                        exit_row = row - 1 if side == "p" else row + 1
                        group = f"{side}{slot}"
                        add(net, (slot, row, "m1"), group)
                        add(net, (slot, exit_row, "m1"), group)
                        self.exits.append((net, (slot, row, "m1"), (slot, exit_row, "m1")))

        # gate ends in the channel
        self.stubs = []
        for slot, pmos, nmos, length, number in self.gates:
            if pmos is not None:
                add(pmos.gate, (slot, top - 1, "poly"), f"gate{slot}p")
                self.stubs.append((slot, "p", length, pmos.gate))
            if nmos is not None:
                add(nmos.gate, (slot, bottom + 1, "poly"), f"gate{slot}n")
                self.stubs.append((slot, "n", length, nmos.gate))

        # pins as fixed Metal1 runs
        self.pins = {}
        slot_of = {}
        for slot, pmos, nmos, _, _ in self.gates:
            for device in (pmos, nmos):
                if device is not None:
                    slot_of[device.name] = slot
        for net, (track, first, last) in self.plan.get("pins", {}).items():
            if net not in self.circuit.ports:
                self.fail(f"pin {net} is no port of the circuit")
            if first not in slot_of or last not in slot_of:
                self.fail(f"pin {net} names a device the plan does not place")
            if not 0 <= track < len(g.tracks):
                self.fail(f"pin {net} is on track {track}, outside the channel")
            a, b = sorted((slot_of[first], slot_of[last]))
            if self.slots[b].x - self.slots[a].x + g.metal < g.pin_length - 1e-9:
                self.fail(f"pin {net} is shorter than {g.pin_length} um")
            self.pins[net] = (track + 1, a, b)
            for slot in range(a, b + 1):
                add(net, (slot, track + 1, "m1"), "pin")
        for port in self.circuit.ports:
            if port not in RAILS and port not in self.pins:
                self.fail(f"port {port} has no pin in the plan")

        # check the plan's tracks
        for net, track in self.plan.get("tracks", {}).items():
            if net not in self.net_terms:
                self.fail(f"track {track} is given to {net}, which has no terminal")
            if not 0 <= track < len(g.tracks):
                self.fail(f"net {net} is given track {track}, outside the channel "
                          f"of {len(g.tracks)} tracks")
        self._check_track_overlap()

    def column_at(self, slot):
        """The plan column of a slot, or of the gate beside a contact slot."""
        for index in (slot, slot + 1, slot - 1):
            if 0 <= index < len(self.slots) and self.slots[index].column is not None:
                return self.slots[index].column
        return None

    def _span(self, net):
        slots = [node[0] for group in self.net_terms[net].values() for node in group]
        return min(slots), max(slots)

    def _check_track_overlap(self):
        by_track = {}
        for net, track in self.plan.get("tracks", {}).items():
            by_track.setdefault(track, []).append((self._span(net), net))
        for track, spans in by_track.items():
            spans.sort()
            for (span_a, net_a), (span_b, net_b) in zip(spans, spans[1:]):
                if span_b[0] <= span_a[1]:
                    self.fail(f"nets {net_a} and {net_b} overlap on track {track}",
                              self.column_at(span_b[0]))


class Router:
    """Negotiated-congestion router on poly and Metal1, with Cont between them.

    Every net is routed again in each pass; nodes that more than one net
    wants grow dearer from pass to pass until no two nets share a node and no
    two vias sit too near. The number of passes is fixed.
    """

    STEP = {"m1": 1.0, "poly": 1.3}
    VIA = 3.0
    CONTACT_ROW = 0.6
    HISTORY = 2.0
    GROWTH = 1.3

    def __init__(self, layout):
        self.layout = layout
        g = layout.geometry
        self.columns = len(layout.slots)
        self.row_count = len(g.rows)
        self.top = self.row_count - 1
        self.tracks = layout.plan.get("tracks", {})
        self.fixed = {}
        self.fixed_edges = {}
        for slot, row, net in layout.rail_contacts:
            self.fixed[(slot, row, "m1")] = net
        for net, groups in layout.net_terms.items():
            for group in groups.values():
                for node in group:
                    self.fixed[node] = net
        for net, a, b in layout.exits:
            self.fixed_edges.setdefault(net, set()).add(frozenset((a, b)))
        for net, (row, a, b) in layout.pins.items():
            for slot in range(a, b):
                self.fixed_edges.setdefault(net, set()).add(
                    frozenset(((slot, row, "m1"), (slot + 1, row, "m1"))))
        self.history = {}
        self.via_history = {}
        self.crowded = []
        self.usage = {}
        self.via_usage = {}

    def allowed(self, node):
        slot, row, layer = node
        if not 0 <= slot < self.columns or not 0 <= row < self.row_count:
            return False
        if layer == "poly" and row in (0, self.top):
            return False
        return True

    def node_cost(self, node, net, pressure):
        owner = self.fixed.get(node)
        if owner is not None and owner != net:
            return None
        users = self.usage.get(node, set()) - {net}
        return (1.0 + self.history.get(node, 0.0)) * (1.0 + pressure * len(users))

    def near_sites(self, slot, row):
        g = self.layout.geometry
        sites = []
        if g.via_side:
            sites += [(slot - 1, row), (slot + 1, row)]
        if g.via_stack:
            sites += [(slot, row - 1), (slot, row + 1)]
        if g.via_diagonal:
            sites += [(slot - 1, row - 1), (slot + 1, row - 1), (slot - 1, row + 1), (slot + 1, row + 1)]
        return sites

    def halo(self, slot, row):
        if not self.layout.geometry.via_halo:
            return []
        return [(slot, r, "poly") for r in (row - 1, row + 1) if 0 <= r < self.row_count]

    def via_cost(self, slot, row, net, pressure):
        if row in (0, self.top):
            return None
        for node in self.halo(slot, row):
            owner = self.fixed.get(node)
            if owner is not None and owner != net:
                return None
        near = 0
        for site in self.near_sites(slot, row):
            near += len(self.via_usage.get(site, set()))
        others = len(self.via_usage.get((slot, row), set()) - {net})
        for node in self.halo(slot, row):
            others += len(self.usage.get(node, set()) - {net})
        return self.VIA * (1.0 + self.via_history.get((slot, row), 0.0)) * \
            (1.0 + pressure * (near + others))

    def conflicts(self):
        crowded = [n for n, users in self.usage.items() if len(users) > 1]
        close = [site for site in self.via_usage
                 if any(near in self.via_usage for near in self.near_sites(*site))]
        nets = {n for node in crowded for n in self.usage[node]}
        for site in close:
            nets |= self.via_usage[site]
        return crowded, close, sorted(nets)

    def run(self, order, passes):
        self.routes = {}
        pressure = 0.5
        nets = []
        for number in range(1, passes + 1):
            self.usage = {}
            self.via_usage = {}
            unjoined = []
            for net in order:
                self.routes[net], joined = self.connect(net, pressure)
                if not joined:
                    unjoined.append(net)
                for node in self.routes[net]["nodes"]:
                    self.usage.setdefault(node, set()).add(net)
                for site in self.routes[net]["vias"]:
                    self.via_usage.setdefault(site, set()).add(net)
                    for node in self.halo(*site):
                        self.usage.setdefault(node, set()).add(net)
            if unjoined:
                return unjoined
            crowded, close, nets = self.conflicts()
            self.passes = number
            self.crowded = crowded + [(s, r, "via") for s, r in close]
            if not nets:
                return []
            for node in crowded:
                self.history[node] = self.history.get(node, 0.0) + self.HISTORY
            for site in close:
                for near in [site] + self.near_sites(*site):
                    if near in self.via_usage:
                        self.via_history[near] = self.via_history.get(near, 0.0) + self.HISTORY
            pressure *= self.GROWTH
        return nets

    def connect(self, net, pressure):
        route = {"nodes": set(), "edges": set(self.fixed_edges.get(net, set())), "vias": set()}
        groups = [set(g) for g in self.layout.net_terms[net].values()]
        for group in groups:
            route["nodes"] |= group
        for edge in route["edges"]:
            route["nodes"] |= set(edge)
        tree = groups.pop(0)
        while groups:
            targets = set().union(*groups)
            path = self.search(net, tree, targets, pressure)
            if path is None:
                return route, False
            for a, b in zip(path, path[1:]):
                route["nodes"] |= {a, b}
                if a[2] != b[2]:
                    route["vias"].add((a[0], a[1]))
                else:
                    route["edges"].add(frozenset((a, b)))
            tree |= set(path)
            for group in [g for g in groups if g & tree]:
                tree |= group
                groups.remove(group)
        return route, True

    def neighbours(self, node):
        slot, row, layer = node
        for ds, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            yield (slot + ds, row + dr, layer), ds != 0
        yield (slot, row, "poly" if layer == "m1" else "m1"), None

    def search(self, net, sources, targets, pressure):
        preferred = self.tracks.get(net)
        frontier = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(frontier)
        cost = {node: 0.0 for node in sources}
        back = {}
        while frontier:
            spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            for nxt, horizontal in self.neighbours(node):
                if not self.allowed(nxt):
                    continue
                weight = self.node_cost(nxt, net, pressure)
                if weight is None:
                    continue
                if horizontal is None:
                    via = self.via_cost(node[0], node[1], net, pressure)
                    if via is None:
                        continue
                    before = back.get(node)
                    if before is not None and before[:2] == node[:2]:
                        continue
                    step = via * weight
                else:
                    step = self.STEP[node[2]] * weight
                    if horizontal:
                        if preferred is not None and node[1] != preferred + 1:
                            step += 0.3
                        if node[1] in (0, self.top):
                            step += self.CONTACT_ROW
                total = spent + step
                if total < cost.get(nxt, math.inf) - 1e-12:
                    cost[nxt] = total
                    back[nxt] = node
                    heapq.heappush(frontier, (total, nxt))
        return None


# router settings tried in turn: poly step, via, contact row, history, growth
SETTINGS = ((1.3, 3.0, 0.6, 2.0, 1.3), (1.6, 3.0, 0.6, 2.0, 1.3), (1.3, 2.0, 0.6, 2.0, 1.3))


def route(layout, passes=250, settings=SETTINGS):
    """Route every net in a fixed order, trying each setting in turn for a
    fixed count of passes."""
    nets = [n for n in layout.net_terms if len(layout.net_terms[n]) > 1 or n in RAILS]
    preferred = list(layout.plan.get("tracks", {}))
    order = [n for n in preferred if n in nets] + sorted(n for n in nets if n not in preferred)
    for number, (poly, via, contact_row, history, growth) in enumerate(settings, start=1):
        router = Router(layout)
        router.STEP = {"m1": 1.0, "poly": poly}
        router.VIA, router.CONTACT_ROW = via, contact_row
        router.HISTORY, router.GROWTH = history, growth
        failed = router.run(order, passes)
        if not failed:
            print(f"routed {layout.name} with setting {number} in {router.passes} passes")
            return router
        print(f"setting {number} of {len(settings)} leaves {', '.join(failed)} crossing or unjoined")
    raise PlanError(f"{layout.name}: no router setting joins every net; "
                    f"the last leaves {', '.join(failed)} crossing or unjoined")


class Painter:
    """Writes the placed and routed cell as shapes."""

    def __init__(self, layout, router):
        self.layout = layout
        self.router = router
        self.g = layout.geometry
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(layout.name)
        self.layers = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text",
                     "pSD", "NWell", "prBoundary"):
            number, datatype = layout.rules.layer(name)
            self.layers[name] = self.ly.layer(number, datatype)
        self.regions = {name: db.Region() for name in self.layers}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                     round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
        self.regions[layer].insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, x, y):
        g = self.g
        self.box("Metal1", x - g.metal_pad / 2, y - g.metal_pad_height / 2,
                 x + g.metal_pad / 2, y + g.metal_pad_height / 2)

    def x(self, slot):
        return self.layout.slots[slot].x

    def y(self, row):
        return self.g.rows[row]

    def paint(self):
        self.row_shapes()
        self.devices()
        self.routes()
        self.pins()
        for name, region in self.regions.items():
            self.cell.shapes(self.layers[name]).insert(region.merged())
        return self.ly

    # draw the rails, taps, wells and implant
    def row_shapes(self):
        g, rules = self.g, self.layout.rules
        width, height = self.layout.width, g.height
        rail = rules.row("rail_width") / 2
        tap = rules.row("tap_activ_half")
        self.box("prBoundary", 0, 0, width, height)
        self.box("Metal1", 0, -rail, width, rail)
        self.box("Metal1", 0, height - rail, width, height + rail)
        self.box("Activ", 0, -tap, width, tap)
        self.box("Activ", 0, height - tap, width, height + tap)
        x = rules.row("tap_first")
        while x < width - rules.row("tap_first") / 2:
            self.square("Cont", x, 0, g.cont)
            self.square("Cont", x, height, g.cont)
            x += rules.row("tap_pitch")
        psd = rules.row("psd_outside")
        self.box("pSD", -psd, -rules.row("psd_tap_half"), width + psd, rules.row("psd_tap_half"))
        self.box("pSD", -psd, g.pmos_bottom - max(rules.rule("pSD_c"), rules.rule("pSD_i")),
                 width + psd, rules.row("psd_top"))
        well = rules.row("nwell_outside")
        bottom = min(rules.row("nwell_bottom"), g.pmos_bottom - rules.rule("NW_c"))
        self.box("NWell", -well, bottom, width + well, rules.row("nwell_top"))

    # draw the diffusions, gates and contacts
    def devices(self):
        g, rules = self.g, self.layout.rules
        enclose = rules.rule("Cnt_c") + g.cont / 2
        for side, bottom, top in (("p", g.pmos_bottom, g.pmos_top), ("n", g.nmos_bottom, g.nmos_top)):
            for first, last in self.layout.runs[side]:
                self.box("Activ", self.x(first) - enclose, bottom, self.x(last) + enclose, top)
        for slot, pmos, nmos, length, _ in self.layout.gates:
            x = self.x(slot)
            if pmos is not None:
                self.box("GatPoly", x - length / 2, g.pmos_bottom - g.endcap, x + length / 2,
                         g.pmos_top + g.endcap)
                self.box("GatPoly", x - g.poly / 2, self.y(len(g.rows) - 2), x + g.poly / 2,
                         g.pmos_bottom - g.endcap)
            if nmos is not None:
                self.box("GatPoly", x - length / 2, g.nmos_bottom - g.endcap, x + length / 2,
                         g.nmos_top + g.endcap)
                self.box("GatPoly", x - g.poly / 2, g.nmos_top + g.endcap, x + g.poly / 2, self.y(1))
        rail = rules.row("rail_width") / 2
        for slot, row, net in self.layout.contacts:
            x, y = self.x(slot), self.y(row)
            self.square("Cont", x, y, g.cont)
            self.pad(x, y)
            if net == "VDD":
                self.box("Metal1", x - g.metal / 2, y, x + g.metal / 2, g.height - rail)
            elif net == "VSS":
                self.box("Metal1", x - g.metal / 2, rail, x + g.metal / 2, y)

    # draw the routed wires and vias
    def routes(self):
        g = self.g
        width = {"m1": g.metal, "poly": g.poly}
        layer = {"m1": "Metal1", "poly": "GatPoly"}
        for net, route in self.router.routes.items():
            for slot, row, kind in route["nodes"]:
                self.square(layer[kind], self.x(slot), self.y(row), width[kind])
            for edge in route["edges"]:
                a, b = sorted(edge)
                half = width[a[2]] / 2
                self.box(layer[a[2]], self.x(a[0]) - half, self.y(a[1]) - half,
                         self.x(b[0]) + half, self.y(b[1]) + half)
            for slot, row in route["vias"]:
                x, y = self.x(slot), self.y(row)
                self.square("Cont", x, y, g.cont)
                self.square("GatPoly", x, y, g.poly_pad)
                self.pad(x, y)

            # fill the notch between a poly pad and the net's own run on the next row
            for edge in route["edges"]:
                a, b = sorted(edge)
                if a[2] != "poly" or a[1] != b[1]:
                    continue
                for slot in (a[0], b[0]):
                    for row in (a[1] - 1, a[1] + 1):
                        if (slot, row) in route["vias"]:
                            x = self.x(slot)
                            self.box("GatPoly", x - g.poly_pad / 2, self.y(row), x + g.poly_pad / 2,
                                     self.y(a[1]))

    def pins(self):
        g, rules = self.g, self.layout.rules
        rail = rules.row("rail_width") / 2
        width = self.layout.width
        for net, y in (("VSS", 0.0), ("VDD", g.height)):
            self.box("Metal1_pin", 0, y - rail, width, y + rail)
            self.label(net, width / 2, y)
        for net, (row, a, b) in self.layout.pins.items():
            y = self.y(row)
            self.box("Metal1_pin", self.x(a) - g.metal / 2, y - g.metal / 2,
                     self.x(b) + g.metal / 2, y + g.metal / 2)
            self.label(net, (self.x(a) + self.x(b)) / 2, y)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["Metal1_text"]).insert(
            db.Text(text, db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))


def draw(circuit, plan, rules):
    """Place, route and paint one cell; returns (klayout Layout, placed Layout)."""
    layout = Layout(circuit, plan, rules)
    router = route(layout)
    return Painter(layout, router).paint(), layout
