# Device placement on the cell row

import math
from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")
SIDES = ("p", "n")


class PlanError(ValueError):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


class Geometry:
    """Rows and distances of the drawing, derived from the rule table."""

    def __init__(self, rules):
        r, d = rules.rule, rules.drawing
        self.rules = rules
        self.grid = rules.grid
        self.height = rules.row("height")
        self.site = rules.row("site")
        self.rail = rules.row("rail_width") / 2
        self.nmos_bottom = d("nmos_bottom")
        self.pmos_top = d("pmos_top")
        self.finger_max = {"n": d("nmos_finger_max"), "p": d("pmos_finger_max")}
        self.cont = r("Cnt_a")
        self.poly = r("Gat_a")
        self.metal = r("M1_a")
        self.min_width = snap(self.cont + 2 * r("Cnt_c"))

        # pads over a Cont: poly on every side, Metal1 end caps left and right
        self.poly_pad = snap(self.cont + 2 * r("Cnt_d"))
        self.metal_pad = snap(self.cont + 2 * r("M1_c1"))
        self.metal_pad_height = self.cont

        # Routing columns stand at least a slot apart, so that a via beside a
        # wire of another net keeps the poly and Metal1 space rules.
        self.slot = snap_up(max(self.poly / 2 + r("Cnt_f") + self.cont / 2,
                                self.poly_pad / 2 + r("Gat_b") + self.poly / 2,
                                self.metal_pad / 2 + r("M1_b") + self.metal / 2))

        # gate edge to contact centre, and the ends of a diffusion strip
        self.contact_offset = snap(self.slot - self.poly / 2)
        self.contact_end = snap(self.cont / 2 + r("Cnt_c"))

        # contact rows, centred in the narrowest device
        self.contact_n = snap(self.nmos_bottom + self.contact_end)
        self.contact_p = snap(self.pmos_top - self.contact_end)

        # Channel rows, spread evenly between the narrowest devices; a wider
        # finger blocks the rows it comes near, which the router sees.
        nmos_top = self.nmos_bottom + d("nmos_row_width")
        pmos_bottom = self.pmos_top - d("pmos_row_width")
        keep = max(r("Cnt_e") + self.cont / 2, r("Gat_d") + self.poly_pad / 2)
        low = snap_up(nmos_top + keep)
        high = snap(math.floor((pmos_bottom - keep) / self.grid + 1e-6) * self.grid)
        self.pitch = snap(self.metal + r("M1_b"))
        count = int(math.floor((high - low) / self.pitch + 1e-9)) + 1
        step = math.floor((high - low) / max(count - 1, 1) / self.grid + 1e-9) * self.grid
        self.channel = [snap(low + k * step) for k in range(count)]
        self.rows = [self.contact_n] + self.channel + [self.contact_p]
        self.bottom, self.top = 0, len(self.rows) - 1
        self.check()

    def check(self):
        r = self.rules.rule
        tap = self.rules.row("tap_activ_half")
        endcap = r("Gat_c")
        faults = []
        for side in SIDES:
            if self.finger_max[side] < self.min_width - 1e-9:
                faults.append(f"{side}mos_finger_max leaves no room for a contact (Cnt_c)")
        if self.nmos_bottom - endcap - tap < r("Gat_d") - 1e-9:
            faults.append("nmos_bottom puts the gate end cap too near the ptap (Gat_d)")
        if self.height - tap - self.pmos_top - endcap < r("Gat_d") - 1e-9:
            faults.append("pmos_top puts the gate end cap too near the ntap (Gat_d)")
        if self.contact_n - self.metal_pad_height / 2 - self.rail < r("M1_b") - 1e-9:
            faults.append("NMOS contacts too near the VSS rail (M1_b)")
        if self.height - self.rail - self.contact_p - self.metal_pad_height / 2 < r("M1_b") - 1e-9:
            faults.append("PMOS contacts too near the VDD rail (M1_b)")
        if self.rules.row("psd_top") - self.pmos_top < r("pSD_i") - 1e-9:
            faults.append("pmos_top leaves the PMOS gates too near the pSD edge (pSD_i)")
        if self.rules.row("nwell_bottom") - (self.nmos_bottom + self.finger_max["n"]) < r("NW_d") - 1e-9:
            faults.append("the NWell comes too near the widest NMOS (NW_d)")
        if self.nmos_bottom - self.rules.row("psd_tap_half") < r("pSD_j") - 1e-9:
            faults.append("nmos_bottom puts the NMOS gates too near the ptap pSD (pSD_j)")
        if len(self.channel) < 2:
            faults.append("the channel holds fewer than two tracks")
        elif self.channel[0] - self.contact_n < self.pitch - 1e-9 or \
                self.contact_p - self.channel[-1] < self.pitch - 1e-9:
            faults.append("the channel comes too near a contact row (M1_b)")
        if faults:
            raise PlanError("rule table: " + "; ".join(faults))

    def contact_row(self, side):
        return self.top if side == "p" else self.bottom


@dataclass
class Finger:
    """One finger of a device, as placed."""
    name: str
    device: object
    side: str
    w: float
    l: float
    column: int = 0
    left: str = ""
    right: str = ""

    @property
    def nets(self):
        return (self.device.drain, self.device.source)


@dataclass
class Column:
    number: int                 # plan column, from 1
    fingers: dict               # side: Finger or None
    spare: bool = False
    x: float = 0.0
    cut: set = field(default_factory=set)   # sides whose diffusion may not pass

    @property
    def length(self):
        lengths = [f.l for f in self.fingers.values() if f is not None]
        return max(lengths) if lengths else 0.0


@dataclass
class Node:
    """A source or drain region of a strip, between gates or at its end."""
    side: str
    net: str
    left: object                # Finger on the left, or None at the strip's start
    right: object               # Finger on the right, or None at the strip's end
    contact: bool = False
    x: float = None             # contact centre


@dataclass
class Strip:
    side: str
    fingers: list = field(default_factory=list)
    nodes: list = field(default_factory=list)


def fingers_of(device, limit, grid):
    """Split a device into equal fingers no wider than limit."""
    count = max(1, math.ceil(device.w / limit - 1e-9))
    width = snap(device.w / count, grid)
    if abs(width * count - device.w) > 1e-6:
        raise PlanError(f"{device.name}: {device.w} um does not split into {count} fingers on "
                        f"the {grid} um grid")
    return [width] * count


def orient(sequence, near=None):
    """Choose each finger's orientation so that as many neighbours as possible
    share a node. sequence holds a Finger or None per column; near(a, b) tells
    whether fingers in columns a and b may share a diffusion (by default when
    at most one empty column lies between). Returns the list of (left net,
    right net) per finger, in order."""
    near = near or (lambda a, b: b - a <= 2)
    fingers = [(k, f) for k, f in enumerate(sequence) if f is not None]
    if not fingers:
        return []
    options = [[(f.device.source, f.device.drain), (f.device.drain, f.device.source)]
               for _, f in fingers]

    # best shares ending in each orientation, with the choice that led there
    best = [[0, 0]]
    back = [[None, None]]
    for i in range(1, len(fingers)):
        close = near(fingers[i - 1][0], fingers[i][0])
        scores, choices = [], []
        for right in options[i]:
            candidates = []
            for o, left in enumerate(options[i - 1]):
                shared = 1 if close and left[1] == right[0] else 0
                candidates.append((best[-1][o] + shared, -o, o))
            score, _, choice = max(candidates)
            scores.append(score)
            choices.append(choice)
        best.append(scores)
        back.append(choices)

    # walk back from the best end, source-left first on ties
    o = 0 if best[-1][0] >= best[-1][1] else 1
    chosen = [o]
    for i in range(len(fingers) - 1, 0, -1):
        o = back[i][o]
        chosen.append(o)
    chosen.reverse()
    return [options[i][o] for i, o in enumerate(chosen)]


class Placement:
    """Columns, strips and contacts of one cell."""

    def __init__(self, circuit, plan, rules):
        self.circuit = circuit
        self.plan = plan
        self.rules = rules
        self.name = circuit.name
        self.geometry = Geometry(rules)
        self.columns = self._columns()
        self.strips = {side: self._strips(side) for side in SIDES}
        self._contacts()
        self._positions()
        self._contact_places()

    def fail(self, message, column=None):
        where = self.name + (f", column {column}" if column is not None else "")
        raise PlanError(f"{where}: {message}")

    # expand the plan into finger columns
    def _columns(self):
        g = self.geometry
        devices = {d.name: d for d in self.circuit.devices}
        if not isinstance(self.plan, dict) or not self.plan.get("columns"):
            self.fail("the plan has no columns")
        used = set()
        columns = []
        for number, entry in enumerate(self.plan["columns"], start=1):
            if entry == "spare":
                columns.append(Column(number, {"p": None, "n": None}, spare=True))
                continue
            if not isinstance(entry, tuple) or len(entry) != 2:
                self.fail(f"is not a (PMOS, NMOS) pair: {entry!r}", number)
            split = {}
            for name, side, kind in zip(entry, SIDES, ("pmos", "nmos")):
                if name is None or name == "cut":
                    split[side] = (None, [])
                    continue
                if name not in devices:
                    self.fail(f"names {name}, which the circuit does not have", number)
                device = devices[name]
                if device.kind != kind:
                    self.fail(f"puts {kind} side device {name}, which is {device.kind}", number)
                if name in used:
                    self.fail(f"places {name} a second time", number)
                if device.w < g.min_width - 1e-9:
                    self.fail(f"{name} is {device.w} um wide, under the {g.min_width} um that "
                              f"holds a contact", number)
                used.add(name)
                split[side] = (device, fingers_of(device, g.finger_max[side], g.grid))
            if not split["p"][1] and not split["n"][1]:
                self.fail("holds no device", number)
            cut = {side for side, name in zip(SIDES, entry) if name == "cut"}
            count = max(len(split["p"][1]), len(split["n"][1]))
            for k in range(count):
                fingers = {}
                for side in SIDES:
                    device, widths = split[side]
                    if k < len(widths):
                        name = device.name if len(widths) == 1 else f"{device.name}.{k}"
                        fingers[side] = Finger(name, device, side, widths[k], device.l)
                    else:
                        fingers[side] = None
                columns.append(Column(number, fingers, cut=cut))
        missing = [d.name for d in self.circuit.devices if d.name not in used]
        if missing:
            self.fail("the plan leaves out " + ", ".join(missing))
        for index, column in enumerate(columns):
            for finger in column.fingers.values():
                if finger is not None:
                    finger.column = index
        return columns

    # fingers may share a diffusion across spare columns and one empty column
    def _near(self, a, b, side=None):
        between = self.columns[a + 1:b]
        if side is not None and any(side in c.cut for c in between):
            return False
        return len([c for c in between if not c.spare]) <= 1

    # orient the fingers of one side and cut it into strips
    def _strips(self, side):
        sequence = [c.fingers[side] for c in self.columns]
        nets = orient(sequence, lambda a, b: self._near(a, b, side))
        fingers = [f for f in sequence if f is not None]
        strips = []
        previous = None
        for finger, (left, right) in zip(fingers, nets):
            finger.left, finger.right = left, right
            joined = (previous is not None and self._near(previous.column, finger.column, side)
                      and previous.right == left)
            if joined:
                strip = strips[-1]
                strip.nodes.append(Node(side, left, previous, finger))
            else:
                if strips:
                    strips[-1].nodes.append(Node(side, previous.right, previous, None))
                strip = Strip(side)
                strips.append(strip)
                strip.nodes.append(Node(side, left, None, finger))
            strip.fingers.append(finger)
            previous = finger
        if strips:
            strips[-1].nodes.append(Node(side, previous.right, previous, None))
        return strips

    # decide which nodes need a contact
    def _contacts(self):
        ports = set(self.circuit.ports)
        gate_nets = {d.gate for d in self.circuit.devices}
        count = {}
        for side in SIDES:
            for strip in self.strips[side]:
                for node in strip.nodes:
                    count[node.net] = count.get(node.net, 0) + 1
        for side in SIDES:
            for strip in self.strips[side]:
                for node in strip.nodes:
                    end = node.left is None or node.right is None
                    node.contact = (end or node.net in RAILS or node.net in ports
                                    or node.net in gate_nets or count[node.net] > 1)

    # gate positions, left to right
    def _positions(self):
        g, r = self.geometry, self.rules.rule

        # Activ keeps half its space from the cell's side, and pSD, which
        # stops a little outside the side, must still enclose the PMOS
        edge = snap_up(max(r("Act_b") / 2, r("pSD_c") - self.rules.row("psd_outside")))
        activ_end = g.contact_offset + g.contact_end
        last_gate = {side: None for side in SIDES}     # (x, finger)
        activ_right = {side: None for side in SIDES}
        node_after = {}
        for side in SIDES:
            for strip in self.strips[side]:
                for node in strip.nodes:
                    if node.left is not None:
                        node_after[id(node.left)] = node
        previous = None
        for column in self.columns:
            length = column.length or g.poly
            need = edge + activ_end
            if previous is not None:
                need = previous.x + (previous.length or g.poly) / 2 + r("Gat_b") + length / 2
                if column.spare:
                    need = max(need, previous.x + (previous.length or g.poly) / 2
                               + g.contact_offset + g.slot)
                if previous.spare:
                    need = max(need, previous.x + g.slot + g.contact_offset + length / 2)
            for side in SIDES:
                finger = column.fingers[side]
                if finger is None:
                    continue
                last = last_gate[side]
                shared = last is not None and node_after[id(last[1])].right is finger
                if shared:
                    node = node_after[id(last[1])]
                    gap = 2 * g.contact_offset if node.contact else r("Gat_b")
                    if abs(last[1].w - finger.w) > 1e-9:
                        gap = max(gap, r("Act_c") + r("Gat_d"))
                    need = max(need, last[0] + last[1].l / 2 + gap + finger.l / 2)
                else:
                    if last is not None:
                        activ_right[side] = last[0] + last[1].l / 2 + activ_end
                    start = (activ_right[side] + r("Act_b")) if activ_right[side] is not None else edge
                    need = max(need, start + activ_end + finger.l / 2)
            column.x = snap_up(need)
            for side in SIDES:
                if column.fingers[side] is not None:
                    last_gate[side] = (column.x, column.fingers[side])
            previous = column

        # cell width, a whole number of sites
        right = 0.0
        for side in SIDES:
            if last_gate[side] is not None:
                right = max(right, last_gate[side][0] + last_gate[side][1].l / 2 + activ_end)
        if previous.spare:
            right = max(right, previous.x + g.contact_offset + g.metal_pad / 2)
        self.width = snap(math.ceil((right + edge) / g.site - 1e-9) * g.site)
        self.sites = round(self.width / g.site)

    # place each contact beside its gate
    def _contact_places(self):
        g = self.geometry
        for side in SIDES:
            for strip in self.strips[side]:
                for node in strip.nodes:
                    if not node.contact:
                        continue
                    if node.left is not None:
                        x = self.columns[node.left.column].x + node.left.l / 2
                    else:
                        x = self.columns[node.right.column].x - node.right.l / 2
                    sign = 1 if node.left is not None else -1
                    node.x = snap(x + sign * g.contact_offset)

    # views for the router and painter
    def nodes(self):
        for side in SIDES:
            for strip in self.strips[side]:
                for node in strip.nodes:
                    yield node

    def fingers(self):
        for column in self.columns:
            for side in SIDES:
                if column.fingers[side] is not None:
                    yield column.fingers[side]
