# Two-flop setup and hold bench tests, without ngspice

import math
import re

import pytest

from dotgen import ROOT
from dotgen.ngspice import Run
from dotgen.study import StudyCell, StudyError, read_figures
from dotgen.study import paper_setup_hold as bench
from dotgen.study.runs import Setting

CASES = ROOT / "tests" / "cases" / "study" / "paper_setup_hold"
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
TESTFF = StudyCell("dotgen_testff_1", "nc2mos", False, True, PORTS)
OTHERFF = StudyCell("dotgen_otherff_1", "nc2mos", False, True, PORTS)
CELLS = [TESTFF, OTHERFF]


@pytest.fixture(scope="module")
def libraries():
    own = bench.read_library(CASES / "own.lib")
    kit = bench.read_library(CASES / "kit.lib")
    return {TESTFF.name: own, OTHERFF.name: own, bench.KIT_FLOP: kit}


@pytest.fixture()
def figures():
    return read_figures(CASES / "run_good.txt")


# interpolation
@pytest.mark.parametrize("d_slew, clk_slew, expected", [
    (20, 20, 500.0),  # an index point
    (40, 20, 550.0),  # a quarter along the D slew
    (20, 40, 525.0),  # a quarter along the CLK slew
    (40, 60, 612.5),  # 0.75*0.5*500 + 0.25*0.5*700 + 0.75*0.5*600 + 0.25*0.5*900
    (10, 20, 475.0),  # below the first D slew, extrapolated
])
@pytest.mark.parametrize("library", ["own.lib", "kit.lib"])
def test_interpolation_by_hand(d_slew, clk_slew, expected, library):
    # kit.lib holds the same tables with CLK slew on index_1
    found = bench.read_library(CASES / library)
    cell = "sg13g2_dfrbp_1" if library == "kit.lib" else TESTFF.name
    value = bench.liberty_constraint(found, cell, "setup", "rise", d_slew, clk_slew)
    assert value == pytest.approx(expected)


def test_interpolation_edges_and_checks(libraries):
    own = libraries[TESTFF.name]
    assert bench.liberty_constraint(own, TESTFF.name, "setup", "fall", 20, 20) == pytest.approx(450)
    assert bench.liberty_constraint(own, TESTFF.name, "hold", "rise", 20, 20) == pytest.approx(-50)
    assert bench.liberty_constraint(own, TESTFF.name, "hold", "fall", 100, 100) == pytest.approx(60)


def test_swapped_axes_differ():
    # the tables are not symmetric, so reading kit.lib with the wrong axes would show
    table, swapped = bench.constraint_table(bench.read_library(CASES / "kit.lib"),
                                            "sg13g2_dfrbp_1", "setup", "rise")
    assert swapped
    assert bench.bilinear(table, 0.04, 0.02) == pytest.approx(0.525)


def test_header_thresholds(tmp_path):
    text = (CASES / "own.lib").read_text().replace("slew_upper_threshold_pct_rise : 80",
                                                   "slew_upper_threshold_pct_rise : 90")
    (tmp_path / "wide.lib").write_text(text)
    with pytest.raises(StudyError, match="slew_upper_threshold_pct_rise is 90"):
        bench.read_library(tmp_path / "wide.lib")


def test_garbled_library(tmp_path):
    text = (CASES / "own.lib").read_text().replace('"0.5, 0.6"', '"0.5, O.6"')
    (tmp_path / "garbled.lib").write_text(text)
    with pytest.raises(StudyError, match="not a number"):
        bench.read_library(tmp_path / "garbled.lib")


def test_missing_library(tmp_path):
    with pytest.raises(StudyError, match="no such Liberty file"):
        bench.read_library(tmp_path / "none.lib")


# comparison
def test_good_run(figures, libraries):
    result = bench.compare(figures, CELLS, libraries)
    assert result["liberty_setup_d_rise_testff_1"] == pytest.approx(550)
    assert result["disagreement_setup_d_rise_testff_1"] == pytest.approx(20 / 55)
    assert result["disagreement_hold_d_fall_testff_1"] == pytest.approx(0.6)
    assert result["disagreement"] == pytest.approx(0.6)
    assert result["setup_ratio"] == pytest.approx(570 / 250)
    # the kit flop is far from its table, which never enters disagreement
    assert result["disagreement_setup_d_rise_dfrbp_1"] == pytest.approx(5.0)
    assert list(result)[:2] == ["disagreement", "setup_ratio"]


@pytest.mark.parametrize("worst", ["hold_d_fall_testff_1", "hold_d_fall_otherff_1"])
def test_worst_disagreement_either_cell(figures, libraries, worst):
    # liberty 40 ps: 58 is 1.8 tolerances out, 55 is 1.5
    other = "hold_d_fall_otherff_1" if worst == "hold_d_fall_testff_1" else "hold_d_fall_testff_1"
    figures[worst], figures[other] = 58.0, 55.0
    result = bench.compare(figures, CELLS, libraries)
    assert result["disagreement"] == pytest.approx(1.8)


@pytest.mark.parametrize("setup_value, hold_value", [(600.0, -35.0), (575.0, -30.0)])
def test_worst_disagreement_either_constraint(figures, libraries, setup_value, hold_value):
    # setup liberty 500 ps (50 ps tolerance), hold liberty -50 ps (10 ps tolerance),
    # so one of the two is 2.0 tolerances out and the other 1.5
    figures["setup_d_rise_otherff_1"] = setup_value
    figures["hold_d_rise_otherff_1"] = hold_value
    result = bench.compare(figures, CELLS, libraries)
    deviations = sorted([result["disagreement_setup_d_rise_otherff_1"],
                         result["disagreement_hold_d_rise_otherff_1"]])
    assert deviations == pytest.approx([1.5, 2.0])
    assert result["disagreement"] == pytest.approx(2.0)


@pytest.mark.parametrize("value, within",
                         [(550.5, False), (549.5, True), (449.5, False), (450.5, True)])
def test_relative_tolerance(figures, libraries, value, within):
    # liberty 500 ps, so 10% is 50 ps
    figures["setup_d_rise_otherff_1"] = value
    result = bench.compare(figures, CELLS, libraries)
    assert (result["disagreement_setup_d_rise_otherff_1"] <= 1.0) is within
    assert (result["disagreement"] <= 1.0) is within


@pytest.mark.parametrize("value, within",
                         [(-39.9, False), (-40.1, True), (-60.1, False), (-59.9, True)])
def test_absolute_tolerance(figures, libraries, value, within):
    # liberty -50 ps, whose 10% (5 ps) is below 10 ps
    figures["hold_d_rise_otherff_1"] = value
    result = bench.compare(figures, CELLS, libraries)
    assert (result["disagreement_hold_d_rise_otherff_1"] <= 1.0) is within
    assert (result["disagreement"] <= 1.0) is within


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell", ["testff_1", "otherff_1"])
def test_setup_ratio_worst(figures, libraries, edge, cell):
    # kit setups are 250 ps (rise) and 240 ps (fall)
    kit = 250.0 if edge == "rise" else 240.0
    for name in ("setup_d_rise_testff_1", "setup_d_fall_testff_1",
                 "setup_d_rise_otherff_1", "setup_d_fall_otherff_1"):
        figures[name] = 1.5 * (250.0 if "rise" in name else 240.0)
    figures[f"setup_d_{edge}_{cell}"] = 2.01 * kit
    result = bench.compare(figures, CELLS, libraries)
    assert result["setup_ratio"] == pytest.approx(2.01)
    assert result[f"setup_ratio_d_{edge}_{cell}"] == pytest.approx(2.01)


def test_setup_ratio_per_edge(figures, libraries):
    # each edge is set against the kit flop's same edge, never the other
    figures["setup_d_rise_dfrbp_1"], figures["setup_d_fall_dfrbp_1"] = 300.0, 100.0
    result = bench.compare(figures, CELLS, libraries)
    assert result["setup_ratio_d_rise_testff_1"] == pytest.approx(570 / 300)
    assert result["setup_ratio_d_fall_testff_1"] == pytest.approx(470 / 100)
    assert result["setup_ratio"] == pytest.approx(4.7)


def test_kit_setup_not_positive(figures, libraries):
    figures["setup_d_fall_dfrbp_1"] = 0.0
    with pytest.raises(StudyError, match="setup_d_fall_dfrbp_1 is not positive"):
        bench.compare(figures, CELLS, libraries)


# inputs that must fail
def test_missing_figure(figures, libraries):
    del figures["ck2_slew_hold_d_rise_otherff_1"]
    with pytest.raises(StudyError, match="ck2_slew_hold_d_rise_otherff_1 is missing"):
        bench.compare(figures, CELLS, libraries)


def test_slew_not_positive(figures, libraries):
    figures["d2_slew_setup_d_fall_testff_1"] = 0.0
    with pytest.raises(StudyError, match="slew of setup_d_fall_testff_1"):
        bench.compare(figures, CELLS, libraries)


def test_unbracketed_search(libraries):
    figures = read_figures(CASES / "run_unbracketed.txt")
    with pytest.raises(StudyError, match="open_searches is 1"):
        bench.compare(figures, CELLS, libraries)
    figures["open_searches"] = 0
    with pytest.raises(StudyError, match="unbracketed_hold_d_fall_otherff_1"):
        bench.compare(figures, CELLS, libraries)


def test_unbracketed_setup_search(figures, libraries):
    # a first guess of T that fails leaves the setup search without a passing trial
    tag = "d_rise_testff_1"
    for name in [name for name in figures if name.endswith(f"setup_{tag}")]:
        del figures[name]
    figures[f"unbracketed_setup_{tag}"] = 1
    with pytest.raises(StudyError, match=f"unbracketed_setup_{tag}"):
        bench.compare(figures, CELLS, libraries)


@pytest.mark.parametrize("name", ["broken_trials", "long_period_failures"])
def test_failed_trials(figures, libraries, name):
    figures[name] = 1
    with pytest.raises(StudyError, match=f"{name} is 1"):
        bench.compare(figures, CELLS, libraries)


def test_garbled_run():
    with pytest.raises(StudyError, match="setup_d_rise_testff_1 is not a number: 5.7O2e"):
        read_figures(CASES / "run_garbled.txt")


# merge of the runs
RISE, FALL = "dotgen_testff_1_d_rise", "dotgen_testff_1_d_fall"


@pytest.fixture()
def logs():
    return {RISE: read_figures(CASES / "merge_d_rise.txt"),
            FALL: read_figures(CASES / "merge_d_fall.txt")}


def test_merge(logs):
    merged = bench.merge(logs, [RISE, FALL])
    assert merged["setup_d_rise_testff_1"] == 570
    assert merged["hold_d_fall_testff_1"] == 46
    assert merged["open_searches"] == 0
    # every figure of either run, and the four that both print once
    assert len(merged) == len(logs[RISE]) + len(logs[FALL]) - 4


@pytest.mark.parametrize("names", [[RISE, FALL], [FALL, RISE]])
def test_merge_most_bisection_runs(logs, names):
    # the rise run took 6 runs after the long one, the fall run 7
    assert bench.merge(logs, names)["runs_after_long_run"] == 7
    logs[RISE]["runs_after_long_run"] = 8
    assert bench.merge(logs, names)["runs_after_long_run"] == 8


@pytest.mark.parametrize("name", bench.COUNTS)
def test_merge_adds_counts(logs, name):
    logs[RISE][name] = 1
    assert bench.merge(logs, [RISE, FALL])[name] == 1
    logs[FALL][name] = 2
    assert bench.merge(logs, [RISE, FALL])[name] == 3


def test_merge_name_of_two_runs(logs):
    logs[FALL]["setup_d_rise_testff_1"] = 570
    with pytest.raises(StudyError, match=f"setup_d_rise_testff_1 is printed by runs {RISE} "
                                         f"and {FALL}"):
        bench.merge(logs, [RISE, FALL])


def test_merge_same_log_twice(logs):
    logs[FALL] = dict(logs[RISE])
    with pytest.raises(StudyError, match="is printed by runs"):
        bench.merge(logs, [RISE, FALL])


def test_merge_missing_run(logs):
    del logs[FALL]
    with pytest.raises(StudyError, match=f"no figures of run {FALL}"):
        bench.merge(logs, [RISE, FALL])


def test_merge_run_not_asked_for(logs):
    with pytest.raises(StudyError, match=f"not asked for: {FALL}"):
        bench.merge(logs, [RISE])


@pytest.mark.parametrize("name", bench.COUNTS + bench.GREATEST)
def test_merge_run_without_its_counts(logs, name):
    del logs[FALL][name]
    with pytest.raises(StudyError, match=f"run {FALL}: {name} is missing"):
        bench.merge(logs, [RISE, FALL])


def test_merge_garbled_count(tmp_path):
    text = (CASES / "merge_d_fall.txt").read_text().replace("broken_trials = 0",
                                                           "broken_trials = O")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(StudyError, match="broken_trials is not a number: O"):
        read_figures(tmp_path / "run.log")


# command bench, with the runs faked from run_good.txt
def job_log(name):
    """The lines of run_good.txt that the run of job name would print: the
    counts, and the figures of its cell and D edge."""
    cell, edge = name.rsplit("_d_", 1)
    tag = f"_d_{edge}_{cell.removeprefix('dotgen_').removeprefix('sg13g2_')}"
    lines = (CASES / "run_good.txt").read_text().splitlines()
    kept = [line for line in lines if line.split(" = ")[0] in bench.COUNTS + bench.GREATEST
            or line.split(" = ")[0].endswith(tag)]
    return "\n".join(kept) + "\n"


class FakeRuns:
    """Stands in for run_jobs: writes each job's log from run_good.txt,
    changed by edit(name, text), and keeps the jobs."""

    def __init__(self, edit=None):
        self.jobs = []
        self.edit = edit or (lambda name, text: text)

    def __call__(self, bench_name, setting, jobs):
        assert bench_name == bench.NAME
        self.jobs = list(jobs)
        runs = {}
        for job in jobs:
            folder = setting.folder / job.name
            folder.mkdir(parents=True)
            text = self.edit(job.name, job_log(job.name))
            if text is not None:
                (folder / "run.log").write_text(text)
            runs[job.name] = Run(folder, text or "", 1.0, 1.0)
        return runs


@pytest.fixture()
def setting(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OWN_LIBS", {"typ": str(CASES / "own.lib")})
    monkeypatch.setattr(bench, "KIT_LIBS", {"typ": str(CASES / "kit.lib")})
    return Setting(tmp_path, "typ", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_run(setting, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(bench, "run_jobs", fake)
    result = bench.run(setting, CELLS)
    assert [job.name for job in fake.jobs] == [
        "dotgen_testff_1_d_rise", "dotgen_testff_1_d_fall", "dotgen_otherff_1_d_rise",
        "dotgen_otherff_1_d_fall", "sg13g2_dfrbp_1_d_rise", "sg13g2_dfrbp_1_d_fall"]
    assert list(result)[:2] == ["disagreement", "setup_ratio"]
    assert result["disagreement"] == pytest.approx(0.6)
    assert result["setup_ratio"] == pytest.approx(570 / 250)
    # the comparison, then every figure that the runs print, with the counts once
    assert result == {**bench.compare(read_figures(CASES / "run_good.txt"), CELLS, {
        TESTFF.name: bench.read_library(CASES / "own.lib"),
        OTHERFF.name: bench.read_library(CASES / "own.lib"),
        bench.KIT_FLOP: bench.read_library(CASES / "kit.lib")}),
        **read_figures(CASES / "run_good.txt")}
    assert all(math.isfinite(value) for value in result.values())


def test_run_missing_log(setting, monkeypatch):
    fake = FakeRuns(lambda name, text: None if name == "sg13g2_dfrbp_1_d_fall" else text)
    monkeypatch.setattr(bench, "run_jobs", fake)
    with pytest.raises(StudyError, match="run log missing"):
        bench.run(setting, CELLS)


def test_run_missing_run(setting, monkeypatch):
    fake = FakeRuns()

    def drop_one(bench_name, setting, jobs):
        runs = fake(bench_name, setting, jobs)
        del runs["dotgen_otherff_1_d_rise"]
        return runs
    monkeypatch.setattr(bench, "run_jobs", drop_one)
    with pytest.raises(StudyError, match="no figures of run dotgen_otherff_1_d_rise"):
        bench.run(setting, CELLS)


def test_run_name_of_two_runs(setting, monkeypatch):
    # the kit flop's rise run also prints a figure of a drawn cell
    def edit(name, text):
        return text + "hold_d_fall_testff_1 = 46\n" if name == "sg13g2_dfrbp_1_d_rise" else text
    monkeypatch.setattr(bench, "run_jobs", FakeRuns(edit))
    with pytest.raises(StudyError, match="hold_d_fall_testff_1 is printed by runs "
                                         "dotgen_testff_1_d_fall and sg13g2_dfrbp_1_d_rise"):
        bench.run(setting, CELLS)


def test_run_unbracketed(setting, monkeypatch):
    def edit(name, text):
        if name != "dotgen_otherff_1_d_fall":
            return text
        text = text.replace("open_searches = 0", "open_searches = 1")
        return text.replace("hold_d_fall_otherff_1 = 37", "unbracketed_hold_d_fall_otherff_1 = 1")
    monkeypatch.setattr(bench, "run_jobs", FakeRuns(edit))
    with pytest.raises(StudyError, match="open_searches is 1"):
        bench.run(setting, CELLS)


def test_run_garbled(setting, monkeypatch):
    def edit(name, text):
        return text.replace("setup_d_rise_testff_1 = 570", "setup_d_rise_testff_1 = 5.7O2e+02")
    monkeypatch.setattr(bench, "run_jobs", FakeRuns(edit))
    with pytest.raises(StudyError, match="setup_d_rise_testff_1 is not a number: 5.7O2e"):
        bench.run(setting, CELLS)


def test_run_missing_library(setting, monkeypatch, tmp_path):
    # the Liberty is read before any run starts
    fake = FakeRuns()
    monkeypatch.setattr(bench, "run_jobs", fake)
    monkeypatch.setattr(bench, "KIT_LIBS", {"typ": str(tmp_path / "none.lib")})
    with pytest.raises(StudyError, match="no such Liberty file"):
        bench.run(setting, CELLS)
    assert fake.jobs == []


# decks of the runs
def job_decks(cells=(TESTFF,)):
    return {job.name: job.deck for job in bench.bench_jobs(list(cells))}


def test_jobs_per_cell_and_edge():
    decks = job_decks([TESTFF, OTHERFF])
    # the kit flop runs once, after the drawn cells
    assert list(decks) == ["dotgen_testff_1_d_rise", "dotgen_testff_1_d_fall",
                           "dotgen_otherff_1_d_rise", "dotgen_otherff_1_d_fall",
                           "sg13g2_dfrbp_1_d_rise", "sg13g2_dfrbp_1_d_fall"]


@pytest.mark.parametrize("cell, edge", [(TESTFF, "rise"), (TESTFF, "fall"),
                                        (bench.kit_cell(bench.KIT_FLOP), "rise"),
                                        (bench.kit_cell(bench.KIT_FLOP), "fall")])
def test_job_deck_searches(cell, edge):
    text = job_decks()[f"{cell.name}_d_{edge}"]
    lines = text.splitlines()
    assert lines[0] == (f"* paper_setup_hold: two-flop setup and hold of Figure 11, "
                        f"{cell.name}, D2 {edge}")
    assert lines[-1] == ".end"
    # the setup, duty50 and hold searches of this cell and edge, and no other
    found = re.findall(r"^\* (setup|duty50|hold) search, D2 (rise|fall), (\S+)$", text, re.M)
    assert found == [(kind, edge, cell.name) for kind in bench.KINDS]
    flops = re.findall(r"^Xf[12]_s\d+ .* (\S+)$", text, re.M)
    assert flops == [cell.name] * 6
    assert len(re.findall(r"^\s*alterparam x_s\d+ ", text, re.M)) == 3
    assert "let isopen = vector(3)*0 + 1" in text
    assert "num_threads" not in text
    assert f"while (runs le {bench.STEPS})" in text
    for kind in bench.KINDS:
        assert f'echo "unbracketed_{kind}_d_{edge}_{cell.short}' in text
    assert len(re.findall(r'echo "unbracketed_', text)) == 3


def test_job_deck_state_period():
    # the cycles that set the state follow the deck's own setup search alone
    for edge in bench.EDGES:
        setup = next(s for s in bench.searches(TESTFF, edge) if s.kind == "setup")
        text = job_decks()[f"dotgen_testff_1_d_{edge}"]
        assert re.findall(r"^  if passx\[(\d+)\] gt longest$", text, re.M) == [str(setup.index)]
        assert f"  let period[0] = {bench.PERIOD_MARGIN}*longest" in text


def test_job_figure_names_apart():
    # each figure of a deck names its cell and edge, so no two runs print one name
    decks = job_decks([TESTFF, OTHERFF])
    printed = {}
    for name, text in decks.items():
        cell, edge = name.rsplit("_d_", 1)
        short = cell.removeprefix("dotgen_").removeprefix("sg13g2_")
        names = set(re.findall(r'echo "(\w+) = ', text)) - set(bench.COUNTS + bench.GREATEST)
        assert names and all(figure.endswith(f"_d_{edge}_{short}") for figure in names)
        for figure in names:
            assert figure not in printed
            printed[figure] = name
        assert set(re.findall(r'echo "(\w+) = ', text)) >= set(bench.COUNTS + bench.GREATEST)


def test_deck_search_order():
    found = bench.searches(TESTFF, "rise")
    with pytest.raises(StudyError, match="numbered from 0"):
        bench.deck(found[1:])
    with pytest.raises(StudyError, match="numbered from 0"):
        bench.deck(found[::-1])
    with pytest.raises(StudyError, match="numbered from 0"):
        bench.deck([])


def test_deck_high_phase():
    # the high phase of each search is a whole number of ps below the path delay
    for text in job_decks().values():
        found = re.findall(r"let high\[(\d+)\] = floor\(([\d.]+)\*tpath\[(\d+)\] \+ 0\.5\)",
                           text)
        assert len(found) == 3
        assert all(k == j and float(fraction) < 1 for k, fraction, j in found)


@pytest.mark.parametrize("edge", bench.EDGES)
def test_deck_kit_flop_reset_tied(edge):
    text = job_decks()[f"sg13g2_dfrbp_1_d_{edge}"]
    flops = [line for line in text.splitlines()
             if line.startswith("Xf") and line.endswith("sg13g2_dfrbp_1")]
    assert len(flops) == 6
    for flop in flops:
        net, supply = flop.split()[5], flop.split()[6]
        assert net == supply == "vdd"


def test_deck_refuses_other_styles():
    latch = StudyCell("dotgen_testlatch_1", "latch_high", False, True,
                      ("Q", "GATE", "D", "VDD", "VSS"))
    with pytest.raises(StudyError, match="rising CLK"):
        bench.bench_jobs([latch])
    with pytest.raises(StudyError, match="rising CLK"):
        bench.deck(bench.searches(latch, "rise"))
    two_bit = StudyCell("dotgen_testmb_1", "nc2mos", False, True,
                        ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"))
    with pytest.raises(StudyError, match="drives Q, CLK and D"):
        bench.bench_jobs([two_bit])


@pytest.mark.parametrize("kind, edge, levels, q2_levels", [
    ("setup", "rise", (0, 0, 1), (0, 0, 1)),
    ("setup", "fall", (1, 1, 0), (1, 1, 0)),
    ("duty50", "rise", (0, 0, 1), (0, 0, 1)),
    ("duty50", "fall", (1, 1, 0), (1, 1, 0)),
    ("hold", "rise", (1, 0, 1), (1, 1, 0)),
    ("hold", "fall", (0, 1, 0), (0, 0, 1)),
])
def test_levels(kind, edge, levels, q2_levels):
    search = bench.Search(0, TESTFF, kind, edge)
    assert search.levels == levels
    assert search.q2_levels == q2_levels


def all_searches():
    return [search for edge in bench.EDGES for search in bench.searches(TESTFF, edge)]


def test_flop_two_at_the_launch_edge():
    # Q2 holds at the launch edge of a setup or duty50 search, so the gating
    # sleeps when D2 changes, and toggles there in a hold search
    for search in all_searches():
        initial, old, new = search.levels
        assert (old == initial) is (search.kind != "hold")
        assert (new > old) is (search.edge == "rise")


def _started_and_good(text):
    """Comparators of Q2 at the launch, before and after the trial edge, per search."""
    started = dict((s, (a, b)) for s, a, b in re.findall(
        r"let started = \(mqa_(s\d+) (gt|lt) half\) and \(mqb_\1 (gt|lt) half\)", text))
    good = dict(re.findall(r"let good = \(mqe_(s\d+) (gt|lt) half\)", text))
    assert started and set(started) == set(good)
    return {s: started[s] + (good[s],) for s in started}


@pytest.mark.parametrize("edge", bench.EDGES)
def test_deck_q2_checks(edge):
    checks = _started_and_good(job_decks()[f"dotgen_testff_1_d_{edge}"])
    assert len(checks) == 3
    for search in bench.searches(TESTFF, edge):
        expected = tuple("gt" if level else "lt" for level in search.q2_levels)
        assert checks[search.label] == expected


@pytest.mark.parametrize("level", [0, 1])
def test_deck_stuck_q2_fails(level):
    # a flop that never captures fails every search, since its Q2 must move at
    # the trial edge after holding the levels of the earlier edges
    def holds(comparator):
        return level == (1 if comparator == "gt" else 0)
    for text in job_decks().values():
        checks = _started_and_good(text)
        assert len(checks) == 3
        for launch, before, after in checks.values():
            assert not (holds(launch) and holds(before) and holds(after))


def test_deck_data_levels():
    # D1 of the setup search of a rising D2 stays low through edge 1 and rises
    # after it, and D1 of the hold search falls after edge 0 and rises after edge 1
    lines = job_decks()["dotgen_testff_1_d_rise"].splitlines()
    by_kind = {s.kind: s.label for s in bench.searches(TESTFF, "rise")}
    for kind, levels in (("setup", ["0", "0", "0", "0", "{vdd}"]),
                         ("hold", ["{vdd}", "{vdd}", "0", "0", "{vdd}"])):
        source = next(line for line in lines if line.startswith(f"Vd1_{by_kind[kind]} "))
        points = source.split("pwl(")[1].rstrip(")").split()
        assert points[1::2] == levels


def test_hold_search_q2_edge():
    # a hold trial captures the old D2, so Q2 moves against the D2 edge
    by_kind = {(s.kind, s.edge): s for s in all_searches()}
    assert by_kind["setup", "rise"].q2_rises and not by_kind["setup", "fall"].q2_rises
    assert not by_kind["hold", "rise"].q2_rises and by_kind["hold", "fall"].q2_rises
