# Power study bench tests

import os
import subprocess
import sys
from fractions import Fraction

import pytest

from dotgen import ROOT
from dotgen.study import StudyCell, StudyError, drawn_cells, kit_cell, read_figures
from dotgen.study import power
from dotgen.study.power import ACTIVITIES, Line

CASES = ROOT / "tests" / "cases" / "study" / "power"
ONE = drawn_cells(CASES / "cells_one.toml")
TWO = drawn_cells(CASES / "cells_two.toml")
VDD = 1.2
BY_TAG = {activity.tag: activity for activity in ACTIVITIES}


def good():
    return read_figures(CASES / "run_good.txt")


def two_cells():
    """The good run with dotgen_ncdff_2 given the figures of dotgen_ncdff_1."""
    figures = good()
    for name, value in list(figures.items()):
        if "ncdff_1" in name:
            figures[name.replace("ncdff_1", "ncdff_2")] = value
    return figures


def charge(figures, label):
    return figures[f"vdd_charge_{label}"] + figures[f"clk_pin_charge_{label}"]


def pulse_level(source, t):
    """Level of a Vdata line at time t in ns, for a DC or a PULSE source."""
    words = source.replace("(", " ").replace(")", " ").split()
    if words[3] != "PULSE":
        return 0 if words[3] == "0" else 1
    start, rise, fall, width, period = (float(w.rstrip("n")) for w in words[6:11])
    if t < start:
        return 0
    phase = (t - start) % period
    return 1 if rise <= phase <= rise + width else 0


# deck
def test_deck_has_each_flop_with_its_own_supply_sensor_and_load():
    text = power.deck(ONE)
    lines = text.splitlines()
    print(f"  {len(lines)} lines, title: {lines[0]}")
    assert not lines[0].startswith("*") and "power" in lines[0].lower()
    for cell in ONE + [kit_cell(power.KIT_FLOP), kit_cell(power.KIT_TWIN)]:
        for activity in ACTIVITIES:
            label = power.flop_label(cell, activity)
            assert f"Vdd_{label} vdd_{label} 0 {{vdd}}" in lines
            assert f"Xclock_{label} ck_{label} clk buffer_clock 0 sg13g2_buf_2" in lines
            assert f"Vpin_{label} ck_{label} pin_{label} 0" in lines
            assert f"Bpin_{label} into_{label} 0 V=max(i(Vpin_{label}), 0)" in lines
            assert (f"Xdata_{label} d_{label} data_{activity.tag} buffer_data 0 sg13g2_buf_2"
                    in lines)
            flop = next(line for line in lines if line.startswith(f"X{label} "))
            words = flop.split()
            nets = dict(zip(cell.ports, words[1:-1]))
            assert words[-1] == cell.name
            assert nets["CLK"] == f"pin_{label}" and nets["D"] == f"d_{label}"
            assert nets["Q"] == f"q_{label}" and nets["VDD"] == f"vdd_{label}"
            assert nets.get("RESET_B", f"vdd_{label}") == f"vdd_{label}"
            assert f"Xload_{label} y_{label} q_{label} load 0 sg13g2_inv_1" in lines
            assert f"Cload_{label} q_{label} 0 5f" in lines
            for k in power.measured_edges():
                assert any(line.startswith(f".meas tran q_{label}_edge{k} find") for line in lines)


def test_deck_runs_once_on_one_thread():
    lines = power.deck(ONE).splitlines()
    control = lines.index(".control")
    print(f"  {lines[control:control + 3]}")
    assert lines[control + 1] == "set num_threads=1"
    assert "run" not in [line.strip() for line in lines]
    assert sum(line.startswith(".tran") for line in lines) == 1
    assert ".options method=gear reltol=1e-4 trtol=1" in lines


def test_deck_step_and_check_deck():
    tran = next(line for line in power.deck(ONE).splitlines() if line.startswith(".tran"))
    assert tran.endswith(f" {power.MAX_STEP}")
    text = power.check_deck()
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    print(f"  check deck: {tran}")
    assert tran.endswith(f" {power.CHECK_STEP}") and power.CHECK_STEP != power.MAX_STEP
    assert "ncdff" not in text and "dfrbpq" not in text and "Xdfrbp_1_full " in text


def test_port_the_deck_cannot_drive_fails():
    latch = StudyCell("dotgen_gdlhq_1", "latch_high", False, True, ("Q", "GATE", "D", "VDD", "VSS"))
    with pytest.raises(StudyError, match="GATE"):
        power.deck([latch])


# stimulus
@pytest.mark.parametrize("activity", ACTIVITIES, ids=lambda a: a.tag)
def test_window_holds_the_activity(activity):
    changes = power.window_activity(activity)
    captured = [power.d_at_edge(activity, k) for k in power.measured_edges()]
    flips = sum(a != b for a, b in zip(captured, captured[1:] + captured[:1]))
    print(f"  {activity.tag}: {changes} a cycle in the window, D at the edges {captured}")
    assert changes == activity.activity
    assert Fraction(flips, power.MEASURED) == activity.activity
    if activity.activity == 0:
        assert set(captured) == {activity.level}


@pytest.mark.parametrize("activity", ACTIVITIES, ids=lambda a: a.tag)
def test_source_gives_the_d_of_each_edge(activity):
    source = power.data_source(activity)
    for k in range(power.SETTLE + power.MEASURED):
        level = pulse_level(source, power.edge_time(k))
        assert level == power.d_at_edge(activity, k), f"edge {k}: {source}"
    words = source.replace("(", " ").split()
    if activity.activity:
        middle = float(words[6].rstrip("n")) + power.RAMP / 2
        period = float(words[10].rstrip("n)"))
        print(f"  {source}: D changes at {middle} ns and every {period / 2} ns")
        assert (middle - power.FIRST_EDGE) % power.PERIOD == pytest.approx(power.PERIOD / 4)
        assert period == 2 * power.PERIOD / activity.activity
    for t in power.d_changes(activity):
        high = (t - power.FIRST_EDGE) % power.PERIOD
        assert high == pytest.approx(power.PERIOD / 4), "D changes mid high phase"


def test_window_is_whole_cycles_from_mid_low_phase():
    start, end = power.window()
    print(f"  window {start} to {end} ns, stop {power.stop_time()} ns")
    assert (end - start) == power.MEASURED * power.PERIOD
    assert (start - power.FIRST_EDGE) % power.PERIOD == pytest.approx(0.75 * power.PERIOD)
    assert start >= power.edge_time(power.SETTLE - 1)
    last = power.edge_time(power.SETTLE + power.MEASURED) - power.SAMPLE_LEAD
    assert end < last < power.stop_time()


# figures of a run
def test_good_run_figures():
    figures = good()
    out = power.summarise(figures, ONE)
    for name in list(out)[:5]:
        print(f"  {name} = {out[name]:.6g}")
    assert list(out)[:5] == ["idle_vdd_charge_fc", "idle_charge_ratio", "peak_current_ratio",
                             "missed_captures", "alpha_lim"]
    assert out["idle_vdd_charge_fc"] == max(figures["vdd_charge_ncdff_1_idle0"],
                                            figures["vdd_charge_ncdff_1_idle1"])
    assert out["idle_charge_ratio"] == pytest.approx(max(
        charge(figures, f"ncdff_1_{d}") / charge(figures, f"dfrbp_1_{d}")
        for d in ("idle0", "idle1")))
    assert out["peak_current_ratio"] == pytest.approx(max(
        figures[f"peak_current_ncdff_1_{t}"] / figures[f"peak_current_dfrbp_1_{t}"]
        for t in ("idle0", "idle1", "full")))
    assert out["missed_captures"] == 0
    assert 0 < out["alpha_lim"] < 1
    assert out["alpha_lim"] == out["alpha_lim_ncdff_1_dfrbp_1"]
    for short in ("ncdff_1", "dfrbp_1", "dfrbpq_1"):
        assert out[f"charge_fc_{short}_full"] == pytest.approx(charge(figures, f"{short}_full"))
        assert f"slope_fc_{short}" in out and f"intercept_fc_{short}" in out
    assert "idle_charge_ratio_ncdff_1_dfrbpq_1_idle0" in out
    assert "alpha_lim_ncdff_1_dfrbpq_1" in out
    assert out["paper_alpha_lim_nc2mos"] == 0.36


def test_rows_ignore_the_q_only_twin():
    figures = good()
    before = power.summarise(figures, ONE)
    for tag in BY_TAG:
        for kind in ("vdd_charge", "clk_pin_charge", "peak_current"):
            figures[f"{kind}_dfrbpq_1_{tag}"] *= 0.01
    after = power.summarise(figures, ONE)
    for name in ("idle_charge_ratio", "peak_current_ratio", "alpha_lim"):
        assert after[name] == before[name]
    assert after["idle_charge_ratio_ncdff_1_dfrbpq_1_idle0"] > 5


@pytest.mark.parametrize("name", ["vdd_charge_ncdff_1_idle1", "clk_pin_charge_dfrbp_1_full",
                                  "peak_current_dfrbpq_1_half", "q_ncdff_1_eighth_edge11",
                                  "supply_voltage"])
def test_missing_figure_fails(name):
    figures = good()
    del figures[name]
    with pytest.raises(StudyError, match=f"{name} is missing"):
        power.summarise(figures, ONE)


@pytest.mark.parametrize("case, words", [("run_garbled.txt", "vdd_charge_ncdff_1_idle0 is missing"),
                                         ("run_nan.txt", "not finite")])
def test_garbled_run_log_fails(case, words):
    with pytest.raises(StudyError, match=words):
        power.summarise(read_figures(CASES / case), ONE)


def test_post_reads_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "run_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setattr(power, "drawn_cells", lambda: ONE)
    assert power.post() == power.summarise(good(), ONE)


@pytest.mark.parametrize("case", ["absent", "run_garbled.txt", "run_nan.txt"])
def test_post_command_fails_on_a_bad_run_log(tmp_path, case):
    if case != "absent":
        (tmp_path / "run.log").write_text((CASES / case).read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typ")
    done = subprocess.run([sys.executable, "-m", "dotgen.study", "post", "power"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(f"  {case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "dotgen study:" in done.stderr


# captures
@pytest.mark.parametrize("level, value, misses", [(0, 0.0999 * VDD, 0), (0, 0.1001 * VDD, 1),
                                                   (1, 0.9001 * VDD, 0), (1, 0.8999 * VDD, 1)])
def test_capture_tolerance(level, value, misses):
    activity = BY_TAG[f"idle{level}"]
    samples = [level * VDD] * (power.MEASURED - 1) + [value]
    assert power.missed(samples, activity, VDD) == misses


def test_wrong_toggling_capture_counts():
    activity = BY_TAG["full"]
    samples = [power.d_at_edge(activity, k) * VDD for k in power.measured_edges()]
    assert power.missed(samples, activity, VDD) == 0
    assert power.missed(samples[1:] + samples[:1], activity, VDD) == power.MEASURED


@pytest.mark.parametrize("label", ["ncdff_1_half", "dfrbp_1_full", "dfrbpq_1_idle1"])
def test_every_cell_counts_a_missed_capture(label):
    figures = good()
    name = f"q_{label}_edge{power.SETTLE + 3}"
    figures[name] = VDD / 2
    out = power.summarise(figures, ONE)
    print(f"  {name} at VDD/2: missed_captures = {out['missed_captures']}")
    assert out["missed_captures"] == 1


def test_sample_count_must_match():
    with pytest.raises(ValueError):
        power.missed([0.0] * (power.MEASURED - 1), BY_TAG["idle0"], VDD)


# worst and least picks over two gated cells, each way round
@pytest.mark.parametrize("worse, better", [("ncdff_1", "ncdff_2"), ("ncdff_2", "ncdff_1")])
@pytest.mark.parametrize("tag", ["idle0", "idle1"])
def test_idle_vdd_charge_takes_the_worst(worse, better, tag):
    figures = two_cells()
    figures[f"vdd_charge_{worse}_{tag}"] = 1.5
    figures[f"vdd_charge_{better}_idle0"] = 1.2
    figures[f"vdd_charge_{better}_idle1"] = 1.2
    assert power.summarise(figures, TWO)["idle_vdd_charge_fc"] == 1.5


@pytest.mark.parametrize("worse, better", [("ncdff_1", "ncdff_2"), ("ncdff_2", "ncdff_1")])
@pytest.mark.parametrize("tag", ["idle0", "idle1"])
def test_idle_charge_ratio_takes_the_worst(worse, better, tag):
    figures = two_cells()
    figures[f"clk_pin_charge_{worse}_{tag}"] += 10.0
    figures[f"clk_pin_charge_{better}_{tag}"] += 5.0
    out = power.summarise(figures, TWO)
    expected = charge(figures, f"{worse}_{tag}") / charge(figures, f"dfrbp_1_{tag}")
    print(f"  {worse} at {tag}: {out['idle_charge_ratio']:.4g}")
    assert out["idle_charge_ratio"] == pytest.approx(expected)


@pytest.mark.parametrize("worse, better", [("ncdff_1", "ncdff_2"), ("ncdff_2", "ncdff_1")])
@pytest.mark.parametrize("tag", ["idle0", "idle1", "full"])
def test_peak_current_ratio_takes_the_worst(worse, better, tag):
    figures = two_cells()
    reference = figures[f"peak_current_dfrbp_1_{tag}"]
    figures[f"peak_current_{worse}_{tag}"] = 0.95 * reference
    figures[f"peak_current_{better}_{tag}"] = 0.90 * reference
    assert power.summarise(figures, TWO)["peak_current_ratio"] == pytest.approx(0.95)


def test_peak_at_other_activities_is_not_judged():
    figures = good()
    figures["peak_current_ncdff_1_half"] = 10 * figures["peak_current_dfrbp_1_half"]
    assert power.summarise(figures, ONE)["peak_current_ratio"] < 1


@pytest.mark.parametrize("earlier, later", [("ncdff_1", "ncdff_2"), ("ncdff_2", "ncdff_1")])
def test_alpha_lim_takes_the_least(earlier, later):
    figures = two_cells()
    for activity in ACTIVITIES:
        if activity.tag in power.TOGGLING:
            figures[f"vdd_charge_{earlier}_{activity.tag}"] *= 1.5
    out = power.summarise(figures, TWO)
    print(f"  {earlier}: {out[f'alpha_lim_{earlier}_dfrbp_1']:.4g}, "
          f"{later}: {out[f'alpha_lim_{later}_dfrbp_1']:.4g}")
    assert out[f"alpha_lim_{earlier}_dfrbp_1"] < out[f"alpha_lim_{later}_dfrbp_1"]
    assert out["alpha_lim"] == out[f"alpha_lim_{earlier}_dfrbp_1"]


def test_no_gated_cell_fails():
    plain = StudyCell("dotgen_tgdff_1", "plain", False, False, ("Q", "CLK", "D", "VDD", "VSS"))
    figures = good()
    for name, value in list(figures.items()):
        if "ncdff_1" in name:
            figures[name.replace("ncdff_1", "tgdff_1")] = value
    with pytest.raises(StudyError, match="no gated cell"):
        power.summarise(figures, [plain])


# lines and break-even
def test_fit_line_is_least_squares():
    assert power.fit_line([(0, 1), (1, 3), (0.5, 2)]) == Line(pytest.approx(2), pytest.approx(1))
    line = power.fit_line([(0, 0), (1, 1), (2, 1)])
    assert (line.slope, line.intercept) == (pytest.approx(0.5), pytest.approx(1 / 6))
    with pytest.raises(StudyError, match="two activities"):
        power.fit_line([(0, 1), (0, 2)])


def test_fit_uses_the_mean_of_the_idle_levels():
    flops = {tag: {"vdd": 0.0, "pin": 0.0} for tag in BY_TAG}
    flops["idle0"]["vdd"], flops["idle1"]["pin"] = 2.0, 4.0
    points = power.fit_points(flops)
    assert points[0] == (0.0, 3.0)
    assert [x for x, _ in points] == [0, 0.125, 0.25, 0.5, 1.0]


@pytest.mark.parametrize("cell, kit, expected", [
    (Line(80, 2), Line(30, 22), 0.4),
    (Line(80, 22), Line(30, 22), 0.0),                  # no saving at idle
    (Line(80, 22.5), Line(30, 22), 0.0),
    (Line(80, 21.999), Line(30, 22), pytest.approx(0.001 / 50)),
])
def test_break_even(cell, kit, expected):
    assert power.break_even(cell, kit) == expected


@pytest.mark.parametrize("slope", [30, 20])
def test_lines_that_never_meet_fail(slope):
    with pytest.raises(StudyError, match="never meet"):
        power.break_even(Line(slope, 2), Line(30, 22))


def test_ratio_needs_a_positive_reference():
    with pytest.raises(StudyError, match="not positive"):
        power.ratio(1.0, 0.0, "peak")
    figures = good()
    figures["peak_current_dfrbp_1_full"] = -1.0
    with pytest.raises(StudyError, match="not positive"):
        power.summarise(figures, ONE)


# hand calculation of the CLK pin charge
def test_clk_pin_hand():
    figures = {"gate_charge_area_nmos": 12.0, "gate_charge_area_pmos": 8.0}
    hand = power.clk_pin_hand(CASES / "clk_load.spice", "dotgen_ncdff_1", figures, VDD)
    expected = 0.3 * 0.13 * 12.0 + 0.45 * 0.13 * 8.0 + 0.2 * VDD
    print(f"  {hand:.4g} fC against {expected:.4g} fC")
    assert hand == pytest.approx(expected)


@pytest.mark.parametrize("cell, words", [("dotgen_ncdff_2", "length"),
                                         ("dotgen_ncdff_3", "no transistor gate on CLK"),
                                         ("dotgen_ncdff_4", "no complete .subckt")])
def test_clk_pin_hand_fails(cell, words):
    figures = {"gate_charge_area_nmos": 12.0, "gate_charge_area_pmos": 8.0}
    with pytest.raises(StudyError, match=words):
        power.clk_pin_hand(CASES / "clk_load.spice", cell, figures, VDD)


@pytest.mark.parametrize("measured, passes", [(1.39, True), (0.61, True), (1.41, False),
                                              (0.59, False), (2.0, False), (0.5, False)])
def test_pin_agreement_catches_a_factor_of_two(measured, passes):
    if passes:
        difference = power.agreement(measured, 1.0, power.PIN_HAND_TOLERANCE)
        assert difference == pytest.approx(measured - 1)
    else:
        with pytest.raises(StudyError, match="more than 40%"):
            power.agreement(measured, 1.0, power.PIN_HAND_TOLERANCE)
