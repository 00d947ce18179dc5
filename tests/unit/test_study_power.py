# Power study bench tests

import itertools
import shutil
from fractions import Fraction

import pytest

from dotgen import ROOT, ngspice
from dotgen.circuits.function import FUNCTIONS
from dotgen.study import StudyCell, StudyError, drawn_cells, kit_cell, read_figures
from dotgen.study import power
from dotgen.study.power import ACTIVITIES, Line
from dotgen.study.runs import Setting

CASES = ROOT / "tests" / "cases" / "study" / "power"
# runs/CASE/RUN.txt, the log of each run, written by split_runs.py from run_CASE.txt
RUNS = CASES / "runs"
ONE = drawn_cells(CASES / "cells_one.toml")
TWO = drawn_cells(CASES / "cells_two.toml")
VDD = 1.2
BY_TAG = {activity.tag: activity for activity in ACTIVITIES}
RUN_NAMES = ["dotgen_ncdff_1", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1_reset"]
STATES = ["clk0_d0", "clk0_d1", "clk1_d0", "clk1_d1"]
ORDERS = ["forward", "reverse"]

# the gated latch and the reset flop, described by their functions alone
LATCH = StudyCell("dotgen_gdlhq_1", "latch_high", False, True,
                  tuple(FUNCTIONS["latch_high"].ports))
RESETFF = StudyCell("dotgen_ncdffr_1", "nc2mos", True, True,
                    tuple(FUNCTIONS["nc2mos"].with_reset(True).ports))
OTHERS = {"ncdff_2": TWO[1], "gdlhq_1": LATCH, "ncdffr_1": RESETFF}


def runs_of(case="good"):
    """{run name: figures} of one case, each run read on its own."""
    return {name: read_figures(RUNS / case / f"{name}.txt") for name in RUN_NAMES}


def good():
    return power.merge(runs_of())


def run_folders(folder, case):
    """The case's logs laid out as the bench's run folders, FOLDER/RUN/run.log."""
    for name in RUN_NAMES:
        (folder / name).mkdir(parents=True, exist_ok=True)
        shutil.copy(RUNS / case / f"{name}.txt", folder / name / "run.log")
    return folder


def merged(runs, order):
    names = list(runs) if order == "forward" else list(reversed(runs))
    return power.merge({name: runs[name] for name in names})


def two_runs(other="ncdff_2"):
    """The good runs and a run of another gated cell with the figures of
    dotgen_ncdff_1; a reset cell also gets a run in reset with those of
    sg13g2_dfrbp_1."""
    runs = runs_of()
    runs[f"dotgen_{other}"] = {name.replace("_ncdff_1_", f"_{other}_"): value
                               for name, value in runs["dotgen_ncdff_1"].items()}
    if OTHERS[other].reset:
        runs[f"dotgen_{other}_reset"] = {
            name.replace("_dfrbp_1_", f"_{other}_"): value
            for name, value in runs["sg13g2_dfrbp_1_reset"].items()}
    return runs


def two_cells(other="ncdff_2"):
    return [ONE[0], OTHERS[other]]


def measured_names(deck):
    return [line.split()[2] for line in deck.splitlines() if line.startswith(".meas tran ")]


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


# decks
@pytest.mark.parametrize("cell", ONE + [LATCH, RESETFF, kit_cell(power.KIT_FLOP),
                                        kit_cell(power.KIT_TWIN)], ids=lambda c: c.short)
def test_deck_has_each_flop_with_its_own_supply_sensor_and_load(cell):
    text = power.deck(cell)
    lines = text.splitlines()
    print(f"  {len(lines)} lines, title: {lines[0]}")
    assert not lines[0].startswith("*") and "power" in lines[0].lower() and cell.name in lines[0]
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
        assert nets[cell.function.clock] == f"pin_{label}" and nets["D"] == f"d_{label}"
        assert nets["Q"] == f"q_{label}" and nets["VDD"] == f"vdd_{label}"
        assert nets.get("RESET_B", f"vdd_{label}") == f"vdd_{label}"
        assert f"Xload_{label} y_{label} q_{label} load 0 sg13g2_inv_1" in lines
        assert f"Cload_{label} q_{label} 0 5f" in lines
        for k in power.measured_edges():
            assert any(line.startswith(f".meas tran q_{label}_edge{k} find") for line in lines)
    flops = [line.split()[-1] for line in lines if line.startswith("X")
             and line.split()[-1] not in ("sg13g2_buf_2", "sg13g2_inv_1")]
    assert set(flops) == {cell.name} and len(flops) == len(ACTIVITIES)


def test_one_run_a_cell_with_the_reference_in_the_kit_flop_run():
    jobs = power.bench_jobs(ONE)
    print(f"  runs: {' '.join(job.name for job in jobs)}")
    assert [job.name for job in jobs] == RUN_NAMES
    assert jobs[-1].deck == power.reset_deck(kit_cell(power.KIT_FLOP))
    for job in jobs[:-1]:
        reference = job.name == power.KIT_FLOP
        lines = job.deck.splitlines()
        names = measured_names(job.deck)
        assert job.deck == power.deck(next(c for c in ONE + [kit_cell(n) for n in power.KIT_FLOPS]
                                           if c.name == job.name), reference=reference)
        assert ("supply_voltage" in names) == reference
        assert ("gate_charge_area_nmos" in names and "gate_charge_area_pmos" in names) == reference
        assert any(line.startswith("Xgate_nmos ") for line in lines) == reference
        assert ("Vreference reference 0 {vdd}" in lines) == reference


def test_no_figure_is_measured_by_two_runs():
    seen = {}
    for job in power.bench_jobs(TWO):
        for name in measured_names(job.deck):
            assert name not in seen, f"{name} in {seen.get(name)} and {job.name}"
            seen[name] = job.name
    print(f"  {len(seen)} measures over {len(set(seen.values()))} runs")
    assert len(set(seen.values())) == 5


def test_deck_runs_once():
    # the runner's .spiceinit sets one thread
    for job in power.bench_jobs([ONE[0], RESETFF]):
        lines = job.deck.splitlines()
        assert ".control" not in lines and "set num_threads=1" not in lines
        assert "run" not in [line.strip() for line in lines]
        assert sum(line.startswith(".tran") for line in lines) == 1
        if not job.name.endswith("_reset"):
            assert ".options method=gear reltol=1e-4 trtol=1" in lines
        assert not any(line.startswith((".include", ".lib", ".param vdd")) for line in lines)


def test_deck_step_and_check_deck():
    for job in power.bench_jobs(ONE)[:3]:
        tran = next(line for line in job.deck.splitlines() if line.startswith(".tran"))
        assert tran.endswith(f" {power.MAX_STEP}")
    assert power.CHECK_STEP != power.MAX_STEP
    for activity in ACTIVITIES:
        text = power.check_deck(activity)
        tran = next(line for line in text.splitlines() if line.startswith(".tran"))
        print(f"  check deck {activity.tag}: {tran}")
        assert tran.endswith(f" {power.CHECK_STEP}")
        assert "ncdff" not in text and "dfrbpq" not in text and "Xgate_" not in text
        flops = [line for line in text.splitlines() if line.startswith("Xdfrbp_1_")]
        assert [line.split()[0] for line in flops] == [f"Xdfrbp_1_{activity.tag}"]
        assert [line.split()[0] for line in text.splitlines()
                if line.startswith("Vdata_")] == [f"Vdata_{activity.tag}"]


@pytest.mark.parametrize("cell", [
    StudyCell("dotgen_gdlhq_1", "latch_high", False, True, ("Q", "CLK", "D", "VDD", "VSS")),
    StudyCell("dotgen_ncdff_1", "nc2mos", False, True, ("Q", "GATE", "D", "VDD", "VSS")),
    StudyCell("dotgen_ncdff_1", "nc2mos", False, True, ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")),
    StudyCell("dotgen_ncmbff2_1", "nc2mos", False, True,
              ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS")),
], ids=["latch_on_clk", "flop_on_gate", "reset_pin_without_reset", "two_bit"])
def test_port_the_deck_cannot_drive_fails(cell):
    with pytest.raises(StudyError, match=f"power bench drives .*; {cell.name} has"):
        power.deck(cell)
    with pytest.raises(StudyError, match=f"{cell.name} has"):
        power.bench_jobs([cell])


def test_deck_without_activity_fails():
    with pytest.raises(StudyError, match="no activity"):
        power.deck(kit_cell(power.KIT_FLOP), activities=())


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


def source_level(line, t):
    """Level (0 or 1) of a DC or PULSE source line at time t in ns, between the
    50% points of its edges."""
    words = line.replace("(", " ").replace(")", " ").split()
    if words[3] != "PULSE":
        return 0 if words[3] == "0" else 1
    low, high = (0 if word == "0" else 1 for word in words[4:6])
    start, rise, fall, width, period = (float(w.rstrip("n")) for w in words[6:11])
    if t < start:
        return low
    phase = (t - start) % period
    return high if rise / 2 <= phase < rise + width + fall / 2 else low


def ideal_samples(text, cell, activity, swapped=False):
    """Q of an ideal cell of the function at the deck's sample times: a flop
    takes D at its closing edge, a latch follows D while its clock pin is at
    its open level. swapped inverts the clock."""
    function = cell.function
    label = power.flop_label(cell, activity)
    lines = text.splitlines()
    clock = next(line for line in lines if line.startswith("Vclk "))
    data = next(line for line in lines if line.startswith(f"Vdata_{activity.tag} "))
    times = [float(line.split("at=")[1].rstrip("n")) for line in lines
             if line.startswith(f".meas tran q_{label}_edge")]
    step, q, samples = 0.005, None, []
    open_level = 1 if function.active in ("high", "rise") else 0
    previous = None
    for n in range(int(power.stop_time() / step) + 1):
        t = n * step
        level = source_level(clock, t) ^ swapped
        d = source_level(data, t)
        if function.kind == "latch" and level == open_level:
            q = d
        if function.kind == "flop" and previous is not None and previous != level \
                and level == (function.closing == "rise"):
            q = d
        previous = level
        while times and times[0] <= t:
            samples.append(q)
            times.pop(0)
    return samples


@pytest.mark.parametrize("activity", ACTIVITIES, ids=lambda a: a.tag)
def test_latch_passes_d_in_the_phase_after_each_change(activity):
    text = power.deck(LATCH, activities=(activity,))
    lines = text.splitlines()
    clock = next(line for line in lines if line.startswith("Vclk "))
    print(f"  {clock}")
    assert clock == "Vclk clk 0 PULSE({vdd} 0 2.475n 0.05n 0.05n 2.45n 5n)"
    assert "* clock, falling at 2.5 ns + 5 ns k" in lines
    assert "* data, changing in the middle of the low phase" in lines

    # D changes in the middle of the opaque phase, a quarter period from each GATE edge
    for change in power.d_changes(activity):
        assert source_level(clock, change) == 0
        assert (change - power.FIRST_EDGE) % power.PERIOD == pytest.approx(power.PERIOD / 4)

    # Q is read just before each opening edge, and holds the D of the closing edge before it
    label = power.flop_label(LATCH, activity)
    for k in power.measured_edges():
        at = power.edge_time(k) + power.PERIOD / 2 - power.SAMPLE_LEAD
        assert f".meas tran q_{label}_edge{k} find v(q_{label}) at={at:.6g}n" in lines
        assert source_level(clock, at) == 0 and source_level(clock, at + power.SAMPLE_LEAD + 0.03)
    samples = ideal_samples(text, LATCH, activity)
    wanted = [power.d_at_edge(activity, k) for k in power.measured_edges()]
    print(f"  {activity.tag}: ideal latch {samples}")
    assert samples == wanted
    assert power.missed([level * VDD for level in samples], activity, VDD) == 0


@pytest.mark.parametrize("activity", [a for a in ACTIVITIES if a.activity], ids=lambda a: a.tag)
def test_latch_on_a_swapped_clock_misses(activity):
    # the same latch clocked on the other phase would pass D as it changes,
    # and the samples just before its opening edge would miss
    text = power.deck(LATCH, activities=(activity,))
    samples = ideal_samples(text, LATCH, activity, swapped=True)
    misses = power.missed([level * VDD for level in samples], activity, VDD)
    print(f"  {activity.tag}: {misses} misses of {power.MEASURED}")
    assert misses > 0


@pytest.mark.parametrize("cell", [ONE[0], RESETFF, kit_cell(power.KIT_FLOP)], ids=lambda c: c.short)
@pytest.mark.parametrize("activity", ACTIVITIES, ids=lambda a: a.tag)
def test_flop_deck_keeps_its_clock_and_samples(cell, activity):
    text = power.deck(cell, activities=(activity,))
    lines = text.splitlines()
    assert "Vclk clk 0 PULSE(0 {vdd} 2.475n 0.05n 0.05n 2.45n 5n)" in lines
    assert "* clock, rising at 2.5 ns + 5 ns k" in lines
    assert "* data, changing in the middle of the high phase" in lines
    assert lines[0] == f"Power of {cell.name} at 200 MHz over activity, each flop with its own VDD"
    label = power.flop_label(cell, activity)
    for k in power.measured_edges():
        at = power.edge_time(k + 1) - power.SAMPLE_LEAD
        assert f".meas tran q_{label}_edge{k} find v(q_{label}) at={at:.6g}n" in lines
    samples = ideal_samples(text, cell, activity)
    assert samples == [power.d_at_edge(activity, k) for k in power.measured_edges()]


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


@pytest.mark.parametrize("case, words", [("garbled", "vdd_charge_ncdff_1_idle0 is not a number: 1.95.6e-02"),
                                         ("nan", "not finite")])
def test_garbled_run_log_fails(tmp_path, case, words):
    with pytest.raises(StudyError, match=words):
        power.summarise(power.read_runs(run_folders(tmp_path, case), ONE), ONE)


# merging the runs
def test_runs_merge_into_the_one_deck_figures(tmp_path):
    whole = read_figures(CASES / "run_good.txt")
    for order in ORDERS:
        assert merged(runs_of(), order) == whole
    assert power.read_runs(run_folders(tmp_path, "good"), ONE) == whole
    print(f"  {len(whole)} figures from {len(RUN_NAMES)} runs")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("value", [VDD, 1.08], ids=["same", "other"])
def test_a_name_printed_by_two_runs_fails(order, value):
    runs = runs_of()
    runs["dotgen_ncdff_1"]["supply_voltage"] = value
    with pytest.raises(StudyError, match="supply_voltage printed by both run"):
        merged(runs, order)


@pytest.mark.parametrize("run, name", [("dotgen_ncdff_1", r"ncdff_1_idle0\S*"),
                                       ("sg13g2_dfrbp_1", "supply_voltage"),
                                       ("sg13g2_dfrbpq_1", r"dfrbpq_1_idle0\S*"),
                                       ("sg13g2_dfrbp_1_reset", r"\S*dfrbp_1_clk0_d0")])
def test_a_missing_run_fails(run, name):
    runs = runs_of()
    del runs[run]
    with pytest.raises(StudyError, match=f"{name} is missing"):
        power.summarise(power.merge(runs), ONE)


def test_a_run_without_figures_fails():
    runs = runs_of()
    runs["sg13g2_dfrbpq_1"] = {}
    with pytest.raises(StudyError, match="run sg13g2_dfrbpq_1 printed no figure"):
        power.merge(runs)


def test_a_missing_run_log_fails(tmp_path):
    run_folders(tmp_path, "good")
    (tmp_path / "sg13g2_dfrbpq_1" / "run.log").unlink()
    with pytest.raises(StudyError, match="run log missing"):
        power.read_runs(tmp_path, ONE)


def fake_runs(case, started):
    """A run_jobs that copies the case's logs into each run folder."""
    def run_jobs(bench, setting, jobs):
        started.extend(jobs)
        runs = {}
        for job in jobs:
            folder = setting.folder / job.name
            folder.mkdir(parents=True)
            (folder / "deck.sp").write_text(job.deck)
            source = RUNS / case / f"{job.name}.txt"
            if source.is_file():
                shutil.copy(source, folder / "run.log")
            runs[job.name] = ngspice.Run(folder, "", 1.0, 1.0)
        return runs
    return run_jobs


def test_run_fans_out_and_merges(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(power, "run_jobs", fake_runs("good", started))
    setting = Setting(tmp_path, "typ", tmp_path / "header.spice", tmp_path / "cells.spice")
    out = power.run(setting, ONE)
    print(f"  runs {' '.join(job.name for job in started)}: alpha_lim {out['alpha_lim']:.4g}")
    assert [job.name for job in started] == RUN_NAMES
    assert started == power.bench_jobs(ONE)
    assert out == power.summarise(good(), ONE)
    assert list(out)[:5] == ["idle_vdd_charge_fc", "idle_charge_ratio", "peak_current_ratio",
                             "missed_captures", "alpha_lim"]


@pytest.mark.parametrize("case, words", [("garbled", "vdd_charge_ncdff_1_idle0 is not a number: 1.95.6e-02"),
                                         ("nan", "not finite"),
                                         ("absent", "run log missing")])
def test_run_fails_on_a_bad_run_log(tmp_path, monkeypatch, case, words):
    monkeypatch.setattr(power, "run_jobs", fake_runs(case, []))
    setting = Setting(tmp_path, "typ", tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(StudyError, match=words):
        power.run(setting, ONE)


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


# worst and least picks over two gated cells, each way round and in each run order,
# with another flop, the gated latch or the reset flop beside dotgen_ncdff_1
@pytest.mark.parametrize("other", OTHERS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("other_worse", [False, True], ids=["ncdff_1_worse", "other_worse"])
@pytest.mark.parametrize("tag", ["idle0", "idle1"])
def test_idle_vdd_charge_takes_the_worst(other, other_worse, tag, order):
    worse, better = (other, "ncdff_1") if other_worse else ("ncdff_1", other)
    runs = two_runs(other)
    runs[f"dotgen_{worse}"][f"vdd_charge_{worse}_{tag}"] = 1.5
    runs[f"dotgen_{better}"][f"vdd_charge_{better}_idle0"] = 1.2
    runs[f"dotgen_{better}"][f"vdd_charge_{better}_idle1"] = 1.2
    assert power.summarise(merged(runs, order), two_cells(other))["idle_vdd_charge_fc"] == 1.5


@pytest.mark.parametrize("other", OTHERS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("other_worse", [False, True], ids=["ncdff_1_worse", "other_worse"])
@pytest.mark.parametrize("tag", ["idle0", "idle1"])
def test_idle_charge_ratio_takes_the_worst(other, other_worse, tag, order):
    worse, better = (other, "ncdff_1") if other_worse else ("ncdff_1", other)
    runs = two_runs(other)
    runs[f"dotgen_{worse}"][f"clk_pin_charge_{worse}_{tag}"] += 10.0
    runs[f"dotgen_{better}"][f"clk_pin_charge_{better}_{tag}"] += 5.0
    figures = merged(runs, order)
    out = power.summarise(figures, two_cells(other))
    expected = charge(figures, f"{worse}_{tag}") / charge(figures, f"dfrbp_1_{tag}")
    print(f"  {worse} at {tag}: {out['idle_charge_ratio']:.4g}")
    assert out["idle_charge_ratio"] == pytest.approx(expected)


@pytest.mark.parametrize("other", OTHERS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("other_worse", [False, True], ids=["ncdff_1_worse", "other_worse"])
@pytest.mark.parametrize("tag", ["idle0", "idle1", "full"])
def test_peak_current_ratio_takes_the_worst(other, other_worse, tag, order):
    worse, better = (other, "ncdff_1") if other_worse else ("ncdff_1", other)
    runs = two_runs(other)
    reference = runs["sg13g2_dfrbp_1"][f"peak_current_dfrbp_1_{tag}"]
    runs[f"dotgen_{worse}"][f"peak_current_{worse}_{tag}"] = 0.95 * reference
    runs[f"dotgen_{better}"][f"peak_current_{better}_{tag}"] = 0.90 * reference
    out = power.summarise(merged(runs, order), two_cells(other))
    assert out["peak_current_ratio"] == pytest.approx(0.95)


def test_peak_at_other_activities_is_not_judged():
    figures = good()
    figures["peak_current_ncdff_1_half"] = 10 * figures["peak_current_dfrbp_1_half"]
    assert power.summarise(figures, ONE)["peak_current_ratio"] < 1


@pytest.mark.parametrize("other", OTHERS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("other_earlier", [False, True], ids=["ncdff_1_earlier", "other_earlier"])
def test_alpha_lim_takes_the_least(other, other_earlier, order):
    earlier, later = (other, "ncdff_1") if other_earlier else ("ncdff_1", other)
    runs = two_runs(other)
    for tag in power.TOGGLING:
        runs[f"dotgen_{earlier}"][f"vdd_charge_{earlier}_{tag}"] *= 1.5
    out = power.summarise(merged(runs, order), two_cells(other))
    print(f"  {earlier}: {out[f'alpha_lim_{earlier}_dfrbp_1']:.4g}, "
          f"{later}: {out[f'alpha_lim_{later}_dfrbp_1']:.4g}")
    assert out[f"alpha_lim_{earlier}_dfrbp_1"] < out[f"alpha_lim_{later}_dfrbp_1"]
    assert out["alpha_lim"] == out[f"alpha_lim_{earlier}_dfrbp_1"]


@pytest.mark.parametrize("other", ["gdlhq_1", "ncdffr_1"])
@pytest.mark.parametrize("tag", [activity.tag for activity in ACTIVITIES])
def test_missed_capture_of_the_latch_or_reset_flop_counts(other, tag):
    runs = two_runs(other)
    name = f"q_{other}_{tag}_edge{power.SETTLE + 5}"
    runs[f"dotgen_{other}"][name] = VDD / 2
    out = power.summarise(power.merge(runs), two_cells(other))
    print(f"  {name} at VDD/2: missed_captures = {out['missed_captures']}")
    assert out["missed_captures"] == 1 and out[f"missed_captures_{other}"] == 1


@pytest.mark.parametrize("other", ["gdlhq_1", "ncdffr_1"])
def test_latch_and_reset_flop_enter_the_gated_rows(other):
    runs = two_runs(other)
    out = power.summarise(power.merge(runs), two_cells(other))
    for reference in ("dfrbp_1", "dfrbpq_1"):
        assert f"alpha_lim_{other}_{reference}" in out
        assert f"idle_charge_ratio_{other}_{reference}_idle1" in out
        assert f"peak_current_ratio_{other}_{reference}_full" in out
    assert out[f"charge_fc_{other}_full"] == out["charge_fc_ncdff_1_full"]
    assert out[f"missed_captures_{other}"] == 0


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


def test_clk_pin_hand_of_a_latch_is_on_gate():
    figures = {"gate_charge_area_nmos": 12.0, "gate_charge_area_pmos": 8.0}
    hand = power.clk_pin_hand(CASES / "clk_load.spice", LATCH, figures, VDD)
    expected = 0.6 * 0.13 * 12.0 + 0.45 * 0.13 * 8.0 + 0.1 * VDD
    print(f"  {hand:.4g} fC against {expected:.4g} fC")
    assert hand == pytest.approx(expected)
    # a latch whose clock pin is CLK in the netlist has no gate on GATE
    renamed = StudyCell("dotgen_gdlhq_2", "latch_high", False, True, LATCH.ports)
    with pytest.raises(StudyError, match="no transistor gate on GATE"):
        power.clk_pin_hand(CASES / "clk_load.spice", renamed, figures, VDD)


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


# the static part in reset
KIT = kit_cell(power.KIT_FLOP)
RESETFF_2 = StudyCell("dotgen_ncdffr_2", "nc2mos", True, True, RESETFF.ports)
LEAKAGE_LIB = CASES / "reset_leakage.lib"


def pwl_level(line, t):
    """Level (0 to 1) of a PWL source line at time t in ns, {vdd} as 1."""
    inside = line.split("PWL(")[1].rstrip(")").split()
    points = [(float(inside[i].rstrip("n")), 1.0 if inside[i + 1] == "{vdd}" else float(inside[i + 1]))
              for i in range(0, len(inside), 2)]
    level = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        level = v1
    return level


def rises(line, before, after=0.0):
    """Times of the rising edges of a PWL source between after and before, in ns."""
    inside = line.split("PWL(")[1].rstrip(")").split()
    points = [(float(inside[i].rstrip("n")), inside[i + 1]) for i in range(0, len(inside), 2)]
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 == "0" and v1 == "{vdd}" and after < t1 < before]


def reset_runs(cells=(RESETFF,)):
    """The good runs, with a main and a reset run for each reset cell."""
    runs = runs_of()
    for cell in cells:
        short = cell.short
        runs[cell.name] = {name.replace("_ncdff_1_", f"_{short}_"): value
                           for name, value in runs["dotgen_ncdff_1"].items()}
        runs[f"{cell.name}_reset"] = {name.replace("_dfrbp_1_", f"_{short}_"): value
                                      for name, value in runs["sg13g2_dfrbp_1_reset"].items()}
    return runs


def test_reset_run_for_reset_cells_only():
    jobs = power.bench_jobs([ONE[0], LATCH, RESETFF])
    names = [job.name for job in jobs]
    print(f"  runs: {' '.join(names)}")
    assert names == ["dotgen_ncdff_1", "dotgen_gdlhq_1", "dotgen_ncdffr_1", "sg13g2_dfrbp_1",
                     "sg13g2_dfrbpq_1", "dotgen_ncdffr_1_reset", "sg13g2_dfrbp_1_reset"]
    decks = {job.name: job.deck for job in jobs}
    assert decks["dotgen_ncdffr_1_reset"] == power.reset_deck(RESETFF)

    # the activity decks are those of power.deck, RESET_B tied to the flop's VDD
    for cell in (ONE[0], LATCH, RESETFF):
        assert decks[cell.name] == power.deck(cell)
        assert "reset_" not in decks[cell.name] and "RESET" not in decks[cell.name]
    for cell in (ONE[0], LATCH):
        with pytest.raises(StudyError, match=f"reset deck of {cell.name}: not a flop with RESET_B"):
            power.reset_deck(cell)


@pytest.mark.parametrize("cell", [RESETFF, KIT], ids=lambda c: c.short)
def test_reset_deck_holds_each_state(cell):
    text = power.reset_deck(cell)
    lines = text.splitlines()
    names = measured_names(text)
    print(f"  {len(lines)} lines, title: {lines[0]}")
    assert not lines[0].startswith("*") and cell.name in lines[0] and "reset" in lines[0]
    assert [line for line in lines if line.startswith(".tran")] == [".tran 20p 2000n 0 5n"]
    assert sum(line.startswith("X") for line in lines) == 4
    set_at = power.reset_set_time()
    for clk, d in itertools.product((0, 1), (0, 1)):
        label = f"{cell.short}_clk{clk}_d{d}"
        source = {name: next(line for line in lines if line.startswith(f"V{name}_{label} "))
                  for name in ("clk", "data", "reset")}
        flop = next(line for line in lines if line.startswith(f"X{label} ")).split()
        nets = dict(zip(cell.ports, flop[1:-1]))
        assert flop[-1] == cell.name and f"Vdd_{label} vdd_{label} 0 {{vdd}}" in lines
        assert nets["RESET_B"] == f"reset_{label}" and nets["VDD"] == f"vdd_{label}"
        assert nets["CLK"] == f"clk_{label}" and nets["D"] == f"d_{label}"

        # Q set to 1 by a rising CLK with D high, then cleared
        fall = next(t for t in (n * 0.01 for n in range(2000)) if pwl_level(source["reset"], t) < 1)
        first = rises(source["clk"], fall)
        assert first and all(pwl_level(source["data"], t) == 1 for t in first)
        assert max(first) < set_at < fall

        # in reset, a rising CLK with D low, then the state's CLK and D, held
        later = rises(source["clk"], 100.0, after=fall)
        assert any(pwl_level(source["data"], t) == 0 for t in later)
        for t in (30.0, 1900.0, 2000.0):
            levels = [pwl_level(source[name], t) for name in ("clk", "data", "reset")]
            assert levels == [clk, d, 0], (label, t)

        assert f".meas tran q_set_{label} find v(q_{label}) at={set_at:.6g}n" in lines
        assert f".meas tran q_reset_{label} find v(q_{label}) at=2000n" in lines
        assert (f".meas tran reset_vdd_{label} avg i(Vdd_{label}) from=1900n to=2000n"
                in lines)
        assert f".meas tran reset_current_pa_{label} param='-reset_vdd_{label}*1e12'" in lines
        assert f"reset_current_pa_{label}" in names


def test_reset_figures_of_a_run():
    out = power.summarise(power.merge(reset_runs()), [ONE[0], RESETFF])
    figures = read_figures(RUNS / "good" / "sg13g2_dfrbp_1_reset.txt")
    for state in STATES:
        print(f"  {state}: {out[f'reset_current_pa_ncdffr_1_{state}']:.4g} pA")
        assert out[f"reset_current_pa_dfrbp_1_{state}"] == figures[f"reset_current_pa_dfrbp_1_{state}"]
        assert out[f"reset_current_pa_ncdffr_1_{state}"] == figures[f"reset_current_pa_dfrbp_1_{state}"]
    assert out["reset_current_pa"] == max(figures[f"reset_current_pa_dfrbp_1_{s}"] for s in STATES)
    assert list(out)[5] == "reset_current_pa"
    assert out["missed_captures"] == 0 and out["missed_captures_ncdffr_1"] == 0


def test_no_drawn_reset_cell_prints_the_kit_flop_only():
    out = power.summarise(good(), ONE)
    assert "reset_current_pa" not in out
    assert [name for name in out if name.startswith("reset_current_pa_")] == [
        f"reset_current_pa_dfrbp_1_{state}" for state in STATES]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("state", STATES)
@pytest.mark.parametrize("worse", [RESETFF, RESETFF_2], ids=lambda c: c.short)
def test_reset_current_takes_the_worst(worse, state, order):
    cells = [ONE[0], RESETFF, RESETFF_2]
    runs = reset_runs(cells[1:])
    for cell in cells[1:]:
        for other in STATES:
            runs[f"{cell.name}_reset"][f"reset_current_pa_{cell.short}_{other}"] = 1000.0
    runs[f"{worse.name}_reset"][f"reset_current_pa_{worse.short}_{state}"] = 1500.0
    better = RESETFF_2 if worse is RESETFF else RESETFF
    runs[f"{better.name}_reset"][f"reset_current_pa_{better.short}_{state}"] = 1400.0

    # the kit flop is context, so its higher current is not taken
    runs["sg13g2_dfrbp_1_reset"]["reset_current_pa_dfrbp_1_clk0_d0"] = 5000.0
    chosen = cells if order == "forward" else list(reversed(cells))
    out = power.summarise(merged(runs, order), chosen)
    print(f"  {worse.short} at {state}: reset_current_pa = {out['reset_current_pa']}")
    assert out["reset_current_pa"] == 1500.0
    assert out[f"reset_current_pa_{worse.short}_{state}"] == 1500.0
    assert out["reset_current_pa_dfrbp_1_clk0_d0"] == 5000.0


@pytest.mark.parametrize("cell", [RESETFF, KIT], ids=lambda c: c.short)
@pytest.mark.parametrize("kind, value, misses", [
    ("q_reset", 0.0999 * VDD, 0), ("q_reset", 0.1001 * VDD, 1), ("q_reset", VDD, 1),
    ("q_reset", -0.1001 * VDD, 1), ("q_set", 0.9001 * VDD, 0), ("q_set", 0.8999 * VDD, 1),
    ("q_set", 0.0, 1)])
def test_q_not_at_its_level_counts(cell, kind, value, misses):
    runs = reset_runs()
    name = f"{kind}_{cell.short}_clk1_d1"
    runs[f"{cell.name}_reset"][name] = value

    # a flop that does not clear gains nothing by a lower current
    runs[f"{cell.name}_reset"][f"reset_current_pa_{cell.short}_clk1_d1"] = 1.0
    out = power.summarise(power.merge(runs), [ONE[0], RESETFF])
    print(f"  {name} at {value / VDD:.4f} VDD: missed_captures = {out['missed_captures']}")
    assert out["missed_captures"] == misses
    assert out[f"missed_captures_{cell.short}"] == misses


@pytest.mark.parametrize("name", ["reset_current_pa_ncdffr_1_clk1_d0", "q_reset_ncdffr_1_clk0_d1",
                                  "q_set_ncdffr_1_clk1_d1", "reset_current_pa_dfrbp_1_clk0_d0",
                                  "q_reset_dfrbp_1_clk1_d1"])
def test_missing_reset_figure_fails(name):
    figures = power.merge(reset_runs())
    del figures[name]
    with pytest.raises(StudyError, match=f"{name} is missing"):
        power.summarise(figures, [ONE[0], RESETFF])


def test_missing_or_garbled_reset_run_fails(tmp_path):
    run_folders(tmp_path, "good")
    with pytest.raises(StudyError, match="dotgen_ncdffr_1/run.log"):
        power.read_runs(tmp_path, [ONE[0], RESETFF])
    log = tmp_path / "sg13g2_dfrbp_1_reset" / "run.log"
    log.write_text(log.read_text().replace("3.58589e+02", "3.58.589e+02"))
    with pytest.raises(StudyError, match="reset_current_pa_dfrbp_1_clk0_d0 is not a number"):
        power.read_runs(tmp_path, ONE)
    log.unlink()
    with pytest.raises(StudyError, match="run log missing"):
        power.read_runs(tmp_path, ONE)


# leakage in reset from a Liberty
@pytest.mark.parametrize("cell, expected", [
    (RESETFF, {"clk0_d0": 1189.44, "clk0_d1": 1248.77, "clk1_d0": 1197.34, "clk1_d1": 1226.66}),
    (KIT, {"clk0_d0": 488.102, "clk0_d1": 490.231, "clk1_d0": 486.747, "clk1_d1": 488.876}),
], ids=lambda c: getattr(c, "short", ""))
def test_reset_leakage_of_each_style(cell, expected):
    leakage = power.reset_leakage(LEAKAGE_LIB.read_text(), cell)
    print(f"  {cell.name}: {leakage}")
    assert leakage == expected


@pytest.mark.parametrize("name, words", [
    ("dotgen_ncdffr_2", "0 leakage_power groups in reset state clk1_d1"),
    ("dotgen_ncdffr_3", "2 leakage_power groups in reset state clk0_d0"),
    ("dotgen_ncdffr_4", r'leakage when "CLK&!D&!Q&!RESET_B" is not a number: 1.19.7e3'),
    ("dotgen_ncdffr_5", "Liberty has no cell dotgen_ncdffr_5")])
def test_reset_leakage_fails(name, words):
    cell = StudyCell(name, "nc2mos", True, True, RESETFF.ports)
    with pytest.raises(StudyError, match=words):
        power.reset_leakage(LEAKAGE_LIB.read_text(), cell)


def test_when_levels():
    assert power.when_levels("!CLK&D&!RESET_B&!Q*Q_N") == {"CLK": 0, "D": 1, "RESET_B": 0,
                                                         "Q": 0, "Q_N": 1}
    assert power.when_levels("CLK&!CLK") is None
    assert power.when_levels("CLK|D") is None
