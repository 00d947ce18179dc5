# Capture bench tests

import os
import re
import subprocess

import pytest

from dotgen import ROOT
from dotgen import ngspice
from dotgen.circuits.function import FUNCTIONS
from dotgen.study import StudyCell, StudyError, capture
from dotgen.study.__main__ import main
from dotgen.study.runs import Setting
from wave_runs import fake_wave_runs

CASES = ROOT / "tests" / "cases" / "study" / "capture"
LIBS = {"typ": CASES / "typ.lib", "slow": CASES / "slow.lib"}
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
ONE = StudyCell("dotgen_ncdff_1", "nc2mos", False, True, PORTS)
TWO = StudyCell("dotgen_ncdff_2", "nc2mos", False, True, PORTS)
FALLING = StudyCell("dotgen_dgdffn_1", "double", False, True, ("Q", "CLK_N", "D", "VDD", "VSS"))
WITH_RESET = StudyCell("dotgen_ncdffr_1", "nc2mos", True, True,
                       ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"))
LATCH = StudyCell("dotgen_gdlhq_1", "latch_high", False, True, ("Q", "D", "GATE", "VDD", "VSS"))
HIGH_EDGES = [k for k, step in enumerate(capture.SEQUENCE) if step.value == 1]


def setting(tmp_path, corner="typ", netlist=None):
    return Setting(tmp_path, corner, tmp_path / "header.spice",
                   netlist or tmp_path / "cells.spice")


def fake_runs(monkeypatch, cases, logs=None, seen=None):
    fake_wave_runs(monkeypatch, capture, cases, CASES, 140, logs=logs, seen=seen)


def bench(tmp_path, monkeypatch, case, cells=(ONE,), logs=None):
    """Figures of the bench on the case, one case a cell: a file name, or
    {cell name: file name}."""
    cases = case if isinstance(case, dict) else {cell.name: case for cell in cells}
    fake_runs(monkeypatch, cases, logs)
    return capture.run(setting(tmp_path), list(cells), LIBS)


# a run that captures every value
def test_good(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, "good.txt")
    assert list(figures)[:2] == ["errors", "errors_ncdff_1"]
    assert figures["errors"] == 0 and figures["errors_ncdff_1"] == 0
    assert figures["liberty_pulse_ps_ncdff_1"] == pytest.approx(350.0)
    for direction in ("rise", "fall"):
        assert figures[f"short_phase_ps_d_{direction}_ncdff_1"] == pytest.approx(350.0, abs=0.01)
        assert figures[f"short_slew_ps_d_{direction}_ncdff_1"] == pytest.approx(30.0, abs=0.01)


def test_one_job_a_cell(tmp_path, monkeypatch):
    seen = []
    fake_runs(monkeypatch, {ONE.name: "two_cells_ncdff_1.txt",
                            TWO.name: "two_cells_ncdff_2.txt"}, seen=seen)
    capture.run(setting(tmp_path), [ONE, TWO], LIBS)
    assert [(name, job.name) for name, job in seen] == [("capture", ONE.name),
                                                        ("capture", TWO.name)]
    for cell, other in ((ONE, TWO), (TWO, ONE)):
        deck = next(job.deck for _, job in seen if job.name == cell.name)
        assert deck.splitlines()[0] == "Capture of every drawn sequential cell at 200 MHz"
        assert f"Xcell_{cell.short} " in deck and f"Xcell_{other.short} " not in deck


def test_corner_reads_its_own_liberty(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {ONE.name: "good.txt"})
    swapped = {"typ": LIBS["slow"], "slow": LIBS["typ"]}
    with pytest.raises(StudyError, match=re.escape("350.0 ps at the pin, against 570.0 ps")):
        capture.run(setting(tmp_path), [ONE], swapped)


def test_stuck_counts_every_high_edge(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, "stuck.txt")
    assert figures["errors"] == len(HIGH_EDGES) == 10
    case = CASES / "stuck.txt"
    waves = capture.cell_waves(case, [ONE], len(case.read_text().splitlines()) - 1)
    edges = capture.capture_errors(waves[ONE.name], capture.SEQUENCE, capture.clocking_of(FUNCTIONS["nc2mos"]),
                                   1.2, ONE.name)
    assert edges == HIGH_EDGES


# limits: Q enters its band 10 ps either side of the settle point, and dips
# 9% or 11% of VDD for 0.1 ns in the middle of a window
@pytest.mark.parametrize("case, errors", [
    ("late_in.txt", 0), ("late_out.txt", 1), ("dip_in.txt", 0), ("dip_out.txt", 1),
    ("short_missed.txt", 1), ("d_in.txt", 0), ("short_in.txt", 0), ("shorter_in.txt", 0)])
def test_error_limits(tmp_path, monkeypatch, case, errors):
    figures = bench(tmp_path, monkeypatch, case)
    assert (figures["errors"], figures["errors_ncdff_1"]) == (errors, errors)


# the short phase 0.9 ps longer and shorter than the Liberty's
@pytest.mark.parametrize("case, width", [("short_in.txt", 350.9), ("shorter_in.txt", 349.1)])
def test_short_phase_read_at_the_pin(tmp_path, monkeypatch, case, width):
    figures = bench(tmp_path, monkeypatch, case)
    assert figures["short_phase_ps_d_rise_ncdff_1"] == pytest.approx(width, abs=0.01)
    assert figures["short_phase_ps_d_fall_ncdff_1"] == pytest.approx(width, abs=0.01)


# a bench that is broken fails
@pytest.mark.parametrize("case, match", [
    ("d_out.txt", "D at the pin is not within 10% of a rail at edge 6"),
    ("d_wrong.txt", "D at the pin is 1 at edge 6, where the bench drives 0"),
    ("clk_missing.txt", "CLK at the pin has no rise near edge 7"),
    ("short_out.txt", "short phase before edge 12 is 351.1 ps at the pin, against 350.0 ps"),
    ("shorter_out.txt", "short phase before edge 12 is 348.9 ps at the pin, against 350.0 ps"),
])
def test_broken_bench(tmp_path, monkeypatch, case, match):
    with pytest.raises(StudyError, match=re.escape(match)):
        bench(tmp_path, monkeypatch, case)


# cells in both orders
@pytest.mark.parametrize("case, first, second", [
    ("two_cells", 1, 2), ("two_cells_swapped", 2, 1)])
def test_two_cells(tmp_path, monkeypatch, case, first, second):
    figures = bench(tmp_path, monkeypatch, {ONE.name: f"{case}_ncdff_1.txt",
                                            TWO.name: f"{case}_ncdff_2.txt"}, cells=(ONE, TWO))
    assert list(figures)[:2] == ["errors", "errors_ncdff_1"]
    assert figures["errors"] == 3
    assert (figures["errors_ncdff_1"], figures["errors_ncdff_2"]) == (first, second)
    assert figures["liberty_pulse_ps_ncdff_2"] == pytest.approx(300.0)
    assert figures["short_phase_ps_d_fall_ncdff_2"] == pytest.approx(300.0, abs=0.01)


def test_falling_edge_cell(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, "falling.txt", cells=(FALLING,))
    assert figures["errors_dgdffn_1"] == 1
    assert figures["liberty_pulse_ps_dgdffn_1"] == pytest.approx(250.0)
    assert figures["short_phase_ps_d_rise_dgdffn_1"] == pytest.approx(250.0, abs=0.01)


def test_falling_edge_cell_read_as_rising_fails(tmp_path):
    text = (CASES / "falling.txt").read_text().replace("dgdffn_1", "ncdff_1")
    (tmp_path / capture.WAVE_FILE).write_text(text)
    waves = capture.cell_waves(tmp_path / capture.WAVE_FILE, [ONE], len(text.splitlines()) - 1)
    with pytest.raises(StudyError, match="CLK at the pin has no rise near edge 0"):
        capture.capture_figures(waves, [ONE], capture.SEQUENCE, 1.2, {ONE.name: 0.35})


# missing and garbled input
@pytest.mark.parametrize("case, match", [
    ("garbled.txt", "garbled row"), ("short_row.txt", "garbled row"),
    ("header.txt", "header is not"), ("absent.txt", "waveform file missing")])
def test_garbled_waves(tmp_path, monkeypatch, case, match):
    with pytest.raises(StudyError, match=match):
        bench(tmp_path, monkeypatch, case)


@pytest.mark.parametrize("log, match", [
    ("No. of Data Rows : 140\n", "no single line 'rows = N'"),
    ("rows = 1.400000e+02\nrows = 1.400000e+02\n", "no single line 'rows = N'"),
    ("rows = 14x\n", "garbled line 'rows = 14x'"),
    ("rows = 139.5\n", "not a count"),
    ("rows = 1.410000e+02\n", "140 rows, ngspice wrote 141")])
def test_garbled_log(tmp_path, monkeypatch, log, match):
    with pytest.raises(StudyError, match=match):
        bench(tmp_path, monkeypatch, "good.txt", logs={ONE.name: log})


def test_garbled_log_of_the_second_cell(tmp_path, monkeypatch):
    with pytest.raises(StudyError, match=f"{TWO.name}.*no single line 'rows = N'"):
        bench(tmp_path, monkeypatch, {ONE.name: "two_cells_ncdff_1.txt",
                                      TWO.name: "two_cells_ncdff_2.txt"},
              cells=(ONE, TWO), logs={TWO.name: "No. of Data Rows : 136\n"})


def test_failed_run_fails(tmp_path, monkeypatch):
    def run_jobs(bench, setting, jobs):
        raise StudyError("capture dotgen_ncdff_1: ngspice exited with 1")
    monkeypatch.setattr(capture, "run_jobs", run_jobs)
    with pytest.raises(StudyError, match="ngspice exited with 1"):
        capture.run(setting(tmp_path), [ONE], LIBS)


def test_run_without_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main(["run", "capture"]) == 1
    assert "SIGNOFF_" in capsys.readouterr().err


# Liberty
def test_liberty_pulse():
    assert capture.liberty_pulse(LIBS["slow"], ONE, capture.clocking_of(FUNCTIONS["nc2mos"])) == (0.57, 0.0186)
    assert capture.liberty_pulse(LIBS["typ"], FALLING, capture.clocking_of(FUNCTIONS["double"])) == (0.25, 0.0186)


@pytest.mark.parametrize("path, match", [
    (CASES / "no_pulse.lib", "min_pulse_width"), (CASES / "missing.lib", "no such Liberty file")])
def test_liberty_fails(tmp_path, monkeypatch, path, match):
    with pytest.raises(StudyError, match=match):
        capture.deck([ONE], {"typ": LIBS["typ"], "slow": path})
    fake_runs(monkeypatch, {ONE.name: "good.txt"})
    with pytest.raises(StudyError, match=match):
        capture.run(setting(tmp_path), [ONE], {"typ": path, "slow": LIBS["slow"]})


# deck
def pwl(deck, source, values):
    """(time in s, level) points of a PWL source of the deck, with each
    parameter taken from values."""
    match = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)$", deck, re.M | re.S)
    assert match, source
    words = match.group(1).replace("\n+", " ").split()
    points = []
    for time, level in zip(words[::2], words[1::2]):
        if time.startswith("{"):
            expression = time.strip("{}")
            for name, value in values.items():
                expression = expression.replace(name, repr(value))
            seconds = eval(expression)
        else:
            seconds = float(time.rstrip("n")) * 1e-9
        points.append((seconds, {"0": 0, "{vdd}": 1}[level]))
    return points


def level(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def crossings(points, direction):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (direction == "rise" and v0 < 0.5 <= v1) or (direction == "fall" and v0 > 0.5 >= v1):
            found.append(t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0))
    return found


# the shifts as the first pass might trim them, unequal so that each short
# phase shows its own
CORNER_VALUES = {
    "typ": {"pulse_ncdff_1": 0.35e-9, "shift_ncdff_1_12": -0.0043e-9,
            "shift_ncdff_1_15": 0.0021e-9},
    "slow": {"pulse_ncdff_1": 0.57e-9, "shift_ncdff_1_12": 0.0062e-9,
             "shift_ncdff_1_15": -0.0051e-9},
}


def test_deck_text():
    deck = capture.deck([ONE], LIBS)
    lines = deck.splitlines()
    assert lines[0] == "Capture of every drawn sequential cell at 200 MHz"
    assert ".param pulse_ncdff_1 = 'abs(vdd-1.20) < 0.005 ? 3.5e-10 : " \
           "(abs(vdd-1.08) < 0.005 ? 5.7e-10 : (-1))'" in lines
    assert ".param clk_buffer_skew = 'abs(vdd-1.20) < 0.005 ? -4.3e-12 : " \
           "(abs(vdd-1.08) < 0.005 ? -5.1e-12 : (-1))'" in lines
    for k in (12, 15):
        assert f".param shift_ncdff_1_{k} = 'clk_buffer_skew'" in lines
        assert f".csparam first_shift_ncdff_1_{k} = 'shift_ncdff_1_{k}'" in lines
    assert ".csparam half_vdd = 'vdd/2'" in lines
    assert ".csparam liberty_pulse_ncdff_1 = 'pulse_ncdff_1'" in lines
    assert "Vvdd_ncdff_1 vdd_ncdff_1 0 {vdd}" in lines
    assert "Xclk_ncdff_1 clk_ncdff_1 clk_ramp_ncdff_1 vbuffer 0 sg13g2_buf_2" in lines
    assert "Xd_ncdff_1 d_ncdff_1 d_ramp_ncdff_1 vbuffer 0 sg13g2_buf_2" in lines
    assert "Xcell_ncdff_1 q_ncdff_1 clk_ncdff_1 d_ncdff_1 vdd_ncdff_1 0 dotgen_ncdff_1" in lines
    assert "Xload_ncdff_1 qb_ncdff_1 q_ncdff_1 vbuffer 0 sg13g2_inv_1" in lines
    assert "Cq_ncdff_1 q_ncdff_1 0 5f" in lines
    assert ".tran 10p 122.0000n 0 20p" in lines
    # the row count is the one line printed
    assert [line for line in lines if re.match(r"\s*(print|echo|\.meas|\.print)\b", line)] \
        == ["print rows"]


def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_deck_trims_each_short_phase():
    """The first pass runs to just after edge 15, measures the phases before
    edges 12 and 15 at the pin, moves each opening edge by its phase's
    error, and the full run follows the reset."""
    lines = control(capture.deck([ONE], LIBS))
    print("\n".join(lines))
    trims = []
    for k, edge in ((12, 62.5), (15, 77.5)):
        name = f"ncdff_1_{k}"
        trims += [
            f"meas tran open_{name} when v(clk_ncdff_1)=$&half_vdd fall=last "
            f"from={edge - 2.5:.4f}n to={edge:.4f}n",
            f"meas tran close_{name} when v(clk_ncdff_1)=$&half_vdd rise=1 "
            f"from={edge - 0.5:.4f}n to={edge + 0.5:.4f}n",
            f"let trim_{name} = first_shift_{name} + close_{name} - open_{name} "
            f"- liberty_pulse_ncdff_1",
            f"alterparam shift_{name} = $&trim_{name}"]
    assert lines == [
        "set wr_singlescale", "set wr_vecnames", "",
        "* first pass: each short phase at the pin", "tran 10p 78.0000n 0 20p",
        *trims, "reset", "", "* pin waveforms, one time column", "run",
        "wrdata capture.txt v(clk_ncdff_1) v(d_ncdff_1) v(q_ncdff_1)",
        "let rows = length(time)", "print rows"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_deck_schedule(corner):
    deck = capture.deck([ONE], LIBS)
    values = CORNER_VALUES[corner]
    clk = pwl(deck, "Vclk_ncdff_1", values)
    d = pwl(deck, "Vd_ncdff_1", values)
    rises, falls = crossings(clk, "rise"), crossings(clk, "fall")
    assert rises == pytest.approx([(2.5 + 5 * k) * 1e-9 for k in range(24)], abs=1e-15)

    # D at each edge, and each change in the phase that its step names
    for k, step in enumerate(capture.SEQUENCE):
        edge = rises[k]
        assert level(d, edge) == step.value
        changes = [t for t in crossings(d, "rise") + crossings(d, "fall")
                   if edge - 5e-9 < t < edge]
        if step.change in ("first", "hold"):
            assert not changes
            continue
        assert len(changes) == 1
        assert level(clk, changes[0]) == (1 if step.change in ("high", "short") else 0)

    # the short low phases of the ideal ramp, the Liberty's less each one's shift
    for k, step in enumerate(capture.SEQUENCE):
        fall = max(t for t in falls if t < rises[k]) if k else None
        width = rises[k] - fall if fall else None
        if step.change == "short":
            assert width == pytest.approx(values["pulse_ncdff_1"]
                                          - values[f"shift_ncdff_1_{k}"], abs=1e-15)
        elif k:
            assert width == pytest.approx(2.5e-9, abs=1e-15)


def test_deck_two_cells():
    deck = capture.deck([ONE, TWO], LIBS)
    for short in ("ncdff_1", "ncdff_2"):
        assert f"Vvdd_{short} vdd_{short} 0 {{vdd}}" in deck
        assert f"Xcell_{short} q_{short} clk_{short} d_{short} vdd_{short} 0 dotgen_{short}" in deck
        assert f"\nVclk_{short} clk_ramp_{short} 0 PWL(" in deck
        for k in (12, 15):
            assert f"\nalterparam shift_{short}_{k} = $&trim_{short}_{k}\n" in deck
        assert f"- liberty_pulse_{short}\n" in deck
    assert "(abs(vdd-1.08) < 0.005 ? 5e-10 : (-1))" in deck
    assert ("wrdata capture.txt v(clk_ncdff_1) v(d_ncdff_1) v(q_ncdff_1) v(clk_ncdff_2) "
            "v(d_ncdff_2) v(q_ncdff_2)") in deck


def test_deck_reset_tied_high():
    steps = [capture.Step(0, "first"), capture.Step(1, "low")]
    deck = capture.bench_deck("Reset", steps, [WITH_RESET], "waves.txt", LIBS)
    assert ("Xcell_ncdffr_1 q_ncdffr_1 clk_ncdffr_1 d_ncdffr_1 vdd_ncdffr_1 vdd_ncdffr_1 0 "
            "dotgen_ncdffr_1") in deck.splitlines()


def test_deck_cell_missing_from_liberty():
    with pytest.raises(StudyError, match="no cell groups named dotgen_ncdffr_1"):
        capture.deck([WITH_RESET], LIBS)


def test_deck_falling_edge_cell():
    deck = capture.deck([FALLING], LIBS)
    clk = pwl(deck, "Vclk_dgdffn_1", {"pulse_dgdffn_1": 0.25e-9,
                                      "shift_dgdffn_1_12": 0.0043e-9,
                                      "shift_dgdffn_1_15": -0.0021e-9})
    assert clk[0] == (0.0, 1)
    falls = crossings(clk, "fall")
    assert falls == pytest.approx([(2.5 + 5 * k) * 1e-9 for k in range(24)], abs=1e-15)
    for k, shift in ((12, 0.0043e-9), (15, -0.0021e-9)):
        rise = max(t for t in crossings(clk, "rise") if t < falls[k])
        assert falls[k] - rise == pytest.approx(0.25e-9 - shift, abs=1e-15)
    assert "Xcell_dgdffn_1 q_dgdffn_1 clk_dgdffn_1 d_dgdffn_1 vdd_dgdffn_1 0 dotgen_dgdffn_1" \
        in deck

    # the skew's sign turns with the active edge, and so do the measures
    lines = deck.splitlines()
    assert ".param shift_dgdffn_1_12 = '-clk_buffer_skew'" in lines
    assert "meas tran open_dgdffn_1_12 when v(clk_dgdffn_1)=$&half_vdd rise=last " \
           "from=60.0000n to=62.5000n" in lines
    assert "meas tran close_dgdffn_1_12 when v(clk_dgdffn_1)=$&half_vdd fall=1 " \
           "from=62.0000n to=63.0000n" in lines


def test_deck_unmodelled_cell():
    cell = StudyCell("dotgen_ncmbff2_1", "nc2mos", False, True,
                     ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"))
    with pytest.raises(StudyError, match=re.escape(
            "dotgen_ncmbff2_1: the capture and glitch benches do not model ports")):
        capture.deck([ONE, cell], LIBS)


@pytest.mark.parametrize("steps, match", [
    ([capture.Step(0, "hold")], "starts with its first step"),
    ([capture.Step(0, "first"), capture.Step(1, "hold")], "hold with D 0 then 1"),
    ([capture.Step(0, "first"), capture.Step(0, "low")], "low with D 0 then 0"),
    ([capture.Step(0, "first", (0.25, 0.05)), capture.Step(1, "high")], "after a glitch"),
    ([capture.Step(0, "first"), capture.Step(1, "early")], "unknown change"),
    # a pulse before the edge must end before it, in a phase with D held
    ([capture.Step(0, "first"), capture.Step(0, "hold", (-0.3, 0.4))], "not inside the phase"),
    ([capture.Step(0, "first"), capture.Step(0, "hold", (-2.6, 0.4))], "not inside the phase"),
    ([capture.Step(0, "first"), capture.Step(1, "low", (-2.0, 0.4))], "needs D held"),
    ([capture.Step(0, "first", (0.25, 0.05)), capture.Step(0, "hold", (-2.0, 0.4))],
     "needs D held")])
def test_bad_schedule(steps, match):
    with pytest.raises(StudyError, match=match):
        capture.check_steps(steps)


# trim through a skewed buffer, in ngspice without the kit
STAND_INS = """
* stand-ins: a buffer whose rise is slower than its fall, and wires
.param vdd = 1.2
.subckt sg13g2_buf_2 X A VDD VSS
B1 X VSS I = '(v(X) - v(A)) * (v(A) > v(X) ? 0.5m : 1m)'
C1 X VSS 20f
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
R1 Y A 1k
.ends
.subckt dotgen_ncdff_1 Q CLK D VDD VSS
R1 Q D 1k
.ends
"""


def stand_in_phases(folder, deck):
    """The short phases (ps) at the pin of the deck run on the stand-ins."""
    folder.mkdir()
    title, _, body = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n{STAND_INS}\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not ngspice.errors(log), log[-2000:]
    wave = capture.cell_waves(folder / capture.WAVE_FILE, [ONE], ngspice.rows(log))[ONE.name]
    phases = [capture.short_phase(wave, k, capture.clocking_of(FUNCTIONS["nc2mos"]), 1.2, ONE.name)[0] * 1e12
              for k in (12, 15)]
    print(f"  {folder.name}: short phases {phases[0]:.3f} and {phases[1]:.3f} ps")
    return phases


def test_trim_meets_the_liberty_pulse_through_a_skewed_buffer(tmp_path):
    deck = capture.deck([ONE], LIBS)
    first, _, rest = deck.partition("* first pass: each short phase at the pin\n")
    untrimmed = first + rest.partition("reset\n")[2]
    assert "alterparam" not in untrimmed and untrimmed != deck
    assert all(abs(phase - 350.0) > 10 for phase in stand_in_phases(tmp_path / "untrimmed",
                                                                     untrimmed))
    assert stand_in_phases(tmp_path / "trimmed", deck) == pytest.approx([350.0, 350.0], abs=0.1)


# the gated latch: transparent while GATE is high, captures at its fall
LATCH_LIBS_NO_HIGH = {"typ": LIBS["typ"], "slow": CASES / "no_high_pulse.lib"}
LATCH_NETLIST = CASES / "latch_good.spice"
LATCH_PROBES = {LATCH.name: ("m1", "ckg")}
# changes in the open phase (low), in the closed phase (high), and after the
# closed phase, with the Liberty's least open phase (short)
OPEN_CHANGES = [2, 5, 18, 19, 20, 21]
CLOSED_CHANGES = [8, 10]


def latch_bench(tmp_path, monkeypatch, case, cells=(LATCH,), netlist=LATCH_NETLIST):
    cases = case if isinstance(case, dict) else {cell.name: case for cell in cells}
    fake_runs(monkeypatch, cases)
    return capture.run(setting(tmp_path, netlist=netlist), list(cells), LIBS)


def latch_wave(case, probes=LATCH_PROBES):
    path = CASES / case
    return capture.cell_waves(path, [LATCH], len(path.read_text().splitlines()) - 1,
                              probes)[LATCH.name]


def test_latch_clocking():
    """A latch captures at its closing edge, and the phase before it is the
    open phase, whose least width is the Liberty's high pulse."""
    assert capture.clocking(LATCH) == capture.Clocking("GATE", "fall", "rise_constraint",
                                                        True, True)
    assert capture.clocking(ONE) == capture.Clocking("CLK", "rise", "fall_constraint",
                                                      False, False)
    assert capture.clocking(FALLING) == capture.Clocking("CLK_N", "fall", "rise_constraint",
                                                          False, False)
    low = StudyCell("dotgen_gdllq_1", "latch_low", False, True,
                    ("Q", "D", "GATE_N", "VDD", "VSS"))
    assert capture.clocking(low) == capture.Clocking("GATE_N", "rise", "fall_constraint",
                                                      True, True)


def test_latch_sequence():
    """Both values change in the open phase and in the closed phase, and
    after a least open phase, and each is held with the gating asleep."""
    steps = capture.SEQUENCE
    assert [k for k, s in enumerate(steps) if s.change == "low"] == OPEN_CHANGES
    assert [k for k, s in enumerate(steps) if s.change == "high"] == CLOSED_CHANGES
    for change in ("low", "high", "short", "hold"):
        assert {s.value for s in steps if s.change == change} == {0, 1}
    wave = latch_wave("latch_good.txt")
    clock = capture.clocking(LATCH)
    edges = capture.active_edges(wave, steps, clock, 1.2, LATCH.name)
    assert edges == pytest.approx([(2.5 + 5 * k + 0.05) * 1e-9 for k in range(24)], abs=1e-15)
    assert capture.data_at_edges(wave, steps, edges, 1.2, LATCH.name) \
        == [0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 0]
    assert capture.capture_errors(wave, steps, clock, 1.2, LATCH.name) == []
    # each window runs to the next opening of GATE at the pin
    spans = capture.windows(wave, steps, edges, clock, 1.2, LATCH.name)
    for k, (start, stop) in enumerate(spans):
        late = steps[k].change in ("first", "short")
        assert start == pytest.approx(edges[k] + (1.25e-9 if late else 0), abs=1e-15)
        opening = 2.5 if k + 1 == len(steps) or steps[k + 1].change != "short" else 4.7
        assert stop == pytest.approx(edges[k] + opening * 1e-9, abs=1e-15)


def test_latch_good(tmp_path, monkeypatch):
    figures = latch_bench(tmp_path, monkeypatch, "latch_good.txt")
    assert list(figures)[:2] == ["errors", "errors_gdlhq_1"]
    assert figures["errors"] == 0 and figures["errors_gdlhq_1"] == 0
    assert figures["liberty_pulse_ps_gdlhq_1"] == pytest.approx(300.0)
    for direction in ("rise", "fall"):
        assert figures[f"short_phase_ps_d_{direction}_gdlhq_1"] == pytest.approx(300.0, abs=0.01)
    # a closing in each change of a full open phase; the short ones close at GATE's fall
    assert figures["race_closings_gdlhq_1"] == len(OPEN_CHANGES + CLOSED_CHANGES) == 8
    assert (figures["race_misses_gdlhq_1"], figures["race_unclosed_gdlhq_1"]) == (0, 0)
    assert figures["race_margin_ps_gdlhq_1"] == pytest.approx(150.0, abs=0.01)
    assert figures["race_margin_ps"] == pytest.approx(150.0, abs=0.01)


def test_latch_deck():
    deck = capture.deck([LATCH], LIBS, probes=LATCH_PROBES)
    lines = deck.splitlines()
    assert "Xcell_gdlhq_1 q_gdlhq_1 d_gdlhq_1 clk_gdlhq_1 vdd_gdlhq_1 0 dotgen_gdlhq_1" in lines
    assert ".param pulse_gdlhq_1 = 'abs(vdd-1.20) < 0.005 ? 3e-10 : " \
           "(abs(vdd-1.08) < 0.005 ? 4.2e-10 : (-1))'" in lines
    assert ".save v(clk_gdlhq_1) v(d_gdlhq_1) v(q_gdlhq_1) v(xcell_gdlhq_1.m1) " \
           "v(xcell_gdlhq_1.ckg)" in lines
    assert "wrdata capture.txt v(clk_gdlhq_1) v(d_gdlhq_1) v(q_gdlhq_1) v(xcell_gdlhq_1.m1) " \
           "v(xcell_gdlhq_1.ckg)" in lines
    # the open phase before a short edge is trimmed, opening on GATE's rise
    assert ".param shift_gdlhq_1_12 = '-clk_buffer_skew'" in lines
    assert "meas tran open_gdlhq_1_12 when v(clk_gdlhq_1)=$&half_vdd rise=last " \
           "from=60.0000n to=62.5000n" in lines
    assert "meas tran close_gdlhq_1_12 when v(clk_gdlhq_1)=$&half_vdd fall=1 " \
           "from=62.0000n to=63.0000n" in lines


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_latch_deck_schedule(corner):
    """GATE starts high and falls at each capturing edge; each change of D
    falls in the phase that its step names, open (GATE high) or closed."""
    pulse = {"typ": 0.30e-9, "slow": 0.42e-9}[corner]
    deck = capture.deck([LATCH], LIBS, probes=LATCH_PROBES)
    values = {"pulse_gdlhq_1": pulse, "shift_gdlhq_1_12": 0.0, "shift_gdlhq_1_15": 0.0}
    gate = pwl(deck, "Vclk_gdlhq_1", values)
    d = pwl(deck, "Vd_gdlhq_1", values)
    assert gate[0] == (0.0, 1)
    falls = crossings(gate, "fall")
    assert falls == pytest.approx([(2.5 + 5 * k) * 1e-9 for k in range(24)], abs=1e-15)
    for k, step in enumerate(capture.SEQUENCE):
        assert level(d, falls[k]) == step.value
        changes = [t for t in crossings(d, "rise") + crossings(d, "fall")
                   if falls[k] - 5e-9 < t < falls[k]]
        if step.change in ("first", "hold"):
            assert not changes
            continue
        assert len(changes) == 1
        assert level(gate, changes[0]) == (1 if step.change == "low" else 0)
        if step.change == "short":
            rise = max(t for t in crossings(gate, "rise") if t < falls[k])
            assert falls[k] - rise == pytest.approx(pulse, abs=1e-15)


# the race: the gate falls 1 ps after or before the storage node's full
# swing in the change before edge 8
@pytest.mark.parametrize("case, errors, margin", [
    ("latch_race_in.txt", 0, 1.0), ("latch_race_out.txt", 1, -1.0)])
def test_latch_race_limit(tmp_path, monkeypatch, case, errors, margin):
    figures = latch_bench(tmp_path, monkeypatch, case)
    assert (figures["errors"], figures["errors_gdlhq_1"]) == (errors, errors)
    assert figures["race_misses_gdlhq_1"] == errors
    assert figures["race_margin_ps_gdlhq_1"] == pytest.approx(margin, abs=0.01)
    assert figures["race_margin_ps"] == pytest.approx(margin, abs=0.01)


def test_latch_race_edges():
    wave = latch_wave("latch_race_out.txt")
    margins, unclosed = capture.race_margins(wave, capture.SEQUENCE, capture.clocking(LATCH),
                                             1.2, LATCH.name)
    assert unclosed == []
    assert [k for k, _ in margins] == sorted(OPEN_CHANGES + CLOSED_CHANGES)
    assert [round(m * 1e12, 2) for k, m in margins if k != 8] == [150.0] * 7
    assert dict(margins)[8] == pytest.approx(-1e-12, abs=1e-16)


# unequal margins in both orders: 40 ps before edge 2 and 60 ps before edge 8
@pytest.mark.parametrize("case", ["latch_margins.txt", "latch_margins_swapped.txt"])
def test_latch_least_margin(tmp_path, monkeypatch, case):
    figures = latch_bench(tmp_path, monkeypatch, case)
    assert figures["errors"] == 0
    assert figures["race_margin_ps_gdlhq_1"] == pytest.approx(40.0, abs=0.01)


def test_latch_storage_never_full(tmp_path, monkeypatch):
    """The storage node stops at 15% of VDD before edge 8; its margin is the
    gate's fall at 40.37 ns less the end of the window at 45.05 ns."""
    figures = latch_bench(tmp_path, monkeypatch, "latch_stall.txt")
    assert (figures["errors"], figures["race_misses_gdlhq_1"]) == (1, 1)
    assert figures["race_margin_ps_gdlhq_1"] == pytest.approx(-4680.0, abs=0.01)


def test_latch_that_does_not_close_itself_counts(tmp_path, monkeypatch):
    """The gate stays open through the phase before edge 8 and falls after
    GATE, so that edge shows no race and counts as an error."""
    figures = latch_bench(tmp_path, monkeypatch, "latch_no_close.txt")
    assert (figures["errors"], figures["errors_gdlhq_1"]) == (1, 1)
    assert (figures["race_unclosed_gdlhq_1"], figures["race_misses_gdlhq_1"]) == (1, 0)
    assert figures["race_closings_gdlhq_1"] == 7
    margins, unclosed = capture.race_margins(latch_wave("latch_no_close.txt"), capture.SEQUENCE,
                                             capture.clocking(LATCH), 1.2, LATCH.name)
    assert unclosed == [8] and 8 not in dict(margins)


def test_latch_closed_by_gate_then_closing_itself(tmp_path, monkeypatch):
    """The gate stays open through the open phase before edge 19 and falls
    60 ps after GATE; that fall is no closing of edge 20, whose latch closes
    itself 150 ps after the storage node's full swing."""
    figures = latch_bench(tmp_path, monkeypatch, "latch_no_close_then_close.txt")
    assert (figures["errors"], figures["race_unclosed_gdlhq_1"]) == (1, 1)
    assert (figures["race_misses_gdlhq_1"], figures["race_closings_gdlhq_1"]) == (0, 7)
    assert figures["race_margin_ps_gdlhq_1"] == pytest.approx(150.0, abs=0.01)
    margins, unclosed = capture.race_margins(latch_wave("latch_no_close_then_close.txt"),
                                             capture.SEQUENCE, capture.clocking(LATCH), 1.2,
                                             LATCH.name)
    assert unclosed == [19]
    assert dict(margins)[20] == pytest.approx(150e-12, abs=1e-16)


def test_latch_closed_by_gate_twice(tmp_path, monkeypatch):
    """Left open before edges 19 and 20, the latch counts at both; the gate's
    fall after edge 19 does not stand for a closing before edge 20."""
    figures = latch_bench(tmp_path, monkeypatch, "latch_no_close_twice.txt")
    assert (figures["errors"], figures["race_unclosed_gdlhq_1"]) == (2, 2)
    assert (figures["race_misses_gdlhq_1"], figures["race_closings_gdlhq_1"]) == (0, 6)
    margins, unclosed = capture.race_margins(latch_wave("latch_no_close_twice.txt"),
                                             capture.SEQUENCE, capture.clocking(LATCH), 1.2,
                                             LATCH.name)
    assert unclosed == [19, 20] and not {19, 20} & set(dict(margins))


def test_latch_open_at_the_wrong_level(tmp_path, monkeypatch):
    """A latch open while GATE is low misses each change of its open phase
    (edges 2, 5 and 18 to 21) and follows a change of the closed phase
    before edges 8, 10, 12 and 15 at the edge before (7, 9, 11 and 14). Its
    gate never falls in an open phase of GATE, so every change before a full
    open phase counts as unclosed too (adding edges 8 and 10)."""
    figures = latch_bench(tmp_path, monkeypatch, "latch_low_level.txt")
    assert (figures["errors"], figures["errors_gdlhq_1"]) == (12, 12)
    wave = latch_wave("latch_low_level.txt")
    clock = capture.clocking(LATCH)
    assert capture.capture_errors(wave, capture.SEQUENCE, clock, 1.2,
                                  LATCH.name) == [2, 5, 7, 9, 11, 14, 18, 19, 20, 21]
    assert capture.race_margins(wave, capture.SEQUENCE, clock, 1.2, LATCH.name) \
        == ([], OPEN_CHANGES[:2] + CLOSED_CHANGES + OPEN_CHANGES[2:])


def test_latch_read_at_the_opening_edge_fails():
    wave = latch_wave("latch_good.txt")
    opening = capture.Clocking("GATE", "rise", "fall_constraint", True, True)
    with pytest.raises(StudyError, match="GATE at the pin has no rise near edge 0"):
        capture.capture_errors(wave, capture.SEQUENCE, opening, 1.2, LATCH.name)


# a flop and a latch, in both orders
@pytest.mark.parametrize("cells", [(ONE, LATCH), (LATCH, ONE)])
def test_flop_and_latch(tmp_path, monkeypatch, cells):
    figures = latch_bench(tmp_path, monkeypatch, {ONE.name: "two_cells_ncdff_1.txt",
                                                  LATCH.name: "latch_race_out.txt"}, cells)
    assert list(figures)[0] == "errors"
    assert figures["errors"] == 2
    assert (figures["errors_ncdff_1"], figures["errors_gdlhq_1"]) == (1, 1)
    assert figures["race_margin_ps"] == pytest.approx(-1.0, abs=0.01)
    assert "race_margin_ps_ncdff_1" not in figures


def test_flop_and_latch_one_deck_each(tmp_path, monkeypatch):
    seen = []
    fake_runs(monkeypatch, {ONE.name: "good.txt", LATCH.name: "latch_good.txt"}, seen=seen)
    capture.run(setting(tmp_path, netlist=LATCH_NETLIST), [ONE, LATCH], LIBS)
    decks = {job.name: job.deck for _, job in seen}
    assert "xcell_gdlhq_1.m1" in decks[LATCH.name]
    assert "xcell" not in decks[ONE.name]


# the latch's inputs missing or garbled
def test_latch_liberty_pulse():
    clock = capture.clocking(LATCH)
    assert capture.liberty_pulse(LIBS["typ"], LATCH, clock) == (0.3, 0.0186)
    assert capture.liberty_pulse(LIBS["slow"], LATCH, clock) == (0.42, 0.0186)


@pytest.mark.parametrize("libraries, match", [
    (LATCH_LIBS_NO_HIGH, "min_pulse_width of GATE has no rise_constraint"),
    ({"typ": CASES / "no_pulse.lib", "slow": LIBS["slow"]}, "min_pulse_width")])
def test_latch_liberty_value_missing(tmp_path, monkeypatch, libraries, match):
    with pytest.raises(StudyError, match=match):
        capture.deck([LATCH], libraries, probes=LATCH_PROBES)
    fake_runs(monkeypatch, {LATCH.name: "latch_good.txt"})
    swapped = {"typ": libraries["slow"], "slow": libraries["typ"]}
    for libs in (libraries, swapped):
        with pytest.raises(StudyError, match=match):
            capture.run(setting(tmp_path, corner="slow", netlist=LATCH_NETLIST), [LATCH], libs)


@pytest.mark.parametrize("netlist, match", [
    ("latch_no_gate.spice", "0 transmission gates on the inverter of D, not one"),
    ("latch_two_gates.spice", "2 transmission gates on the inverter of D, not one"),
    ("latch_unlabelled.spice", "net a_812_340# of the latch has no name that the bench can "
                               "probe"),
    ("latch_other_cell.spice", "no cell dotgen_gdlhq_1"),
    ("absent.spice", "extracted netlist missing")])
def test_latch_netlist_fails(tmp_path, monkeypatch, netlist, match):
    seen = []
    fake_runs(monkeypatch, {LATCH.name: "latch_good.txt"}, seen=seen)
    with pytest.raises(StudyError, match=re.escape(match)):
        capture.run(setting(tmp_path, netlist=CASES / netlist), [LATCH], LIBS)
    assert not seen


def test_latch_nodes_of_the_netlist():
    text = LATCH_NETLIST.read_text()
    assert capture.race_nodes(text, LATCH) == ("m1", "ckg")
    assert capture.race_probes(LATCH_NETLIST, [ONE, LATCH]) == LATCH_PROBES
    assert capture.race_probes(CASES / "absent.spice", [ONE]) == {}


def test_latch_waves_without_inner_nets_fail(tmp_path, monkeypatch):
    with pytest.raises(StudyError, match="header is not"):
        latch_bench(tmp_path, monkeypatch, "latch_no_inner.txt")
    waves = {LATCH.name: latch_wave("latch_no_inner.txt", probes=None)}
    with pytest.raises(StudyError, match="no storage node in the waves"):
        capture.capture_figures(waves, [LATCH], capture.SEQUENCE, 1.2, {LATCH.name: 0.3})
