# LEF abstract writer

from pathlib import Path

import klayout.db as db

from dotgen import rules as rule_table
from dotgen.access import AccessError, Conductors, label_owners, read_layout

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _um(value, dbu, name):
    nanometres = value * dbu * 1000
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6:
        raise LefError(f"{name}: coordinate {value * dbu} um is off the 0.001 um grid")
    text = f"{whole / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rectangles(region, dbu, name, what):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"{name}: {what} has a shape that is not rectangular: {piece}")
        boxes.append(piece.bbox())
    boxes.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return [" ".join(_um(v, dbu, name) for v in (b.left, b.bottom, b.right, b.top)) for b in boxes]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [s.text for s in cell.shapes(index).each(db.Shapes.STexts)]


def _where(box, dbu):
    return f"({box.left * dbu:g}, {box.bottom * dbu:g})"


def _read(circuit, gds_path):
    name = circuit.name
    try:
        layout, cell = read_layout(gds_path, name)
    except AccessError as error:
        raise LefError(str(error)) from None
    if not cell.is_top():
        raise LefError(f"{name}: cell {name} in {gds_path} is not a top cell")
    return layout, cell


def _boundary(layout, cell, rules):
    name = cell.name
    dbu = layout.dbu
    boundary = _region(layout, cell, rules.layer("prBoundary")).merged()
    if boundary.is_empty():
        raise LefError(f"{name}: no boundary on prBoundary {rules.layer('prBoundary')}")
    box = boundary.bbox()
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{name}: the boundary is not one rectangle")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: the boundary starts at {_where(box, dbu)}, not at the origin")

    # the row's height and site
    width = float(_um(box.width(), dbu, name))
    height = float(_um(box.height(), dbu, name))
    site = rules.row("site")
    if abs(height - rules.row("height")) > 1e-9:
        raise LefError(f"{name}: the boundary is {height} um high, not the row height {rules.row('height')}")
    sites = round(width / site)
    if sites < 1 or abs(width - sites * site) > 1e-9:
        raise LefError(f"{name}: the boundary is {width} um wide, not a multiple of the site {site}")
    return box


def _pins(layout, cell, circuit, rules):
    name = circuit.name
    dbu = layout.dbu
    shapes = list(_region(layout, cell, rules.layer("Metal1_pin")).merged().each())

    # give each pin shape the port of its label
    labels = _labels(layout, cell, rules.layer("Metal1_text"))
    for label in labels:
        if label.string not in circuit.ports:
            raise LefError(f"{name}: label {label.string} names no port of the circuit")
    owners = label_owners(shapes, labels, name, dbu, LefError)

    # gather each port's shapes
    metal = _region(layout, cell, rules.layer("Metal1"))
    pins = {}
    for port in circuit.ports:
        region = db.Region([s for s, o in zip(shapes, owners) if o == port])
        if region.is_empty():
            raise LefError(f"{name}: port {port} has no label")
        if not (region - metal).is_empty():
            raise LefError(f"{name}: the pin shape of {port} is not all drawn on Metal1")
        pins[port] = region

    # no pin shape without a port
    for shape, owner in zip(shapes, owners):
        if owner is None:
            raise LefError(f"{name}: the pin shape at {_where(shape.bbox(), dbu)} has no label")
    return pins, metal


def _nets(layout, cell, circuit, rules, pins):
    """Return the Metal1 of each port's net, traced from its pin shapes."""
    name = circuit.name
    conductors = Conductors(layout, cell, rules)
    nets = {}
    for port in circuit.ports:
        nets[port] = conductors.net(pins[port])

    # two ports on one net are a short
    for number, port in enumerate(circuit.ports):
        for other in circuit.ports[number + 1:]:
            if not (nets[port] & nets[other]).is_empty():
                raise LefError(f"{name}: ports {port} and {other} are joined in one net")
    return nets


def _macro(circuit, gds_path, rules):
    name = circuit.name
    layout, cell = _read(circuit, gds_path)
    dbu = layout.dbu
    box = _boundary(layout, cell, rules)
    pins, metal = _pins(layout, cell, circuit, rules)
    nets = _nets(layout, cell, circuit, rules, pins)

    # header
    lines = [f"MACRO {name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(box.width(), dbu, name)} BY {_um(box.height(), dbu, name)} ;",
             "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]

    # pins
    covered = db.Region()
    for port in circuit.ports:
        direction = circuit.directions.get(port)
        if direction not in DIRECTIONS:
            raise LefError(f"{name}: port {port} has direction {direction!r}, not one of I, O, B")
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[direction]} ;",
                  f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {r} ;" for r in _rectangles(nets[port], dbu, name, f"pin {port}")]
        lines += ["    END", f"  END {port}"]
        covered += nets[port]

    # obstruction, the metal of the nets without a port
    obstruction = _rectangles(metal - covered, dbu, name, "Metal1")
    if obstruction:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {r} ;" for r in obstruction]
        lines.append("  END")

    lines.append(f"END {name}")
    return lines


def write_lef(cells, path, rules=None):
    """Write one LEF abstract of all cells, in the order given."""
    if rules is None:
        rules = rule_table.load()
    if not cells:
        raise LefError(f"{path}: no cells to write")
    names = [circuit.name for circuit, _ in cells]
    for name in names:
        if names.count(name) > 1:
            raise LefError(f"{name}: the cell is listed twice")

    lines = ["# Generated by dotgen from the drawn layouts; do not edit.",
             "",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             ""]
    for circuit, gds_path in cells:
        lines += _macro(circuit, gds_path, rules)
        lines.append("")
    lines.append("END LIBRARY")

    # write only once every cell has passed
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
