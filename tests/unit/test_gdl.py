# Gated latch description and plan tests

import itertools
import re

import pytest

from dotgen import circuits, plans
from dotgen.circuit import CircuitError, cdl
from dotgen.circuits import gdl as circuit_gdl
from dotgen.place import PlanError, Placement
from dotgen.plans import gdl as plan_gdl
from dotgen.rules import load
from circuit_copies import copy_with

CELL = "dotgen_gdlhq_1"
PORTS = ["Q", "D", "GATE", "VDD", "VSS"]
ENTRY = {"name": CELL, "style": "latch_high", "drive": 1, "reset": False, "bits": 1}
GATING_NETS = {"ckgb", "xa", "xb", "xn", "xp"}
SIZE = re.compile(r"^(w|l)=(\d+\.\d\d)n$")


@pytest.fixture(scope="module")
def rules():
    return load()


def latch(sizes=None):
    return circuit_gdl.build(CELL, sizes=sizes)


def real_plan():
    plan = plan_gdl.plan(1)
    return {"columns": list(plan["columns"]), "pins": dict(plan["pins"])}


# switch-level model of the gating gate
def joined(devices, values, start):
    """Nets that conducting devices join to start."""
    reached = {start}
    grown = True
    while grown:
        grown = False
        for d in devices:
            on = values[d.gate] == 1 if d.kind == "nmos" else values[d.gate] == 0
            if on and (d.drain in reached) != (d.source in reached):
                reached |= {d.drain, d.source}
                grown = True
    return reached


def gating_faults(circuit):
    """For each (GATE, D, Q) with db and m1 settled, ckgb must be pulled to
    NOT(GATE AND (D XOR Q)) by exactly one network."""
    faults = []
    stage = [d for d in circuit.devices if {d.drain, d.source} & GATING_NETS]
    for gate, d_value, q_value in itertools.product((0, 1), repeat=3):
        values = {"VDD": 1, "VSS": 0, "GATE": gate, "D": d_value, "db": 1 - d_value,
                  "Q": q_value, "m1": 1 - q_value}
        unknown = sorted({d.gate for d in stage} - set(values))
        if unknown:
            faults.append(f"gating gate has gates on {', '.join(unknown)}, which are not known here")
            break
        want = 1 - (gate & (d_value ^ q_value))
        nets = joined(stage, values, "ckgb")
        up, down = "VDD" in nets, "VSS" in nets
        where = f"GATE={gate} D={d_value} Q={q_value}"
        if up and down:
            faults.append(f"{where}: ckgb joins VDD and VSS")
        elif not (up or down):
            faults.append(f"{where}: ckgb floats")
        elif up != bool(want):
            faults.append(f"{where}: ckgb pulled to {int(up)}, not {want}")
    return faults


def sharing_faults(circuit):
    """While D equals Q, ckgb must never join the node above the GATE NMOS."""
    faults = []
    stage = [d for d in circuit.devices if {d.drain, d.source} & GATING_NETS]
    gate_nmos = [d for d in stage if d.kind == "nmos" and d.gate == "GATE"]
    if len(gate_nmos) != 1:
        return [f"{len(gate_nmos)} NMOS driven by GATE in the gating gate"]
    inner = {gate_nmos[0].drain, gate_nmos[0].source} - {"VSS", "ckgb"}
    for gate, value in itertools.product((0, 1), repeat=2):
        values = {"VDD": 1, "VSS": 0, "GATE": gate, "D": value, "db": 1 - value,
                  "Q": value, "m1": 1 - value}
        nmos = [d for d in stage if d.kind == "nmos"]
        if joined(nmos, values, "ckgb") & inner:
            faults.append(f"GATE={gate} D=Q={value}: ckgb joins {' '.join(sorted(inner))}")
    return faults


# the description

def test_ports_in_kit_order():
    circuit = latch()
    print(f"{CELL}: ports {' '.join(circuit.ports)}, {len(circuit.devices)} devices")
    assert circuit.ports == PORTS
    assert circuit.directions == {"Q": "O", "D": "I", "GATE": "I", "VDD": "B", "VSS": "B"}


def test_style_is_registered():
    circuit = circuits.build(ENTRY)
    plan = plans.build(ENTRY)
    assert circuit.name == CELL and circuit.ports == PORTS
    assert plan["pins"].keys() == {"Q", "D", "GATE"}


def test_cdl_lists_every_device():
    circuit = latch()
    lines = [line for line in cdl(circuit).splitlines() if line.strip()]
    assert lines[0].split() == [".SUBCKT", CELL] + PORTS
    assert lines[1] == "*.PININFO Q:O D:I GATE:I VDD:B VSS:B"
    devices = {line.split()[0]: line.split() for line in lines[2:-1]}
    assert set(devices) == {d.name for d in circuit.devices}
    for d in circuit.devices:
        words = devices[d.name]
        assert words[1:5] == [d.drain, d.gate, d.source, "VDD" if d.kind == "pmos" else "VSS"]
        sizes = {m.group(1): float(m.group(2)) for m in map(SIZE.match, words[6:]) if m}
        assert sizes == {"w": pytest.approx(d.w * 1000), "l": pytest.approx(d.l * 1000)}


def test_sizes_within_the_kit_range():
    # NMOS 0.30 to 0.74 um, PMOS 0.30 to 1.12 um, all at L = 0.13 um
    for d in latch().devices:
        top = 0.74 if d.kind == "nmos" else 1.12
        assert 0.30 <= d.w <= top, f"{d.name} is {d.w} um wide"
        assert d.l == 0.13, f"{d.name} is {d.l} um long"


def test_input_goes_through_an_inverter():
    # D reaches only gates, so its driver never sees a transmission gate
    circuit = latch()
    channels = [d.name for d in circuit.devices if "D" in (d.drain, d.source)]
    gates = sorted(d.name for d in circuit.devices if d.gate == "D")
    print(f"D gates {gates}")
    assert channels == []
    assert {"MP_din", "MN_din"} <= set(gates)


def test_q_has_its_own_inverter():
    drivers = sorted(d.name for d in latch().devices if "Q" in (d.drain, d.source))
    assert drivers == ["MN_q", "MP_q"]


def test_reset_or_bits_refused():
    with pytest.raises(CircuitError):
        circuit_gdl.build(CELL, reset=True)
    with pytest.raises(CircuitError):
        circuit_gdl.build(CELL, bits=2)
    with pytest.raises(CircuitError):
        plan_gdl.plan(1, reset=True)
    with pytest.raises(CircuitError):
        plan_gdl.plan(1, bits=2)


# the gating gate

def test_gating_gate_is_and_of_xor():
    faults = gating_faults(latch())
    print(f"gating gate: {faults or 'NOT(GATE AND (D XOR Q)) for every input'}")
    assert faults == []


def test_swapped_gate_is_caught():
    planted = copy_with(latch(), "MN_xm", gate="Q")
    faults = gating_faults(planted)
    print("MN_xm gated by Q:", *faults, sep="\n  ")
    assert faults


def test_missing_pullup_is_caught():
    circuit = latch()
    circuit.devices = [d for d in circuit.devices if d.name != "MP_gt"]
    faults = gating_faults(circuit)
    print("MP_gt removed:", *faults, sep="\n  ")
    assert any("floats" in fault for fault in faults)


def test_unknown_gate_net_is_caught():
    planted = copy_with(latch(), "MP_xq", gate="m2")
    faults = gating_faults(planted)
    print("MP_xq gated by m2:", *faults, sep="\n  ")
    assert any("not known" in fault for fault in faults)


def test_gate_nmos_at_vss():
    faults = sharing_faults(latch())
    print(f"charge sharing: {faults or 'ckgb never joins xn while D equals Q'}")
    assert faults == []


def test_gate_nmos_at_ckgb_is_caught():
    # the GATE NMOS moved to the top of the stack, the branches to VSS
    circuit = latch()
    for name, changes in (("MN_gt", dict(drain="ckgb", source="xn")),
                          ("MN_xd", dict(drain="xn")), ("MN_xdb", dict(drain="xn")),
                          ("MN_xm", dict(source="VSS")), ("MN_xq", dict(source="VSS"))):
        circuit = copy_with(circuit, name, **changes)
    assert gating_faults(circuit) == []
    faults = sharing_faults(circuit)
    print("GATE NMOS at ckgb:", *faults, sep="\n  ")
    assert faults == ["GATE=1 D=Q=0: ckgb joins xn", "GATE=1 D=Q=1: ckgb joins xn"]


# the plan

def test_real_plan_places(rules):
    placement = Placement(latch(), real_plan(), rules)
    print(f"{CELL}: {len(placement.columns)} columns, {placement.sites} sites")
    assert placement.sites * rules.row("site") == pytest.approx(placement.width)
    assert placement.sites == 32
    xs = [c.x for c in placement.columns]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


def test_pins_name_placed_devices():
    plan = real_plan()
    placed = {name for column in plan["columns"] if isinstance(column, tuple) for name in column}
    for pin, (track, device) in plan["pins"].items():
        print(f"pin {pin} on track {track} at {device}")
        assert device in placed
    assert set(plan["pins"]) == {p for p in PORTS if p not in ("VDD", "VSS")}


def test_device_left_out_is_refused(rules):
    plan = real_plan()
    plan["columns"] = [c for c in plan["columns"] if c != ("MP_q", "MN_q")]
    with pytest.raises(PlanError) as caught:
        Placement(latch(), plan, rules)
    print(f"refused: {caught.value}")
    assert CELL in str(caught.value) and "MP_q" in str(caught.value)
