# Glitch bench tests, without ngspice

import re
import shutil

import pytest

from dotgen import ROOT
from dotgen.ngspice import Run
from dotgen.study import StudyCell, StudyError, glitch
from dotgen.study.__main__ import main
from dotgen.study.capture import cell_waves
from dotgen.study.runs import Setting
from wave_runs import fake_wave_runs

CASES = ROOT / "tests" / "cases" / "study" / "glitch"
CAPTURE_CASES = ROOT / "tests" / "cases" / "study" / "capture"
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
ONE = StudyCell("dotgen_ncdff_1", "nc2mos", False, True, PORTS)
TWO = StudyCell("dotgen_ncdff_2", "nc2mos", False, True, PORTS)
MISSING_LIBS = {"typ": CASES / "missing.lib", "slow": CASES / "missing.lib"}


def setting(tmp_path):
    return Setting(tmp_path, "typ", tmp_path / "header.spice", tmp_path / "cells.spice")


def fake_runs(monkeypatch, cases, rows=None, seen=None, folder=CASES):
    fake_wave_runs(monkeypatch, glitch, cases, folder, 180, rows=rows, seen=seen)


def bench(tmp_path, monkeypatch, case, cells=(ONE,), **options):
    """Figures of the bench on the case, one case a cell: a file name, or
    {cell name: file name}."""
    cases = case if isinstance(case, dict) else {cell.name: case for cell in cells}
    fake_runs(monkeypatch, cases, **options)
    return glitch.run(setting(tmp_path), list(cells))


def test_good(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, "good.txt")
    assert list(figures)[:2] == ["false_captures", "false_captures_ncdff_1"]
    assert figures["false_captures"] == 0
    assert figures["least_swing_50ps_ncdff_1"] == pytest.approx(0.2)
    assert figures["least_swing_150ps_ncdff_1"] == pytest.approx(1.0)
    assert figures["least_swing_400ps_ncdff_1"] == pytest.approx(1.0)


def test_one_job_a_cell(tmp_path, monkeypatch):
    seen = []
    fake_runs(monkeypatch, {ONE.name: "two_cells_ncdff_1.txt",
                            TWO.name: "two_cells_ncdff_2.txt"}, seen=seen)
    glitch.run(setting(tmp_path), [ONE, TWO])
    assert [(name, job.name) for name, job in seen] == [("glitch", ONE.name),
                                                        ("glitch", TWO.name)]
    for cell, other in ((ONE, TWO), (TWO, ONE)):
        deck = next(job.deck for _, job in seen if job.name == cell.name)
        assert deck.splitlines()[0] == "Glitches on D of every drawn sequential cell at 200 MHz"
        assert f"Xcell_{cell.short} " in deck and f"Xcell_{other.short} " not in deck


# a value that is captured and restored at the next edge counts once; a
# bump of 9% or 11% of VDD in a glitch's window, and one after the quiet
# edge that follows the last glitch
@pytest.mark.parametrize("case, count", [
    ("one_false.txt", 1), ("two_false.txt", 2), ("quiet_false.txt", 1),
    ("bump_in.txt", 0), ("bump_out.txt", 1)])
def test_false_captures(tmp_path, monkeypatch, case, count):
    figures = bench(tmp_path, monkeypatch, case)
    assert (figures["false_captures"], figures["false_captures_ncdff_1"]) == (count, count)


def test_false_capture_edges():
    case = CASES / "two_false.txt"
    waves = cell_waves(case, [ONE], len(case.read_text().splitlines()) - 1)
    found = glitch.false_captures(waves[ONE.name], glitch.SEQUENCE, glitch.clocking(ONE), 1.2,
                                  ONE.name)
    # the glitches after edges 4 and 16 were captured at edges 5 and 17
    assert found == [4, 16]


# the bench cannot show anything without its real captures
@pytest.mark.parametrize("case, match", [
    ("first_missed.txt", "Q missed the first capture to 0 at edge 1"),
    ("change_missed.txt", "Q missed the real change to 1 at edge 12"),
    ("back_missed.txt", "Q missed the real change to 0 at edge 23")])
def test_missed_change_fails(tmp_path, monkeypatch, case, match):
    with pytest.raises(StudyError, match=re.escape(match)):
        bench(tmp_path, monkeypatch, case)


# cells in both orders
@pytest.mark.parametrize("case, first, second, swing_first, swing_second", [
    ("two_cells", 1, 2, 0.2, 0.25), ("two_cells_swapped", 2, 1, 0.25, 0.2)])
def test_two_cells(tmp_path, monkeypatch, case, first, second, swing_first, swing_second):
    figures = bench(tmp_path, monkeypatch, {ONE.name: f"{case}_ncdff_1.txt",
                                            TWO.name: f"{case}_ncdff_2.txt"}, cells=(ONE, TWO))
    assert list(figures)[:2] == ["false_captures", "false_captures_ncdff_1"]
    assert figures["false_captures"] == 3
    assert (figures["false_captures_ncdff_1"], figures["false_captures_ncdff_2"]) \
        == (first, second)
    assert figures["least_swing_50ps_ncdff_1"] == pytest.approx(swing_first)
    assert figures["least_swing_50ps_ncdff_2"] == pytest.approx(swing_second)


# missing and garbled input
@pytest.mark.parametrize("case, match", [
    ("garbled.txt", "garbled row"), ("absent.txt", "waveform file missing")])
def test_garbled_waves(tmp_path, monkeypatch, case, match):
    with pytest.raises(StudyError, match=match):
        bench(tmp_path, monkeypatch, case)


def test_rows_mismatch(tmp_path, monkeypatch):
    count = len((CASES / "good.txt").read_text().splitlines()) - 1
    with pytest.raises(StudyError, match=f"{count} rows, ngspice wrote {count - 1}"):
        bench(tmp_path, monkeypatch, "good.txt", rows=count - 1)


def test_log_without_rows_fails(tmp_path, monkeypatch):
    def run_jobs(bench, setting, jobs):
        folder = setting.folder / ONE.name
        folder.mkdir()
        shutil.copy(CASES / "good.txt", folder / glitch.WAVE_FILE)
        return {ONE.name: Run(folder, "No. of Data Rows : 180\n", 1.0, 1.0)}
    monkeypatch.setattr(glitch, "run_jobs", run_jobs)
    with pytest.raises(StudyError, match="no single line 'rows = N'"):
        glitch.run(setting(tmp_path), [ONE])


def test_failed_run_fails(tmp_path, monkeypatch):
    def run_jobs(bench, setting, jobs):
        raise StudyError("glitch dotgen_ncdff_1: ngspice exited with 1")
    monkeypatch.setattr(glitch, "run_jobs", run_jobs)
    with pytest.raises(StudyError, match="ngspice exited with 1"):
        glitch.run(setting(tmp_path), [ONE])


def test_other_schedule_fails(tmp_path, monkeypatch):
    with pytest.raises(StudyError, match="where the bench drives"):
        bench(tmp_path, monkeypatch, "good.txt", folder=CAPTURE_CASES)


def test_run_without_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main(["run", "glitch"]) == 1
    assert "SIGNOFF_" in capsys.readouterr().err


# deck
def points(deck, source):
    match = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)$", deck, re.M | re.S)
    assert match, source
    words = match.group(1).replace("\n+", " ").split()
    return [(float(t.rstrip("n")), {"0": 0, "{vdd}": 1}[v])
            for t, v in zip(words[::2], words[1::2])]


def test_deck_needs_no_liberty():
    deck = glitch.deck([ONE], MISSING_LIBS)
    lines = deck.splitlines()
    assert lines[0] == "Glitches on D of every drawn sequential cell at 200 MHz"
    assert not [line for line in lines if line.startswith(".param")]
    assert ".tran 10p 122.0000n 0 20p" in lines
    # one run, without a first pass, and the row count the one line printed
    assert lines[lines.index(".control") + 1:lines.index(".endc")] == [
        "set wr_singlescale", "set wr_vecnames", "",
        "* pin waveforms, one time column", "run",
        "wrdata glitch.txt v(clk_ncdff_1) v(d_ncdff_1) v(q_ncdff_1)",
        "let rows = length(time)", "print rows"]
    assert not [line for line in lines if re.match(r"\s*(\.csparam|alterparam|meas)\b", line)]
    assert "Xload_ncdff_1 qb_ncdff_1 q_ncdff_1 vbuffer 0 sg13g2_inv_1" in lines
    assert "Cq_ncdff_1 q_ncdff_1 0 5f" in lines


def test_deck_glitches():
    """Each glitch by hand: its width at 50%, its offset after the edge, and
    the level it leaves and returns to."""
    d = points(glitch.deck([ONE], MISSING_LIBS), "Vd_ncdff_1")
    middles = []
    for (t0, v0), (t1, v1) in zip(d, d[1:]):
        if v0 != v1:
            middles.append(((t0 + t1) / 2, v1))
    pulses, changes = [], []
    k = 0
    while k < len(middles):
        time, value = middles[k]
        if k + 1 < len(middles) and middles[k + 1][0] - time < 0.5:
            pulses.append((time, middles[k + 1][0] - time, value))
            k += 2
        else:
            changes.append((time, value))
            k += 1
    assert len(pulses) == 18
    hand = []
    for first, away in ((2, 1), (13, 0)):
        for n, (offset, width) in enumerate((offset, width) for offset in (0.25, 1.1, 1.9)
                                            for width in (0.05, 0.15, 0.4)):
            hand.append((2.5 + 5 * (first + n) + offset, width, away))
    assert [(round(t, 4), round(w, 4), v) for t, w, v in pulses] == \
        [(round(t, 4), round(w, 4), v) for t, w, v in hand]
    # the real changes, in the low phase before edges 12 and 23
    assert [(round(t, 4), v) for t, v in changes] == [(62.5 - 1.25, 1), (117.5 - 1.25, 0)]


MULTI_BIT = StudyCell("dotgen_ncmbff2_1", "nc2mos", False, True,
                      ("Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"))


def test_deck_unmodelled_cell():
    with pytest.raises(StudyError, match="dotgen_ncmbff2_1: the capture and glitch benches do "
                                         "not model ports"):
        glitch.deck([ONE, MULTI_BIT], MISSING_LIBS)


def test_run_unmodelled_cell(tmp_path, monkeypatch):
    seen = []
    fake_runs(monkeypatch, {ONE.name: "good.txt", MULTI_BIT.name: "good.txt"}, seen=seen)
    with pytest.raises(StudyError, match="dotgen_ncmbff2_1: the capture and glitch benches do "
                                         "not model ports"):
        glitch.run(setting(tmp_path), [ONE, MULTI_BIT])
    assert not seen


# the gated latch: glitches in its closed phase (GATE low), and the widest
# pulse in its open phase before edges 24 and 26, which Q may follow
LATCH = StudyCell("dotgen_gdlhq_1", "latch_high", False, True, ("Q", "D", "GATE", "VDD", "VSS"))
LATCH_SEQUENCE = glitch.sequence(LATCH.function)


def test_latch_sequence():
    assert glitch.sequence(ONE.function) == glitch.SEQUENCE
    assert LATCH_SEQUENCE[:24] == glitch.SEQUENCE
    assert LATCH_SEQUENCE[24:] == [
        glitch.Step(0, "hold", (-2.0, 0.4)), glitch.Step(1, "low"),
        glitch.Step(1, "hold", (-2.0, 0.4))]


def test_latch_deck_glitches():
    """Each glitch after the edge falls while GATE is low, and each pulse
    before it while GATE is high."""
    deck = glitch.deck([LATCH], MISSING_LIBS)
    lines = deck.splitlines()
    assert "Xcell_gdlhq_1 q_gdlhq_1 d_gdlhq_1 clk_gdlhq_1 vdd_gdlhq_1 0 dotgen_gdlhq_1" in lines
    assert ".tran 10p 137.0000n 0 20p" in lines
    assert not [line for line in lines if "xcell" in line]
    gate = points(deck, "Vclk_gdlhq_1")
    d = points(deck, "Vd_gdlhq_1")

    def level(wave, t):
        for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return wave[-1][1]

    assert gate[0] == (0.0, 1)
    closed, opened = 0, 0
    for k, step in enumerate(LATCH_SEQUENCE):
        if step.glitch is None:
            continue
        offset, width = step.glitch
        start, stop = 2.5 + 5 * k + offset, 2.5 + 5 * k + offset + width
        assert level(d, (start + stop) / 2) == pytest.approx(1 - step.value)
        gates = {level(gate, t) for t in (start - 0.025, stop + 0.025)}
        if offset < 0:
            assert gates == {1}
            opened += 1
        else:
            assert gates == {0}
            closed += 1
    assert (closed, opened) == (18, 2)


def test_latch_good(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, "latch_good.txt", cells=(LATCH,))
    assert list(figures)[:2] == ["false_captures", "false_captures_gdlhq_1"]
    assert figures["false_captures"] == 0
    assert figures["least_swing_50ps_gdlhq_1"] == pytest.approx(0.2)
    assert figures["least_swing_400ps_gdlhq_1"] == pytest.approx(1.0)
    assert figures["least_open_swing_q_gdlhq_1"] == pytest.approx(1.0)


# a value kept from a glitch in the closed phase counts once; a pulse of the
# open phase that Q still holds at the closing edge counts as well
@pytest.mark.parametrize("case, found", [
    ("latch_one_false.txt", [5]), ("latch_two_false.txt", [5, 17]),
    ("latch_open_kept.txt", [24])])
def test_latch_false_captures(tmp_path, monkeypatch, case, found):
    figures = bench(tmp_path, monkeypatch, case, cells=(LATCH,))
    assert (figures["false_captures"], figures["false_captures_gdlhq_1"]) \
        == (len(found), len(found))
    path = CASES / case
    waves = cell_waves(path, [LATCH], len(path.read_text().splitlines()) - 1)
    assert glitch.false_captures(waves[LATCH.name], LATCH_SEQUENCE, glitch.clocking(LATCH),
                                 1.2, LATCH.name) == found


# Q goes 51% of the way to the pulse's rail in both pulses, or 49% in one
# and the full way in the other, in both orders; the least is a figure
@pytest.mark.parametrize("case, swing", [("latch_open_in.txt", 0.51),
                                         ("latch_open_out.txt", 0.49),
                                         ("latch_open_out_one.txt", 0.49)])
def test_latch_open_pulse_swing(tmp_path, monkeypatch, case, swing):
    figures = bench(tmp_path, monkeypatch, case, cells=(LATCH,))
    print(f"{case}: least_open_swing_q {figures['least_open_swing_q_gdlhq_1']:.3f}")
    assert figures["false_captures"] == 0
    assert figures["least_open_swing_q_gdlhq_1"] == pytest.approx(swing)


def test_latch_open_pulse_off_q_is_no_false_capture(tmp_path, monkeypatch):
    """A pulse in the open phase that leaves Q where it was, as a slow
    corner's D to Q delay can, is no false capture and no broken bench."""
    figures = bench(tmp_path, monkeypatch, "latch_open_off.txt", cells=(LATCH,))
    assert (figures["false_captures"], figures["false_captures_gdlhq_1"]) == (0, 0)
    assert figures["least_open_swing_q_gdlhq_1"] == pytest.approx(0.0, abs=1e-9)


def test_latch_open_at_the_wrong_level(tmp_path, monkeypatch):
    """A latch open while GATE is low passes the glitches of 150 ps and 400 ps
    in the closed phase, keeps Q off the pulses of the open phase, and
    counts a false capture at each of those twelve edges."""
    figures = bench(tmp_path, monkeypatch, "latch_low_level.txt", cells=(LATCH,))
    path = CASES / "latch_low_level.txt"
    waves = cell_waves(path, [LATCH], len(path.read_text().splitlines()) - 1)
    found = glitch.false_captures(waves[LATCH.name], LATCH_SEQUENCE, glitch.clocking(LATCH),
                                  1.2, LATCH.name)
    print(f"false captures at {found}")
    assert figures["false_captures"] == len(found) == 12
    assert found == glitch.false_captures(waves[LATCH.name], LATCH_SEQUENCE[:24],
                                          glitch.clocking(LATCH), 1.2, LATCH.name)
    assert figures["least_open_swing_q_gdlhq_1"] == pytest.approx(0.0, abs=1e-9)


def test_flop_sequence_read_as_a_latch_fails():
    path = CASES / "latch_good.txt"
    waves = cell_waves(path, [LATCH], len(path.read_text().splitlines()) - 1)
    rising = glitch.clocking(ONE)
    with pytest.raises(StudyError, match="CLK at the pin has no rise near edge 0"):
        glitch.false_captures(waves[LATCH.name], LATCH_SEQUENCE, rising, 1.2, LATCH.name)


# a flop and a latch, each on its own sequence, in both orders
@pytest.mark.parametrize("flop_case, latch_case, first, second", [
    ("one_false.txt", "latch_two_false.txt", 1, 2),
    ("two_false.txt", "latch_one_false.txt", 2, 1)])
def test_flop_and_latch(tmp_path, monkeypatch, flop_case, latch_case, first, second):
    seen = []
    figures = bench(tmp_path, monkeypatch, {ONE.name: flop_case, LATCH.name: latch_case},
                    cells=(ONE, LATCH), seen=seen)
    assert figures["false_captures"] == 3
    assert (figures["false_captures_ncdff_1"], figures["false_captures_gdlhq_1"]) \
        == (first, second)
    decks = {job.name: job.deck for _, job in seen}
    assert ".tran 10p 122.0000n 0 20p" in decks[ONE.name].splitlines()
    assert ".tran 10p 137.0000n 0 20p" in decks[LATCH.name].splitlines()


def test_flop_and_latch_cannot_share_a_deck():
    with pytest.raises(StudyError, match="cannot share a deck"):
        glitch.deck([ONE, LATCH], MISSING_LIBS)
