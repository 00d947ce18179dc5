# Two-flop setup and hold bench tests, without ngspice

import math
import re

import pytest

from dotgen import ROOT
from dotgen.circuits.function import FUNCTIONS
from dotgen.ngspice import Run
from dotgen.study import StudyCell, StudyError, read_figures
from dotgen.study import paper_setup_hold as bench
from dotgen.study.runs import Setting

CASES = ROOT / "tests" / "cases" / "study" / "paper_setup_hold"
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
TESTFF = StudyCell("dotgen_testff_1", "nc2mos", False, True, PORTS)
OTHERFF = StudyCell("dotgen_otherff_1", "nc2mos", False, True, PORTS)
CELLS = [TESTFF, OTHERFF]
LATCH = StudyCell("dotgen_testlatch_1", "latch_high", False, True,
                  tuple(FUNCTIONS["latch_high"].ports))
RESETFF = StudyCell("dotgen_testffr_1", "nc2mos", True, True,
                    tuple(FUNCTIONS["nc2mos"].with_reset(True).ports))


@pytest.fixture(scope="module")
def libraries():
    own = bench.read_library(CASES / "own.lib")
    kit = bench.read_library(CASES / "kit.lib")
    return {TESTFF.name: own, OTHERFF.name: own, LATCH.name: own, bench.KIT_FLOP: kit}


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
    """The lines of run_good.txt and run_latch.txt that the run of job name
    would print: the counts, and the figures of its cell and D edge."""
    cell, edge = name.rsplit("_d_", 1)
    tag = f"_d_{edge}_{cell.removeprefix('dotgen_').removeprefix('sg13g2_')}"
    lines = [line for case in ("run_good.txt", "run_latch.txt")
             for line in (CASES / case).read_text().splitlines()]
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
    assert len(flops) == 8  # the hold search's reference pair too
    for flop in flops:
        net, supply = flop.split()[5], flop.split()[6]
        assert net == supply == "vdd"


@pytest.mark.parametrize("cell", [
    StudyCell("dotgen_testlatch_1", "latch_high", False, True, ("Q", "CLK", "D", "VDD", "VSS")),
    StudyCell("dotgen_testff_1", "nc2mos", False, True, ("Q", "GATE", "D", "VDD", "VSS")),
    StudyCell("dotgen_testff_1", "nc2mos", False, True, ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")),
    StudyCell("dotgen_testmb_1", "nc2mos", False, True,
              ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS")),
], ids=["latch_on_clk", "flop_on_gate", "reset_pin_without_reset", "two_bit"])
def test_deck_refuses_ports_other_than_the_function(cell):
    with pytest.raises(StudyError, match=f"bench drives .* {cell.name} has"):
        bench.bench_jobs([cell])
    with pytest.raises(StudyError, match=f"{cell.name} has"):
        bench.deck(bench.searches(cell, "rise"))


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


# a latch behind the kit flop, and a flop with reset
PARAMS = {"first": 600, "period": 1000, "period0": 1400, "ramp": 50}
TRIAL = 700  # ps from the launch, the trial edge of a setup or duty50 search
HOLD_TRIAL = 260
HIGH = 300


def latch_decks():
    return {job.name: job.deck for job in bench.bench_jobs([LATCH])}


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def pwl_crossings(line, search):
    """(time, direction) of every 50% crossing of a PWL source, in ps, with the
    deck's expressions evaluated at PARAMS and the search's trial and high."""
    values = dict(PARAMS)
    s = search.label
    values[f"x_{s}"] = HOLD_TRIAL if search.kind == "hold" else TRIAL
    values[f"h_{s}"] = HIGH
    words = line.split("pwl(")[1].rstrip(")").split()
    points = []
    for time, level in zip(words[::2], words[1::2]):
        at = 0.0 if time == "0" else eval(time.strip("{}").replace("*1e-12", ""), {}, values)
        points.append((at, 1.0 if level == "{vdd}" else 0.0))
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:])), "PWL times go back"
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return found


def closing_edges(line, search, closing):
    """Times of the closing edges of a clock source, ps after the first edge."""
    return [round(t - PARAMS["first"] - PARAMS["ramp"] / 2, 6)
            for t, direction in pwl_crossings(line, search) if direction == closing]


def expected_closings(search):
    """Closing edges of the latch's gate: every edge of the flop's clock and
    the trial edge, without the launch edge in a hold search."""
    period = PARAMS["period"]
    if search.kind == "hold":
        return [0, period, 2 * period + HOLD_TRIAL]
    return [0, period, 2 * period, 2 * period + TRIAL]


def check_closing(search, text):
    """Fail unless GATE of the latch falls, its closing edge, at the edges
    that the sweep needs."""
    line = source_line(text, f"Vck2_{search.label}")
    found = closing_edges(line, search, "fall")
    assert found == pytest.approx(expected_closings(search)), (search.kind, found)


@pytest.mark.parametrize("edge", bench.EDGES)
def test_latch_runs_behind_the_kit_flop(edge):
    text = latch_decks()[f"dotgen_testlatch_1_d_{edge}"]
    ports = FUNCTIONS["latch_high"].ports
    for search in bench.searches(LATCH, edge):
        s = search.label
        first = source_line(text, f"Xf1_{s}").split()
        second = source_line(text, f"Xf2_{s}").split()
        assert first[-1] == bench.KIT_FLOP and first[1:-1] == [
            f"q1_{s}", f"qn_f1_{s}", f"ck1_{s}", f"d1_{s}", "vdd", "vdd", "0"]
        assert second[-1] == LATCH.name
        assert dict(zip(ports, second[1:-1])) == {"Q": f"q2_{s}", "D": f"d2_{s}",
                                                  "GATE": f"ck2_{s}", "VDD": "vdd", "VSS": "0"}
        assert f"Xbc2_{s} ck2_{s} cks2_{s} vbuf 0 sg13g2_buf_2" in text
        assert f"* behind {bench.KIT_FLOP}, closing at each edge of its clock" in text
    print(f"  {edge}: {len(text.splitlines())} lines")


@pytest.mark.parametrize("kind", bench.KINDS)
def test_latch_closes_on_the_sweep(kind):
    search = next(s for s in bench.searches(LATCH, "rise") if s.kind == kind)
    text = latch_decks()["dotgen_testlatch_1_d_rise"]
    line = source_line(text, f"Vck2_{search.label}")
    check_closing(search, text)

    # the gate opens LATCH_OPAQUE ps after each closing edge, or half the
    # trial period after the launch of a duty50 search, and stays shut after
    # the trial edge
    opening = closing_edges(line, search, "rise")
    expected = [bench.LATCH_OPAQUE, PARAMS["period"] + bench.LATCH_OPAQUE]
    if kind != "hold":
        expected.append(2 * PARAMS["period"] + (bench.LATCH_OPAQUE if kind == "setup"
                                                else TRIAL / 2))
    print(f"  {kind}: closes at {closing_edges(line, search, 'fall')}, opens at {opening}")
    assert opening == pytest.approx(expected)

    # the kit flop launches on CLK rising at the first three edges
    clock = source_line(text, f"Vck1_{search.label}")
    assert closing_edges(clock, search, "rise")[:3] == pytest.approx(
        [0, PARAMS["period"], 2 * PARAMS["period"]])


@pytest.mark.parametrize("kind", bench.KINDS)
def test_latch_on_a_swapped_edge_fails(kind):
    # a deck that sweeps the gate's rise, as for a latch open while its gate
    # is low, must fail the check of GATE's fall
    swapped = StudyCell(LATCH.name, "latch_low", False, True, tuple(FUNCTIONS["latch_low"].ports))
    search = next(s for s in bench.searches(swapped, "fall") if s.kind == kind)
    text = bench.deck(bench.searches(swapped, "fall"))
    assert closing_edges(source_line(text, f"Vck2_{search.label}"), search, "rise") == (
        pytest.approx(expected_closings(search)))
    with pytest.raises(AssertionError):
        check_closing(search, text)


@pytest.mark.parametrize("edge", bench.EDGES)
def test_latch_measures_its_closing_edge(edge):
    text = latch_decks()[f"dotgen_testlatch_1_d_{edge}"]
    for search in bench.searches(LATCH, edge):
        s = search.label
        assert f"meas tran mc1_{s} when v(ck1_{s})=$&half rise=1 from=$&launch" in text
        assert f"meas tran mc2_{s} when v(ck2_{s})=$&half fall=1 from=$&edge" in text
        assert (f"meas tran mcs_{s} trig v(ck2_{s}) val=$&high80 fall=1 from=$&edge "
                f"targ v(ck2_{s}) val=$&low20 fall=1 from=$&edge") in text
        assert f"rise=1 from=$&edge" not in text.replace(f"v(ck1_{s})", "")
    print(f"  {edge}: trial edges are GATE falls")


def test_latch_levels():
    found = {(s.kind, s.edge): s.q2_levels for e in bench.EDGES for s in bench.searches(LATCH, e)}
    # a hold search passes the old D2 before the launch and keeps it after the trial edge
    assert found["hold", "rise"] == (1, 0, 0) and found["hold", "fall"] == (0, 1, 1)
    assert found["setup", "rise"] == (0, 0, 1) and found["duty50", "fall"] == (1, 1, 0)


@pytest.mark.parametrize("edge, extreme, bound", [("rise", "max", "lt 0.1*vsupply"),
                                                  ("fall", "min", "gt 0.9*vsupply")])
def test_latch_hold_keeps_the_old_value(edge, extreme, bound):
    search = next(s for s in bench.searches(LATCH, edge) if s.kind == "hold")
    s = search.label
    text = bench.judge_lines(search)
    print(text.splitlines()[1:4])
    assert f"meas tran mqx_{s} {extreme} v(q2_{s}) from=$&mc2_{s} to=$&after" in text
    assert f"(mqx_{s} {bound})" in text
    k = search.index
    assert f"let passx[{k}] = tpath[{k}] - {bench.LATCH_HOLD_SPAN}*tcq" in text
    assert f"let failx[{k}] = tpath[{k}] + {bench.SETUP_SPAN}*tcq" in text
    assert f"let window[{k}] = shift + tpath[{k}] + " in text


def test_latch_setup_needs_the_gate_open_first():
    search = next(s for s in bench.searches(LATCH, "rise") if s.kind == "setup")
    s = search.label
    text = bench.judge_lines(search)
    assert f"let started = started and (mo2_{s} lt md2_{s})" in text
    assert f"meas tran mq2_{s} when v(q2_{s})=v(thr_{s}) cross=1 from=$&release" in text
    duty50 = bench.judge_lines(next(s for s in bench.searches(LATCH, "rise")
                                    if s.kind == "duty50"))
    assert "mo2_s1 lt md2_s1" not in duty50


def test_latch_hold_period_settles():
    # the state cycles of a latch's deck are long enough for its hold search's
    # old D2 to pass and settle, and a flop's deck has no such floor
    text = latch_decks()["dotgen_testlatch_1_d_rise"]
    assert "  let settle = (tpath[2] + 1.25*tref[2])" in text
    assert "settle" not in job_decks()["dotgen_testff_1_d_rise"]


@pytest.mark.parametrize("kind", bench.KINDS)
def test_flop_clocks_rise_on_the_sweep(kind):
    # a flop 2 shares CK1 in a setup or duty50 search, and its trial edge is a rise
    text = job_decks()["dotgen_testff_1_d_rise"]
    search = next(s for s in bench.searches(TESTFF, "rise") if s.kind == kind)
    s = search.label
    clock = source_line(text, f"Vck1_{s}")
    assert f"Vck1_{s} cks1_{s} 0 pwl(0 0 " in clock
    rises = closing_edges(clock, search, "rise")
    period = PARAMS["period"]
    assert rises == pytest.approx([0, period, 2 * period] + ([] if kind == "hold"
                                                              else [2 * period + TRIAL]))
    if kind == "hold":
        assert closing_edges(source_line(text, f"Vck2_{s}"), search, "rise") == pytest.approx(
            [0, period, 2 * period + HOLD_TRIAL])
    else:
        assert not any(line.startswith(f"Vck2_{s} ") for line in text.splitlines())
        assert f"Xbc2_{s} ck2_{s} cks1_{s} vbuf 0 sg13g2_buf_2" in text
    assert f"meas tran mc2_{s} when v(ck2_{s})=$&half rise=1 from=$&edge" in text


def test_reset_flop_runs_as_a_flop_with_reset_b_high():
    decks = {job.name: job.deck for job in bench.bench_jobs([RESETFF])}
    assert list(decks) == ["dotgen_testffr_1_d_rise", "dotgen_testffr_1_d_fall",
                           "sg13g2_dfrbp_1_d_rise", "sg13g2_dfrbp_1_d_fall"]
    text = decks["dotgen_testffr_1_d_rise"]
    for search in bench.searches(RESETFF, "rise"):
        s = search.label
        for flop, clock in (("1", "ck1"), ("2", "ck2")):
            words = source_line(text, f"Xf{flop}_{s}").split()
            assert words[1:] == [f"q{flop}_{s}", f"{clock}_{s}", f"d{flop}_{s}", "vdd", "vdd", "0",
                                 RESETFF.name]
    # its clocks are those of every rising-edge flop
    plain = job_decks()["dotgen_testff_1_d_rise"]
    assert text.replace("testffr_1", "testff_1").replace("vdd vdd 0 dotgen_testff_1",
                                                         "vdd 0 dotgen_testff_1") == plain


# comparison with a latch
@pytest.fixture()
def latch_figures(figures):
    return {**figures, **read_figures(CASES / "run_latch.txt")}


def test_latch_reads_the_closing_edge_tables(libraries):
    own = libraries[LATCH.name]
    for check, edge, expected in (("setup", "rise", 100), ("setup", "fall", 170),
                                  ("hold", "rise", -80), ("hold", "fall", -140)):
        assert bench.liberty_constraint(own, LATCH.name, check, edge, 20, 20,
                                        LATCH.function) == pytest.approx(expected)
    # a quarter along the GATE slew
    assert bench.liberty_constraint(own, LATCH.name, "setup", "rise", 20, 40,
                                    LATCH.function) == pytest.approx(105)


def test_latch_good_run(latch_figures, libraries):
    result = bench.compare(latch_figures, CELLS + [LATCH], libraries)
    assert result["liberty_setup_d_fall_testlatch_1"] == pytest.approx(170)
    assert result["disagreement_setup_d_rise_testlatch_1"] == pytest.approx(0.5)
    assert result["disagreement_hold_d_fall_testlatch_1"] == pytest.approx(3 / 14)
    assert result["setup_ratio_d_fall_testlatch_1"] == pytest.approx(168 / 240)
    assert result["disagreement"] == pytest.approx(0.6)
    assert result["setup_ratio"] == pytest.approx(570 / 250)


@pytest.mark.parametrize("latch_first", [False, True], ids=["flops_first", "latch_first"])
@pytest.mark.parametrize("worst", ["latch", "flop"])
def test_disagreement_worst_over_the_latch_and_flops(latch_figures, libraries, worst,
                                                      latch_first):
    # liberty -80 ps for the latch's hold: -62 is 1.8 tolerances out; the
    # flop's hold liberty is 40 ps: 61 ps is 2.1 tolerances out
    latch_figures["hold_d_rise_testlatch_1"] = -62.0 if worst == "latch" else -75.0
    latch_figures["hold_d_fall_testff_1"] = 61.0 if worst == "flop" else 46.0
    if worst == "latch":
        latch_figures["hold_d_fall_testff_1"] = 55.0  # 1.5 tolerances out
    cells = [LATCH] + CELLS if latch_first else CELLS + [LATCH]
    result = bench.compare(latch_figures, cells, libraries)
    assert result["disagreement"] == pytest.approx(1.8 if worst == "latch" else 2.1)


@pytest.mark.parametrize("latch_first", [False, True], ids=["flops_first", "latch_first"])
@pytest.mark.parametrize("worst", ["latch", "flop"])
@pytest.mark.parametrize("edge", bench.EDGES)
def test_setup_ratio_worst_over_the_latch_and_flops(latch_figures, libraries, worst, edge,
                                                     latch_first):
    kit = 250.0 if edge == "rise" else 240.0
    for cell in ("testff_1", "otherff_1"):
        for each in bench.EDGES:
            latch_figures[f"setup_d_{each}_{cell}"] = 1.5 * (250.0 if each == "rise" else 240.0)
    latch_figures[f"setup_d_{edge}_testlatch_1"] = (2.3 if worst == "latch" else 1.9) * kit
    latch_figures[f"setup_d_{edge}_testff_1"] = (2.2 if worst == "flop" else 1.8) * kit
    cells = [LATCH] + CELLS if latch_first else CELLS + [LATCH]
    result = bench.compare(latch_figures, cells, libraries)
    assert result["setup_ratio"] == pytest.approx(2.3 if worst == "latch" else 2.2)


def latch_library(tmp_path, old, new):
    text = (CASES / "own.lib").read_text()
    start = text.index("cell (dotgen_testlatch_1)")
    assert old in text[start:]
    (tmp_path / "latch.lib").write_text(text[:start] + text[start:].replace(old, new))
    return bench.read_library(tmp_path / "latch.lib")


@pytest.mark.parametrize("old, new, missing", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "hold_falling"),
    ("timing_type : setup_falling;", "timing_type : setup_rising;", "setup_falling"),
    ('related_pin : "GATE";\n        timing_type : setup_falling;',
     'related_pin : "D";\n        timing_type : setup_falling;', "setup_falling"),
], ids=["hold_on_rise", "setup_on_rise", "setup_to_d"])
def test_latch_without_its_closing_edge_table_fails(tmp_path, latch_figures, old, new, missing):
    library = latch_library(tmp_path, old, new)
    libraries = {TESTFF.name: library, OTHERFF.name: library, LATCH.name: library,
                 bench.KIT_FLOP: bench.read_library(CASES / "kit.lib")}
    with pytest.raises(StudyError, match=f"related_pin GATE and timing_type {missing}"):
        bench.check_tables(libraries, CELLS + [LATCH])
    with pytest.raises(StudyError, match=f"related_pin GATE and timing_type {missing}"):
        bench.compare(latch_figures, CELLS + [LATCH], libraries)


def test_latch_table_missing_fails_before_any_run(setting, monkeypatch, tmp_path):
    latch_library(tmp_path, "timing_type : hold_falling;", "timing_type : hold_rising;")
    monkeypatch.setattr(bench, "OWN_LIBS", {"typ": str(tmp_path / "latch.lib")})
    fake = FakeRuns()
    monkeypatch.setattr(bench, "run_jobs", fake)
    with pytest.raises(StudyError, match="timing_type hold_falling"):
        bench.run(setting, CELLS + [LATCH])
    assert fake.jobs == []


def test_latch_run(setting, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(bench, "run_jobs", fake)
    result = bench.run(setting, [TESTFF, LATCH])
    assert [job.name for job in fake.jobs] == [
        "dotgen_testff_1_d_rise", "dotgen_testff_1_d_fall", "dotgen_testlatch_1_d_rise",
        "dotgen_testlatch_1_d_fall", "sg13g2_dfrbp_1_d_rise", "sg13g2_dfrbp_1_d_fall"]
    assert result["disagreement_hold_d_rise_testlatch_1"] == pytest.approx(0.2)
    assert result["disagreement"] == pytest.approx(0.6)
    assert result["hold_d_fall_testlatch_1"] == -137


# brackets, with the control block run in Python against a model flop
COMPARATORS = {"gt": ">", "lt": "<", "ge": ">=", "le": "<=", "eq": "==", "ne": "!="}
CORNER = {"level": 1.2, "period0": 1400.0, "first": 600.0}


class Vector(list):
    """A control-block vector, scaled and offset entry by entry."""

    def __mul__(self, factor):
        return Vector(value * factor for value in self)

    def __add__(self, offset):
        return Vector(value + offset for value in self)


def python_expression(text):
    text = re.sub(r"@v(\w+)\[dc\]", lambda m: repr(CORNER[m.group(1)]), text)
    return re.sub(r"\b(gt|lt|ge|le|eq|ne)\b", lambda m: COMPARATORS[m.group(1)], text)


def python_control(deck):
    """Python source of the deck's control block: let, if, else, while and
    end as they read, meas as a call of the model, tran as a run, and echo as
    a printed line."""
    block = deck.split(".control\n", 1)[1].split(".endc", 1)[0]
    source, depth = [], 0
    for line in (line.strip() for line in block.splitlines()):
        pad = "    " * depth
        if not line or line.startswith("*"):
            continue
        word, _, rest = line.partition(" ")
        if word in ("if", "while"):
            source += [f"{pad}{word} {python_expression(rest)}:", f"{pad}    pass"]
            depth += 1
        elif word == "else":
            source += [f"{'    ' * (depth - 1)}else:", f"{pad}pass"]
        elif word == "end":
            depth -= 1
        elif word == "let":
            target, expression = (part.strip() for part in rest.split("=", 1))
            name, _, index = target.partition("[")
            index = index.rstrip("]") or "None"
            source.append(f"{pad}_let({name!r}, {index}, {python_expression(expression)})")
        elif word == "meas":
            name = rest.split()[1]
            source.append(f"{pad}{name} = _meas({name!r})")
        elif word == "echo":
            source.append(f"{pad}_echo({rest})")
        elif word == "tran":
            source.append(f"{pad}_tran()")
        else:
            assert word in ("alterparam", "reset", "destroy", "rusage"), line
    assert depth == 0
    return "\n".join(source)


class ModelFlop:
    """A flop that passes a setup trial when D2 comes at least setup ps
    before CK2, and a hold trial when D2 comes at least hold ps after it,
    with D2 path ps after the launch and Q2 clock_to_q ps after CK2 when it
    passes. From run long_only on, every trial fails. The reference pair
    of a hold search takes the old D2 reference ps (clock_to_q unless given)
    after CK2, or stays at its first level with stuck_reference."""

    def __init__(self, setup, hold=-45.0, path=440.0, clock_to_q=400.0, long_only=None,
                 stuck_reference=False, reference=None):
        self.setup, self.hold, self.path, self.clock_to_q = setup, hold, path, clock_to_q
        self.long_only = long_only
        self.stuck_reference = stuck_reference
        self.reference = clock_to_q if reference is None else reference
        self.trials = []  # (run, kind, trial, passed)

    def passes(self, search, env):
        if self.long_only is not None and env["runs"] >= self.long_only:
            return False
        lead = env["trial"][search.index] - self.path  # D2 before CK2, ps
        return -lead >= self.hold if search.kind == "hold" else lead >= self.setup

    def measure(self, name, env, search):
        launch, edge = env["launch"], env["edge"]
        clock1, clock2 = launch + 10e-12, edge + 10e-12
        passed = self.passes(search, env)
        initial, old, new = (level * CORNER["level"] for level in search.q2_levels)
        delay = self.clock_to_q if passed else 2 * self.clock_to_q
        # the reference pair's Q2 takes the old D2 of a hold search
        reference = search.q2_levels
        if self.stuck_reference:
            reference = (reference[0],) * 3
        start, before, after = (level * CORNER["level"] for level in reference)
        return {"mc1": clock1, "mc2": clock2, "md2": clock1 + self.path * 1e-12,
                "mq2": clock2 + delay * 1e-12, "mqa": initial, "mqb": old,
                "mqe": new if passed else old, "mds": 20e-12, "mcs": 20e-12,
                "mc4": clock2, "mq4": clock2 + self.reference * 1e-12, "mra": start,
                "mrb": before, "mre": after}[name]


def run_control(flop, edge="rise"):
    """Figures that the control block of TESTFF's deck prints with flop as
    its cell; flop.trials holds each judged trial."""
    found = bench.searches(TESTFF, edge)
    env = {"vector": lambda n: Vector(float(k) for k in range(n)),
           "mean": lambda values: sum(values) / len(values), "length": len,
           "floor": math.floor, "abs": abs}
    printed = []

    def let(name, index, value):
        value = Vector(value) if isinstance(value, Vector) else value
        if index is None or not isinstance(env.get(name), Vector):
            env[name] = value
        else:
            env[name][int(index)] = value

    def meas(name):
        kind, label = name.split("_")
        return flop.measure(kind, env, found[int(label[1:])])

    def echo(text):
        line = re.sub(r"\$&(\w+)", lambda m: f"{float(env[m.group(1)]):g}", text)
        printed.append(line)
        match = re.match(r"  (\w+) \S+: trial (\S+) ps, .* passed (\S+)$", line)
        if match:
            flop.trials.append((env["runs"], match[1], float(match[2]), match[3] == "1"))

    env.update(_let=let, _meas=meas, _echo=echo, _tran=lambda: None)
    exec(python_control(bench.deck(found)), env)
    figures = {}
    for line in printed:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def trials_of(flop, kind):
    return [(trial, passed) for run, each, trial, passed in flop.trials if each == kind]


def test_control_model_brackets_a_setup_inside_the_first_bracket():
    # path 440 ps and clock-to-Q 400 ps put the pass end at 1080 ps; it
    # passes and the bisection runs from the middle
    flop = ModelFlop(setup=500.0)
    figures = run_control(flop)
    setup = trials_of(flop, "setup")
    print(setup)
    assert setup[:3] == [(1400.0, True), (1080.0, True), (760.0, False)]
    assert figures["setup_d_rise_testff_1"] == pytest.approx(500, abs=0.03 * 500)
    assert figures["hold_d_rise_testff_1"] == pytest.approx(-45, abs=bench.WIDTH_PS)
    assert figures["open_searches"] == 0
    assert not [name for name in figures if name.startswith("unbracketed_")]


@pytest.mark.parametrize("setup", [639.0, 641.0, 959.0])
def test_control_setup_past_the_first_bracket(setup):
    # the pass end is 1080 ps, a setup of 640 ps; past it the pass end moves
    # to the long period, 1400 ps, a setup of 960 ps, and the search brackets
    flop = ModelFlop(setup=setup)
    figures = run_control(flop)
    for kind, name in (("setup", "setup"), ("duty50", "duty50_setup")):
        found = trials_of(flop, kind)
        print(kind, found)
        assert found[1] == (1080.0, setup < 640)
        assert (found[2] == (1400.0, True)) is (setup > 640)
        assert max(trial for trial, _ in found) == 1400.0
        assert figures[f"{name}_d_rise_testff_1"] == pytest.approx(setup, abs=0.03 * setup)
    assert figures["open_searches"] == 0
    assert not [name for name in figures if name.startswith("unbracketed_")]


def test_control_setup_past_the_long_period():
    # a setup of 961 ps fails the long-period run itself, and no trial is made
    flop = ModelFlop(setup=961.0)
    figures = run_control(flop)
    assert figures["long_period_failures"] == 2
    assert trials_of(flop, "setup") == [(1400.0, False)]


def test_control_pass_end_capped_at_the_long_period():
    # path 600 ps and clock-to-Q 600 ps put the pass end at 1560 ps, past the
    # long period of 1400 ps
    flop = ModelFlop(setup=700.0, path=600.0, clock_to_q=600.0)
    figures = run_control(flop)
    setup = trials_of(flop, "setup")
    print(setup)
    assert setup[1] == (1400.0, True) and setup[2] == (1000.0, False)
    assert figures["setup_d_rise_testff_1"] == pytest.approx(700, abs=0.03 * 700)
    assert figures["t_min_d_rise_testff_1"] <= 1400


def test_control_cell_that_passes_the_long_run_alone():
    # a cell that fails every trial after the long-period run closes
    # unbracketed after the pass end and the long period fail
    flop = ModelFlop(setup=500.0, long_only=1)
    figures = run_control(flop)
    for kind in bench.KINDS:
        assert figures[f"unbracketed_{kind}_d_rise_testff_1"] == 1
    assert trials_of(flop, "setup") == [(1400.0, True), (1080.0, False), (1400.0, False)]
    assert trials_of(flop, "hold") == [(0.0, True), (355.0, False), (0.0, False)]
    assert figures["open_searches"] == 0 and figures["runs_after_long_run"] == 2


def test_control_capped_pass_end_that_fails():
    # a pass end capped at the long period does not move further out
    flop = ModelFlop(setup=700.0, path=600.0, clock_to_q=600.0, long_only=1)
    figures = run_control(flop)
    assert trials_of(flop, "setup") == [(1400.0, True), (1400.0, False)]
    assert figures["unbracketed_setup_d_rise_testff_1"] == 1
    assert figures["open_searches"] == 0


@pytest.mark.parametrize("hold, extended", [(84.0, False), (86.0, True)])
def test_control_hold_past_the_first_bracket(hold, extended):
    # the pass end of the hold search is 355 ps, a hold of 85 ps; past it the
    # pass end moves to the long-period run's trial, 0 ps
    flop = ModelFlop(setup=500.0, hold=hold)
    figures = run_control(flop)
    found = trials_of(flop, "hold")
    print(found)
    assert found[1] == (355.0, not extended)
    assert (found[2] == (0.0, True)) is extended
    assert figures["hold_d_rise_testff_1"] == pytest.approx(hold, abs=bench.WIDTH_PS)


# the hold search's reference pair
def test_hold_reference_pair_deck():
    text = job_decks()["dotgen_testff_1_d_rise"]
    search = next(s for s in bench.searches(TESTFF, "rise") if s.kind == "hold")
    s = search.label

    # own buffers on the trial's clock sources, and the cell as flops 3 and 4
    assert f"Xbc3_{s} ck3_{s} cks1_{s} vbuf 0 sg13g2_buf_2" in text
    assert f"Xbc4_{s} ck4_{s} cks2_{s} vbuf 0 sg13g2_buf_2" in text
    for flop, clock in (("3", "ck3"), ("4", "ck4")):
        assert source_line(text, f"Xf{flop}_{s}").split()[1:] == [
            f"q{flop}_{s}", f"{clock}_{s}", f"d{flop}_{s}", "vdd", "0", TESTFF.name]
    assert f"Xg2r_{s} d4_{s} n3_{s} vdd 0 sg13g2_inv_1" in text
    assert f"Xloadr_{s} loadr_{s} q4_{s} vdd 0 sg13g2_inv_1" in text

    # D3 takes D1's levels at edges 0 and 1 and keeps the old one at edge 2
    trial = source_line(text, f"Vd1_{s}").split("pwl(")[1].rstrip(")").split()
    reference = source_line(text, f"Vd3_{s}").split("pwl(")[1].rstrip(")").split()
    assert trial[::2] == reference[::2]
    assert reference[1::2] == ["{vdd}", "{vdd}", "0", "0", "0"]
    assert trial[1::2] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert f"meas tran mq4_{s} when v(q4_{s})=v(thr_{s}) cross=1 from=$&mc4_{s}" in text
    assert f"(tcq le {bench.PUSH_OUT}*reference))" in text

    # no other search of a flop or latch has one
    others = [s.label for s in bench.searches(TESTFF, "rise") if s.kind != "hold"]
    assert not any(line.startswith((f"Xf3_{o} ", f"Vd3_{o} ")) for o in others
                   for line in text.splitlines())
    assert "ck4_" not in latch_decks()["dotgen_testlatch_1_d_rise"]
    print(f"  hold search {s}: reference pair on cks1_{s} and cks2_{s}")


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False)])
def test_control_push_out_against_the_reference(ratio, passes):
    # a reference pair ratio times faster than the trials: 1.099 passes every
    # trial past the hold, 1.101 fails every trial after the long-period run
    flop = ModelFlop(setup=500.0, hold=40.0, reference=400.0 / ratio)
    figures = run_control(flop)
    hold = trials_of(flop, "hold")
    print(hold)
    if passes:
        assert figures["hold_d_rise_testff_1"] == pytest.approx(40, abs=bench.WIDTH_PS)
        assert figures["clock_to_q_hold_d_rise_testff_1"] == pytest.approx(400 / ratio)
    else:
        assert not any(passed for _, passed in hold[1:])
        assert figures["unbracketed_hold_d_rise_testff_1"] == 1


def test_control_stuck_reference_breaks_the_trial():
    flop = ModelFlop(setup=500.0, stuck_reference=True)
    figures = run_control(flop)
    assert figures["broken_trials"] == 1
    assert figures["unbracketed_hold_d_rise_testff_1"] == 1
    assert trials_of(flop, "hold") == [(0.0, True)]


class WakingFlop(ModelFlop):
    """A flop whose gating wakes slowly. Its clock-to-Q at a hold trial edge
    is asleep ps when CK2 has been low with the old D2 for less than wake
    ps, and clock_to_q ps after that. A late D2 change pushes it out by 10%
    at the hold and by half as much for every 20 ps further away, and Q2
    takes the new D2 where the push-out would pass 50%. The reference pair
    sees the trial's clocks, or the long-period run's with long_reference."""

    def __init__(self, asleep, wake, long_reference=False, **keywords):
        super().__init__(**keywords)
        self.asleep, self.wake, self.long_reference = asleep, wake, long_reference
        self.states = []  # (run, measure, ps of low phase before the trial edge)

    def low_phase(self, env, search):
        k = search.index
        return env["period"] + env["trial"][k] - max(env["high"][k], self.path)

    def base(self, env, search, name):
        low = self.low_phase(env, search)
        if self.long_reference and name == "mq4":
            low = CORNER["period0"] / 2
        self.states.append((env["runs"], name, low))
        return self.clock_to_q if low >= self.wake else self.asleep

    def push_out(self, env, search):
        offset = self.path - env["trial"][search.index]  # D2 after CK2
        return 0.1 * 2 ** ((self.hold - offset) / 20)

    def hold_against(self, reference):
        """The hold that a push-out limit against reference would find."""
        return self.hold + 20 * math.log2(0.1 / (bench.PUSH_OUT * reference / self.clock_to_q - 1))

    def passes(self, search, env):
        if search.kind != "hold":
            return super().passes(search, env)
        return self.push_out(env, search) <= 0.5

    def measure(self, name, env, search):
        if search.kind != "hold" or name not in ("mq2", "mq4"):
            return super().measure(name, env, search)
        delay = self.base(env, search, name)
        if name == "mq2":
            delay *= 1 + self.push_out(env, search) if self.passes(search, env) else 2
        return env["edge"] + (10 + delay) * 1e-12


# figures of dotgen_ncdffr_1's D-fall hold at typ, with a long setup so that
# the trials keep the long period and cut the high phase to 65% of the path
WAKING = dict(asleep=434.9, wake=1000.0, setup=800.0, hold=63.5, path=570.0,
              clock_to_q=461.4)


def test_control_reference_in_the_trials_state():
    flop = WakingFlop(**WAKING)
    figures = run_control(flop, "fall")
    states = {}
    for run, name, low in flop.states:
        states.setdefault(run, {}).setdefault(name, set()).add(low)
    print({run: {name: sorted(lows) for name, lows in found.items()}
           for run, found in states.items()})

    # the long-period run leaves half its period low before the edge, and
    # each trial after it has its reference at its own edge and clocks
    assert states[0]["mq2"] == states[0]["mq4"] == {700.0}
    assert len(states) > 3
    for run in range(1, len(states)):
        assert states[run]["mq2"] == states[run]["mq4"]
        assert min(states[run]["mq4"]) >= flop.wake
    assert figures["clock_to_q_hold_d_fall_testff_1"] == pytest.approx(461.4)


@pytest.mark.parametrize("long_reference", [False, True], ids=["trial_state", "long_run_state"])
def test_control_hold_of_a_slowly_waking_gating(long_reference):
    # against a reference in the long-period run's state the trials start
    # 6% pushed out, so only 4% is left and the hold is 29 ps too large
    flop = WakingFlop(long_reference=long_reference, **WAKING)
    figures = run_control(flop, "fall")
    hold = figures["hold_d_fall_testff_1"]
    print(f"  hold {hold:.1f} ps, {trials_of(flop, 'hold')}")
    expected = flop.hold_against(434.9) if long_reference else 63.5
    assert flop.hold_against(434.9) == pytest.approx(92.3, abs=0.1)
    assert expected <= hold <= expected + bench.WIDTH_PS
    assert figures["open_searches"] == 0 and figures["broken_trials"] == 0


@pytest.mark.parametrize("hold, moved", [(-84.0, False), (-86.0, True)])
def test_control_hold_fail_end_tried(hold, moved):
    # after the pass end, 355 ps, the fail end of 525 ps (a hold of -85 ps)
    # is tried; where it passes it moves out by 85 ps to 610 ps
    flop = ModelFlop(setup=500.0, hold=hold)
    figures = run_control(flop)
    found = trials_of(flop, "hold")
    print(found)
    assert found[1:3] == [(355.0, True), (525.0, moved)]
    assert (found[3] == (610.0, False)) is moved
    assert figures["hold_d_rise_testff_1"] == pytest.approx(hold, abs=bench.WIDTH_PS)
    assert figures["open_searches"] == 0 and figures["runs_after_long_run"] <= bench.STEPS


def test_control_hold_that_never_fails_stays_open():
    # a fail end that passes at every try moves out until the runs run out
    flop = ModelFlop(setup=500.0, hold=-10000.0)
    figures = run_control(flop)
    found = trials_of(flop, "hold")
    assert all(passed for _, passed in found)
    assert [trial for trial, _ in found[2:5]] == [525.0, 610.0, 695.0]
    assert figures["open_searches"] == 1
    assert figures["unbracketed_hold_d_rise_testff_1"] == 1
