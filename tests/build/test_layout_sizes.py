# Drawn width and device sizes against the description

import klayout.db as db
import pytest

from dotgen import ROOT, circuits, plans, rules as rule_table
from dotgen.cli import drawn
from dotgen.place import Placement
from dotgen.sizes import described, differences, extracted

CELLS = [cell["name"] for cell in drawn()]


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.mark.parametrize("name", CELLS)
def test_width_is_the_placement(name, rules):
    cell = next(c for c in drawn() if c["name"] == name)
    placement = Placement(circuits.build(cell, rules), plans.build(cell), rules)
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    boundary = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*rules.layer("prBoundary"))))
    width = boundary.bbox().width() * layout.dbu
    print(f"{name}: {width:.2f} um drawn, {placement.sites} sites placed")
    assert width == pytest.approx(placement.width)
    assert placement.sites == round(width / rules.row("site"))


@pytest.mark.parametrize("name", CELLS)
def test_device_sizes_are_described(name, rules):
    cell = next(c for c in drawn() if c["name"] == name)
    drawn_sizes = extracted(ROOT / "build" / "extracted" / f"{name}.spice", name)
    lines = differences(drawn_sizes, described(circuits.build(cell, rules)))
    for line in lines:
        print(line)
    assert lines == []
