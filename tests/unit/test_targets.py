# Targets bench tests, without ngspice

import math

import pytest

from dotgen import ROOT, bench, targets
from dotgen.bench import BenchError
from dotgen.targets import Trial

TARGET = {t.name: t for t in targets.TARGETS}

# figures of a cell that meets every target
GOOD = {
    "setup_d_rise_ncdff": 250.0, "setup_d_rise_dfrbp": 150.0,
    "setup_d_fall_ncdff": 260.0, "setup_d_fall_dfrbp": 140.0,
    "clock_to_q_rise_ncdff": 250.0, "clock_to_q_rise_dfrbp": 190.0,
    "clock_to_q_fall_ncdff": 260.0, "clock_to_q_fall_dfrbp": 185.0,
    "idle_vdd_charge_ncdff": 0.05, "idle_vdd_charge_dfrbp": 16.0,
    "idle_vdd_clk_charge_ncdff": 1.8, "idle_vdd_clk_charge_dfrbp": 21.0,
    "toggle_vdd_charge_ncdff": 40.0, "toggle_vdd_charge_dfrbp": 46.0,
}


def rows_by_name(figures):
    return {row.target.name: row for row in targets.judge(figures)}


# judgement
def test_all_met():
    rows = targets.judge(GOOD)
    assert [row.target.name for row in rows] == [t.name for t in targets.TARGETS]
    assert all(row.met for row in rows)
    assert targets.verdict(rows) == ("targets: pass", 0)


@pytest.mark.parametrize("name", [t.name for t in targets.TARGETS if t.ratio])
@pytest.mark.parametrize("factor, met", [(1.001, False), (0.999, True)])
def test_ratio_limit(name, factor, met):
    figures = dict(GOOD)
    figures[f"{name}_ncdff"] = TARGET[name].limit * figures[f"{name}_dfrbp"] * factor
    rows = rows_by_name(figures)
    assert rows[name].met is met
    assert all(row.met for other, row in rows.items() if other != name)
    line, code = targets.verdict(list(rows.values()))
    if met:
        assert (line, code) == ("targets: pass", 0)
    else:
        assert (line, code) == (f"targets: missed: {name}", 1)


@pytest.mark.parametrize("value, met", [(2.001, False), (1.999, True)])
def test_idle_vdd_limit_is_absolute(value, met):
    figures = dict(GOOD, idle_vdd_charge_ncdff=value)
    assert rows_by_name(figures)["idle_vdd_charge"].met is met


def test_two_missed_rows_in_order():
    figures = dict(GOOD, toggle_vdd_charge_ncdff=50.0, setup_d_fall_ncdff=300.0)
    line, code = targets.verdict(targets.judge(figures))
    assert (line, code) == ("targets: missed: setup_d_fall, toggle_vdd_charge", 1)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_judge_non_finite(value):
    with pytest.raises(BenchError, match="setup_d_rise_ncdff"):
        targets.judge(dict(GOOD, setup_d_rise_ncdff=value))


def test_judge_missing_figure():
    figures = dict(GOOD)
    del figures["toggle_vdd_charge_dfrbp"]
    with pytest.raises(BenchError, match="toggle_vdd_charge_dfrbp missing"):
        targets.judge(figures)


def test_judge_kit_not_positive():
    with pytest.raises(BenchError, match="not positive"):
        targets.judge(dict(GOOD, clock_to_q_fall_dfrbp=0.0))


def test_table_lines():
    lines = targets.table(targets.judge(dict(GOOD, toggle_vdd_charge_ncdff=50.0)))
    assert len(lines) == 1 + len(targets.TARGETS)
    assert lines[-1].split()[-1] == "missed"
    assert lines[1].split()[-1] == "met"


# worst of the two idle states
def charge_values(ncdff_idle0=0.02, ncdff_idle1=0.03, pin0=1.5, pin1=1.2):
    values = {}
    for cell in targets.CELLS:
        for state in targets.STATES:
            values[f"vdd_charge_{cell}_{state}"] = 16.0
            values[f"clk_pin_charge_{cell}_{state}"] = 4.0
    values.update(vdd_charge_ncdff_idle0=ncdff_idle0, vdd_charge_ncdff_idle1=ncdff_idle1,
                  clk_pin_charge_ncdff_idle0=pin0, clk_pin_charge_ncdff_idle1=pin1)
    return values


@pytest.mark.parametrize("idle0, idle1", [(0.02, 0.03), (0.03, 0.02)])
def test_idle_vdd_worst_state(idle0, idle1):
    figures = targets.charge_figures(charge_values(idle0, idle1))
    assert figures["idle_vdd_charge_ncdff"] == 0.03


@pytest.mark.parametrize("pin0, pin1, worst", [(1.5, 1.2, 1.52), (1.2, 1.5, 1.53)])
def test_idle_total_worst_state(pin0, pin1, worst):
    figures = targets.charge_figures(charge_values(0.02, 0.03, pin0, pin1))
    assert figures["idle_vdd_clk_charge_ncdff"] == pytest.approx(worst)


@pytest.mark.parametrize("value", [0.0, -0.01, math.nan])
def test_charge_not_positive(value):
    with pytest.raises(BenchError, match="not a positive charge"):
        targets.charge_figures(charge_values(ncdff_idle0=value))


def good_states(vdd=1.2):
    values = {}
    for cell in targets.CELLS:
        values[f"q_{cell}_idle0"] = 0.001
        values[f"q_{cell}_idle1"] = vdd - 0.001
        for k in targets.TOGGLE_EDGES:
            values[f"q_toggle_{cell}_edge{k}"] = vdd * ((k - 1) % 2)
    return values


def test_states_right():
    targets.charge_states(good_states(), 1.2)


@pytest.mark.parametrize("name, value", [("q_toggle_ncdff_edge8", 0.0),
                                         ("q_toggle_dfrbp_edge9", 1.2),
                                         ("q_ncdff_idle1", 1.2 * 0.89)])
def test_states_wrong(name, value):
    with pytest.raises(BenchError, match=name):
        targets.charge_states(dict(good_states(), **{name: value}), 1.2)


# printed figures
def printed(figures=GOOD):
    units = targets.figure_units()
    return "".join(f"{name} = {figures[name]:.4g} {units[name]}\n" for name in units)


def test_read_figures():
    assert targets.read_figures(printed()) == pytest.approx(GOOD)


def test_read_figures_missing_line():
    text = printed().replace("clock_to_q_fall_dfrbp = 185 ps\n", "")
    with pytest.raises(BenchError, match="missing figures: clock_to_q_fall_dfrbp"):
        targets.read_figures(text)


@pytest.mark.parametrize("line", ["clock_to_q_fall_dfrbp = 18x5 ps",
                                  "clock_to_q_fall_dfrbp = ps",
                                  "clock_to_q_fall_dfrbp = nan ps"])
def test_read_figures_garbled_line(line):
    text = printed().replace("clock_to_q_fall_dfrbp = 185 ps", line)
    with pytest.raises(BenchError, match="garbled"):
        targets.read_figures(text)


def test_charge_output_missing_figure():
    names = targets.charge_names()
    text = "".join(f"{name} = 1.0\n" for name in names[1:])
    with pytest.raises(BenchError, match=f"missing figures: {names[0]}"):
        bench.parse(text, names)


# setup search
def trial(offset, clock_to_q=200.0, captured=True):
    return Trial(offset, offset + 2.0, clock_to_q, captured)


def scan(threshold, offsets=targets.OFFSETS):
    return [trial(o) if o >= threshold else trial(o, math.nan, False) for o in offsets]


def test_passes_push_out():
    assert targets.passes(trial(100, 219.9), 200.0)
    assert not targets.passes(trial(100, 220.1), 200.0)
    assert not targets.passes(trial(100, 210.0, captured=False), 200.0)
    assert not targets.passes(trial(100, math.nan, captured=True), 200.0)


def test_bracket():
    failing, passing = targets.bracket(scan(120))
    assert (failing.offset, passing.offset) == (110, 150)


def test_bracket_first_failure_from_the_long_side():
    trials = scan(120)
    trials[-1] = trial(0)
    failing, passing = targets.bracket(trials)
    assert (failing.offset, passing.offset) == (110, 150)


def test_bracket_push_out_fails():
    trials = [trial(o, 200.0 if o > 300 else 230.0) for o in targets.OFFSETS]
    failing, passing = targets.bracket(trials)
    assert (failing.offset, passing.offset) == (260, 330)


def test_never_brackets_all_pass():
    with pytest.raises(BenchError, match="never brackets: passes even at the shortest"):
        targets.bracket(scan(-100))


def test_never_brackets_no_capture():
    with pytest.raises(BenchError, match="never brackets: no capture"):
        targets.bracket(scan(5000))


def test_bracket_offsets_must_fall():
    with pytest.raises(BenchError, match="fall"):
        targets.bracket([trial(100), trial(200)])


class Probe:
    """A flop whose setup is threshold ps, counting its runs."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.steps = []

    def __call__(self, offsets, step):
        self.steps.append((step, dict(offsets)))
        return {name: trial(offset) if offset >= self.thresholds[name]
                else trial(offset, math.nan, False) for name, offset in offsets.items()}


def test_bisect_converges():
    thresholds = {"a": 123.4, "b": 950.0}
    brackets = {"a": (trial(110), trial(150)), "b": (trial(900), trial(960))}
    probe = Probe(thresholds)
    found = targets.bisect(brackets, {"a": 200.0, "b": 200.0}, probe)
    for name, (failing, passing) in found.items():
        assert failing.offset < thresholds[name] <= passing.offset
        assert targets.narrow(failing.offset, passing.offset)
    assert len(probe.steps) <= targets.BISECT_STEPS
    # a narrowed bracket is not probed again
    assert len(probe.steps[-1][1]) == 1


def test_bisect_stops_by_count():
    probe = Probe({"a": 1234.5})
    with pytest.raises(BenchError, match="still wide after 5 steps"):
        targets.bisect({"a": (trial(0), trial(3000))}, {"a": 200.0}, probe)
    assert [step for step, _ in probe.steps] == [1, 2, 3, 4, 5]


def test_bisect_narrow_bracket_not_probed():
    probe = Probe({"a": 100.5})
    found = targets.bisect({"a": (trial(100), trial(101))}, {"a": 200.0}, probe)
    assert probe.steps == [] and found["a"][1].offset == 101


def test_list_brackets_converge_in_five_steps():
    # the final passing end is above the failing offset, so 3% of it is at least 3% of that
    for passing, failing in zip(targets.OFFSETS, targets.OFFSETS[1:]):
        width = (passing - failing) / 2 ** targets.BISECT_STEPS
        assert width < max(targets.BISECT_ABSOLUTE, targets.BISECT_RELATIVE * failing)


# waveforms
WAVE = """ time            v(ck_a)         v(q_a)
 0.00000000e+00  0.00000000e+00  1.20000000e+00
 1.00000000e-10  0.60000000e+00  1.20000000e+00
 2.00000000e-10  1.20000000e+00  0.40000000e+00
 3.00000000e-10  1.20000000e+00  0.00000000e+00
"""


def test_read_waves(tmp_path):
    (tmp_path / "wave.txt").write_text(WAVE)
    waves = targets.read_waves(tmp_path / "wave.txt", ["v(ck_a)", "v(q_a)"], 4)
    assert waves["v(q_a)"] == [1.2, 1.2, 0.4, 0.0]
    fall = targets.crossing(waves["time"], waves["v(q_a)"], 0.6, "fall", 0, 1e-9)
    assert fall == pytest.approx(1.75e-10)
    assert targets.crossing(waves["time"], waves["v(q_a)"], 0.6, "rise", 0, 1e-9) is None
    assert targets.value_at(waves["time"], waves["v(q_a)"], 2.5e-10) == pytest.approx(0.2)


def test_value_at_ends():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 4.0]
    assert targets.value_at(times, values, 0.0) == 0.0
    assert targets.value_at(times, values, 2.0) == 4.0
    assert targets.value_at(times, values, 1.5) == 2.5
    assert targets.value_at([1.0], [3.0], 1.0) == 3.0
    with pytest.raises(BenchError, match="outside the run"):
        targets.value_at(times, values, 2.1)


@pytest.mark.parametrize("old, new, match", [
    ("v(q_a)\n", "\n", "header"),
    (" 2.00000000e-10  1.20000000e+00  0.40000000e+00", " 2.00000000e-10  1.20000000e+00", "garbled"),
    ("0.40000000e+00", "0.4000x000e+00", "garbled"),
    ("0.40000000e+00", "nan", "garbled"),
    (" 3.00000000e-10", " 1.00000000e-10", "time does not rise"),
])
def test_read_waves_garbled(tmp_path, old, new, match):
    (tmp_path / "wave.txt").write_text(WAVE.replace(old, new))
    with pytest.raises(BenchError, match=match):
        targets.read_waves(tmp_path / "wave.txt", ["v(ck_a)", "v(q_a)"], 4)


def test_read_waves_short(tmp_path):
    (tmp_path / "wave.txt").write_text(WAVE)
    with pytest.raises(BenchError, match="4 rows, ngspice wrote 5"):
        targets.read_waves(tmp_path / "wave.txt", ["v(ck_a)", "v(q_a)"], 5)


def test_read_waves_missing(tmp_path):
    with pytest.raises(BenchError, match="waveform file missing"):
        targets.read_waves(tmp_path / "wave.txt", ["v(ck_a)"], 4)


# decks
def test_timing_deck_fills():
    template = (ROOT / targets.TIMING_DECK).read_text()
    values = {"models": "m", "section": "mos_tt", "buffer": "b", "kit": "k", "netlist": "n",
              "vdd": "1.20", "temp": "25", "maxstep": "5p"}
    searches = {"ncdff_rise": ("ncdff", "rise", [3000, 100]),
                "dfrbp_fall": ("dfrbp", "fall", [200])}
    text = targets.timing_deck(template, values, searches, 1.2)
    assert "Xncdff_rise q_ncdff_rise ck_ncdff_rise d_ncdff_rise vdd vss dotgen_ncdff_1" in text
    assert ("Xdfrbp_fall q_dfrbp_fall qn_dfrbp_fall ck_dfrbp_fall d_dfrbp_fall vdd vdd vss "
            "sg13g2_dfrbp_1") in text
    # trial edges at 13.5 ns and 25.5 ns, the run ends after the edge that restores
    assert "10.4750n 0.00 10.5250n 1.20" in text
    assert "25.3750n 0.00 25.4250n 1.20" in text
    assert ".tran 10p 32n 0 5p" in text
    assert "{" not in "\n".join(line for line in text.splitlines() if not line.startswith("*"))


@pytest.mark.parametrize("offset", [3600, -2100, math.nan])
def test_offset_out_of_range(offset):
    with pytest.raises(BenchError, match="offset"):
        targets.data_source("a", "rise", [offset], 1.2)


def test_charge_deck_fills():
    template = (ROOT / targets.CHARGE_DECK).read_text()
    values = {"models": "m", "section": "mos_tt", "buffer": "b", "kit": "k", "netlist": "n",
              "vdd": "1.20", "temp": "25", "maxstep": "20p"}
    text = bench.fill(template, values)
    for name in targets.charge_names():
        assert f".meas tran {name} " in text


# command line
def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(targets, "kit_root", lambda: tmp_path)
    code = targets.main([str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 2 and lines[-1].startswith("targets: FAIL: netlist missing")


def test_wrong_corner_fails(capsys):
    with pytest.raises(SystemExit) as exit:
        targets.main(["x.spice", "--corner", "nocorner"])
    assert exit.value.code == 2
