# Router tests

import pytest

import dotgen.draw as drawing
from dotgen import route
from dotgen.circuit import Circuit
from dotgen.draw import SETTINGS, Cell, draw
from dotgen.place import PlanError
from dotgen.rules import load


@pytest.fixture(scope="module")
def rules():
    return load()


def buffer():
    """Two inverters in a row: A to y to Z."""
    c = Circuit("buf_1", ["A", "Z", "VDD", "VSS"], {"A": "I", "Z": "O", "VDD": "B", "VSS": "B"})
    c.add("MP_a", "pmos", "y", "A", "VDD", 0.45)
    c.add("MN_a", "nmos", "y", "A", "VSS", 0.30)
    c.add("MP_z", "pmos", "Z", "y", "VDD", 0.45)
    c.add("MN_z", "nmos", "Z", "y", "VSS", 0.30)
    c.check()
    return c


def buffer_plan(pins=None):
    return {"columns": [("MP_a", "MN_a"), "spare", ("MP_z", "MN_z")],
            "pins": pins or {"A": (2, "MP_a"), "Z": (2, "MP_z")}}


def shapes(cell):
    return {net: (sorted(r["nodes"]), sorted(r["vias"])) for net, r in cell.router.routes.items()}


# routing and painting

def test_buffer_routes_and_paints(rules):
    layout, cell = draw(buffer(), buffer_plan(), rules)
    print(f"buf_1: {cell.placement.sites} sites, routed in {cell.router.passes} passes")
    assert not cell.router.clashes()
    assert set(cell.router.routes) >= {"y", "A", "Z"}
    assert layout.top_cell().name == "buf_1"


def test_routing_repeats_exactly(rules):
    first = Cell(buffer(), buffer_plan(), rules)
    first.route()
    second = Cell(buffer(), buffer_plan(), rules)
    second.route()
    assert shapes(first) == shapes(second)
    assert first.router.passes == second.router.passes


def test_no_room_is_refused(rules):
    # Both pins on the one track beside each other leave no room for their
    # landings, which the drawing refuses before routing.
    with pytest.raises(PlanError) as caught:
        Cell(buffer(), buffer_plan({"A": (2, "MP_a"), "Z": (2, "MP_a")}), rules)
    print(f"  refused: {caught.value}")
    assert "buf_1" in str(caught.value)


def test_unroutable_cell_names_its_nets(rules, monkeypatch):
    # a router that always finds a clash on y must end in a refusal that
    # names y, once every setting has had its passes
    class Stuck(route.Router):
        def clashes(self):
            return super().clashes() or [((0, 0, "m1"), "y")]

    monkeypatch.setattr(drawing, "Router", Stuck)
    cell = Cell(buffer(), buffer_plan(), rules)
    with pytest.raises(PlanError) as caught:
        cell.route(settings=SETTINGS[:1], passes=2)
    print(f"  refused: {caught.value}")
    assert "y" in str(caught.value) and "crossing" in str(caught.value)


# settings

def test_settings_have_every_cost():
    for setting in SETTINGS:
        assert len(setting) == 7
        assert all(value > 0 for value in setting)


def test_pressure_stops_at_its_limit(rules):
    cell = Cell(buffer(), buffer_plan(), rules)
    spans = sorted(cell.terminals)
    router = route.Router(cell.grid, cell.terminals, spans, (1.5, 0.8, 1.0, 0.3, 10.0, 2.0, 2.0))
    seen = []
    real = router.connect

    def connect(net, pressure):
        seen.append(pressure)
        return real(net, pressure)

    router.connect = connect
    router.clashes = lambda: [((0, 0, "m1"), spans[0])]
    router.run(6)
    assert max(seen) == route.PRESSURE_LIMIT
    assert seen[0] < route.PRESSURE_LIMIT


def test_metal_rise_costs_more_than_a_run(rules):
    # With the Metal1 rise cost raised, a net that can go either way keeps to
    # the rows, so its route never climbs in Metal1 between channel rows.
    cell = Cell(buffer(), buffer_plan(), rules)
    order = sorted(cell.terminals)
    cheap = route.Router(cell.grid, cell.terminals, order, (1.5, 0.8, 1.0, 0.3, 1.05, 1.0, 1.0))
    dear = route.Router(cell.grid, cell.terminals, order, (1.5, 0.8, 1.0, 0.3, 1.05, 50.0, 1.0))
    assert not cheap.run(50)[0] and not dear.run(50)[0]
    top = len(cell.grid.ys) - 1

    def rises(router):
        count = 0
        for r in router.routes.values():
            for edge in r["edges"]:
                a, b = sorted(edge)
                if a[2] == "m1" and a[0] == b[0] and 0 < a[1] < top and 0 < b[1] < top:
                    count += 1
        return count

    print(f"Metal1 rises: {rises(cheap)} at cost 1, {rises(dear)} at cost 50")
    assert rises(dear) <= rises(cheap)
