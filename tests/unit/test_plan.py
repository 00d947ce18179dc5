# Plan and placement tests

import pytest

from dotgen import circuits, plans
from dotgen.circuit import Circuit, CircuitError
from dotgen.circuits import ncdff as circuit_ncdff
from dotgen.draw import Cell
from dotgen.place import Finger, Geometry, PlanError, Placement, fingers_of, orient
from dotgen.plans import ncdff as plan_ncdff
from dotgen.rules import DEFAULT_PATH, load

CELL = "dotgen_ncdff_1"


@pytest.fixture(scope="module")
def rules():
    return load()


def flop():
    return circuit_ncdff.build(CELL)


def real_plan():
    plan = plan_ncdff.plan(1)
    return {"columns": list(plan["columns"]), "pins": dict(plan["pins"])}


def refused(circuit, plan, rules, column=None):
    with pytest.raises(PlanError) as caught:
        Placement(circuit, plan, rules)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert circuit.name in message
    if column is not None:
        assert f"column {column}:" in message, f"column {column} not named"
    return message


def chain(*devices, name="chain"):
    """A circuit of NMOS devices given as (name, drain, gate, source, w)."""
    circuit = Circuit(name, ["A", "B", "VDD", "VSS"], {"A": "I", "B": "I", "VDD": "B", "VSS": "B"})
    for device, drain, gate, source, w in devices:
        circuit.add(device, "nmos", drain, gate, source, w)
    return circuit


def table_with(tmp_path, old, new):
    text = DEFAULT_PATH.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {DEFAULT_PATH}"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def strips(placement, side):
    return [[(n.net, n.contact) for n in strip.nodes] for strip in placement.strips[side]]


# the real plan

@pytest.mark.parametrize("entry", [
    {"name": "dotgen_ncdff_1", "style": "nc2mos", "drive": 1, "reset": False, "bits": 1},
    {"name": "dotgen_ncdffr_1", "style": "nc2mos", "drive": 1, "reset": True, "bits": 1},
    {"name": "dotgen_gdlhq_1", "style": "latch_high", "drive": 1, "reset": False, "bits": 1}],
    ids=lambda entry: entry["name"])
def test_every_device_once(entry):
    plan, circuit = plans.build(entry), circuits.build(entry)
    placed = [name for column in plan["columns"] if isinstance(column, tuple)
              for name in column if name not in (None, "cut")]
    print(f"{entry['name']}: {len(placed)} devices placed in {len(plan['columns'])} columns")
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(d.name for d in circuit.devices)


def test_real_plan_places(rules):
    placement = Placement(flop(), real_plan(), rules)
    site = rules.row("site")
    print(f"{CELL}: {len(placement.columns)} columns, {placement.sites} sites")
    assert placement.sites * site == pytest.approx(placement.width)
    xs = [c.x for c in placement.columns]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


# diffusion order

def test_chain_shares_every_node():
    # A series chain in any orientation ends up on one strip
    devices = [("M1", "x", "A", "VSS", 0.3), ("M2", "x", "B", "y", 0.3), ("M3", "VSS", "A", "y", 0.3)]
    fingers = [Finger(d[0], dev, "n", 0.3, 0.13) for d, dev in zip(devices, chain(*devices).devices)]
    nets = orient(fingers)
    print(f"orientation {nets}")
    assert [left for left, _ in nets[1:]] == [right for _, right in nets[:-1]]


def test_pair_that_cannot_share():
    devices = [("M1", "x", "A", "VSS", 0.3), ("M2", "y", "B", "z", 0.3)]
    fingers = [Finger(d[0], dev, "n", 0.3, 0.13) for d, dev in zip(devices, chain(*devices).devices)]
    nets = orient(fingers)
    print(f"orientation {nets}")
    assert nets[0][1] != nets[1][0]


def test_far_apart_fingers_do_not_share():
    devices = [("M1", "x", "A", "VSS", 0.3), ("M2", "VSS", "B", "y", 0.3)]
    fingers = [Finger(d[0], dev, "n", 0.3, 0.13) for d, dev in zip(devices, chain(*devices).devices)]
    assert orient([fingers[0], None, fingers[1]])[0][1] == "VSS"
    nets = orient([fingers[0], None, None, fingers[1]])
    print(f"two empty columns between: {nets}")
    assert nets == [("VSS", "x"), ("y", "VSS")]
    assert orient([fingers[0], fingers[1]], near=lambda a, b: False) == [("VSS", "x"), ("y", "VSS")]


def test_chain_on_one_strip(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "x", "B", "y", 0.3),
                    ("M3", "y", "A", "VSS", 0.3))
    plan = {"columns": [(None, "M1"), (None, "M2"), (None, "M3")], "pins": {}}
    placement = Placement(circuit, plan, rules)
    print(strips(placement, "n"))
    assert strips(placement, "n") == [[("VSS", True), ("x", False), ("y", False), ("VSS", True)]]


def test_uncontacted_node_at_gate_pitch(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "B", "B", "x", 0.3))
    placement = Placement(circuit, {"columns": [(None, "M1"), (None, "M2")], "pins": {}}, rules)
    gap = placement.columns[1].x - placement.columns[0].x
    print(f"uncontacted gate pitch {gap:.3f} um")
    assert gap == pytest.approx(rules.rule("Gat_a") + rules.rule("Gat_b"))


def test_contacted_node_at_slot_pitch(rules):
    # x drives a gate, so the shared node needs a contact
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "B", "x", "x", 0.3))
    placement = Placement(circuit, {"columns": [(None, "M1"), (None, "M2")], "pins": {}}, rules)
    gap = placement.columns[1].x - placement.columns[0].x
    print(f"contacted gate pitch {gap:.3f} um, slot {placement.geometry.slot}")
    assert gap == pytest.approx(2 * placement.geometry.slot)


def test_unequal_widths_keep_the_activ_rules(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "B", "B", "x", 0.5))
    placement = Placement(circuit, {"columns": [(None, "M1"), (None, "M2")], "pins": {}}, rules)
    edges = placement.columns[1].x - placement.columns[0].x - rules.rule("Gat_a")
    print(f"gate edges {edges:.3f} um apart")
    assert edges >= rules.rule("Act_c") + rules.rule("Gat_d") - 1e-9


def test_break_keeps_activ_space(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "y", "B", "z", 0.3))
    placement = Placement(circuit, {"columns": [(None, "M1"), (None, "M2")], "pins": {}}, rules)
    g = placement.geometry
    assert len(placement.strips["n"]) == 2
    right = placement.columns[0].x + 0.065 + g.contact_offset + g.contact_end
    left = placement.columns[1].x - 0.065 - g.contact_offset - g.contact_end
    print(f"Activ ends {right:.3f} and {left:.3f}")
    assert left - right >= rules.rule("Act_b") - 1e-9


def test_cut_side_is_not_passed(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.3), ("M2", "x", "B", "y", 0.3))
    circuit.add("MP1", "pmos", "A", "B", "VDD", 0.3)
    joined = Placement(circuit, {"columns": [(None, "M1"), ("MP1", None), (None, "M2")],
                                 "pins": {}}, rules)
    cut = Placement(circuit, {"columns": [(None, "M1"), ("MP1", "cut"), (None, "M2")],
                              "pins": {}}, rules)
    print(strips(joined, "n"), strips(cut, "n"))
    assert len(joined.strips["n"]) == 1 and len(cut.strips["n"]) == 2


# fingers

def test_wide_device_in_fingers(rules):
    circuit = chain(("M1", "x", "A", "VSS", 1.2))
    placement = Placement(circuit, {"columns": [(None, "M1")], "pins": {}}, rules)
    widths = [f.w for f in placement.fingers()]
    print(f"fingers {widths}")
    assert len(widths) == 2 and sum(widths) == pytest.approx(1.2)
    assert max(widths) <= rules.drawing("nmos_finger_max")
    assert strips(placement, "n") == [[("VSS", True), ("x", True), ("VSS", True)]] or \
        strips(placement, "n") == [[("x", True), ("VSS", True), ("x", True)]]


def test_finger_width_off_grid(rules):
    circuit = chain(("M1", "x", "A", "VSS", 1.203))
    with pytest.raises(PlanError, match="grid"):
        fingers_of(circuit.devices[0], rules.drawing("nmos_finger_max"), rules.grid)


# garbled plans

def test_column_not_a_pair(rules):
    plan = real_plan()
    plan["columns"][1] = "MP_cmp"
    refused(flop(), plan, rules, column=2)


def test_unknown_device(rules):
    plan = real_plan()
    plan["columns"].append(("MP_nothing", None))
    message = refused(flop(), plan, rules, column=len(plan["columns"]))
    assert "MP_nothing" in message


def test_device_twice(rules):
    plan = real_plan()
    plan["columns"].append(("MP_din", None))
    message = refused(flop(), plan, rules, column=len(plan["columns"]))
    assert "MP_din" in message


def test_device_on_wrong_side(rules):
    plan = real_plan()
    number = plan["columns"].index(("MP_ck", "MN_ck")) + 1
    plan["columns"][number - 1] = ("MN_ck", "MP_ck")
    refused(flop(), plan, rules, column=number)


def test_device_left_out(rules):
    plan = real_plan()
    plan["columns"].remove(("MP_xb", "MN_xb"))
    message = refused(flop(), plan, rules)
    assert "MP_xb" in message and "MN_xb" in message


def test_empty_column(rules):
    plan = real_plan()
    plan["columns"].insert(2, ("cut", None))
    refused(flop(), plan, rules, column=3)


def test_no_columns(rules):
    refused(flop(), {"columns": [], "pins": {}}, rules)
    refused(flop(), "columns", rules)


def test_narrow_device(rules):
    circuit = chain(("M1", "x", "A", "VSS", 0.25))
    message = refused(circuit, {"columns": [(None, "M1")], "pins": {}}, rules, column=1)
    assert "contact" in message


# pins

def test_pin_not_a_port(rules):
    plan = real_plan()
    plan["pins"]["ckg"] = (2, "MP_ckg")
    with pytest.raises(PlanError, match="ckg"):
        Cell(flop(), plan, rules)


def test_pin_missing(rules):
    plan = real_plan()
    del plan["pins"]["CLK"]
    with pytest.raises(PlanError, match="CLK has no pin"):
        Cell(flop(), plan, rules)


def test_pin_outside_channel(rules):
    count = len(Geometry(rules).channel)
    for track in (count, -1):
        plan = real_plan()
        plan["pins"]["D"] = (track, "MP_din")
        with pytest.raises(PlanError, match="outside the channel"):
            Cell(flop(), plan, rules)


def test_pin_on_unplaced_device(rules):
    plan = real_plan()
    plan["pins"]["D"] = (1, "MP_none")
    with pytest.raises(PlanError, match="MP_none"):
        Cell(flop(), plan, rules)


def test_pins_too_near(rules):
    plan = real_plan()
    plan["pins"]["D"] = (plan["pins"]["CLK"][0] + 1, plan["pins"]["CLK"][1])
    with pytest.raises(PlanError, match="no room"):
        Cell(flop(), plan, rules)


# rule table

def test_finger_limit_below_a_contact(tmp_path):
    path = table_with(tmp_path, "nmos_finger_max = 0.61 ", "nmos_finger_max = 0.295 ")
    with pytest.raises(PlanError, match="nmos_finger_max"):
        Geometry(load(path))


def test_row_widths_too_wide(tmp_path):
    path = table_with(tmp_path, "pmos_row_width = 0.30 ", "pmos_row_width = 1.80 ")
    with pytest.raises(PlanError, match="rule table"):
        Geometry(load(path))


# the reset cell

RESET_CELL = "dotgen_ncdffr_1"


def reset_flop():
    return circuit_ncdff.build(RESET_CELL, reset=True)


def reset_plan():
    plan = plan_ncdff.plan(1, reset=True)
    return {"columns": list(plan["columns"]), "pins": dict(plan["pins"])}


def test_reset_plan_places_every_device_once(rules):
    plan, circuit = reset_plan(), reset_flop()
    placed = [name for column in plan["columns"] if isinstance(column, tuple)
              for name in column if name not in (None, "cut")]
    placement = Placement(circuit, plan, rules)
    print(f"{RESET_CELL}: {len(placed)} devices in {len(plan['columns'])} columns, "
          f"{placement.sites} sites")
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(d.name for d in circuit.devices)
    assert placement.sites * rules.row("site") == pytest.approx(placement.width)


def test_reset_plan_keeps_the_plain_plan():
    plain = plan_ncdff.plan(1)
    reset = plan_ncdff.plan(1, reset=True)
    kept = [column for column in reset["columns"]
            if column != "spare" and not set(column) & {"MP_rin", "MN_rm", "MN_rs", "MP_rck"}]
    print(f"plain {len(plain['columns'])} columns, reset {len(reset['columns'])}")
    assert kept == [column for column in plain["columns"] if column != "spare"]
    devices = {pin: device for pin, (_, device) in reset["pins"].items()}
    assert devices == {**{pin: device for pin, (_, device) in plain["pins"].items()},
                       "RESET_B": "MP_rin"}


def test_reset_stack_on_one_strip(rules):
    placement = Placement(reset_flop(), reset_plan(), rules)
    stack = next(strip for strip in placement.strips["p"]
                 if any(f.device.name == "MP_rck" for f in strip.fingers))
    nodes = [(n.net, n.contact) for n in stack.nodes]
    print(f"stack strip {nodes}")
    assert [f.device.name for f in stack.fingers] == ["MP_cmp", "MP_rck", "MP_ck"]
    assert nodes == [("ckgb", True), ("pr", False), ("pu", False), ("VDD", True)]


def test_reset_pins(rules):
    cell = Cell(reset_flop(), reset_plan(), rules)
    print(f"pins {sorted(cell.pins)}")
    assert sorted(cell.pins) == ["CLK", "D", "Q", "RESET_B"]


def test_reset_pin_missing(rules):
    plan = reset_plan()
    del plan["pins"]["RESET_B"]
    with pytest.raises(PlanError, match="RESET_B has no pin"):
        Cell(reset_flop(), plan, rules)


def test_reset_device_left_out(rules):
    plan = reset_plan()
    plan["columns"].remove((None, "MN_rs"))
    message = refused(reset_flop(), plan, rules)
    assert "MN_rs" in message


def test_reset_plan_on_plain_cell(rules):
    # the plain circuit has none of the reset devices
    message = refused(flop(), reset_plan(), rules)
    assert "MP_rin" in message


def test_more_bits_refused():
    with pytest.raises(CircuitError, match="one-bit"):
        plan_ncdff.plan(1, reset=True, bits=2)
