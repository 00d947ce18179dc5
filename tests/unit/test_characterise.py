# Characteriser tests without ngspice

import math
import os

import klayout.db as kdb
import pytest

from dotgen import ROOT, characterise, ngspice
from dotgen.bench import DUT_PORTS
from dotgen.characterise import (CharacteriseError, Context, Instance, Outcome, Signal, Trial,
                                 Waves, bracket, geometry, judge, narrow, place_trial, prep_level,
                                 simulate, sweep_offsets, worst)
from dotgen.liberty import CONSTRAINT_SLEWS

CASES = ROOT / "tests" / "cases" / "characterise"
VDD = 1.2
CELL = "dotgen_ncdff_1"


# sources
def test_pwl_points():
    signal = Signal(0)
    signal.to(2.0, 1, 0.1)
    signal.to(3.0, 0, 0.2)
    text = signal.pwl(VDD)
    print(text)
    assert text == "0.00000n 0 1.95000n 0 2.05000n 1.2 2.90000n 1.2 3.10000n 0"


def test_pwl_sorts_changes():
    signal = Signal(1)
    signal.to(3.0, 1, 0.2)
    signal.to(2.0, 0, 0.1)
    assert signal.pwl(VDD).split()[2:4] == ["1.95000n", "1.2"]
    assert signal.level_at(2.5) == 0 and signal.level_at(3.0) == 1


def test_pwl_overlapping_ramps_fail():
    signal = Signal(0)
    signal.to(2.0, 1, 0.2)
    signal.to(2.15, 0, 0.2)
    with pytest.raises(CharacteriseError, match="ramps overlap at 2.1500 ns"):
        signal.pwl(VDD)


def test_pwl_ramp_before_zero_fails():
    signal = Signal(0)
    signal.to(0.05, 1, 0.2)
    with pytest.raises(CharacteriseError, match="ramps overlap"):
        signal.pwl(VDD)


def test_pwl_change_keeping_level_fails():
    signal = Signal(1)
    signal.to(2.0, 0, 0.1)
    signal.to(3.0, 0, 0.1)
    with pytest.raises(CharacteriseError, match="keeps the level 0"):
        signal.pwl(VDD)


# search steps
def test_sweep_order_and_ends():
    offsets = sweep_offsets(-1.1345, 1.95)
    print("sweep:", " ".join(f"{o:.4f}" for o in offsets))
    assert len(offsets) == characterise.SWEEP_POINTS
    assert offsets[0] == pytest.approx(1.95, abs=1e-12)
    assert offsets[-1] == pytest.approx(-1.1345, abs=1e-12)
    assert all(b < a for a, b in zip(offsets, offsets[1:]))


def test_sweep_is_even_near_zero():
    offsets = sweep_offsets(-0.01, 0.01, points=5)
    steps = [a - b for a, b in zip(offsets, offsets[1:])]
    assert max(steps) == pytest.approx(min(steps), rel=0.01)


@pytest.mark.parametrize("low, high, points", [(1.0, 1.0, 8), (1.0, 0.5, 8), (0.0, 1.0, 1)])
def test_sweep_bad_range_fails(low, high, points):
    with pytest.raises(CharacteriseError, match="no sweep"):
        sweep_offsets(low, high, points)


def outcomes(*passes):
    offsets = [1.0, 0.5, 0.2, 0.1, 0.0][:len(passes)]
    return [(o, Outcome(p, 0.3 if p else math.nan)) for o, p in zip(offsets, passes)]


def test_bracket():
    assert bracket(outcomes(True, True, False, True)) == (0.5, 0.2)


def test_bracket_safest_failing_raises():
    with pytest.raises(CharacteriseError,
                       match="never brackets: the safest offset 1.0000 ns fails"):
        bracket(outcomes(False, True, True))


def test_bracket_all_pass():
    assert bracket(outcomes(True, True, True)) == (0.2, None)


def test_bracket_empty_fails():
    with pytest.raises(CharacteriseError, match="no trial"):
        bracket([])


@pytest.mark.parametrize("first, second, expected", [
    (0.21, 0.34, 0.34), (0.34, 0.21, 0.34), (-0.3, -0.1, -0.1), (-0.1, -0.3, -0.1)])
def test_worst_is_larger(first, second, expected):
    assert worst("setup", first, second) == expected


@pytest.mark.parametrize("first, second", [(math.nan, 0.2), (0.2, math.nan), (math.inf, 0.2)])
def test_worst_without_value_fails(first, second):
    with pytest.raises(CharacteriseError, match="hold: a state gave no value"):
        worst("hold", first, second)


@pytest.mark.parametrize("passed, width, expected", [
    (0.01, 0.0019, True), (0.01, 0.0021, False),  # 2 ps rules below 67 ps
    (0.5, 0.0149, True), (0.5, 0.0151, False),  # 3% rules above it
    (-0.5, 0.0149, True), (-0.5, 0.0151, False),
])
def test_narrow(passed, width, expected):
    assert narrow(passed, passed - width) is expected
    assert narrow(passed, passed + width) is expected


# ngspice runs
def fake_ngspice(tmp_path, monkeypatch, log, code=0, wave="wave_instance.txt"):
    """An ngspice on PATH that prints a case log, writes a case wave file
    unless wave is None, and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    copy = f"cp '{CASES / wave}' wave.txt\n" if wave else ""
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n{copy}exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def run_context(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} Q CLK D VDD VSS\n.ends\n")
    return Context(CELL, "typ", ngspice.kit_root(), tmp_path / "runs", netlist, DUT_PORTS)


def simulate_one(tmp_path):
    return simulate(run_context(tmp_path), "trial", [Instance("s0", Signal(0), Signal(0))],
                    1.0, 0.01, counted=False)


def test_simulate_reads_its_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt")
    waves = simulate_one(tmp_path)
    folder = tmp_path / "runs" / "trial"
    print(f"  {len(waves.time)} rows in {folder}")
    assert waves.time == pytest.approx([0.0, 1.0, 2.0])
    assert waves.at("v(q_s0)", 0.5) == pytest.approx(0.3)
    deck = (folder / "deck.sp").read_text()
    assert f"Xs0 q_s0 ck_s0 d_s0 vdd_s0 0 {CELL}" in deck.splitlines()
    assert (folder / ".spiceinit").read_text() == ngspice.spiceinit(ngspice.kit_root())


@pytest.mark.parametrize("log, code, message", [
    ("run_good.txt", 1, "ngspice exited with 1"),
    ("run_no_rows.txt", 0, "no single line 'rows = N'"),
    ("run_garbled_rows.txt", 0, "garbled line 'rows = x'"),
    ("run_rows_twice.txt", 0, "no single line 'rows = N'"),
    ("run_error.txt", 0, "ngspice reported: doAnalyses: TRAN:  Timestep too small"),
])
def test_simulate_fails(tmp_path, monkeypatch, log, code, message):
    fake_ngspice(tmp_path, monkeypatch, log, code)
    with pytest.raises(CharacteriseError, match=message):
        simulate_one(tmp_path)


def test_simulate_without_waves_fails(tmp_path, monkeypatch):
    # a wave file of an earlier run is removed before the run
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt", wave=None)
    folder = tmp_path / "runs" / "trial"
    folder.mkdir(parents=True)
    (folder / "wave.txt").write_text((CASES / "wave_instance.txt").read_text())
    with pytest.raises(CharacteriseError, match="waveform file missing"):
        simulate_one(tmp_path)


def test_simulate_with_other_columns_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt", wave="wave_good.txt")
    with pytest.raises(CharacteriseError, match="header is not time v"):
        simulate_one(tmp_path)


NAMES = ["v(q_s0)", "i(vdd_s0)"]


def test_waves_read():
    waves = Waves(CASES / "wave_good.txt", NAMES, 3)
    assert waves.time == pytest.approx([0.0, 1.0, 2.0])
    assert waves.at("v(q_s0)", 0.5) == pytest.approx(0.3)
    assert waves.crossing("v(q_s0)", 0.6, "rise", 0.0, 2.0) == pytest.approx(1.0)
    assert waves.crossing("v(q_s0)", 0.6, "fall", 0.0, 2.0) is None
    assert waves.extremes("v(q_s0)", 0.5, 1.5) == pytest.approx((0.3, 0.9))

    # charge in fC of the current column, a triangle of 2 uA peak over 2 ns on a floor
    assert waves.charge("i(vdd_s0)", 0.0, 2.0) == pytest.approx(-2.0 - 0.000789, rel=1e-5)


def test_waves_outside_run_fails():
    waves = Waves(CASES / "wave_good.txt", NAMES, 3)
    with pytest.raises(CharacteriseError, match="outside the run"):
        waves.at("v(q_s0)", 2.5)


@pytest.mark.parametrize("case, rows, message", [
    ("missing.txt", 3, "waveform file missing"),
    ("wave_garbled.txt", 3, r"wave_garbled.txt:3: garbled row"),
    ("wave_short_row.txt", 3, r"wave_short_row.txt:3: garbled row"),
    ("wave_header.txt", 3, r"header is not time v\(q_s0\) i\(vdd_s0\)"),
    ("wave_good.txt", 4, "3 rows, ngspice wrote 4"),
])
def test_waves_fail(case, rows, message):
    with pytest.raises(CharacteriseError, match=message):
        Waves(CASES / case, NAMES, rows)


def test_waves_time_not_rising_fails(tmp_path):
    lines = (CASES / "wave_good.txt").read_text().splitlines()
    path = tmp_path / "wave.txt"
    path.write_text("\n".join([lines[0], lines[1], lines[3], lines[2]]) + "\n")
    with pytest.raises(CharacteriseError, match="time does not rise"):
        Waves(path, NAMES, 3)


# judging a trial edge
EDGE = 2.0  # ns
PERIOD = 2.0  # ns
REFERENCE = 0.300  # ns


def q_wave(tmp_path, points):
    """Waves of one instance s0 whose Q runs through points [(ns, V)]."""
    times = sorted({round(t, 6) for t in [k * 0.05 for k in range(81)] + [t for t, _ in points]})
    rows = []
    for t in times:
        k = max(i for i, (time, _) in enumerate(points) if time <= t)
        if k + 1 < len(points):
            (a, u), (b, v) = points[k], points[k + 1]
            value = u + (v - u) * (t - a) / (b - a)
        else:
            value = points[k][1]
        rows.append(f" {t * 1e-9:.9e} {value:.9e}")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(q_s0)\n" + "\n".join(rows) + "\n")
    return Waves(path, ["v(q_s0)"], len(rows))


def rising_q(tmp_path, delay, final=VDD):
    """Q of a capture of 1 whose 50% crossing comes delay after the edge."""
    cross = EDGE + delay
    return q_wave(tmp_path, [(0.0, 0.0), (cross - 0.01, 0.0), (cross + 0.01, VDD),
                             (cross + 0.3, VDD), (EDGE + PERIOD - 0.2, final),
                             (EDGE + PERIOD + 0.05, final)])


def run_judge(waves, value=1, wake=True, reference=REFERENCE):
    return judge(waves, "s0", EDGE, value, wake, PERIOD, VDD, reference)


def test_judge_within_push_out(tmp_path):
    outcome = run_judge(rising_q(tmp_path, 0.3295))
    print("clock-to-Q 329.5 ps against 300 ps:", outcome)
    assert outcome.passed
    assert outcome.clock_to_q == pytest.approx(0.3295, abs=1e-6)


def test_judge_past_push_out(tmp_path):
    outcome = run_judge(rising_q(tmp_path, 0.3305))
    print("clock-to-Q 330.5 ps against 300 ps:", outcome)
    assert not outcome.passed
    assert outcome.clock_to_q == pytest.approx(0.3305, abs=1e-6)


def test_judge_without_reference(tmp_path):
    assert run_judge(rising_q(tmp_path, 0.9), reference=None).passed


def test_judge_not_settled(tmp_path):
    # Q crosses but sags to 0.9 V, more than 10% of VDD from the rail, by the end
    outcome = run_judge(rising_q(tmp_path, 0.3, final=0.9))
    assert outcome == Outcome(False, outcome.clock_to_q) and math.isnan(outcome.clock_to_q)


def test_judge_never_crossing(tmp_path):
    waves = q_wave(tmp_path, [(0.0, 0.0), (2.2, 0.0), (2.4, 0.5), (2.6, 0.0), (4.1, 0.0)])
    assert not run_judge(waves).passed


def test_judge_falling(tmp_path):
    waves = q_wave(tmp_path, [(0.0, VDD), (2.29, VDD), (2.31, 0.0), (4.1, 0.0)])
    outcome = run_judge(waves, value=0)
    assert outcome.passed and outcome.clock_to_q == pytest.approx(0.3, abs=1e-6)


def test_judge_wrong_prep_state_raises(tmp_path):
    # Q is already at the captured value, but the trial was to wake the gating
    waves = q_wave(tmp_path, [(0.0, VDD), (4.1, VDD)])
    with pytest.raises(CharacteriseError, match="Q was 1.200 V before the trial edge"):
        run_judge(waves, value=1, wake=True)
    waves = q_wave(tmp_path, [(0.0, 0.0), (4.1, 0.0)])
    with pytest.raises(CharacteriseError, match="should have left 1.20 V"):
        run_judge(waves, value=1, wake=False)


def test_judge_asleep(tmp_path):
    # held within 10% of VDD passes, a dip just past it fails
    held = q_wave(tmp_path, [(0.0, VDD), (2.3, VDD), (2.4, VDD - 0.119), (2.5, VDD), (4.1, VDD)])
    assert run_judge(held, wake=False).passed
    dipped = q_wave(tmp_path, [(0.0, VDD), (2.3, VDD), (2.4, VDD - 0.121), (2.5, VDD), (4.1, VDD)])
    assert not run_judge(dipped, wake=False).passed


# slots of a trial
SHAPE = geometry("typ", 0.0186, 0.0186)
KINDS = ("setup", "hold", "pulse_high", "pulse_low")


def place(kind, offset, state="wake", direction="rise", shape=SHAPE):
    trial = Trial(kind, state, direction, offset)
    clk, data = Signal(0), Signal(prep_level(trial))
    edge, value = place_trial(trial, shape, clk, data, characteriser_start(shape), None)
    clk.pwl(VDD)
    data.pwl(VDD)
    return edge, value, clk, data


def characteriser_start(shape):
    return characterise.START + shape.clock_ramp


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("data_slew", CONSTRAINT_SLEWS)
@pytest.mark.parametrize("clock_slew", CONSTRAINT_SLEWS)
def test_geometry_holds_its_reach(corner, data_slew, clock_slew):
    shape = geometry(corner, data_slew, clock_slew)
    low, high = shape.limits("setup")
    assert high >= characterise.REACH[corner] - 1e-9
    assert shape.limits("hold") == pytest.approx((-high, -low))
    assert shape.period >= 2 * (shape.clock_ramp + characterise.HIGH_PHASE[corner]) - 1e-9


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("state", ["wake", "sleep"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_place_at_limits(kind, state, direction):
    for offset in SHAPE.limits(kind):
        place(kind, offset, state, direction)


@pytest.mark.parametrize("kind", KINDS)
def test_place_past_limits_raises(kind):
    low, high = SHAPE.limits(kind)
    for offset in (low - 1e-4, high + 1e-4):
        with pytest.raises(CharacteriseError, match=f"{kind} offset .* outside"):
            place(kind, offset)


def test_place_wrong_prep_level_raises():
    trial = Trial("setup", "wake", "rise", 0.3)
    with pytest.raises(CharacteriseError, match="does not start at its prep value"):
        place_trial(trial, SHAPE, Signal(0), Signal(1), characteriser_start(SHAPE), None)


def test_place_setup_changes_data_at_offset():
    edge, value, clk, data = place("setup", 0.3, "wake", "rise")
    assert value == 1
    assert data.level_at(edge - 0.3 - 0.001) == 0 and data.level_at(edge - 0.3) == 1
    assert clk.level_at(edge - 0.001) == 0 and clk.level_at(edge) == 1


def test_place_hold_changes_data_at_offset():
    edge, value, clk, data = place("hold", 0.2, "sleep", "rise")
    assert value == 0
    assert data.level_at(edge + 0.2 - 0.001) == 0 and data.level_at(edge + 0.2) == 1


def test_place_pulse_low_width():
    edge, value, clk, data = place("pulse_low", 0.25, "wake", "fall")
    assert value == 0
    assert clk.level_at(edge - 0.25 - 0.001) == 1 and clk.level_at(edge - 0.25) == 0


# command line
def boundary_gds(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(189, 4)).insert(kdb.Box(0, 0, 1920, 3780))
    layout.write(str(path))


def test_main_missing_netlist(tmp_path, monkeypatch, capsys):
    # a kit and ngspice are pretended, so the netlist is the first input missing
    boundary_gds(tmp_path / f"{CELL}.gds")
    (tmp_path / "extracted").mkdir()
    monkeypatch.setattr(characterise.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(characterise, "kit_root", lambda: tmp_path / "kit")
    code = characterise.main([CELL, "--corner", "typ", "--gds", str(tmp_path),
                              "--extracted", str(tmp_path / "extracted"),
                              "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert f"characterise: netlist missing: {tmp_path / 'extracted' / CELL}.spice" in error
    assert not (tmp_path / "lib").exists()


def test_main_missing_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(characterise, "kit_root", lambda: tmp_path / "kit")
    code = characterise.main([CELL, "--corner", "typ", "--gds", str(tmp_path),
                              "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])
    assert code == 1
    assert "characterise:" in capsys.readouterr().err
