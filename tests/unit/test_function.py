# Pin and function descriptions

import pytest

from dotgen.circuit import CircuitError
from dotgen.circuits import function
from dotgen.circuits.function import FUNCTIONS, Function
from dotgen.liberty import power_states

NC2MOS = FUNCTIONS["nc2mos"]
RESET = NC2MOS.with_reset(True)
LATCH = FUNCTIONS["latch_high"]


def test_ports_in_the_kit_order():
    assert NC2MOS.ports == ["Q", "CLK", "D", "VDD", "VSS"]
    assert RESET.ports == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert LATCH.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    assert FUNCTIONS["double"].ports == ["Q", "CLK_N", "D", "VDD", "VSS"]
    assert RESET.directions == {"Q": "O", "CLK": "I", "D": "I", "RESET_B": "I", "VDD": "B",
                                "VSS": "B"}


@pytest.mark.parametrize("style, launch, closing, ignored", [
    ("nc2mos", "rise", "rise", "high"), ("double", "fall", "fall", "low"),
    ("latch_high", "rise", "fall", "low"), ("latch_low", "fall", "rise", "high")])
def test_edges(style, launch, closing, ignored):
    found = FUNCTIONS[style]
    assert (found.launch, found.closing, found.ignored_phase) == (launch, closing, ignored)


@pytest.mark.parametrize("style, arc, setup, hold", [
    ("nc2mos", "rising_edge", "setup_rising", "hold_rising"),
    ("double", "falling_edge", "setup_falling", "hold_falling"),
    ("latch_high", "rising_edge", "setup_falling", "hold_falling"),
    ("latch_low", "falling_edge", "setup_rising", "hold_rising")])
def test_timing_types(style, arc, setup, hold):
    found = FUNCTIONS[style]
    assert [found.timing_type(k) for k in ("arc", "setup", "hold")] == [arc, setup, hold]


def test_liberty_groups():
    assert NC2MOS.liberty_state() == ["    ff (IQ,IQN) {", '      clocked_on : "CLK";',
                                      '      next_state : "D";', "    }"]
    assert RESET.liberty_state()[3] == '      clear : "!RESET_B";'
    assert FUNCTIONS["double"].liberty_state()[1] == '      clocked_on : "!CLK_N";'
    assert LATCH.liberty_state() == ["    latch (IQ,IQN) {", '      enable : "GATE";',
                                     '      data_in : "D";', "    }"]
    assert FUNCTIONS["latch_low"].liberty_state()[1] == '      enable : "!GATE_N";'


def test_power_states_of_the_flop():
    states = power_states(NC2MOS)
    assert (states.equal_high, states.equal_low) == ("D&Q", "!D&!Q")
    assert states.wake == {1: "D&!Q", 0: "!D&Q"}
    assert states.data == {(1, 0): "CLK&!Q", (1, 1): "CLK&Q", (0, 0): "!CLK&!Q",
                           (0, 1): "!CLK&Q"}


def test_power_states_with_reset_and_gate():
    states = power_states(RESET)
    assert states.equal_high == "D&Q&RESET_B"
    assert states.data[(0, 1)] == "!CLK&Q&RESET_B"
    assert RESET.when(CLK=1, D=0, Q=0, RESET_B=0) == "CLK&!D&!Q&!RESET_B"
    assert power_states(LATCH).data[(1, 0)] == "GATE&!Q"


def test_when_of_an_unknown_pin_fails():
    with pytest.raises(CircuitError, match="no pin RESET_B"):
        NC2MOS.when(D=1, RESET_B=1)


def test_verilog_behaviour():
    assert NC2MOS.verilog_behaviour() == ["  always @(posedge CLK)", "    Q <= D;"]
    assert RESET.verilog_behaviour()[0] == "  always @(posedge CLK or negedge RESET_B)"
    assert FUNCTIONS["double"].verilog_behaviour()[0] == "  always @(negedge CLK_N)"
    assert LATCH.verilog_behaviour() == ["  always @*", "    if (GATE)", "      Q = D;"]
    assert FUNCTIONS["latch_low"].verilog_behaviour()[1] == "    if (!GATE_N)"


def test_description_of_a_reset_cell():
    text = RESET.description("dotgen_ncdffr_1")
    assert text.startswith("dotgen_ncdffr_1 is a positive-edge D flip-flop")
    assert text.endswith("RESET_B low clears Q whatever the clock does.")


def test_cell_entries():
    entry = {"name": "dotgen_ncdffr_1", "style": "nc2mos", "reset": True}
    assert function.of(entry).reset
    with pytest.raises(CircuitError, match="dotgen_x_1: style nokit has no pin"):
        function.of({"name": "dotgen_x_1", "style": "nokit", "reset": False})


@pytest.mark.parametrize("kind, active", [("flop", "high"), ("latch", "rise"), ("counter", "rise")])
def test_wrong_kind_or_level_fails(kind, active):
    with pytest.raises(CircuitError, match="cannot be active"):
        Function("odd", kind, "CLK", active, True, "")
