# Liberty writer tests for reset flops and latches

import dataclasses

import pytest

from dotgen import libread
from dotgen.liberty import (CONSTRAINT_SLEWS, DELAY_LOADS, DELAY_SLEWS, QUOTE_LOAD, QUOTE_SLEW,
                            LibertyWriteError, library)
from made_up_cells import (LATCH_CELL, LATCH_FUNCTION, RESET_CELL, RESET_FUNCTION,
                           latch_figures, reset_figures)


def written(figures, corner="typ"):
    return library(corner, [figures])


def cell_of(text, name):
    return libread.cell(libread.parse(text), name)


def timing_types(pin_group):
    return sorted((g.attributes["related_pin"], g.attributes["timing_type"])
                  for g in pin_group.children("timing"))


# the reset flop
def test_reset_cell_groups(made_up):
    cell = cell_of(written(reset_figures(made_up, "typ")), RESET_CELL)
    print("ff:", cell.children("ff")[0].attributes)
    assert cell.children("ff")[0].attributes == {"clocked_on": "CLK", "next_state": "D",
                                                 "clear": "!RESET_B"}
    assert timing_types(libread.pin(cell, "Q")) == [("CLK", "rising_edge"), ("RESET_B", "clear")]
    assert timing_types(libread.pin(cell, "RESET_B")) == [
        ("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width")]
    clear = libread.timing(libread.pin(cell, "Q"), "RESET_B", "clear")
    assert clear.attributes["timing_sense"] == "positive_unate"
    assert [g.kind for g in clear.groups] == ["cell_fall", "fall_transition"]
    pulse = libread.timing(libread.pin(cell, "RESET_B"), "RESET_B", "min_pulse_width")
    assert [g.kind for g in pulse.groups] == ["fall_constraint"]
    for kind in ("recovery_rising", "removal_rising"):
        group = libread.timing(libread.pin(cell, "RESET_B"), "CLK", kind)
        assert [g.kind for g in group.groups] == ["rise_constraint"]
        assert len(libread.table(group, "rise_constraint").values) == len(CONSTRAINT_SLEWS)


def test_reset_cell_states_name_reset(made_up):
    cell = cell_of(written(reset_figures(made_up, "typ")), RESET_CELL)
    leakage = [g.attributes["when"] for g in cell.children("leakage_power")]
    print("leakage states:", leakage)
    assert len(leakage) == 12
    assert "!CLK&!D&!Q&RESET_B" in leakage and "CLK&D&!Q&!RESET_B" in leakage
    clk = libread.pin(cell, "CLK")
    whens = [g.attributes["when"] for g in clk.children("internal_power")]
    assert whens == ["D&Q&RESET_B", "!D&!Q&RESET_B", "D&!Q&RESET_B", "!D&Q&RESET_B"]
    assert libread.pin(cell, "RESET_B").number("rise_capacitance") == 0.00412


def test_reset_figures_read_back(made_up):
    figures = reset_figures(made_up, "typ")
    cell = cell_of(written(figures), RESET_CELL)
    found = libread.flop_timing(cell, RESET_FUNCTION)
    slew, load = DELAY_SLEWS.index(QUOTE_SLEW), DELAY_LOADS.index(QUOTE_LOAD)
    first = CONSTRAINT_SLEWS.index(QUOTE_SLEW)
    print(found)
    assert found["reset_fall"] == figures.reset_fall[slew][load]
    assert found["reset_fall_transition"] == figures.reset_fall_transition[slew][load]
    assert found["recovery"] == figures.recovery[first][first]
    assert found["removal"] == figures.removal[first][first]
    assert found["reset_pulse"] == figures.reset_pulse[first]
    assert found["pulse_low"] == figures.pulse_low[first]


# the latch
def test_latch_cell_groups(made_up):
    cell = cell_of(written(latch_figures(made_up, "typ")), LATCH_CELL)
    assert not cell.children("ff")
    assert cell.children("latch")[0].attributes == {"enable": "GATE", "data_in": "D"}
    q = libread.pin(cell, "Q")
    assert timing_types(q) == [("D", "combinational"), ("GATE", "rising_edge")]
    assert libread.timing(q, "D", "combinational").attributes["timing_sense"] == "positive_unate"
    assert libread.timing(q, "GATE", "rising_edge").attributes["timing_sense"] == "non_unate"
    assert sorted(g.attributes["related_pin"] for g in q.children("internal_power")) == ["D", "GATE"]
    d = libread.pin(cell, "D")
    assert timing_types(d) == [("GATE", "hold_falling"), ("GATE", "setup_falling")]
    assert "nextstate_type" not in d.attributes
    gate = libread.pin(cell, "GATE")
    assert gate.attributes["clock"] == "true"
    pulse = libread.timing(gate, "GATE", "min_pulse_width")
    assert [g.kind for g in pulse.groups] == ["rise_constraint"]
    assert [g.attributes["when"] for g in gate.children("internal_power")] == ["D&Q", "!D&!Q"]
    assert [g.attributes["when"] for g in d.children("internal_power")] == ["!GATE&!Q", "!GATE&Q"]
    leakage = [g.attributes["when"] for g in cell.children("leakage_power")]
    assert len(leakage) == 6 and "GATE&D&!Q" not in leakage and "GATE&D&Q" in leakage


def test_latch_figures_read_back(made_up):
    figures = latch_figures(made_up, "typ")
    cell = cell_of(written(figures), LATCH_CELL)
    found = libread.flop_timing(cell, LATCH_FUNCTION)
    slew, load = DELAY_SLEWS.index(QUOTE_SLEW), DELAY_LOADS.index(QUOTE_LOAD)
    print(found)
    assert found["data_rise"] == figures.data_rise[slew][load]
    assert found["data_fall"] == figures.data_fall[slew][load]
    assert found["cell_rise"] == figures.cell_rise[slew][load]
    assert found["setup_fall"] == figures.setup_fall[0][0]
    assert "pulse_low" not in found


def test_flop_reading_of_a_latch_fails(made_up):
    cell = cell_of(written(latch_figures(made_up, "typ")), LATCH_CELL)
    with pytest.raises(libread.LibertyReadError, match="no pin groups named CLK"):
        libread.flop_timing(cell)


def test_reset_reading_without_reset_fails(made_up):
    cell = cell_of(written(made_up.figures("typ")), "dotgen_ncdff_1")
    with pytest.raises(libread.LibertyReadError, match="no timing groups of related_pin RESET_B"):
        libread.flop_timing(cell, RESET_FUNCTION)


# refusals
@pytest.mark.parametrize("field, message", [
    ("recovery", "with reset needs recovery"), ("removal", "with reset needs removal"),
    ("reset_fall", "needs reset_fall"), ("reset_pulse", "needs reset_pulse")])
def test_reset_cell_without_a_table_fails(made_up, field, message):
    figures = dataclasses.replace(reset_figures(made_up, "typ"), **{field: None})
    with pytest.raises(LibertyWriteError, match=message):
        written(figures)


@pytest.mark.parametrize("field", ["recovery", "reset_fall", "data_rise"])
def test_flop_with_a_table_of_another_function_fails(made_up, field):
    source = reset_figures(made_up, "typ") if field != "data_rise" else latch_figures(made_up, "typ")
    figures = dataclasses.replace(made_up.figures("typ"), **{field: getattr(source, field)})
    with pytest.raises(LibertyWriteError, match=f"a flop has no {field}"):
        written(figures)


def test_latch_with_a_low_pulse_fails(made_up):
    figures = dataclasses.replace(latch_figures(made_up, "typ"), pulse_low=[0.1, 0.2, 0.3])
    with pytest.raises(LibertyWriteError, match="a latch has no pulse_low"):
        written(figures)


def test_latch_without_its_data_arc_fails(made_up):
    figures = dataclasses.replace(latch_figures(made_up, "typ"), data_fall_transition=None)
    with pytest.raises(LibertyWriteError, match="a latch needs data_fall_transition"):
        written(figures)


def test_reset_cell_without_reset_capacitance_fails(made_up):
    figures = reset_figures(made_up, "typ")
    capacitance = {pin: value for pin, value in figures.capacitance.items() if pin != "RESET_B"}
    with pytest.raises(LibertyWriteError, match="for the inputs CLK, D, RESET_B"):
        written(dataclasses.replace(figures, capacitance=capacitance))


def test_recovery_of_the_wrong_shape_fails(made_up):
    figures = reset_figures(made_up, "typ")
    short = [row[:2] for row in figures.recovery]
    with pytest.raises(LibertyWriteError, match="recovery: expected 3 rows of 3"):
        written(dataclasses.replace(figures, recovery=short))


@pytest.mark.parametrize("value, passes", [(1e-6, True), (0.0, False), (-1e-6, False)])
def test_reset_pulse_limit(made_up, value, passes):
    figures = reset_figures(made_up, "typ")
    pulse = [figures.reset_pulse[0], value, figures.reset_pulse[2]]
    figures = dataclasses.replace(figures, reset_pulse=pulse)
    if passes:
        assert "fall_constraint (pulse_3)" in written(figures)
    else:
        with pytest.raises(LibertyWriteError, match="reset_pulse: a pulse width is not positive"):
            written(figures)


@pytest.mark.parametrize("value, passes", [(1e-6, True), (0.0, False)])
def test_reset_delay_limit(made_up, value, passes):
    figures = reset_figures(made_up, "typ")
    table = [list(row) for row in figures.reset_fall]
    table[3][0] = value
    figures = dataclasses.replace(figures, reset_fall=table)
    if passes:
        written(figures)
    else:
        with pytest.raises(LibertyWriteError, match="reset_fall: a delay or slew is not positive"):
            written(figures)


def test_removal_may_be_negative(made_up):
    figures = reset_figures(made_up, "typ")
    assert min(min(row) for row in figures.removal) < 0
    cell = cell_of(written(figures), RESET_CELL)
    assert libread.flop_timing(cell, RESET_FUNCTION)["removal"] < 0

