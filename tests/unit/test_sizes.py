# Size comparison tests

import pytest

from dotgen import ROOT
from dotgen.bench import BenchError
from dotgen.circuit import Circuit
from dotgen.sizes import described, differences, extracted

CASES = ROOT / "tests" / "cases" / "sizes"


def inverter(n=0.6, p=0.75):
    circuit = Circuit("cell", ["A", "Y", "VDD", "VSS"], {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"})
    circuit.add("MN", "nmos", "Y", "A", "VSS", n)
    circuit.add("MP", "pmos", "Y", "A", "VDD", p)
    return circuit


def test_fingers_add_up():
    drawn = extracted(CASES / "fingers.spice", "cell")
    print(drawn)
    assert differences(drawn, described(inverter())) == []


@pytest.mark.parametrize("n", [0.605, 0.595])
def test_half_a_percent_passes(n):
    assert differences(extracted(CASES / "fingers.spice", "cell"), described(inverter(n=n))) == []


@pytest.mark.parametrize("n", [0.61, 0.59])
def test_just_past_the_tolerance(n):
    lines = differences(extracted(CASES / "fingers.spice", "cell"), described(inverter(n=n)))
    print(lines)
    assert len(lines) == 1 and "nmos" in lines[0]


def test_missing_and_extra_devices():
    circuit = inverter()
    circuit.add("MX", "nmos", "Y", "Y", "VSS", 0.3)
    lines = differences(extracted(CASES / "fingers.spice", "cell"), described(circuit))
    print(lines)
    assert len(lines) == 1 and "0 um drawn" in lines[0]
    lines = differences(described(circuit), extracted(CASES / "fingers.spice", "cell"))
    assert len(lines) == 1 and "0 um described" in lines[0]


def test_garbled_netlist():
    with pytest.raises(BenchError, match="without w or l"):
        extracted(CASES / "garbled.spice", "cell")


def test_missing_netlist_or_cell(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        extracted(tmp_path / "none.spice", "cell")
    with pytest.raises(BenchError, match="no complete"):
        extracted(CASES / "fingers.spice", "other")
