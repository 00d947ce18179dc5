# Capture bench tests, without ngspice

import re
import shutil

import pytest

from dotgen import ROOT
from dotgen.study import StudyCell, StudyError, capture
from dotgen.study.__main__ import main

CASES = ROOT / "tests" / "cases" / "study" / "capture"
LIBS = {"typ": CASES / "typ.lib", "slow": CASES / "slow.lib"}
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
ONE = StudyCell("dotgen_ncdff_1", "nc2mos", False, True, PORTS)
TWO = StudyCell("dotgen_ncdff_2", "nc2mos", False, True, PORTS)
FALLING = StudyCell("dotgen_dgdffn_1", "double", False, True, ("Q", "CLK_N", "D", "VDD", "VSS"))
WITH_RESET = StudyCell("dotgen_ncdffr_1", "nc2mos", True, True,
                       ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"))
HIGH_EDGES = [k for k, step in enumerate(capture.SEQUENCE) if step.value == 1]


def folder(tmp_path, case, rows=None, log=None):
    """A run folder holding the case as the deck's wave file."""
    shutil.copy(CASES / case, tmp_path / capture.WAVE_FILE)
    count = len((CASES / case).read_text().splitlines()) - 1
    if log is None:
        log = f"No. of Data Rows : {count}\nwave rows {count if rows is None else rows}\n"
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def post(tmp_path, case, cells=(ONE,), **options):
    return capture.post(folder(tmp_path, case, **options), "typ", list(cells), LIBS)


# a run that captures every value
def test_good(tmp_path):
    figures = post(tmp_path, "good.txt")
    assert list(figures)[:2] == ["errors", "errors_ncdff_1"]
    assert figures["errors"] == 0 and figures["errors_ncdff_1"] == 0
    assert figures["liberty_pulse_ps_ncdff_1"] == pytest.approx(350.0)
    for direction in ("rise", "fall"):
        assert figures[f"short_phase_ps_d_{direction}_ncdff_1"] == pytest.approx(350.0, abs=0.01)
        assert figures[f"short_slew_ps_d_{direction}_ncdff_1"] == pytest.approx(30.0, abs=0.01)


def test_stuck_counts_every_high_edge(tmp_path):
    figures = post(tmp_path, "stuck.txt")
    assert figures["errors"] == len(HIGH_EDGES) == 10
    waves = capture.cell_waves(tmp_path / capture.WAVE_FILE, [ONE],
                               capture.wave_rows(tmp_path / "run.log"))
    edges = capture.capture_errors(waves[ONE.name], capture.SEQUENCE, capture.STYLES["nc2mos"],
                                   1.2, ONE.name)
    assert edges == HIGH_EDGES


# limits: Q enters its band 10 ps either side of the settle point, and dips
# 9% or 11% of VDD for 0.1 ns in the middle of a window
@pytest.mark.parametrize("case, errors", [
    ("late_in.txt", 0), ("late_out.txt", 1), ("dip_in.txt", 0), ("dip_out.txt", 1),
    ("short_missed.txt", 1), ("d_in.txt", 0), ("short_in.txt", 0)])
def test_error_limits(tmp_path, case, errors):
    figures = post(tmp_path, case)
    assert (figures["errors"], figures["errors_ncdff_1"]) == (errors, errors)


def test_short_phase_read_at_the_pin(tmp_path):
    figures = post(tmp_path, "short_in.txt")
    assert figures["short_phase_ps_d_rise_ncdff_1"] == pytest.approx(354.0, abs=0.01)


# a bench that is broken fails
@pytest.mark.parametrize("case, match", [
    ("d_out.txt", "D at the pin is not within 10% of a rail at edge 6"),
    ("d_wrong.txt", "D at the pin is 1 at edge 6, where the bench drives 0"),
    ("clk_missing.txt", "CLK at the pin has no rise near edge 7"),
    ("short_out.txt", "short phase before edge 12 is 356.0 ps at the pin, against 350.0 ps"),
])
def test_broken_bench(tmp_path, case, match):
    with pytest.raises(StudyError, match=re.escape(match)):
        post(tmp_path, case)


# cells in both orders
@pytest.mark.parametrize("case, first, second", [
    ("two_cells.txt", 1, 2), ("two_cells_swapped.txt", 2, 1)])
def test_two_cells(tmp_path, case, first, second):
    figures = post(tmp_path, case, cells=(ONE, TWO))
    assert figures["errors"] == 3
    assert (figures["errors_ncdff_1"], figures["errors_ncdff_2"]) == (first, second)
    assert figures["liberty_pulse_ps_ncdff_2"] == pytest.approx(300.0)
    assert figures["short_phase_ps_d_fall_ncdff_2"] == pytest.approx(300.0, abs=0.01)


def test_falling_edge_cell(tmp_path):
    figures = post(tmp_path, "falling.txt", cells=(FALLING,))
    assert figures["errors_dgdffn_1"] == 1
    assert figures["liberty_pulse_ps_dgdffn_1"] == pytest.approx(250.0)
    assert figures["short_phase_ps_d_rise_dgdffn_1"] == pytest.approx(250.0, abs=0.01)


def test_falling_edge_cell_read_as_rising_fails(tmp_path):
    text = (CASES / "falling.txt").read_text().replace("dgdffn_1", "ncdff_1")
    (tmp_path / capture.WAVE_FILE).write_text(text)
    (tmp_path / "run.log").write_text(f"wave rows {len(text.splitlines()) - 1}\n")
    with pytest.raises(StudyError, match="CLK at the pin has no rise near edge 0"):
        capture.post(tmp_path, "typ", [ONE], LIBS)


# missing and garbled input
@pytest.mark.parametrize("case, match", [
    ("garbled.txt", "garbled row"), ("short_row.txt", "garbled row"),
    ("header.txt", "header is not")])
def test_garbled_waves(tmp_path, case, match):
    with pytest.raises(StudyError, match=match):
        post(tmp_path, case)


def test_missing_waves(tmp_path):
    folder(tmp_path, "good.txt")
    (tmp_path / capture.WAVE_FILE).unlink()
    with pytest.raises(StudyError, match="waveform file missing"):
        capture.post(tmp_path, "typ", [ONE], LIBS)


@pytest.mark.parametrize("log, match", [
    ("No. of Data Rows : 140\n", "0 'wave rows' lines"),
    ("wave rows 140\nwave rows 140\n", "2 'wave rows' lines"),
    ("wave rows 14x\n", "garbled 'wave rows 14x'"),
    ("wave rows 139.5\n", "not a count"),
    ("wave rows 141\n", "140 rows, ngspice wrote 141")])
def test_garbled_log(tmp_path, log, match):
    with pytest.raises(StudyError, match=match):
        post(tmp_path, "good.txt", log=log)


def test_missing_log(tmp_path):
    folder(tmp_path, "good.txt")
    (tmp_path / "run.log").unlink()
    with pytest.raises(StudyError, match="run log missing"):
        capture.post(tmp_path, "typ", [ONE], LIBS)


def test_post_from_environment(tmp_path, monkeypatch):
    folder(tmp_path, "good.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    assert capture.post(cells=[ONE], libraries=LIBS)["errors"] == 0
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(StudyError, match="SIGNOFF_CORNER"):
        capture.post(cells=[ONE], libraries=LIBS)


def test_post_without_run_folder_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "capture"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Liberty
def test_liberty_pulse():
    assert capture.liberty_pulse(LIBS["slow"], ONE, capture.STYLES["nc2mos"]) == (0.57, 0.0186)
    assert capture.liberty_pulse(LIBS["typ"], FALLING, capture.STYLES["double"]) == (0.25, 0.0186)


@pytest.mark.parametrize("path, match", [
    (CASES / "no_pulse.lib", "min_pulse_width"), (CASES / "missing.lib", "no such Liberty file")])
def test_liberty_fails(tmp_path, path, match):
    with pytest.raises(StudyError, match=match):
        capture.deck([ONE], {"typ": LIBS["typ"], "slow": path})
    with pytest.raises(StudyError, match=match):
        capture.post(folder(tmp_path, "good.txt"), "typ", [ONE], {"typ": path})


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


CORNER_VALUES = {
    "typ": {"pulse_ncdff_1": 0.35e-9, "clk_buffer_skew": -0.0043e-9},
    "slow": {"pulse_ncdff_1": 0.57e-9, "clk_buffer_skew": -0.0051e-9},
}


def test_deck_text():
    deck = capture.deck([ONE], LIBS)
    lines = deck.splitlines()
    assert lines[0] == "Capture of every drawn sequential cell at 200 MHz"
    assert ".param pulse_ncdff_1 = 'abs(vdd-1.20) < 0.005 ? 3.5e-10 : " \
           "(abs(vdd-1.08) < 0.005 ? 5.7e-10 : (-1))'" in lines
    assert ".param clk_buffer_skew = 'abs(vdd-1.20) < 0.005 ? -4.3e-12 : " \
           "(abs(vdd-1.08) < 0.005 ? -5.1e-12 : (-1))'" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "Vvdd_ncdff_1 vdd_ncdff_1 0 {vdd}" in lines
    assert "Xclk_ncdff_1 clk_ncdff_1 clk_ramp_ncdff_1 vbuffer 0 sg13g2_buf_2" in lines
    assert "Xd_ncdff_1 d_ncdff_1 d_ramp_ncdff_1 vbuffer 0 sg13g2_buf_2" in lines
    assert "Xcell_ncdff_1 q_ncdff_1 clk_ncdff_1 d_ncdff_1 vdd_ncdff_1 0 dotgen_ncdff_1" in lines
    assert "Xload_ncdff_1 qb_ncdff_1 q_ncdff_1 vbuffer 0 sg13g2_inv_1" in lines
    assert "Cq_ncdff_1 q_ncdff_1 0 5f" in lines
    assert ".tran 10p 122.0000n 0 20p" in lines
    assert "wrdata capture.txt v(clk_ncdff_1) v(d_ncdff_1) v(q_ncdff_1)" in lines
    assert 'echo "wave rows $&rows"' in lines
    # nothing else is printed that reads as a figure
    assert not [line for line in lines if re.match(r"\s*(print|meas|\.meas|echo)\b", line)
                and "wave rows" not in line]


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

    # the short low phases of the ideal ramp, the Liberty's less the skew
    for k, step in enumerate(capture.SEQUENCE):
        fall = max(t for t in falls if t < rises[k]) if k else None
        width = rises[k] - fall if fall else None
        if step.change == "short":
            assert width == pytest.approx(values["pulse_ncdff_1"] - values["clk_buffer_skew"],
                                          abs=1e-15)
        elif k:
            assert width == pytest.approx(2.5e-9, abs=1e-15)


def test_deck_two_cells():
    deck = capture.deck([ONE, TWO], LIBS)
    for short in ("ncdff_1", "ncdff_2"):
        assert f"Vvdd_{short} vdd_{short} 0 {{vdd}}" in deck
        assert f"Xcell_{short} q_{short} clk_{short} d_{short} vdd_{short} 0 dotgen_{short}" in deck
        assert f"\nVclk_{short} clk_ramp_{short} 0 PWL(" in deck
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
                                      "clk_buffer_skew": -0.0043e-9})
    assert clk[0] == (0.0, 1)
    falls = crossings(clk, "fall")
    assert falls == pytest.approx([(2.5 + 5 * k) * 1e-9 for k in range(24)], abs=1e-15)
    rise = max(t for t in crossings(clk, "rise") if t < falls[12])
    assert falls[12] - rise == pytest.approx(0.25e-9 + -0.0043e-9, abs=1e-15)
    assert "Xcell_dgdffn_1 q_dgdffn_1 clk_dgdffn_1 d_dgdffn_1 vdd_dgdffn_1 0 dotgen_dgdffn_1" \
        in deck


@pytest.mark.parametrize("cell, match", [
    (StudyCell("dotgen_gdlhq_1", "latch_high", False, True, ("Q", "GATE", "D", "VDD", "VSS")),
     "dotgen_gdlhq_1: the capture and glitch benches do not model style latch_high"),
    (StudyCell("dotgen_ncmbff2_1", "nc2mos", False, True,
               ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS")),
     "dotgen_ncmbff2_1: the capture and glitch benches do not model ports")])
def test_deck_unmodelled_cell(cell, match):
    with pytest.raises(StudyError, match=re.escape(match)):
        capture.deck([ONE, cell], LIBS)


@pytest.mark.parametrize("steps, match", [
    ([capture.Step(0, "hold")], "starts with its first step"),
    ([capture.Step(0, "first"), capture.Step(1, "hold")], "hold with D 0 then 1"),
    ([capture.Step(0, "first"), capture.Step(0, "low")], "low with D 0 then 0"),
    ([capture.Step(0, "first", (0.25, 0.05)), capture.Step(1, "high")], "after a glitch"),
    ([capture.Step(0, "first"), capture.Step(1, "early")], "unknown change")])
def test_bad_schedule(steps, match):
    with pytest.raises(StudyError, match=match):
        capture.check_steps(steps)
