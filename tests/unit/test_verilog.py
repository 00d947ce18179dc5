# Verilog model tests

import re
import shutil
import subprocess
import tomllib

import pytest

from dotgen import ROOT, libread
from dotgen.circuit import Circuit
from dotgen.circuits import build
from dotgen.circuits.function import FUNCTIONS
from dotgen.cli import arguments, main
from dotgen.liberty import QUOTE_LOAD, QUOTE_SLEW, library
from dotgen.libread import LibertyReadError
from dotgen.verilog import VerilogError, model, ns, write_verilog

CELL = "dotgen_ncdff_1"
FUNCTION = FUNCTIONS["nc2mos"]
CASES = ROOT / "tests" / "cases" / "liberty"
TYPICAL = CASES / "dotgen_typ_1p20V_25C.lib"

# Q before any edge, then after each step: a rising edge loads D, nothing else does
BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  reg D = 0;
  wire Q;
  CELL dut (.Q(Q), .CLK(CLK), .D(D));
  initial begin
    #1 $display("STEP start %b", Q);
    #1 CLK = 1;
    #1 $display("STEP rise_d0 %b", Q);
    #1 D = 1;
    #1 $display("STEP d1_while_high %b", Q);
    #1 CLK = 0;
    #1 $display("STEP fall_d1 %b", Q);
    #1 D = 0;
    #1 D = 1;
    #1 $display("STEP d1_while_low %b", Q);
    #1 CLK = 1;
    #1 $display("STEP rise_d1 %b", Q);
    #1 D = 0;
    #1 $display("STEP d0_while_high %b", Q);
    #1 CLK = 0;
    #1 $display("STEP fall_d0 %b", Q);
    #1 D = 1;
    #1 D = 0;
    #1 $display("STEP d0_while_low %b", Q);
    #1 CLK = 1;
    #1 $display("STEP rise_d0_again %b", Q);
  end
endmodule
"""

EXPECTED = [("start", "x"), ("rise_d0", "0"), ("d1_while_high", "0"), ("fall_d1", "0"),
            ("d1_while_low", "0"), ("rise_d1", "1"), ("d0_while_high", "1"), ("fall_d0", "1"),
            ("d0_while_low", "1"), ("rise_d0_again", "0")]

# wrong models that the bench must catch, with a step each fails at
WRONG = {
    "latch": ("always @(CLK or D) if (CLK) Q = D;", "d1_while_high"),
    "falling_edge": ("always @(negedge CLK) Q <= D;", "fall_d1"),
}

# Q sampled just before and just after each specify delay of the made-up typical case
DELAY_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  reg D = 1;
  wire Q;
  CELL dut (.Q(Q), .CLK(CLK), .D(D));
  initial begin
    #1 CLK = 1;
    #0.305 $display("STEP before_rise %b", Q);
    #0.020 $display("STEP after_rise %b", Q);
    #1 CLK = 0;
    #1 D = 0;
    #1 CLK = 1;
    #0.260 $display("STEP before_fall %b", Q);
    #0.020 $display("STEP after_fall %b", Q);
  end
endmodule
"""

WRONG_MODEL = """`timescale 1ns/1ps
module CELL (Q, CLK, D);
  output reg Q;
  input CLK;
  input D;
  BEHAVIOUR
endmodule
"""


def circuit():
    cells = tomllib.loads((ROOT / "cells.toml").read_text())["cell"]
    return build(next(c for c in cells if c["name"] == CELL))


def liberty_cell(path=TYPICAL, name=CELL):
    return libread.cell(libread.read(path), name)


def specify_values(text):
    """The numbers of each specify line, keyed by its kind and edge."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"\(posedge CLK => \(Q \+: D\)\) = \(([^)]*)\);", line):
            key, values = "delay", match[1]
        elif match := re.fullmatch(r"\$setuphold\(posedge CLK, (\w+) D, ([^)]*)\);", line):
            key, values = f"setuphold {match[1]}", match[2]
        elif match := re.fullmatch(r"\$width\((\w+) CLK, ([^)]*)\);", line):
            key, values = f"width {match[1]}", match[2]
        else:
            continue
        found[key] = [float(v) for v in values.split(",")]
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be simulated")
    return path


def steps(output):
    """Read the bench's STEP lines; any other line is an error."""
    found = []
    for line in output.splitlines():
        match = re.fullmatch(r"STEP (\w+) ([01xz])", line.strip())
        if match is None:
            raise AssertionError(f"unread simulator line: {line!r}")
        found.append(match.groups())
    return found


def unexpected_warnings(messages, model_path):
    """Compiler lines other than Icarus's notice on the model's own timing checks,
    which it reads and does not enforce."""
    lines = model_path.read_text().splitlines()
    left = []
    for message in messages.splitlines():
        match = re.fullmatch(re.escape(str(model_path)) + r":(\d+): warning: Timing checks are not supported\.\s*",
                             message)
        if match is None or not re.match(r"\s*\$(setuphold|width)\(", lines[int(match[1]) - 1]):
            left.append(message)
    return left


def simulate(tmp_path, model_path, bench_text=BENCH):
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text.replace("CELL", CELL))
    compiled = tmp_path / "bench.vvp"
    print(f"compiling {model_path.name} with its bench")
    run = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-Wall", "-o", str(compiled),
                          str(model_path), str(bench)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stdout, run.stdout + run.stderr
    assert not unexpected_warnings(run.stderr, model_path), run.stderr
    print("simulating")
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr, run.stderr
    print(run.stdout, end="")
    return steps(run.stdout)


def test_model_text(tmp_path):
    print(f"writing the model of {CELL} from {TYPICAL.name}")
    path = tmp_path / "verilog" / f"{CELL}.v"
    write_verilog(circuit(), liberty_cell(), FUNCTION, path)
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by dotgen verilog")
    assert "`timescale 1ns/1ps" in lines
    assert f"module {CELL} (Q, CLK, D);" in lines
    assert "  output reg Q;" in lines
    assert "  always @(posedge CLK)" in lines
    assert "VDD" not in text and "VSS" not in text

    print("the specify block and the comment above it")
    start = lines.index("  specify")
    assert lines[start - 1] == (f"  // timing from {TYPICAL.name} at input slew {QUOTE_SLEW:g} ns "
                                f"and output load {QUOTE_LOAD:g} pF")
    assert lines[start:lines.index("endmodule")] == [
        "  specify",
        "    (posedge CLK => (Q +: D)) = (0.315, 0.270);",
        "    $setuphold(posedge CLK, posedge D, 0.094, -0.038);",
        "    $setuphold(posedge CLK, negedge D, 0.107, -0.021);",
        "    $width(posedge CLK, 0.108);",
        "    $width(negedge CLK, 0.141);",
        "  endspecify"]


def test_specify_values_are_table_entries(made_up):
    print("each value is the made-up table entry at the quoted point, in ns to 1 ps")
    figures = made_up.figures("typ")
    load = 1  # QUOTE_LOAD is the second load of the delay tables
    expected = {
        "delay": [figures.cell_rise[0][load], figures.cell_fall[0][load]],
        "setuphold posedge": [figures.setup_rise[0][0], figures.hold_rise[0][0]],
        "setuphold negedge": [figures.setup_fall[0][0], figures.hold_fall[0][0]],
        "width posedge": [figures.pulse_high[0]],
        "width negedge": [figures.pulse_low[0]],
    }
    tables = {
        "delay": [figures.cell_rise, figures.cell_fall],
        "setuphold posedge": [figures.setup_rise, figures.hold_rise],
        "setuphold negedge": [figures.setup_fall, figures.hold_fall],
        "width posedge": [[figures.pulse_high]],
        "width negedge": [[figures.pulse_low]],
    }
    found = specify_values(model(circuit(), liberty_cell(), FUNCTION))
    assert found.keys() == expected.keys()
    for key, values in expected.items():
        print(f"  {key}: {found[key]}")
        assert found[key] == [round(v, 3) for v in values]

        # within the range of its table, give or take the rounding
        for value, table in zip(found[key], tables[key]):
            entries = [v for row in table for v in row]
            assert min(entries) - 0.0005 <= value <= max(entries) + 0.0005


def test_model_loads_only_at_a_rising_edge(tmp_path):
    path = tmp_path / f"{CELL}.v"
    write_verilog(circuit(), liberty_cell(), FUNCTION, path)
    assert simulate(tmp_path, path) == EXPECTED


def test_model_delays_q_by_the_specify_block(tmp_path):
    print("Q changes 0.315 ns after a rising edge when it rises and 0.270 ns when it falls")
    path = tmp_path / f"{CELL}.v"
    write_verilog(circuit(), liberty_cell(), FUNCTION, path)
    assert simulate(tmp_path, path, DELAY_BENCH) == [
        ("before_rise", "x"), ("after_rise", "1"), ("before_fall", "1"), ("after_fall", "0")]


def test_time_rounding():
    assert [ns(v) for v in (0.31471, 0.2704, -0.03772, -0.0004, 0.0)] == \
        ["0.315", "0.270", "-0.038", "0.000", "0.000"]


# faults of the Liberty

def test_quoted_point_not_in_the_tables(made_up, tmp_path):
    print("a Liberty whose tables lack the quoted slew is refused, never interpolated")
    text = made_up.text("typ")
    lines = [line.replace('"0.0186, ', '"0.02, ') if line.strip().startswith("index_") else line
             for line in text.splitlines()]
    path = tmp_path / TYPICAL.name
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyReadError, match="0.0186 is not one of its index points"):
        model(circuit(), liberty_cell(path), FUNCTION)


def test_liberty_cell_of_another_name(made_up, tmp_path):
    path = tmp_path / TYPICAL.name
    path.write_text(library("typ", [made_up.figures("typ", cell="dotgen_other_1")]))
    with pytest.raises(VerilogError, match="dotgen_ncdff_1: the Liberty cell given is dotgen_other_1"):
        model(circuit(), liberty_cell(path, "dotgen_other_1"), FUNCTION)


# the verilog command

def test_command_writes_every_drawn_cell(made_up, tmp_path, capsys):
    from made_up_cells import drawn_libraries

    typ, _, names = drawn_libraries(made_up, tmp_path / "lib")
    out = tmp_path / "verilog"
    assert main(["verilog", "--lib", str(typ), "--out", str(out)]) == 0
    print(capsys.readouterr().out, end="")
    assert sorted(p.name for p in out.iterdir()) == sorted(f"{name}.v" for name in names)
    assert (out / f"{CELL}.v").read_text() == model(circuit(), liberty_cell(typ), FUNCTION)


def test_command_defaults():
    args = arguments().parse_args(["verilog"])
    assert args.lib == str(ROOT / "build" / "lib" / "dotgen_typ_1p20V_25C.lib")
    assert args.out == str(ROOT / "build" / "verilog")


def command_fails(tmp_path, lib, *words):
    out = tmp_path / "verilog"
    with pytest.raises(SystemExit) as caught:
        main(["verilog", "--lib", str(lib), "--out", str(out)])
    message = str(caught.value.code)
    print(f"  refused: {message}")
    assert message.startswith("dotgen verilog: ")
    for word in words:
        assert word in message
    assert not out.exists()


def test_command_without_liberty(tmp_path):
    command_fails(tmp_path, tmp_path / "dotgen_typ_1p20V_25C.lib", "no such Liberty file")


def test_command_with_the_slow_liberty(tmp_path):
    command_fails(tmp_path, CASES / "dotgen_slow_1p08V_125C.lib",
                  "library dotgen_slow_1p08V_125C is not the typical library")


def test_command_without_the_cell(made_up, tmp_path):
    path = tmp_path / TYPICAL.name
    path.write_text(library("typ", [made_up.figures("typ", cell="dotgen_other_1")]))
    command_fails(tmp_path, path, f"{path}:", "has no cell groups named dotgen_ncdff_1")


def test_command_without_a_table(tmp_path):
    text = TYPICAL.read_text()
    start = text.index('        timing_type : min_pulse_width;')
    cut = text.index("        fall_constraint (pulse_3)", start)
    end = text.index("        }\n", cut) + len("        }\n")
    path = tmp_path / TYPICAL.name
    path.write_text(text[:cut] + text[end:])
    command_fails(tmp_path, path, "has no fall_constraint groups")


@pytest.mark.parametrize("wrong", WRONG)
def test_bench_catches_a_wrong_model(tmp_path, wrong):
    behaviour, step = WRONG[wrong]
    print(f"a {wrong.replace('_', ' ')} model must fail the bench at {step}")
    path = tmp_path / f"{CELL}.v"
    path.write_text(WRONG_MODEL.replace("CELL", CELL).replace("BEHAVIOUR", behaviour))
    found = simulate(tmp_path, path)
    assert [name for name, _ in found] == [name for name, _ in EXPECTED]
    assert dict(found)[step] != dict(EXPECTED)[step]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    print("a simulator missing from PATH fails the test rather than skipping it")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        tool("iverilog")


def test_other_compiler_warnings_fail(tmp_path):
    print("only the timing-check notice on a timing-check line of the model is let through")
    path = tmp_path / f"{CELL}.v"
    write_verilog(circuit(), liberty_cell(), FUNCTION, path)
    width = next(k for k, line in enumerate(path.read_text().splitlines(), 1) if "$width(" in line)
    always = next(k for k, line in enumerate(path.read_text().splitlines(), 1) if "always" in line)
    notice = "warning: Timing checks are not supported."
    assert unexpected_warnings(f"{path}:{width}: {notice}", path) == []
    assert unexpected_warnings(f"{path}:{always}: {notice}", path) != []
    assert unexpected_warnings(f"{path}:{width}: warning: Port 1 (Q) is coerced.", path) != []
    assert unexpected_warnings(f"{tmp_path / 'bench.v'}:{width}: {notice}", path) != []


def test_steps_refuse_a_garbled_line():
    print("an unread simulator line is not a pass")
    with pytest.raises(AssertionError, match="unread simulator line"):
        steps("STEP start x\nVCD warning: something\n")


@pytest.mark.parametrize("missing", ["CLK", "D", "Q"])
def test_circuit_without_a_flop_pin(missing):
    print(f"a circuit without {missing} is refused")
    ports = [p for p in ("Q", "CLK", "D", "VDD", "VSS") if p != missing]
    directions = {"Q": "O", "CLK": "I", "D": "I", "VDD": "B", "VSS": "B"}
    faulty = Circuit("verilog_one_1", ports, {p: directions[p] for p in ports})
    with pytest.raises(VerilogError, match=f"verilog_one_1: the circuit has no {missing}"):
        model(faulty, liberty_cell(), FUNCTION)


def test_circuit_with_another_pin():
    print("a pin with no behaviour in the model is refused")
    ports = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    faulty = Circuit("verilog_one_1", ports,
                     {"Q": "O", "CLK": "I", "D": "I", "RESET_B": "I", "VDD": "B", "VSS": "B"})
    with pytest.raises(VerilogError, match="verilog_one_1: port RESET_B has no behaviour in a nc2mos flop model"):
        model(faulty, liberty_cell(), FUNCTION)


def test_circuit_with_a_wrong_direction():
    print("an output Q that the circuit calls an input is refused")
    faulty = Circuit("verilog_one_1", ["Q", "CLK", "D", "VDD", "VSS"],
                     {"Q": "I", "CLK": "I", "D": "I", "VDD": "B", "VSS": "B"})
    with pytest.raises(VerilogError, match="verilog_one_1: port Q has direction 'I', not 'O'"):
        model(faulty, liberty_cell(), FUNCTION)


# a reset flop and a gated latch
from made_up_cells import (LATCH_CELL, LATCH_FUNCTION, RESET_CELL, RESET_FUNCTION,  # noqa: E402
                           latch_figures, reset_figures)

RESET_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  reg D = 1;
  reg RESET_B = 1;
  wire Q;
  CELL dut (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  initial begin
    #1 CLK = 1;
    #1 $display("STEP rise_d1 %b", Q);
    #1 RESET_B = 0;
    #0.316 $display("STEP before_clear %b", Q);
    #0.020 $display("STEP after_clear %b", Q);
    #1 CLK = 0;
    #1 CLK = 1;
    #1 $display("STEP rise_in_reset %b", Q);
    #1 RESET_B = 1;
    #1 $display("STEP released %b", Q);
    #1 CLK = 0;
    #1 CLK = 1;
    #1 $display("STEP rise_after_release %b", Q);
  end
endmodule
"""

LATCH_BENCH = """`timescale 1ns/1ps
module bench;
  reg GATE = 0;
  reg D = 1;
  wire Q;
  CELL dut (.Q(Q), .D(D), .GATE(GATE));
  initial begin
    #1 GATE = 1;
    #0.305 $display("STEP before_open %b", Q);
    #0.020 $display("STEP after_open %b", Q);
    #1 D = 0;
    #0.274 $display("STEP before_follow %b", Q);
    #0.020 $display("STEP after_follow %b", Q);
    #1 GATE = 0;
    #1 D = 1;
    #1 $display("STEP closed %b", Q);
  end
endmodule
"""


def made_up_model(made_up, tmp_path, figures, function):
    lib = tmp_path / "typ.lib"
    lib.write_text(library("typ", [figures]))
    cell = liberty_cell(lib, figures.cell)
    return model(Circuit(figures.cell, function.ports, function.directions), cell, function)


def test_reset_specify(made_up, tmp_path):
    figures = reset_figures(made_up, "typ")
    text = made_up_model(made_up, tmp_path, figures, RESET_FUNCTION)
    lines = text.splitlines()
    block = lines[lines.index("  specify"):lines.index("  endspecify") + 1]
    print("\n".join(block))
    load = 1  # QUOTE_LOAD is the second load of the delay tables
    fall = ns(figures.reset_fall[0][load])
    assert block == [
        "  specify",
        f"    (posedge CLK => (Q +: D)) = ({ns(figures.cell_rise[0][load])}, "
        f"{ns(figures.cell_fall[0][load])});",
        f"    (negedge RESET_B => (Q +: 1'b0)) = ({fall}, {fall});",
        f"    $setuphold(posedge CLK, posedge D, {ns(figures.setup_rise[0][0])}, "
        f"{ns(figures.hold_rise[0][0])});",
        f"    $setuphold(posedge CLK, negedge D, {ns(figures.setup_fall[0][0])}, "
        f"{ns(figures.hold_fall[0][0])});",
        f"    $recrem(posedge RESET_B, posedge CLK, {ns(figures.recovery[0][0])}, "
        f"{ns(figures.removal[0][0])});",
        f"    $width(posedge CLK, {ns(figures.pulse_high[0])});",
        f"    $width(negedge CLK, {ns(figures.pulse_low[0])});",
        f"    $width(negedge RESET_B, {ns(figures.reset_pulse[0])});",
        "  endspecify"]
    assert f"module {RESET_CELL} (Q, CLK, D, RESET_B);" in lines


def test_latch_specify(made_up, tmp_path):
    figures = latch_figures(made_up, "typ")
    text = made_up_model(made_up, tmp_path, figures, LATCH_FUNCTION)
    lines = text.splitlines()
    block = lines[lines.index("  specify"):lines.index("  endspecify") + 1]
    print("\n".join(block))
    load = 1
    assert block == [
        "  specify",
        f"    (D => Q) = ({ns(figures.data_rise[0][load])}, {ns(figures.data_fall[0][load])});",
        f"    (posedge GATE => (Q +: D)) = ({ns(figures.cell_rise[0][load])}, "
        f"{ns(figures.cell_fall[0][load])});",
        f"    $setuphold(negedge GATE, posedge D, {ns(figures.setup_rise[0][0])}, "
        f"{ns(figures.hold_rise[0][0])});",
        f"    $setuphold(negedge GATE, negedge D, {ns(figures.setup_fall[0][0])}, "
        f"{ns(figures.hold_fall[0][0])});",
        f"    $width(posedge GATE, {ns(figures.pulse_high[0])});",
        "  endspecify"]
    assert f"module {LATCH_CELL} (Q, D, GATE);" in lines


def run_model(tmp_path, text, name, bench_text):
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text.replace("CELL", name))
    compiled = tmp_path / "bench.vvp"
    print(f"compiling {path.name} with its bench")
    run = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-Wall", "-o", str(compiled),
                          str(path), str(bench)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stdout, run.stdout + run.stderr
    lines = text.splitlines()
    for message in run.stderr.splitlines():
        match = re.fullmatch(re.escape(str(path)) + r":(\d+): warning: Timing checks are not "
                             r"supported\.\s*", message)
        assert match and re.match(r"\s*\$(setuphold|width|recrem)\(", lines[int(match[1]) - 1]), \
            message
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr, run.stderr
    print(run.stdout, end="")
    return steps(run.stdout)


def test_reset_model_clears_after_its_delay(made_up, tmp_path):
    # the made-up clear delay at the quoted point is 0.326 ns
    figures = reset_figures(made_up, "typ")
    assert ns(figures.reset_fall[0][1]) == "0.326"
    text = made_up_model(made_up, tmp_path, figures, RESET_FUNCTION)
    assert run_model(tmp_path, text, RESET_CELL, RESET_BENCH) == [
        ("rise_d1", "1"), ("before_clear", "1"), ("after_clear", "0"), ("rise_in_reset", "0"),
        ("released", "0"), ("rise_after_release", "1")]


def test_latch_model_follows_while_open(made_up, tmp_path):
    # the made-up gate-to-Q rise is 0.315 ns and D-to-Q fall 0.284 ns at the quoted point
    figures = latch_figures(made_up, "typ")
    assert (ns(figures.cell_rise[0][1]), ns(figures.data_fall[0][1])) == ("0.315", "0.284")
    text = made_up_model(made_up, tmp_path, figures, LATCH_FUNCTION)
    assert run_model(tmp_path, text, LATCH_CELL, LATCH_BENCH) == [
        ("before_open", "x"), ("after_open", "1"), ("before_follow", "1"), ("after_follow", "0"),
        ("closed", "0")]


def test_reset_model_without_a_reset_pin_fails(made_up, tmp_path):
    figures = reset_figures(made_up, "typ")
    lib = tmp_path / "typ.lib"
    lib.write_text(library("typ", [figures]))
    function = FUNCTIONS["nc2mos"]
    circuit_only = Circuit(RESET_CELL, RESET_FUNCTION.ports, RESET_FUNCTION.directions)
    with pytest.raises(VerilogError, match="port RESET_B has no behaviour"):
        model(circuit_only, liberty_cell(lib, RESET_CELL), function)
