# Cell painting on klayout.db

import klayout.db as db

from dotgen.place import PlanError, RAILS

LAYER_NAMES = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text",
               "pSD", "NWell", "prBoundary")
NET_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")


def box(rect):
    x1, y1, x2, y2 = rect
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


class Painter:
    """Writes a placed and routed cell as shapes, fills notches inside each
    net, and checks the spacing rules that the router works to."""

    def __init__(self, cell):
        self.cell_plan = cell
        self.placement = cell.placement
        self.rules = cell.rules
        self.g = self.placement.geometry
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(self.placement.name)
        self.layers = {}
        for name in LAYER_NAMES:
            number, datatype = self.rules.layer(name)
            self.layers[name] = self.ly.layer(number, datatype)
        self.plain = {name: db.Region() for name in LAYER_NAMES}
        self.nets = {name: {} for name in NET_LAYERS}

    def add(self, layer, rect, net=None):
        if layer in NET_LAYERS:
            self.nets[layer].setdefault(net, db.Region()).insert(box(rect))
        else:
            self.plain[layer].insert(box(rect))

    def paint(self):
        self.row_shapes()
        for layer, shapes in self.cell_plan.fixed.shapes.items():
            if layer in NET_LAYERS:
                for rect, net in shapes:
                    self.add(layer, rect, net)
        self.routes()
        self.pins()
        self.fill_notches()
        self.check()
        for name in LAYER_NAMES:
            region = self.plain[name].dup()
            if name in NET_LAYERS:
                for part in self.nets[name].values():
                    region += part
            self.top.shapes(self.layers[name]).insert(region.merged())
        return self.ly

    # draw the rails, taps, wells and implant
    def row_shapes(self):
        g, rules = self.g, self.rules
        width, height = self.placement.width, g.height
        rail = g.rail
        tap = rules.row("tap_activ_half")
        self.add("prBoundary", (0, 0, width, height))
        self.add("Metal1", (0, -rail, width, rail), "VSS")
        self.add("Metal1", (0, height - rail, width, height + rail), "VDD")
        self.add("Activ", (0, -tap, width, tap), "VSS")
        self.add("Activ", (0, height - tap, width, height + tap), "VDD")
        x = rules.row("tap_first")
        half = g.cont / 2
        while x < width - rules.row("tap_first") / 2:
            self.add("Cont", (x - half, -half, x + half, half), "VSS")
            self.add("Cont", (x - half, height - half, x + half, height + half), "VDD")
            x += rules.row("tap_pitch")
        psd = rules.row("psd_outside")
        self.add("pSD", (-psd, -rules.row("psd_tap_half"), width + psd, rules.row("psd_tap_half")))
        pmos_bottom = g.pmos_top - max(f.w for f in self.placement.fingers() if f.side == "p") \
            if any(f.side == "p" for f in self.placement.fingers()) else g.pmos_top
        self.add("pSD", (-psd, pmos_bottom - max(rules.rule("pSD_c"), rules.rule("pSD_i")),
                         width + psd, rules.row("psd_top")))
        well = rules.row("nwell_outside")
        bottom = min(rules.row("nwell_bottom"), pmos_bottom - rules.rule("NW_c"))
        self.add("NWell", (-well, bottom, width + well, rules.row("nwell_top")))

    # draw the routed wires, vias and rail drops
    def routes(self):
        grid = self.cell_plan.grid
        g = self.g
        layer_of = {"m1": "Metal1", "poly": "GatPoly"}
        for net, route in self.cell_plan.router.routes.items():
            for node in route["nodes"]:
                self.add(layer_of[node[2]], grid.rect(node), net)
            # join every pair of neighbouring nodes of the net, so that no
            # notch is left between them
            edges = set(route["edges"])
            for i, j, layer in route["nodes"]:
                for other in ((i + 1, j, layer), (i, j + 1, layer)):
                    if other in route["nodes"]:
                        edges.add(frozenset(((i, j, layer), other)))
            for edge in edges:
                a, b = sorted(edge)
                ra, rb = grid.rect(a), grid.rect(b)
                self.add(layer_of[a[2]], (min(ra[0], rb[0]), min(ra[1], rb[1]),
                                          max(ra[2], rb[2]), max(ra[3], rb[3])), net)
            for i, j in route["vias"]:
                self.add("Cont", grid.cont((i, j, "m1")), net)
                self.add("Metal1", grid.rect((i, j, "m1"), True), net)
                self.add("GatPoly", grid.rect((i, j, "poly"), True), net)

            # drop to the rail from the contact row next to it
            if net in RAILS:
                row = g.top if net == "VDD" else g.bottom
                for i, j, layer in route["nodes"]:
                    if layer == "m1" and j == row:
                        x = grid.xs[i]
                        y = g.height - g.rail if net == "VDD" else g.rail
                        self.add("Metal1", (x - g.metal / 2, min(y, grid.ys[j]),
                                            x + g.metal / 2, max(y, grid.ys[j])), net)

    def pins(self):
        g = self.g
        width = self.placement.width
        for net, y in (("VSS", 0.0), ("VDD", g.height)):
            self.add("Metal1_pin", (0, y - g.rail, width, y + g.rail))
            self.label(net, width / 2, y)
        for net, rect in self.cell_plan.pins.items():
            self.add("Metal1_pin", rect)
            self.label(net, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)

    def label(self, text, x, y):
        self.top.shapes(self.layers["Metal1_text"]).insert(
            db.Text(text, db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))

    # close the gaps between shapes of one net that are narrower than the space rule
    def fill_notches(self):
        space = {"Metal1": self.rules.rule("M1_b"), "GatPoly": self.rules.rule("Gat_b")}
        for layer, value in space.items():
            for net, region in self.nets[layer].items():
                if net is None:
                    continue
                for _ in range(3):
                    merged = region.merged()
                    # fill only where the edges face each other, so that a
                    # fill never reaches past the notch
                    pairs = merged.space_check(round(value * 1000), False, db.Metrics.Projection)
                    if pairs.is_empty():
                        break
                    fill = db.Region([pair.bbox() for pair in pairs.each()])
                    region = merged + fill
                self.nets[layer][net] = region.merged()

    # the spacing rules the router keeps, on the painted shapes
    def check(self):
        r = self.rules.rule
        um = lambda value: round(value * 1000)
        whole = {layer: self._layer(layer) for layer in NET_LAYERS}
        faults = []
        for layer, rule in (("Metal1", "M1_b"), ("GatPoly", "Gat_b"), ("Cont", "Cnt_b"),
                            ("Activ", "Act_b")):
            found = whole[layer].space_check(um(r(rule)))
            faults += [(rule, pair) for pair in found.each()]
        found = whole["GatPoly"].separation_check(whole["Activ"], um(r("Gat_d")))
        faults += [("Gat_d", pair) for pair in found.each()]
        poly_cont = whole["Cont"] & whole["GatPoly"]
        found = poly_cont.separation_check(whole["Activ"], um(r("Cnt_e")))
        faults += [("Cnt_e", pair) for pair in found.each()]
        if faults:
            lines = []
            for rule, pair in faults[:6]:
                b = pair.bbox()
                lines.append(f"{rule} at ({b.left / 1000:g}, {b.bottom / 1000:g})")
            raise PlanError(f"{self.placement.name}: {len(faults)} spacing faults after routing: "
                            + "; ".join(lines))

    def _layer(self, layer):
        region = db.Region()
        for part in self.nets[layer].values():
            region += part
        return region.merged()
