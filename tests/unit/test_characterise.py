# Characteriser tests without ngspice

import dataclasses
import math
import os
import types

import klayout.db as kdb
import pytest

from dotgen import ROOT, characterise, ngspice
from dotgen.bench import DUT_PORTS
from dotgen.characterise import (CharacteriseError, Context, Instance, Outcome, Signal, Trial,
                                 Waves, bracket, build_instances, geometry, judge, judge_trial,
                                 narrow, place_trial, prep_level, simulate, sweep_offsets, worst)
from dotgen.circuits.function import FUNCTIONS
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
    return Context(CELL, "typ", ngspice.kit_root(), tmp_path / "runs", netlist, DUT_PORTS,
                   function=FUNCTIONS["nc2mos"])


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


# reset and latch trials
RESET_FUNCTION = FUNCTIONS["nc2mos"].with_reset(True)
LATCH_FUNCTION = FUNCTIONS["latch_high"]
RESET_SHAPE = geometry("typ", 0.0186, 0.0186, reset=True)
LATCH_SHAPE = geometry("typ", 0.0186, 0.0186, latch=True)


def place_reset(kind, offset, level=0, shape=RESET_SHAPE):
    trial = Trial(kind, "sleep" if kind == "removal" else "wake",
                  "fall" if kind == "reset_pulse" else "rise", offset, level)
    instance, edges = build_instances("r0", [trial, trial], shape)
    for signal in (instance.clk, instance.data, instance.reset):
        signal.pwl(VDD)
    return instance, edges


@pytest.mark.parametrize("kind, value", [("recovery", 1), ("removal", 0), ("reset_pulse", 0)])
def test_reset_trials_hold_d_high(kind, value):
    low, high = RESET_SHAPE.limits(kind)
    for offset in (low, high):
        instance, edges = place_reset(kind, offset)
        assert [v for _, v in edges] == [value, value]
        assert not instance.data.changes and instance.data.initial == 1


def test_recovery_releases_before_the_edge():
    instance, [(edge, _), _] = place_reset("recovery", 0.15)
    assert instance.reset.level_at(edge - 0.15 - 0.001) == 0
    assert instance.reset.level_at(edge - 0.15) == 1
    assert instance.clk.level_at(edge - 0.001) == 0 and instance.clk.level_at(edge) == 1


def test_removal_releases_after_the_edge():
    instance, [(edge, _), _] = place_reset("removal", 0.1)
    assert instance.reset.level_at(edge + 0.1 - 0.001) == 0
    assert instance.reset.level_at(edge + 0.1) == 1


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_reset_is_low_long_enough_to_clear(kind):
    # at the unsafe end of each range, RESET_B is still low for the clear time
    low, high = RESET_SHAPE.limits(kind)
    offset = high if kind == "recovery" else low
    instance, _ = place_reset(kind, offset)
    (fall, _, _), (rise, _, _) = sorted(instance.reset.changes)[:2]
    print(f"{kind} at {offset:.4f} ns: RESET_B low {rise - fall:.4f} ns")
    assert rise - fall >= RESET_SHAPE.clear_time


@pytest.mark.parametrize("level", [0, 1])
def test_reset_pulse_with_the_clock_low_or_high(level):
    instance, [(edge, _), _] = place_reset("reset_pulse", 0.2, level)
    assert instance.reset.level_at(edge - 0.001) == 1 and instance.reset.level_at(edge) == 0
    assert instance.reset.level_at(edge + 0.2) == 1
    for t in (edge, edge + 0.2, edge + 0.2 + RESET_SHAPE.data_ramp / 2):
        assert instance.clk.level_at(t) == level


@pytest.mark.parametrize("kind", ["recovery", "removal", "reset_pulse"])
def test_reset_trial_past_limits_raises(kind):
    low, high = RESET_SHAPE.limits(kind)
    for offset in (low - 1e-4, high + 1e-4):
        with pytest.raises(CharacteriseError, match=f"{kind} offset .* outside"):
            place_reset(kind, offset)


def test_reset_trial_without_reset_signal_raises():
    trial = Trial("recovery", "wake", "rise", 0.2)
    with pytest.raises(CharacteriseError, match="needs a RESET_B signal"):
        place_trial(trial, RESET_SHAPE, Signal(0), Signal(1), characteriser_start(RESET_SHAPE),
                    None)


def test_reset_geometry_keeps_the_flop_reach():
    flop = geometry("typ", 0.6408, 0.174)
    reset = geometry("typ", 0.6408, 0.174, reset=True)
    assert reset.limits("recovery")[1] == pytest.approx(flop.limits("setup")[1])
    assert reset.limits("removal")[0] == pytest.approx(flop.limits("hold")[0])


def place_latch(kind, offset, state="wake", direction="rise", shape=LATCH_SHAPE):
    trial = Trial(kind, state, direction, offset)
    instance, edges = build_instances("g0", [trial], shape)
    instance.clk.pwl(VDD)
    instance.data.pwl(VDD)
    return instance, edges[0]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("state", ["wake", "sleep"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_latch_place_at_limits(kind, state, direction):
    for offset in LATCH_SHAPE.limits(kind):
        place_latch(kind, offset, state, direction)


def test_latch_setup_closes_the_gate_at_the_edge():
    instance, (edge, value) = place_latch("setup", 0.1)
    gate, data = instance.clk, instance.data
    assert value == 1
    assert gate.initial == 1
    assert gate.level_at(edge - 0.001) == 1 and gate.level_at(edge) == 0
    assert gate.level_at(edge - LATCH_SHAPE.period / 2 - 0.001) == 0
    assert data.level_at(edge - 0.1 - 0.001) == 0 and data.level_at(edge - 0.1) == 1


def test_latch_d_changes_while_the_gate_is_open():
    # both ends of the setup range fall in the open half, clear of its ramps
    for offset in LATCH_SHAPE.limits("setup"):
        instance, (edge, _) = place_latch("setup", offset)
        change = edge - offset
        ramps = (LATCH_SHAPE.data_ramp + LATCH_SHAPE.clock_ramp) / 2
        if offset > 0:
            opening = edge - LATCH_SHAPE.period / 2
            assert change - opening >= ramps - 1e-9
            assert instance.clk.level_at(change) == 1
        else:
            assert edge + LATCH_SHAPE.period / 2 - change >= ramps - 1e-9
            assert instance.clk.level_at(change) == 0


def test_latch_pulse_changes_d_while_closed():
    trial = Trial("pulse_high", "wake", "rise", 0.2)
    instance, [(edge, _)] = build_instances("g0", [trial], LATCH_SHAPE)
    (change, level, _), = instance.data.changes
    assert level == 1
    assert instance.clk.level_at(change) == 0 and change < edge


def test_latch_trial_past_limits_raises():
    low, high = LATCH_SHAPE.limits("hold")
    for offset in (low - 1e-4, high + 1e-4):
        with pytest.raises(CharacteriseError, match="hold offset .* outside"):
            place_latch("hold", offset)


# judging a latch
LATCH_EDGE = LATCH_SHAPE.period + 1.0  # ns, a trial edge whose prep edge is at 1 ns
LATCH_END = LATCH_EDGE + LATCH_SHAPE.period / 2 - LATCH_SHAPE.clock_ramp / 2 - 0.05


def latch_wave(tmp_path, points):
    """Q through points [(ns, V)], sampled every 10 ps over the slot."""
    stop = LATCH_END + 0.2
    times = sorted({round(k * 0.01, 6) for k in range(int(stop * 100) + 1)}
                   | {t for t, _ in points})
    rows = []
    for t in times:
        k = max([i for i, (time, _) in enumerate(points) if time <= t] or [0])
        if k + 1 < len(points) and points[k][0] <= t:
            (a, u), (b, v) = points[k], points[k + 1]
            value = u + (v - u) * (t - a) / (b - a)
        else:
            value = points[k][1]
        rows.append(f" {t * 1e-9:.9e} {value:.9e}")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(q_s0)\n" + "\n".join(rows) + "\n")
    return Waves(path, ["v(q_s0)"], len(rows))


def latch_judge(waves, kind, offset, state="wake", reference=0.2):
    # the value is 1: D rises for a setup and falls after a hold
    trial = Trial(kind, state, "rise" if kind == "setup" else "fall", offset)
    return judge_trial(waves, "s0", trial, LATCH_EDGE, 1, LATCH_SHAPE, VDD, reference)


def setup_q(tmp_path, offset, delay, final=VDD):
    cross = LATCH_EDGE - offset + delay
    return latch_wave(tmp_path, [(0.0, 0.0), (cross - 0.01, 0.0), (cross + 0.01, VDD),
                                 (LATCH_END - 0.1, final), (LATCH_END + 0.2, final)])


def test_latch_setup_within_push_out(tmp_path):
    outcome = latch_judge(setup_q(tmp_path, 0.1, 0.2195), "setup", 0.1)
    print(outcome)
    assert outcome.passed and outcome.clock_to_q == pytest.approx(0.2195, abs=1e-6)


def test_latch_setup_past_push_out(tmp_path):
    outcome = latch_judge(setup_q(tmp_path, 0.1, 0.2205), "setup", 0.1)
    assert not outcome.passed and outcome.clock_to_q == pytest.approx(0.2205, abs=1e-6)


def test_latch_setup_not_held(tmp_path):
    # Q reaches the value but falls back to 1.07 V, past the band, once the gate closes
    assert not latch_judge(setup_q(tmp_path, 0.1, 0.15, final=1.07), "setup", 0.1).passed
    assert latch_judge(setup_q(tmp_path, 0.1, 0.15, final=1.09), "setup", 0.1).passed


def test_latch_setup_asleep_without_crossing(tmp_path):
    # a D pulse in the open half leaves Q on the value's side: passes asleep
    waves = latch_wave(tmp_path, [(0.0, VDD), (LATCH_EDGE - 0.3, VDD), (LATCH_EDGE - 0.2, 0.8),
                                  (LATCH_EDGE - 0.1, VDD), (LATCH_END + 0.2, VDD)])
    assert latch_judge(waves, "setup", 0.25, state="sleep").passed


def test_latch_setup_wrong_prep_raises(tmp_path):
    waves = latch_wave(tmp_path, [(0.0, VDD), (LATCH_END + 0.2, VDD)])
    with pytest.raises(CharacteriseError, match="Q was 1.200 V at the prep edge"):
        latch_judge(waves, "setup", 0.1)


@pytest.mark.parametrize("dip, passes", [(0.119, True), (0.121, False)])
def test_latch_hold_band(tmp_path, dip, passes):
    # hold: Q rises to 1 in the open half and must stay within 10% of VDD after the change
    change = LATCH_EDGE + 0.05
    waves = latch_wave(tmp_path, [(0.0, 0.0), (LATCH_EDGE - 0.6, 0.0), (LATCH_EDGE - 0.5, VDD),
                                  (change + 0.05, VDD), (change + 0.1, VDD - dip),
                                  (change + 0.15, VDD), (LATCH_END + 0.2, VDD)])
    assert latch_judge(waves, "hold", 0.05).passed is passes


def test_latch_hold_before_the_edge_watches_from_the_change(tmp_path):
    # with a negative hold, a dip after the change but before the edge fails
    change = LATCH_EDGE - 0.1
    waves = latch_wave(tmp_path, [(0.0, 0.0), (LATCH_EDGE - 0.6, 0.0), (LATCH_EDGE - 0.5, VDD),
                                  (change + 0.02, VDD), (change + 0.05, 0.9),
                                  (change + 0.08, VDD), (LATCH_END + 0.2, VDD)])
    assert not latch_judge(waves, "hold", -0.1).passed



# hold with the gating fully awake
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("extra, expected", [(-1e-4, None), (1e-4, "own")])
def test_settled_low_phase(corner, extra, expected):
    # a slot just short of the wake-up is lengthened, one just past it is kept
    period = 2 * characterise.WAKE_LOW[corner] + extra
    shape = dataclasses.replace(SHAPE, period=period)
    search = characterise.Search((0, 0, "fall"), Trial("hold", "wake", "fall", 0.0), shape,
                                 passed=0.059)
    found = characterise.settled(search, corner)
    wanted = period if expected == "own" else 2 * characterise.WAKE_LOW[corner]
    assert found.shape.period == pytest.approx(wanted)
    assert found.shape.period / 2 >= characterise.WAKE_LOW[corner]
    assert found.passed == 0.059 and found.trial == search.trial
    assert search.shape.period == period


def fake_searches(monkeypatch, values, failing):
    """run_searches sets each search's value by its label and key; a try
    fails the keys of failing[(label, state, slot)], where slot is "long" for
    a slot of at least twice WAKE_LOW and "own" for any other. Returns the
    (label, state, slot) of every tried search."""
    tried = []

    def run(context, label, searches, sweep=True):
        for search in searches:
            search.passed, search.done = values[label][search.key], True
        return searches

    def try_searches(context, label, searches, state):
        passed = []
        for search in searches:
            slot = ("long" if search.shape.period >= 2 * characterise.WAKE_LOW[context.corner]
                    else "own")
            tried.append((label, state, slot))
            passed.append(search.key not in failing.get((label, state, slot), ()))
        return passed

    monkeypatch.setattr(characterise, "run_searches", run)
    monkeypatch.setattr(characterise, "try_searches", try_searches)
    return tried


def group_context(latch=False, corner="typ"):
    return types.SimpleNamespace(cell="dotgen_ncdffr_1", corner=corner, latch=latch)


KEY = (0, 0, "fall")
SLOT = {KEY: 0.0588, (0, 0, "rise"): -0.0633}


@pytest.mark.parametrize("awake, expected", [(0.0626, 0.0626), (0.0551, 0.0588)])
def test_hold_keeps_the_worse_of_slot_and_awake(monkeypatch, awake, expected):
    # the fully awake search is larger, or smaller, than the slot's
    tried = fake_searches(monkeypatch, {"hold0": SLOT, "hold0_settled": {KEY: awake}},
                          {("hold0_settled", "wake", "long"): [KEY]})
    result = characterise.constraint_group(group_context(), "hold", [(0, 0)])
    assert result[KEY] == pytest.approx(expected)
    assert result[(0, 0, "rise")] == pytest.approx(-0.0633)
    assert tried == [("hold0", "sleep", "own")] * 2 + [("hold0_settled", "wake", "long")] * 2 + [
        ("hold0_settled", "wake", "own")] * 2


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_hold_awake_search_has_the_long_slot(monkeypatch, corner):
    searched = []

    def run(context, label, searches, sweep=True):
        searched.extend((label, s.trial.state, s.shape.period) for s in searches)
        for search in searches:
            search.passed, search.done = 0.05, True
        return searches

    monkeypatch.setattr(characterise, "run_searches", run)
    monkeypatch.setattr(characterise, "try_searches",
                        lambda context, label, searches, state: [
                            state == "sleep" or s.shape.period < 2 * characterise.WAKE_LOW[corner]
                            for s in searches])
    characterise.constraint_group(group_context(corner=corner), "hold", [(0, 0)])
    long_ones = [(label, state) for label, state, period in searched
                 if period >= 2 * characterise.WAKE_LOW[corner]]
    assert long_ones == [("hold0_settled", "wake")] * 2


def test_hold_keeps_the_worst_of_three(monkeypatch):
    # asleep 61 ps, awake in the slot 59 ps, fully awake 63 ps
    fake_searches(monkeypatch, {"hold0": SLOT, "hold0_sleep": {KEY: 0.061},
                                "hold0_settled": {KEY: 0.063}},
                  {("hold0", "sleep", "own"): [KEY], ("hold0_settled", "wake", "long"): [KEY]})
    assert characterise.constraint_group(group_context(), "hold", [(0, 0)])[KEY] == 0.063


def test_hold_passing_awake_keeps_the_slot(monkeypatch):
    fake_searches(monkeypatch, {"hold0": SLOT}, {})
    assert characterise.constraint_group(group_context(), "hold", [(0, 0)]) == SLOT


def test_hold_failing_in_both_slots_keeps_the_slot(monkeypatch):
    # the result fails in its own slot too, so the long low phase is no worse
    fake_searches(monkeypatch, {"hold0": SLOT},
                  {("hold0_settled", "wake", "long"): [KEY],
                   ("hold0_settled", "wake", "own"): [KEY]})
    assert characterise.constraint_group(group_context(), "hold", [(0, 0)]) == SLOT


@pytest.mark.parametrize("kind, latch", [("setup", False), ("hold", True)])
def test_no_awake_try_for_setup_or_a_latch(monkeypatch, kind, latch):
    tried = fake_searches(monkeypatch, {kind + "0": SLOT}, {})
    characterise.constraint_group(group_context(latch), kind, [(0, 0)])
    assert set(tried) == {(kind + "0", "sleep", "own")}


def test_hold_awake_without_value_fails(monkeypatch):
    fake_searches(monkeypatch, {"hold0": SLOT, "hold0_settled": {KEY: math.nan}},
                  {("hold0_settled", "wake", "long"): [KEY]})
    with pytest.raises(CharacteriseError, match="hold: a state gave no value"):
        characterise.constraint_group(group_context(), "hold", [(0, 0)])

# pins of an instance
def test_instance_lines_of_a_reset_cell():
    lines = characterise.instance_lines("dotgen_ncdffr_1", RESET_FUNCTION,
                                        Instance("s0", Signal(0), Signal(1)), VDD)
    print("\n".join(lines))
    assert "Vrb_s0 rb_s0 0 PWL(0.00000n 1.2)" in lines
    assert "Xs0 q_s0 ck_s0 d_s0 rb_s0 vdd_s0 0 dotgen_ncdffr_1" in lines


def test_instance_lines_of_a_latch():
    lines = characterise.instance_lines("dotgen_gdlhq_1", LATCH_FUNCTION,
                                        Instance("s0", Signal(0), Signal(1)), VDD)
    assert "Xs0 q_s0 d_s0 ck_s0 vdd_s0 0 dotgen_gdlhq_1" in lines
    assert not any(line.startswith("Vrb") for line in lines)


def test_instance_lines_reset_without_reset_pin_fails():
    with pytest.raises(CharacteriseError, match="has no RESET_B for instance s0"):
        characterise.instance_lines(CELL, FUNCTIONS["nc2mos"],
                                    Instance("s0", Signal(0), Signal(1), 0.0, Signal(1)), VDD)


def test_context_needs_a_matching_description(tmp_path):
    with pytest.raises(CharacteriseError, match="no pin and function description"):
        Context(CELL, "typ", tmp_path, tmp_path, tmp_path / "cell.spice", DUT_PORTS)
    with pytest.raises(CharacteriseError, match="are not those of its description"):
        Context(CELL, "typ", tmp_path, tmp_path, tmp_path / "cell.spice", DUT_PORTS,
                function=RESET_FUNCTION)


# leakage states
def test_leakage_states():
    flop = [characterise.state_name(FUNCTIONS["nc2mos"], *s)
            for s in characterise.leakage_states(FUNCTIONS["nc2mos"])]
    assert flop[:2] == ["!CLK&!D&!Q", "!CLK&!D&Q"] and len(flop) == 8
    reset = [characterise.state_name(RESET_FUNCTION, *s)
             for s in characterise.leakage_states(RESET_FUNCTION)]
    print("reset states:", reset)
    assert len(reset) == 12 and reset[0] == "!CLK&!D&!Q&RESET_B"
    assert reset[8:] == ["!CLK&!D&!Q&!RESET_B", "!CLK&D&!Q&!RESET_B", "CLK&!D&!Q&!RESET_B",
                         "CLK&D&!Q&!RESET_B"]
    latch = [characterise.state_name(LATCH_FUNCTION, *s)
             for s in characterise.leakage_states(LATCH_FUNCTION)]
    print("latch states:", latch)
    assert latch == ["!GATE&!D&!Q", "!GATE&!D&Q", "!GATE&D&!Q", "!GATE&D&Q", "GATE&!D&!Q",
                     "GATE&D&Q"]


# cells the characteriser takes
@pytest.mark.parametrize("style, reset", [("nc2mos", True), ("latch_high", False),
                                          ("nc2mos", False)])
def test_cell_function_takes(style, reset):
    entries = {"x": {"name": "x", "style": style, "reset": reset}}
    assert characterise.cell_function(entries, "x").reset is reset


@pytest.mark.parametrize("style", ["double", "latch_low"])
def test_cell_function_refuses_other_edges(style):
    entries = {"x": {"name": "x", "style": style, "reset": False}}
    with pytest.raises(CharacteriseError, match="rising clock and a latch open while its gate"):
        characterise.cell_function(entries, "x")


def test_cell_function_of_an_unknown_cell():
    with pytest.raises(CharacteriseError, match="nokit_dff is not in cells.toml"):
        characterise.cell_function({}, "nokit_dff")


# arcs read from a run
ARC_NAMES = ["v(rb_r0)", "v(q_r0)", "i(vdd_r0)"]


def arc_wave(tmp_path, q_points):
    """RESET_B falls at 2 ns over 31 ps; Q follows q_points [(ns, V)]; the supply draws 1 uA."""
    rows = []
    for k in range(401):
        t = k * 0.01
        reset = VDD if t < 1.9845 else 0.0 if t > 2.0155 else VDD * (2.0155 - t) / 0.031
        below = [p for p in q_points if p[0] <= t]
        (a, u) = below[-1]
        after = [p for p in q_points if p[0] > t]
        q = u if not after else u + (after[0][1] - u) * (t - a) / (after[0][0] - a)
        rows.append(f" {t * 1e-9:.9e} {reset:.9e} {q:.9e} {-1e-6:.9e}")
    path = tmp_path / "wave.txt"
    path.write_text(" time " + " ".join(ARC_NAMES) + "\n" + "\n".join(rows) + "\n")
    return Waves(path, ARC_NAMES, len(rows))


def test_edge_figures_of_a_clear(tmp_path):
    # Q falls from 80% at 2.20 ns to 20% at 2.30 ns, through 50% at 2.25 ns
    waves = arc_wave(tmp_path, [(0.0, VDD), (2.2, 0.8 * VDD), (2.3, 0.2 * VDD), (2.4, 0.0),
                                (4.0, 0.0)])
    delay, transition, energy = characterise.edge_figures(
        waves, "r0", "v(rb_r0)", ("fall", "fall"), (1.9, 3.9), VDD, 0.0)
    print(f"delay {delay:.4f} ns, transition {transition:.4f} ns, {energy}")
    assert delay == pytest.approx(0.25, abs=1e-3)
    assert transition == pytest.approx(0.1, abs=1e-3)
    assert energy.energy == pytest.approx(1e-6 * 2.0 * VDD * 1e3, rel=1e-3)  # pJ over 2 ns


def test_edge_figures_without_a_move_fail(tmp_path):
    # Q sags to 0.5 V and back, never through 20% of VDD
    waves = arc_wave(tmp_path, [(0.0, VDD), (2.2, 0.5), (2.5, VDD), (4.0, VDD)])
    with pytest.raises(CharacteriseError, match="Q of r0 did not fall after v\\(rb_r0\\) fall"):
        characterise.edge_figures(waves, "r0", "v(rb_r0)", ("fall", "fall"), (1.9, 3.9), VDD, 0.0)


def test_edge_figures_of_a_missing_column_fail(tmp_path):
    waves = arc_wave(tmp_path, [(0.0, VDD), (4.0, 0.0)])
    with pytest.raises(CharacteriseError, match="no column v\\(rb_r1\\) in the run"):
        characterise.edge_figures(waves, "r1", "v(rb_r1)", ("fall", "fall"), (1.9, 3.9), VDD, 0.0)
