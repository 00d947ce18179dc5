# Pin access check

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dotgen import ROOT, circuits, rules as rule_table
from dotgen.circuit import CircuitError

RAILS = ("VDD", "VSS")
MINIMUM = 2

# N is the cell as drawn and FN the cell mirrored about its vertical axis. The
# row flips FS and S mirror about the horizontal axis, which leaves every x and
# so every Metal2 track position unchanged: FS is N and S is FN here.
ORIENTATIONS = ("N", "FN")


class AccessError(ValueError):
    pass


@dataclass(frozen=True)
class PinAccess:
    pin: str
    landings: int
    offset: float
    orientation: str
    counts: dict = field(default_factory=dict, compare=False, repr=False)

    def line(self):
        return (f"access {self.pin} = {self.landings} landings at worst "
                f"(offset {self.offset:.3f} um, orientation {self.orientation})")


class Conductors:
    """The conducting layers of a cell, for tracing the Metal1 of one net."""

    def __init__(self, layout, cell, rules):
        def region(name):
            index = layout.find_layer(*rules.layer(name))
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).merged()

        self.metal = region("Metal1")
        self.cont = region("Cont")
        self.poly = region("GatPoly")
        # a gate splits its Activ into source and drain
        self.diffusion = (region("Activ") - self.poly).merged()
        self.limit = self.metal.count() + self.cont.count() + self.poly.count() + self.diffusion.count() + 1

    def net(self, seed):
        """Return the Metal1 of the net whose metal the seed shapes touch."""
        metal = self.metal.interacting(seed)
        for _ in range(self.limit):
            cont = self.cont.interacting(metal)
            below = self.poly.interacting(cont) + self.diffusion.interacting(cont)
            grown = self.metal.interacting(seed + self.cont.interacting(metal + below))
            # the net only grows, so an equal count means it is complete
            if grown.count() == metal.count():
                return grown
            metal = grown
        raise AccessError(f"the net search did not settle after {self.limit} steps")


def _dbu(value, dbu, what):
    steps = value / dbu
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        raise AccessError(f"{what} {value} um is off the {dbu} um database unit")
    return whole


def _boxes(region, name, what):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise AccessError(f"{name}: {what} has a shape that is not rectangular: {piece}")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def pads(rules):
    """Return the Metal1 pad sizes (width, height) of a Via1 landing, in um."""
    cut = rules.rule("V1_a")
    across = cut + 2 * rules.rule("V1_c1")
    along = cut + 2 * rules.rule("V1_c")

    # the kit's enclosure rules must give the platform's Via1_XX pad
    for name, value in (("via1_pad_length", across), ("via1_pad_width", along)):
        if abs(rules.row(name) - value) > 1e-9:
            raise AccessError(f"{rules.path}: [row.{name}] {rules.row(name)} is not the "
                              f"pad {value:.3f} that V1_a, V1_c and V1_c1 give")
    return [(across, along), (along, across)]


def read_layout(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise AccessError(f"{cell_name}: layout {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise AccessError(f"{cell_name}: layout {gds_path} cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise AccessError(f"{cell_name}: layout {gds_path} has no cell named {cell_name}")
    return layout, cell


def _boundary(layout, cell, rules, grid):
    index = layout.find_layer(*rules.layer("prBoundary"))
    boundary = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if boundary.count() != 1 or not boundary.is_box():
        raise AccessError(f"{cell.name}: the boundary on prBoundary {rules.layer('prBoundary')} "
                          f"is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise AccessError(f"{cell.name}: the boundary does not start at the origin")
    if box.width() % grid:
        raise AccessError(f"{cell.name}: the boundary width {box.width() * layout.dbu:g} um "
                          f"is off the {grid * layout.dbu:g} um grid")
    return box


def label_owners(shapes, labels, name, dbu, error):
    """The label of each pin shape, or None; error for a label outside every
    shape or a shape with two labels."""
    owners = [None] * len(shapes)
    for text in labels:
        point = db.Point(text.x, text.y)
        hits = [k for k, shape in enumerate(shapes) if shape.inside(point)]
        if not hits:
            raise error(f"{name}: label {text.string} at ({text.x * dbu:g}, {text.y * dbu:g}) "
                        f"lies outside every pin shape")
        for k in hits:
            if owners[k] not in (None, text.string):
                box = shapes[k].bbox()
                raise error(f"{name}: the pin shape at ({box.left * dbu:g}, {box.bottom * dbu:g}) "
                            f"carries the labels {owners[k]} and {text.string}")
            owners[k] = text.string
    return owners


def _pins(layout, cell, rules, ports):
    name = cell.name
    dbu = layout.dbu
    index = layout.find_layer(*rules.layer("Metal1_pin"))
    shapes = list(db.Region(cell.begin_shapes_rec(index)).merged().each()) if index is not None else []

    # give each pin shape its label
    index = layout.find_layer(*rules.layer("Metal1_text"))
    labels = [s.text for s in cell.shapes(index).each(db.Shapes.STexts)] if index is not None else []
    owners = label_owners(shapes, labels, name, dbu, AccessError)

    for shape, owner in zip(shapes, owners):
        if owner is None:
            box = shape.bbox()
            raise AccessError(f"{name}: the pin shape at ({box.left * dbu:g}, {box.bottom * dbu:g}) has no label")

    pins = {}
    for shape, owner in zip(shapes, owners):
        if owner not in RAILS:
            pins.setdefault(owner, db.Region()).insert(shape)
    if ports is not None:
        for pin in pins:
            if pin not in ports:
                raise AccessError(f"{name}: label {pin} names no port of the cell")
        for port in ports:
            if port not in RAILS and port not in pins:
                raise AccessError(f"{name}: port {port} has no labelled pin")
    if not pins:
        raise AccessError(f"{name}: no signal pin is labelled")
    return dict(sorted(pins.items()))


def _own_net(conductors, shapes, name, pin):
    net = conductors.net(shapes)
    if net.is_empty():
        raise AccessError(f"{name}: pin {pin} has no Metal1 under it, so it has no net")
    if not (shapes - conductors.metal).is_empty():
        raise AccessError(f"{name}: the pin shape of {pin} is not all drawn on Metal1")
    for piece in shapes.each():
        if not (conductors.net(db.Region(piece)) ^ net).is_empty():
            raise AccessError(f"{name}: the pin shapes of {pin} lie on more than one net")
    return net


class _Buckets:
    """Shapes listed at each grid column whose landing they can affect."""

    def __init__(self, columns, grid):
        self.columns = columns
        self.grid = grid
        self.items = [[] for _ in range(columns + 1)]

    def add(self, low, high, item):
        first = max(0, -(-low // self.grid))
        last = min(self.columns, high // self.grid)
        for i in range(first, last + 1):
            self.items[i].append(item)


def _subtract(intervals, low, high):
    kept = []
    for lo, hi in intervals:
        if high < lo or low > hi:
            kept.append((lo, hi))
            continue
        if lo < low:
            kept.append((lo, low - 1))
        if high < hi:
            kept.append((high + 1, hi))
    return kept


def _gap_needed(gap_x, space):
    """Least vertical gap that keeps a Euclidean distance of space."""
    if gap_x >= space:
        return 0
    rest = space * space - gap_x * gap_x
    root = math.isqrt(rest)
    return root if root * root == rest else root + 1


def _landing_columns(own, other, width, height, pad, space, grid):
    """Mark each grid column x where a landing fits at some grid y.

    own is a list of same-net pieces, each a list of boxes, and other the boxes
    of every other net, all in database units. Intervals are closed and in
    integer database units.
    """
    half_x, half_y = pad
    columns = width // grid
    centres = _Buckets(columns, grid)
    others = _Buckets(columns, grid)
    pieces = _Buckets(columns, grid)
    reach = space + half_x

    # list the shapes near each column
    for box in (b for piece in own for b in piece):
        centres.add(box[0], box[2], box)
    for box in other:
        others.add(box[0] - reach + 1, box[2] + reach - 1, box)
    for number, piece in enumerate(own):
        low = min(b[0] for b in piece) - reach + 1
        high = max(b[2] for b in piece) + reach - 1
        pieces.add(low, high, number)

    def gaps(box, x):
        gap_x = max(0, box[0] - (x + half_x), (x - half_x) - box[2])
        return gap_x, _gap_needed(gap_x, space)

    marks = []
    for i in range(columns + 1):
        x = i * grid
        if x - half_x < 0 or x + half_x > width:
            marks.append(False)
            continue

        # The router puts its access points on the pin's metal, so the cut
        # centre must lie on own-net Metal1. The pad stays inside the boundary.
        allowed = sorted((b[1], b[3]) for b in centres.items[i])
        allowed = [(max(lo, half_y), min(hi, height - half_y)) for lo, hi in allowed]
        allowed = [(lo, hi) for lo, hi in allowed if lo <= hi]

        # keep the space to other nets
        for box in others.items[i]:
            gap_x, need = gaps(box, x)
            if gap_x < space:
                allowed = _subtract(allowed, box[1] - half_y - need + 1, box[3] + half_y + need - 1)

        # Same-net metal that the pad does not touch needs the same space,
        # because the DRC deck's M1_b check does not know nets.
        for number in pieces.items[i]:
            near, touching = [], []
            for box in own[number]:
                gap_x, need = gaps(box, x)
                if gap_x < space:
                    near.append((box[1] - half_y - need + 1, box[3] + half_y + need - 1))
                if gap_x == 0:
                    touching.append((box[1] - half_y, box[3] + half_y))
            for low, high in near:
                forbidden = [(low, high)]
                for lo, hi in touching:
                    forbidden = _subtract(forbidden, lo, hi)
                for lo, hi in forbidden:
                    allowed = _subtract(allowed, lo, hi)

        # a grid y in what is left
        marks.append(any(-(-lo // grid) * grid <= hi for lo, hi in allowed))
    return marks


def _count(marks, pitch):
    """Landings on the tracks at each offset from the cell's left edge."""
    return [sum(marks[i] for i in range(offset, len(marks), pitch)) for offset in range(pitch)]


def check(gds_path, cell_name, rules=None, ports=None):
    """Return the pin access of each signal pin of a drawn cell, by pin name."""
    if rules is None:
        rules = rule_table.load()
    layout, cell = read_layout(gds_path, cell_name)
    dbu = layout.dbu
    name = cell.name

    # rule values in database units
    grid = _dbu(rules.grid, dbu, "grid")
    pitch = _dbu(rules.row("metal2_pitch"), dbu, "Metal2 pitch")
    if pitch % grid:
        raise AccessError(f"{rules.path}: the Metal2 pitch {rules.row('metal2_pitch')} is off the grid")
    space = _dbu(rules.rule("M1_b"), dbu, "M1_b")
    shapes = []
    for width, height in pads(rules):
        size_x, size_y = _dbu(width, dbu, "pad width"), _dbu(height, dbu, "pad height")
        if size_x % 2 or size_y % 2:
            raise AccessError(f"{name}: the Via1 pad {width} x {height} um has no centre on the database unit")
        shapes.append((size_x // 2, size_y // 2))

    box = _boundary(layout, cell, rules, grid)
    pins = _pins(layout, cell, rules, ports)
    conductors = Conductors(layout, cell, rules)

    results = {}
    for pin, pin_shapes in pins.items():
        net = _own_net(conductors, pin_shapes, name, pin)
        other = _boxes(conductors.metal - net, name, "Metal1")
        own = [_boxes(db.Region(piece), name, "Metal1") for piece in net.each()]

        # landing columns of the cell as drawn, with either pad
        marks = [False] * (box.width() // grid + 1)
        for pad in shapes:
            found = _landing_columns(own, other, box.width(), box.height(), pad, space, grid)
            marks = [a or b for a, b in zip(marks, found)]

        # Count the tracks at every offset in both orientations. The offset is
        # the distance from the placed cell's left edge to the first track,
        # and FN places the drawn right edge on the left.
        counts = {}
        for orientation in ORIENTATIONS:
            columns = marks if orientation == "N" else marks[::-1]
            for offset, count in enumerate(_count(columns, pitch // grid)):
                counts[(orientation, round(offset * grid * dbu, 6))] = count
        (orientation, offset), least = min(counts.items(), key=lambda item: item[1])
        results[pin] = PinAccess(pin, least, offset, orientation, counts)
    return results


def worst(results):
    """Return the pin access with the fewest landings, the first on a tie."""
    if not results:
        raise AccessError("no pins to judge")
    return min(results.values(), key=lambda result: result.landings)


def failures(results):
    return [f"{r.pin} has {r.landings} landings (offset {r.offset:.3f} um, orientation {r.orientation})"
            for r in results.values() if r.landings < MINIMUM]


def _ports(cell_name):
    """Signal ports of a library cell, or None for a cell not in the library."""
    with open(ROOT / "cells.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    for cell in cells:
        if cell["name"] == cell_name:
            return [p for p in circuits.build(cell).ports if p not in RAILS]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.access",
                                     description="count the Via1 landings of each signal pin on the Metal2 tracks")
    parser.add_argument("gds", help="layout of one cell, such as build/gds/CELL.gds")
    parser.add_argument("cell", nargs="?", help="cell name (default: the file name without .gds)")
    args = parser.parse_args(argv)
    cell_name = args.cell or Path(args.gds).stem

    try:
        rules = rule_table.load()
        ports = _ports(cell_name)
        if ports is None:
            print(f"access: {cell_name} is not in cells.toml, so the pins are taken from the labels")
        else:
            print(f"access: {cell_name} signal ports {' '.join(ports)}")
        print(f"access: Metal2 pitch {rules.row('metal2_pitch'):g} um, offsets every {rules.grid:g} um, "
              f"orientations {' and '.join(ORIENTATIONS)}")
        results = check(args.gds, cell_name, rules, ports)
    except (AccessError, CircuitError, rule_table.RuleError) as error:
        print(f"access: FAIL: {error}")
        return 1

    for result in results.values():
        print(result.line())
    failed = failures(results)
    if failed:
        print(f"access: FAIL: {', '.join(failed)}; at least {MINIMUM} needed")
        return 1
    print("access: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
