# Liberty reader tests

import os
from pathlib import Path

import pytest

from dotgen import ROOT, libread
from dotgen.circuits.function import FUNCTIONS
from dotgen.libread import LibertyReadError, parse, read

CASES = ROOT / "tests" / "cases" / "liberty"
KIT_CELL = "sg13g2_dfrbp_1"

SMALL = """/* a small library */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  fanout_length (1, 0.01);
  fanout_length (5, 0.05);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0234");
  }
  cell (small_one_1) {
    area : 10.8864;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\\
               H - : - : N ";
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \\
            "0.21, 0.25", \\
            "0.23, 0.27" \\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.004");
        }
      }
      internal_power () {
        when : "(D&Q) | (!D&!Q)";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.174");
          values ("0.0006, 0.0008");
        }
      }
    }
  }
}
"""


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's Liberty cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so the kit's Liberty cannot be read")
    return path


def refused(path_or_text, *words, line=None):
    """Read a case and return the reader's message, which must name its file and line."""
    with pytest.raises(LibertyReadError) as caught:
        if isinstance(path_or_text, Path):
            read(path_or_text)
        else:
            parse(path_or_text, "case.lib")
    message = str(caught.value)
    print(f"  refused: {message}")
    where = str(path_or_text) if isinstance(path_or_text, Path) else "case.lib"
    assert message.startswith(where + (f":{line}:" if line else ":"))
    for word in words:
        assert word in message
    return caught.value


# reading groups and attributes

def test_parse_small_library():
    print("groups, names, ordered attributes and repeated complex attributes")
    library = parse(SMALL, "small.lib")
    assert (library.kind, library.names, library.line) == ("library", ["small"], 2)
    assert list(library.attributes) == ["time_unit", "capacitive_load_unit", "fanout_length"]
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert library.every("fanout_length") == [["1", "0.01"], ["5", "0.05"]]
    cell = libread.cell(library, "small_one_1")
    assert cell.number("area") == 10.8864
    assert cell.children("statetable")[0].names == ["CLK GATE", "int_GATE"]
    assert cell.children("statetable")[0].attributes["table"].split() == \
        "L L : - : L , H - : - : N".split()

    print("tables from a template, inline, scalar and one-dimensional")
    q = libread.pin(cell, "Q")
    arc = libread.timing(q, "CLK", "rising_edge")
    assert libread.table(arc, "cell_rise") == ([0.0186, 0.174], [0.001, 0.0234], [[0.21, 0.25], [0.23, 0.27]])
    assert libread.axes(arc.children("cell_rise")[0]) == ("input_net_transition", "total_output_net_capacitance")
    assert libread.value_at(arc.children("cell_rise")[0], 0.174, 0.0234) == 0.27
    power = libread.internal_power(q, related_pin="CLK")
    assert libread.table(power, "rise_power") == (None, None, [[0.004]])
    passive = libread.internal_power(q, "(D&Q)|(!D&!Q)")
    assert libread.table(passive, "rise_power") == ([0.0186, 0.174], None, [[0.0006, 0.0008]])
    assert libread.value_at(passive.children("rise_power")[0], 0.0186) == 0.0006


def test_reads_the_kit_flop():
    path = kit_liberty()
    print(f"reading {path.name}")
    library = read(path)
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"
    cell = libread.cell(library, KIT_CELL)
    assert cell.number("area") == 52.6176
    assert [p.name for p in cell.children("pin")] == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    flop = cell.children("ff")[0]
    assert flop.attributes["clocked_on"] == "CLK"

    print("the clock-to-Q table, with its indexes inside the table group")
    arc = libread.timing(libread.pin(cell, "Q"), "CLK", "rising_edge")
    index_1, index_2, values = libread.table(arc, "cell_rise")
    assert index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert len(values) == 7 and all(len(row) == 7 for row in values)
    assert values[0][:2] == [0.189861, 0.248624]

    print("a CLK power group by its when, and the flop's figures at the quoted point")
    power = libread.internal_power(libread.pin(cell, "CLK"), "(D * RESET_B * !Q * Q_N)")
    assert libread.table(power, "rise_power") == (None, None, [[0.0]])
    figures = libread.flop_timing(cell)
    assert figures["cell_rise"] == 0.248624
    assert figures["hold_rise"] < 0 < figures["setup_rise"]


def test_reads_the_kit_reset_flop_and_latch():
    library = read(kit_liberty())
    reset = FUNCTIONS["nc2mos"].with_reset(True)
    figures = libread.flop_timing(libread.cell(library, "sg13g2_dfrbpq_1"), reset)
    print("sg13g2_dfrbpq_1:", figures)
    assert (figures["reset_fall"], figures["reset_fall_transition"]) == (0.276283, 0.0785595)
    assert (figures["recovery"], figures["removal"]) == (0.119814, -0.100253)
    assert figures["reset_pulse"] == 0.111847
    latch = FUNCTIONS["latch_high"]
    figures = libread.flop_timing(libread.cell(library, "sg13g2_dlhq_1"), latch)
    print("sg13g2_dlhq_1:", figures)
    assert (figures["data_rise"], figures["data_fall"]) == (0.243252, 0.213052)
    assert (figures["cell_rise"], figures["cell_fall"]) == (0.217125, 0.21719)
    assert (figures["setup_rise"], figures["setup_fall"]) == (0.102698, 0.0464586)
    assert (figures["hold_rise"], figures["hold_fall"]) == (-0.0953624, -0.0366779)
    assert figures["pulse_high"] == 0.0798035 and "pulse_low" not in figures


def test_kit_flop_read_as_a_latch_fails():
    cell = libread.cell(read(kit_liberty()), KIT_CELL)
    with pytest.raises(LibertyReadError, match="no pin groups named GATE"):
        libread.flop_timing(cell, FUNCTIONS["latch_high"])


def test_kit_liberty_without_pdk_root_fails(monkeypatch):
    print("a missing PDK_ROOT fails the kit test rather than skipping it")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_liberty()


def test_made_up_case_is_current(made_up):
    print("the committed made-up cases are what dotgen.liberty writes today")
    for corner in ("typ", "slow"):
        assert made_up.path(corner).read_text() == made_up.text(corner), \
            f"{made_up.path(corner).name} is stale: run python3 tests/cases/liberty/made_up.py"
        first = made_up.path(corner).read_text().splitlines()[0]
        assert first.startswith("/* Generated by tests/cases/liberty/made_up.py")


def test_reads_the_made_up_case(made_up):
    figures = made_up.figures("typ")
    cell = libread.cell(read(made_up.path("typ")), made_up.CELL)
    arc = libread.timing(libread.pin(cell, "D"), "CLK", "hold_rising")
    assert libread.table(arc, "fall_constraint").values == figures.hold_fall
    assert libread.flop_timing(cell)["pulse_low"] == figures.pulse_low[0]


# malformed files

def test_missing_file(tmp_path):
    error = refused(tmp_path / "none.lib", "no such Liberty file")
    assert error.line is None


def test_unclosed_group():
    refused(CASES / "unclosed.lib", "library (unclosed) is not closed", line=2)


def test_closing_brace_too_many():
    refused(CASES / "extra_brace.lib", "closing brace without an open group", line=27)


def test_unterminated_string():
    refused(CASES / "unterminated.lib", "string is not closed", line=13)


def test_unterminated_string_at_the_end():
    refused('library (x) {\n  time_unit : "1ns', "string is not closed", line=2)


def test_short_row():
    refused(CASES / "short_row.lib", "a row of 2 values against 3 in index_2", line=20)


def test_long_row():
    text = (CASES / "short_row.lib").read_text().replace('"0.23, 0.27"', '"0.23, 0.27, 0.35, 0.41"')
    refused(text, "a row of 4 values against 3 in index_2", line=20)


def test_row_too_many():
    text = (CASES / "short_row.lib").read_text().replace('"0.23, 0.27" \\', '"0.23, 0.27, 0.35", \\\n "0.3, 0.4, 0.5" \\')
    refused(text, "3 rows against 2 in index_1", line=18)


def test_scalar_with_two_values():
    refused(SMALL.replace('values ("0.004");', 'values ("0.004, 0.005");'), "is scalar but holds more", line=34)


def test_one_dimensional_row_of_the_wrong_length():
    text = SMALL.replace('values ("0.0006, 0.0008");', 'values ("0.0006, 0.0008, 0.001");')
    refused(text, "rise_power (passive_2): expected one row of 2 values", line=41)


def test_not_a_number():
    refused(CASES / "not_a_number.lib", "'fast' is not a number", line=19)


@pytest.mark.parametrize("word", ["nan", "inf", "", "0.1 0.2"])
def test_other_values_that_are_no_number(word):
    refused(SMALL.replace('"0.23, 0.27"', f'"0.23, {word}"'), "cell_rise", "is not a number", line=27)


def test_unclosed_comment():
    refused("library (x) {\n/* open\n}\n", "comment is not closed", line=2)


def test_attribute_without_semicolon():
    refused('library (x) {\n  area : 1.0\n}\n', "attribute area does not end with ';'", line=2)


def test_two_top_level_groups():
    refused("library (x) {\n}\nlibrary (y) {\n}\n", "expected one top-level group, found 2")


# lookups that find nothing or too much

def small_cell():
    return libread.cell(parse(SMALL, "case.lib"), "small_one_1")


def test_missing_cell():
    with pytest.raises(LibertyReadError, match="case.lib:2: library \\(small\\) has no cell groups named nokit_one_1"):
        libread.cell(parse(SMALL, "case.lib"), "nokit_one_1")


def test_pin_named_twice():
    text = SMALL.replace("    pin (Q) {", '    pin (Q) {\n    }\n    pin (Q) {', 1)
    with pytest.raises(LibertyReadError, match="has 2 pin groups named Q"):
        libread.pin(libread.cell(parse(text, "case.lib"), "small_one_1"), "Q")


def test_missing_timing_and_power():
    q = libread.pin(small_cell(), "Q")
    with pytest.raises(LibertyReadError, match="no timing groups of related_pin CLK and timing_type falling_edge"):
        libread.timing(q, "CLK", "falling_edge")
    with pytest.raises(LibertyReadError, match="no internal_power groups when D&!Q"):
        libread.internal_power(q, "D&!Q")
    with pytest.raises(LibertyReadError, match="no cell_fall groups"):
        libread.table(libread.timing(q, "CLK", "rising_edge"), "cell_fall")


def test_point_that_is_no_index():
    arc = libread.timing(libread.pin(small_cell(), "Q"), "CLK", "rising_edge")
    group = arc.children("cell_rise")[0]
    with pytest.raises(LibertyReadError, match="0.0185 is not one of its index points"):
        libread.value_at(group, 0.0185, 0.0234)
    with pytest.raises(LibertyReadError, match="0.108 is not one of its index points"):
        libread.value_at(group, 0.0186, 0.108)
    with pytest.raises(LibertyReadError, match="no point was given"):
        libread.value_at(group, 0.0186)


def test_swapped_axes_are_refused(made_up):
    print("a delay table whose template puts the load first is refused")
    text = made_up.text("typ").replace(
        "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    cell = libread.cell(parse(text, "case.lib"), made_up.CELL)
    with pytest.raises(LibertyReadError, match="has the axes total_output_net_capacitance, input_net_transition"):
        libread.flop_timing(cell)


@pytest.mark.parametrize("unit, written", [("time_unit", '"1ps"'), ("voltage_unit", '"1mV"'),
                                           ("capacitive_load_unit", "(1,ff)")])
def test_other_units_are_refused(made_up, unit, written):
    text = made_up.text("typ")
    old = next(line for line in text.splitlines() if line.strip().startswith(unit))
    text = text.replace(old, f"  {unit} : {written};" if ":" in old else f"  {unit} {written};")
    cell = libread.cell(parse(text, "case.lib"), made_up.CELL)
    with pytest.raises(LibertyReadError, match=f"{unit} is"):
        libread.flop_timing(cell)
