# Plan tests

import re

import pytest

from dotgen.circuit import Circuit
from dotgen.circuits import ncdff as circuit_ncdff
from dotgen.draw import Geometry, Layout, PlanError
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
    return {"columns": list(plan["columns"]), "tracks": dict(plan["tracks"]),
            "pins": dict(plan["pins"])}


def with_width(circuit, name, width):
    """Build a copy of the circuit with one device's width changed."""
    copied = Circuit(circuit.name, list(circuit.ports), dict(circuit.directions))
    for d in circuit.devices:
        copied.add(d.name, d.kind, d.drain, d.gate, d.source, width if d.name == name else d.w, d.l)
    return copied


def column_of(plan, name):
    for number, column in enumerate(plan["columns"], start=1):
        if isinstance(column, tuple) and name in column:
            return number
    raise AssertionError(f"{name} is in no column")


def refused(circuit, plan, rules, column=None):
    with pytest.raises(PlanError) as caught:
        Layout(circuit, plan, rules)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert CELL in message
    if column is not None:
        assert f"column {column}:" in message, f"column {column} not named"
    return message


def table_with(tmp_path, old, new):
    text = DEFAULT_PATH.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {DEFAULT_PATH}"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# the real plan

def test_every_device_once():
    plan, circuit = real_plan(), flop()
    placed = [name for column in plan["columns"] if isinstance(column, tuple)
              for name in column if name is not None]
    print(f"{CELL}: {len(placed)} devices placed in {len(plan['columns'])} columns")
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(d.name for d in circuit.devices)


def test_real_plan_passes(rules):
    layout = Layout(flop(), real_plan(), rules)
    print(f"{CELL}: {len(layout.gates)} gate columns, {layout.width:.2f} um wide")
    assert layout.width > 0


# overlapping tracks

@pytest.mark.parametrize("tracks", [{"ckg": 2, "ckgb": 2}, {"ckgb": 2, "ckg": 2}])
def test_overlapping_track(rules, tracks):
    plan = real_plan()
    plan["tracks"] = tracks
    print(f"tracks {tracks}")
    message = refused(flop(), plan, rules, column=column_of(plan, "MP_k"))
    assert "ckg " in message and "ckgb" in message


def test_one_net_per_track_passes(rules):
    plan = real_plan()
    plan["tracks"] = {"ckg": 2, "ckgb": 3}
    Layout(flop(), plan, rules)


def test_overlap_from_contact_names_plan_column(rules):
    # the later net starts on a contact slot, so the column beside it is named
    plan = real_plan()
    placed = Layout(flop(), plan, rules)
    start = max(placed._span("db")[0], placed._span("m1")[0])
    assert placed.slots[start].kind == "sd"
    beside = {placed.slots[start - 1].column, placed.slots[start + 1].column}
    plan["tracks"] = {"m1": 2, "db": 2}
    message = refused(flop(), plan, rules)
    named = int(re.search(r"column (\d+):", message).group(1))
    print(f"  names column {named}: {plan['columns'][named - 1]!r}")
    assert named in beside, f"column {named} is not beside the overlap"


# columns that do not fit

@pytest.mark.parametrize("width", [0.42, 0.305, 0.295])
def test_device_width(rules, width):
    plan = real_plan()
    print(f"MP_xa {width} um wide")
    message = refused(with_width(flop(), "MP_xa", width), plan, rules,
                      column=column_of(plan, "MP_xa"))
    assert "MP_xa" in message


def test_pmos_on_nmos_side(rules):
    plan = real_plan()
    number = plan["columns"].index(("MP_cmp", None)) + 1
    plan["columns"][number - 1] = (None, "MP_cmp")
    refused(flop(), plan, rules, column=number)


def test_nmos_on_pmos_side(rules):
    plan = real_plan()
    number = plan["columns"].index((None, "MN_kl")) + 1
    plan["columns"][number - 1] = ("MN_kl", None)
    refused(flop(), plan, rules, column=number)


def test_column_not_a_pair(rules):
    plan = real_plan()
    plan["columns"][1] = "MP_cmp"
    refused(flop(), plan, rules, column=2)


# devices named wrongly

def test_unknown_device(rules):
    plan = real_plan()
    number = plan["columns"].index(("MP_cmp", None)) + 1
    plan["columns"][number - 1] = ("MP_nothing", None)
    message = refused(flop(), plan, rules, column=number)
    assert "MP_nothing" in message


def test_device_twice(rules):
    plan = real_plan()
    plan["columns"].append(("MP_din", None))
    message = refused(flop(), plan, rules, column=len(plan["columns"]))
    assert "MP_din" in message


def test_device_left_out(rules):
    plan = real_plan()
    plan["columns"].remove(("MP_xb", "MN_xb"))
    message = refused(flop(), plan, rules)
    assert "MP_xb" in message and "MN_xb" in message


# breaks

def test_break_removed(rules):
    # the break before the master separates ckg from db
    plan = real_plan()
    position = [k for k, c in enumerate(plan["columns"], start=1) if c == "break"][-1]
    del plan["columns"][position - 1]
    print(f"break {position} removed")
    message = refused(flop(), plan, rules, column=position)
    assert "break" in message


def test_break_between_shared_rails_may_go(rules):
    # both sides of the first break meet on VDD and VSS
    plan = real_plan()
    position = [k for k, c in enumerate(plan["columns"], start=1) if c == "break"][0]
    del plan["columns"][position - 1]
    Layout(flop(), plan, rules)


# pins

def pin_lengths(layout):
    g = layout.geometry
    return {net: layout.slots[b].x - layout.slots[a].x + g.metal
            for net, (_, a, b) in layout.pins.items()}


def test_short_pin(rules):
    plan = real_plan()
    plan["pins"]["CLK"] = (1, "MP_ck", "MP_ck")
    message = refused(flop(), plan, rules)
    assert "pin CLK" in message


def test_pin_length_limit(rules, tmp_path):
    lengths = pin_lengths(Layout(flop(), real_plan(), rules))
    least = round(min(lengths.values()), 3)
    print(f"pin lengths {lengths}, least {least}")
    assert least >= rules.drawing("pin_length")

    # at the limit
    at = load(table_with(tmp_path, "pin_length = 0.96 ", f"pin_length = {least:.3f} "))
    Layout(flop(), real_plan(), at)

    # just past it
    past = load(table_with(tmp_path, "pin_length = 0.96 ", f"pin_length = {least + at.grid:.3f} "))
    message = refused(flop(), real_plan(), past)
    assert "shorter" in message


def test_pin_not_a_port(rules):
    plan = real_plan()
    plan["pins"]["ckg"] = (2, "MP_ckg", "MP_tgm")
    message = refused(flop(), plan, rules)
    assert "ckg" in message


def test_pins_missing(rules):
    plan = real_plan()
    del plan["pins"]
    message = refused(flop(), plan, rules)
    assert "no pin" in message


# tracks outside the channel

def test_track_outside_channel(rules):
    count = len(Geometry(rules).tracks)
    for track in (count, -1):
        plan = real_plan()
        plan["tracks"] = {"ckg": track}
        print(f"ckg on track {track} of {count}")
        message = refused(flop(), plan, rules)
        assert "outside the channel" in message


def test_last_track_passes(rules):
    plan = real_plan()
    plan["tracks"] = {"ckg": len(Geometry(rules).tracks) - 1}
    Layout(flop(), plan, rules)


# diffusion contacts

def diffusion_nodes(layout):
    """Each side's diffusion pieces as (side, nets, slots), cut only by a gate on that side."""
    nodes = []
    for side, index in (("p", 1), ("n", 2)):
        cut = {gate[0] for gate in layout.gates if gate[index] is not None}
        for first, last in layout.runs[side]:
            pieces = [[]]
            for slot in range(first, last + 1):
                if slot in cut:
                    pieces.append([])
                elif layout.slots[slot].kind == "sd" and slot in layout.sd_net[side]:
                    pieces[-1].append(slot)
            for slots in pieces:
                if slots:
                    nodes.append((side, {layout.sd_net[side][s] for s in slots}, slots))
    return nodes


def uncontacted(layout):
    """Diffusion nodes whose net reaches a rail, gate, port or other node, yet have no contact."""
    top = len(layout.geometry.rows) - 1
    contacted = {(slot, row) for slot, row, _ in layout.contacts}
    gate_nets = {d.gate for d in layout.circuit.devices}
    nodes = diffusion_nodes(layout)
    count = {}
    for _, nets, _ in nodes:
        assert len(nets) == 1, f"one diffusion node carries {sorted(nets)}"
        net = next(iter(nets))
        count[net] = count.get(net, 0) + 1
    faults = []
    for side, nets, slots in nodes:
        net = next(iter(nets))
        row = top if side == "p" else 0
        shared = (net in ("VDD", "VSS") or net in gate_nets
                  or net in layout.circuit.ports or count[net] > 1)
        if shared and not any((slot, row) in contacted for slot in slots):
            faults.append(f"{side} slots {slots} ({net})")
    return faults


def joined(circuit):
    """A copy with pu renamed ckgb on MP_ck and MP_cmp."""
    copied = Circuit(circuit.name, list(circuit.ports), dict(circuit.directions))
    for d in circuit.devices:
        drain = "ckgb" if d.drain == "pu" else d.drain
        source = "ckgb" if d.source == "pu" else d.source
        copied.add(d.name, d.kind, drain, d.gate, source, d.w, d.l)
    return copied


def test_real_plan_contacts(rules):
    faults = uncontacted(Layout(flop(), real_plan(), rules))
    print(f"uncontacted: {faults or 'none'}")
    assert faults == []


def test_removed_contact_is_caught(rules):
    # plant the missing contact
    layout = Layout(flop(), real_plan(), rules)
    dropped = next(c for c in layout.contacts if c[2] == "ckgb")
    layout.contacts.remove(dropped)
    faults = uncontacted(layout)
    print(f"dropped {dropped}: {faults}")
    side = "p" if dropped[1] else "n"
    assert len(faults) == 1 and faults[0].startswith(side) and faults[0].endswith("(ckgb)")
    assert str(dropped[0]) in faults[0]


def test_joined_source_drain_contacted(rules):
    # MP_cmp with ckgb on both sides, as the R5 patch makes it
    layout = Layout(joined(flop()), real_plan(), rules)
    print("ckgb slots p:", sorted(s for s, n in layout.sd_net["p"].items() if n == "ckgb"))
    faults = uncontacted(layout)
    print(f"uncontacted: {faults or 'none'}")
    assert faults == []


# rule table

def test_slot_pitch_too_small(tmp_path):
    for value in ("0.30", "0.39"):
        path = table_with(tmp_path, "slot_pitch = 0.48 ", f"slot_pitch = {value} ")
        with pytest.raises(PlanError) as caught:
            Geometry(load(path))
        print(f"slot_pitch {value}: {caught.value}")
        assert str(caught.value).startswith("rule table:")
        assert "slot_pitch" in str(caught.value)


def test_slot_pitch_at_limit(tmp_path):
    # poly/2 + Gat_b + pad/2 = 0.065 + 0.18 + 0.15
    path = table_with(tmp_path, "slot_pitch = 0.48 ", "slot_pitch = 0.395 ")
    Geometry(load(path))
