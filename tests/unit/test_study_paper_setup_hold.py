# Two-flop setup and hold bench tests, without ngspice

import math
import re
import shutil

import pytest

from dotgen import ROOT
from dotgen.study import StudyCell, StudyError, read_figures
from dotgen.study import paper_setup_hold as bench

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


def test_garbled_run(libraries):
    figures = read_figures(CASES / "run_garbled.txt")
    with pytest.raises(StudyError, match="setup_d_rise_testff_1 is missing"):
        bench.compare(figures, CELLS, libraries)


# post script
@pytest.fixture()
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setattr(bench, "drawn_cells", lambda: CELLS)
    monkeypatch.setattr(bench, "OWN_LIBS", {"typ": str(CASES / "own.lib")})
    monkeypatch.setattr(bench, "KIT_LIBS", {"typ": str(CASES / "kit.lib")})
    return tmp_path


def test_post(run_folder):
    shutil.copy(CASES / "run_good.txt", run_folder / "run.log")
    result = bench.post()
    assert result["disagreement"] == pytest.approx(0.6)
    assert all(math.isfinite(value) for value in result.values())


def test_post_without_run_log(run_folder):
    with pytest.raises(StudyError, match="run log missing"):
        bench.post()


def test_post_garbled(run_folder):
    shutil.copy(CASES / "run_garbled.txt", run_folder / "run.log")
    with pytest.raises(StudyError, match="is missing"):
        bench.post()


# deck
def test_deck_searches():
    text = bench.deck([TESTFF])
    lines = text.splitlines()
    assert lines[0].startswith("* paper_setup_hold")
    assert lines[-1] == ".end"
    # three kinds and two D edges for the drawn cell and the kit flop
    assert len(re.findall(r"^\* (setup|duty50|hold) search", text, re.M)) == 12
    assert len(re.findall(r"^Xf[12]_s\d+ .* dotgen_testff_1$", text, re.M)) == 12
    assert len(re.findall(r"^Xf[12]_s\d+ .* sg13g2_dfrbp_1$", text, re.M)) == 12
    assert len(re.findall(r"^\s*alterparam x_s\d+ ", text, re.M)) == 12
    assert text.count("set num_threads=1") == 1
    assert f"while (runs le {bench.STEPS})" in text
    # every search prints its figures or says it never closed
    for kind in bench.KINDS:
        for tag in ("d_rise_testff_1", "d_fall_dfrbp_1"):
            assert f'echo "unbracketed_{kind}_{tag} = 1"' in text


def test_deck_high_phase():
    # the high phase of each search is a whole number of ps below the path delay
    text = bench.deck([TESTFF])
    found = re.findall(r"let high\[(\d+)\] = floor\(([\d.]+)\*tpath\[(\d+)\] \+ 0\.5\)", text)
    assert len(found) == 12
    assert all(k == j and float(fraction) < 1 for k, fraction, j in found)


def test_deck_kit_flop_reset_tied():
    text = bench.deck([TESTFF])
    flop = next(line for line in text.splitlines()
                if line.startswith("Xf") and line.endswith("sg13g2_dfrbp_1"))
    net, supply = flop.split()[5], flop.split()[6]
    assert net == supply == "vdd"


def test_deck_refuses_other_styles():
    latch = StudyCell("dotgen_testlatch_1", "latch_high", False, True,
                      ("Q", "GATE", "D", "VDD", "VSS"))
    with pytest.raises(StudyError, match="rising CLK"):
        bench.deck([latch])
    two_bit = StudyCell("dotgen_testmb_1", "nc2mos", False, True,
                        ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"))
    with pytest.raises(StudyError, match="drives Q, CLK and D"):
        bench.deck([two_bit])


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


def test_flop_two_at_the_launch_edge():
    # Q2 holds at the launch edge of a setup or duty50 search, so the gating
    # sleeps when D2 changes, and toggles there in a hold search
    for search in bench.searches([TESTFF]):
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


def test_deck_q2_checks():
    checks = _started_and_good(bench.deck([TESTFF]))
    for search in bench.searches([TESTFF]):
        expected = tuple("gt" if level else "lt" for level in search.q2_levels)
        assert checks[search.label] == expected


@pytest.mark.parametrize("level", [0, 1])
def test_deck_stuck_q2_fails(level):
    # a flop that never captures fails every search, since its Q2 must move at
    # the trial edge after holding the levels of the earlier edges
    def holds(comparator):
        return level == (1 if comparator == "gt" else 0)
    checks = _started_and_good(bench.deck([TESTFF]))
    assert len(checks) == 12
    for launch, before, after in checks.values():
        assert not (holds(launch) and holds(before) and holds(after))


def test_deck_data_levels():
    # D1 of the setup search of a rising D2 stays low through edge 1 and rises
    # after it, and D1 of the hold search falls after edge 0 and rises after edge 1
    lines = bench.deck([TESTFF]).splitlines()
    by_kind = {(s.kind, s.edge): s.label for s in bench.searches([TESTFF])}
    for key, levels in ((("setup", "rise"), ["0", "0", "0", "0", "{vdd}"]),
                        (("hold", "rise"), ["{vdd}", "{vdd}", "0", "0", "{vdd}"])):
        source = next(line for line in lines if line.startswith(f"Vd1_{by_kind[key]} "))
        points = source.split("pwl(")[1].rstrip(")").split()
        assert points[1::2] == levels


def test_hold_search_q2_edge():
    # a hold trial captures the old D2, so Q2 moves against the D2 edge
    searches = bench.searches([TESTFF])
    by_kind = {(s.kind, s.edge): s for s in searches}
    assert by_kind["setup", "rise"].q2_rises and not by_kind["setup", "fall"].q2_rises
    assert not by_kind["hold", "rise"].q2_rises and by_kind["hold", "fall"].q2_rises
