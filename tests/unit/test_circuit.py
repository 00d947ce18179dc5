# Circuit description tests

import itertools
import re

import pytest

from dotgen.circuit import Circuit, CircuitError, cdl
from dotgen.circuits import ncdff
from circuit_copies import copy_with

CELL = "dotgen_ncdff_1"
PORTS = ["Q", "CLK", "D", "VDD", "VSS"]
KIT_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COMPARATOR = {"MP_xa", "MN_xa", "MP_xb", "MN_xb"}
SIZE = re.compile(r"^(w|l)=(\d+\.\d\d)n$")


def flop(sizes=None):
    return ncdff.build(CELL, sizes=sizes)


def parse_cdl(text):
    """Return the subcircuit line's words and each device line's words by name."""
    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    devices = {}
    for line in lines[1:]:
        if line.startswith("*") or line.startswith(".ENDS"):
            continue
        words = line.split()
        assert words[0] not in devices, f"{words[0]} listed twice in the CDL"
        devices[words[0]] = words
    assert lines[-1] == ".ENDS"
    return header, devices


# switch-level comparator check
def comparator_faults(circuit):
    """For each (D, Q), compb must be passed XOR(db, Q) from db or dbb."""
    faults = []
    touching = [d for d in circuit.devices if "compb" in (d.drain, d.source)]
    for d_value, q_value in itertools.product((0, 1), repeat=2):
        db = 1 - d_value
        values = {"VDD": 1, "VSS": 0, "D": d_value, "Q": q_value,
                  "db": db, "dbb": 1 - db, "s2": 1 - q_value}
        want = db ^ q_value
        passed = []
        for device in touching:
            if device.gate not in values:
                faults.append(f"D={d_value} Q={q_value}: {device.name} gate on {device.gate}, "
                              f"which is not known here")
                continue
            gate = values[device.gate]
            on = gate == 1 if device.kind == "nmos" else gate == 0
            if not on:
                continue
            other = device.source if device.drain == "compb" else device.drain
            if other not in ("db", "dbb"):
                faults.append(f"D={d_value} Q={q_value}: {device.name} joins compb to {other}")
                continue
            passed.append((device.name, values[other]))
        got = {value for _, value in passed}
        if not passed:
            faults.append(f"D={d_value} Q={q_value}: compb floats")
        elif got != {want}:
            faults.append(f"D={d_value} Q={q_value}: compb gets {sorted(got)} from "
                          f"{[n for n, _ in passed]}, not {want}")
    return faults


# the CDL

def test_cdl_lists_every_device():
    circuit = flop()
    header, devices = parse_cdl(cdl(circuit))
    print(f"{CELL}: {len(circuit.devices)} devices in the description, {len(devices)} in the CDL")
    assert header == [".SUBCKT", CELL] + PORTS
    assert set(devices) == {d.name for d in circuit.devices}
    for d in circuit.devices:
        words = devices[d.name]
        assert words[1:5] == [d.drain, d.gate, d.source, "VDD" if d.kind == "pmos" else "VSS"]
        assert words[5] == KIT_MODELS[d.kind], f"{d.name}: model {words[5]}"
        sizes = {}
        for word in words[6:]:
            found = SIZE.match(word)
            if found:
                sizes[found.group(1)] = float(found.group(2))
        assert sizes == {"w": pytest.approx(d.w * 1000), "l": pytest.approx(d.l * 1000)}, \
            f"{d.name}: sizes {words[6:]}"


def test_cdl_sizes_in_kit_form():
    text = cdl(flop(sizes={"MN_din": (0.42, 0.13), "MP_kl": (0.30, 1.00)}))
    line = next(line for line in text.splitlines() if line.startswith("MN_din "))
    print(line)
    assert "sg13_lv_nmos" in line and " w=420.00n l=130.00n" in line
    line = next(line for line in text.splitlines() if line.startswith("MP_kl "))
    print(line)
    assert "sg13_lv_pmos" in line and " w=300.00n l=1000.00n" in line
    assert "*.PININFO Q:O CLK:I D:I VDD:B VSS:B" in text


def test_inner_nets_exist():
    nets = flop().nets()
    print(f"nets: {' '.join(nets)}")
    for net in ("db", "compb", "ckgb", "ckg"):
        assert net in nets


def test_compb_driven_only_by_comparator():
    drivers = {d.name for d in flop().devices if "compb" in (d.drain, d.source)}
    print(f"compb drivers: {sorted(drivers)}")
    assert drivers == COMPARATOR


# comparator logic

def test_comparator_is_xor():
    faults = comparator_faults(flop())
    print(f"comparator: {faults or 'XOR(db, Q) for every (D, Q)'}")
    assert faults == []


def test_comparator_order_does_not_matter():
    circuit = flop()
    circuit.devices.reverse()
    assert comparator_faults(circuit) == []


def test_swapped_gate_is_caught():
    # plant the swapped gate
    planted = copy_with(flop(), "MN_xa", gate="Q")
    faults = comparator_faults(planted)
    print("MN_xa gated by Q:", *faults, sep="\n  ")
    assert faults
    assert any("MN_xa" in fault for fault in faults)


def test_missing_pass_gate_is_caught():
    circuit = flop()
    circuit.devices = [d for d in circuit.devices if d.name not in ("MP_xa", "MN_xa")]
    faults = comparator_faults(circuit)
    print("MP_xa and MN_xa removed:", *faults, sep="\n  ")
    assert [f for f in faults if "floats" in f] == ["D=0 Q=0: compb floats", "D=1 Q=0: compb floats"]


def test_wrong_source_is_caught():
    planted = copy_with(flop(), "MN_xb", source="VSS")
    faults = comparator_faults(planted)
    print("MN_xb from VSS:", *faults, sep="\n  ")
    assert any("joins compb to VSS" in fault for fault in faults)


def test_unknown_gate_net_is_caught():
    planted = copy_with(flop(), "MP_xb", gate="m2")
    faults = comparator_faults(planted)
    print("MP_xb gated by m2:", *faults, sep="\n  ")
    assert any("not known" in fault for fault in faults)


def test_no_comparator_is_caught():
    circuit = flop()
    circuit.devices = [d for d in circuit.devices if d.name not in COMPARATOR]
    assert len(comparator_faults(circuit)) == 4


# refused descriptions

def small():
    c = Circuit("small", ["A", "Y", "VDD", "VSS"],
                {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"})
    c.add("MP", "pmos", "Y", "A", "VDD", 0.30)
    c.add("MN", "nmos", "Y", "A", "VSS", 0.30)
    return c


def test_small_passes():
    small().check()


def test_unknown_kind():
    with pytest.raises(CircuitError) as caught:
        small().add("MR", "resistor", "Y", "A", "VSS", 0.30)
    print(f"refused: {caught.value}")
    assert "MR" in str(caught.value)


def test_named_twice():
    with pytest.raises(CircuitError) as caught:
        small().add("MN", "nmos", "Y", "A", "VSS", 0.30)
    print(f"refused: {caught.value}")
    assert "MN" in str(caught.value)


def test_floating_gate():
    c = small()
    c.add("MN_f", "nmos", "Y", "nowhere", "VSS", 0.30)
    with pytest.raises(CircuitError) as caught:
        c.check()
    print(f"refused: {caught.value}")
    assert "nowhere" in str(caught.value)


def test_floating_gate_in_cdl():
    c = small()
    c.add("MN_f", "nmos", "Y", "nowhere", "VSS", 0.30)
    with pytest.raises(CircuitError):
        cdl(c)


# the reset cell

RESET_CELL = "dotgen_ncdffr_1"
RESET_PORTS = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
RESET_DEVICES = {"MP_rin", "MN_rin", "MN_rm", "MN_rs", "MN_rck", "MP_rck"}


def reset_flop(sizes=None):
    return ncdff.build(RESET_CELL, reset=True, sizes=sizes)


def reset_state(clk, d):
    """Every gate net in the state that reset is to hold, Q = 0, with the
    master holding and the slave passing."""
    db = 1 - d
    return {"VDD": 1, "VSS": 0, "RESET_B": 0, "RESET": 1, "CLK": clk, "D": d,
            "db": db, "dbb": d, "Q": 0, "s2": 1, "s1": 0, "m2": 0, "m1": 1,
            "ckgb": 0, "ckg": 1, "compb": db}


def reset_faults(circuit, clk, d):
    """Nets that conduct to both rails, or to the rail opposite their value,
    in the reset state; a net without a value only has to avoid both rails."""
    values = reset_state(clk, d)
    rails = ("VDD", "VSS")
    group = {net: net for net in circuit.nets() if net not in rails}

    def root(net):
        while group[net] != net:
            net = group[net]
        return net

    # join the nets on each conducting channel; a rail ends a group
    reaches = []
    for device in circuit.devices:
        if device.gate not in values:
            return [f"CLK={clk} D={d}: {device.name} gate on {device.gate}, which is not known here"]
        if values[device.gate] != (1 if device.kind == "nmos" else 0):
            continue
        ends = [net for net in (device.drain, device.source) if net not in rails]
        if len(ends) == 2:
            group[root(ends[0])] = root(ends[1])
        elif len(ends) == 1:
            reaches.append((ends[0], device.drain if device.drain in rails else device.source))
    driven = {}
    for net, rail in reaches:
        driven.setdefault(root(net), set()).add(rail)
    members = {}
    for net in group:
        members.setdefault(root(net), []).append(net)
    faults = []
    for top, nets in members.items():
        found = driven.get(top, set())
        if len(found) == 2:
            faults.append(f"CLK={clk} D={d}: VDD and VSS meet through {' '.join(sorted(nets))}")
        elif found:
            rail = found.pop()
            level = 1 if rail == "VDD" else 0
            wrong = sorted(net for net in nets if values.get(net, level) != level)
            if wrong:
                faults.append(f"CLK={clk} D={d}: {' '.join(wrong)} driven to {rail}")
    return faults


def all_reset_faults(circuit):
    return [fault for clk, d in itertools.product((0, 1), repeat=2)
            for fault in reset_faults(circuit, clk, d)]


def test_reset_cdl_ports_in_kit_order():
    circuit = reset_flop()
    text = cdl(circuit)
    header, devices = parse_cdl(text)
    print(f"{RESET_CELL}: {len(devices)} devices, ports {' '.join(header[2:])}")
    assert header == [".SUBCKT", RESET_CELL] + RESET_PORTS
    assert "*.PININFO Q:O CLK:I D:I RESET_B:I VDD:B VSS:B" in text
    assert set(devices) == {d.name for d in circuit.devices}
    assert RESET_DEVICES <= set(devices)


def test_reset_adds_only_its_own_devices():
    plain = {d.name: d for d in flop().devices}
    reset = {d.name: d for d in reset_flop().devices}
    added = sorted(set(reset) - set(plain))
    changed = sorted(name for name in plain if reset[name] != plain[name])
    print(f"added {added}, changed {changed}")
    assert set(plain) <= set(reset)
    assert set(added) == RESET_DEVICES

    # the stack is cut between its CLK and compb devices, and the keeper
    # NMOS is longer against the weaker stack
    assert changed == ["MN_kl", "MP_cmp"]
    assert reset["MP_cmp"].source == "pr" and reset["MN_kl"].l > plain["MN_kl"].l


def test_reset_inverter():
    circuit = reset_flop()
    driven = sorted(d.name for d in circuit.devices if "RESET" in (d.drain, d.source))
    print(f"RESET driven by {driven}")
    assert driven == ["MN_rin", "MP_rin"]
    for name in driven:
        device = circuit.device(name)
        assert device.gate == "RESET_B" and {device.drain, device.source} == {"RESET", device.bulk}


def test_reset_stack_order():
    circuit = reset_flop()
    stack = [circuit.device(name) for name in ("MP_ck", "MP_rck", "MP_cmp")]
    nets = [(d.source, d.gate, d.drain) for d in stack]
    print(f"stack from VDD: {nets}")
    assert nets == [("VDD", "CLK", "pu"), ("pu", "RESET", "pr"), ("pr", "compb", "ckgb")]


def test_reset_pulls_each_node_low():
    circuit = reset_flop()
    pulled = {d.drain: d.name for d in circuit.devices
              if d.kind == "nmos" and d.gate == "RESET" and d.source == "VSS"}
    print(f"pulled low by RESET: {pulled}")
    assert set(pulled) == {"m2", "s1", "ckgb"}


def test_reset_state_holds_without_a_fight():
    faults = all_reset_faults(reset_flop())
    print(f"reset state: {faults or 'no rail meets the other, every node at its value'}")
    assert faults == []


def test_reset_pmos_on_reset_b_fights():
    # plant a stack PMOS that stays on during reset
    planted = copy_with(reset_flop(), "MP_rck", gate="RESET_B")
    faults = all_reset_faults(planted)
    print("MP_rck gated by RESET_B:", *faults, sep="\n  ")
    assert faults and all("D=1" in fault and "CLK=0" in fault for fault in faults)
    assert any("VDD and VSS meet" in fault and "ckgb" in fault for fault in faults)


def test_pull_down_on_wrong_node_fights():
    planted = copy_with(reset_flop(), "MN_rm", drain="m1")
    faults = all_reset_faults(planted)
    print("MN_rm on m1:", *faults, sep="\n  ")
    assert len(faults) == 4 and all("m1" in fault for fault in faults)


def test_reset_state_of_plain_cell_is_refused():
    faults = all_reset_faults(flop())
    print("plain cell in the reset state:", *faults, sep="\n  ")
    assert any("VDD and VSS meet" in fault for fault in faults)


def test_unknown_gate_in_reset_state():
    planted = copy_with(reset_flop(), "MN_rs", gate="nowhere")
    with pytest.raises(CircuitError):
        planted.check()
    faults = reset_faults(planted, 0, 0)
    print(f"MN_rs gated by nowhere: {faults}")
    assert faults == ["CLK=0 D=0: MN_rs gate on nowhere, which is not known here"]


def test_reset_cell_in_more_bits_refused():
    with pytest.raises(CircuitError, match="one-bit"):
        ncdff.build("dotgen_ncmbffr2_1", reset=True, bits=2)
