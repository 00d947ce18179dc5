# Glitch bench tests, without ngspice

import re
import shutil

import pytest

from dotgen import ROOT
from dotgen.study import StudyCell, StudyError, glitch
from dotgen.study.__main__ import main

CASES = ROOT / "tests" / "cases" / "study" / "glitch"
PORTS = ("Q", "CLK", "D", "VDD", "VSS")
ONE = StudyCell("dotgen_ncdff_1", "nc2mos", False, True, PORTS)
TWO = StudyCell("dotgen_ncdff_2", "nc2mos", False, True, PORTS)
MISSING_LIBS = {"typ": CASES / "missing.lib", "slow": CASES / "missing.lib"}


def folder(tmp_path, case, rows=None):
    shutil.copy(CASES / case, tmp_path / glitch.WAVE_FILE)
    count = len((CASES / case).read_text().splitlines()) - 1
    (tmp_path / "run.log").write_text(f"wave rows {count if rows is None else rows}\n")
    return tmp_path


def post(tmp_path, case, cells=(ONE,), **options):
    return glitch.post(folder(tmp_path, case, **options), "typ", list(cells))


def test_good(tmp_path):
    figures = post(tmp_path, "good.txt")
    assert list(figures)[:2] == ["false_captures", "false_captures_ncdff_1"]
    assert figures["false_captures"] == 0
    assert figures["least_swing_50ps_ncdff_1"] == pytest.approx(0.2)
    assert figures["least_swing_150ps_ncdff_1"] == pytest.approx(1.0)
    assert figures["least_swing_400ps_ncdff_1"] == pytest.approx(1.0)


# a value that is captured and restored at the next edge counts once; a
# bump of 9% or 11% of VDD in a glitch's window, and one after the quiet
# edge that follows the last glitch
@pytest.mark.parametrize("case, count", [
    ("one_false.txt", 1), ("two_false.txt", 2), ("quiet_false.txt", 1),
    ("bump_in.txt", 0), ("bump_out.txt", 1)])
def test_false_captures(tmp_path, case, count):
    figures = post(tmp_path, case)
    assert (figures["false_captures"], figures["false_captures_ncdff_1"]) == (count, count)


def test_false_capture_edges(tmp_path):
    folder(tmp_path, "two_false.txt")
    waves = glitch.cell_waves(tmp_path / glitch.WAVE_FILE, [ONE],
                              glitch.wave_rows(tmp_path / "run.log"))
    found = glitch.false_captures(waves[ONE.name], glitch.SEQUENCE, glitch.clocking(ONE), 1.2,
                                  ONE.name)
    # the glitches after edges 4 and 16 were captured at edges 5 and 17
    assert found == [4, 16]


# the bench cannot show anything without its real captures
@pytest.mark.parametrize("case, match", [
    ("first_missed.txt", "Q missed the first capture to 0 at edge 1"),
    ("change_missed.txt", "Q missed the real change to 1 at edge 12"),
    ("back_missed.txt", "Q missed the real change to 0 at edge 23")])
def test_missed_change_fails(tmp_path, case, match):
    with pytest.raises(StudyError, match=re.escape(match)):
        post(tmp_path, case)


@pytest.mark.parametrize("case, first, second, swing_first, swing_second", [
    ("two_cells.txt", 1, 2, 0.2, 0.25), ("two_cells_swapped.txt", 2, 1, 0.25, 0.2)])
def test_two_cells(tmp_path, case, first, second, swing_first, swing_second):
    figures = post(tmp_path, case, cells=(ONE, TWO))
    assert figures["false_captures"] == 3
    assert (figures["false_captures_ncdff_1"], figures["false_captures_ncdff_2"]) \
        == (first, second)
    assert figures["least_swing_50ps_ncdff_1"] == pytest.approx(swing_first)
    assert figures["least_swing_50ps_ncdff_2"] == pytest.approx(swing_second)


# missing and garbled input
def test_garbled_waves(tmp_path):
    with pytest.raises(StudyError, match="garbled row"):
        post(tmp_path, "garbled.txt")


def test_rows_mismatch(tmp_path):
    count = len((CASES / "good.txt").read_text().splitlines()) - 1
    with pytest.raises(StudyError, match=f"{count} rows, ngspice wrote {count - 1}"):
        post(tmp_path, "good.txt", rows=count - 1)


def test_missing_waves(tmp_path):
    folder(tmp_path, "good.txt")
    (tmp_path / glitch.WAVE_FILE).unlink()
    with pytest.raises(StudyError, match="waveform file missing"):
        glitch.post(tmp_path, "typ", [ONE])


def test_missing_log(tmp_path):
    folder(tmp_path, "good.txt")
    (tmp_path / "run.log").unlink()
    with pytest.raises(StudyError, match="run log missing"):
        glitch.post(tmp_path, "typ", [ONE])


def test_other_schedule_fails(tmp_path):
    capture_case = ROOT / "tests" / "cases" / "study" / "capture" / "good.txt"
    shutil.copy(capture_case, tmp_path / glitch.WAVE_FILE)
    count = len(capture_case.read_text().splitlines()) - 1
    (tmp_path / "run.log").write_text(f"wave rows {count}\n")
    with pytest.raises(StudyError, match="where the bench drives"):
        glitch.post(tmp_path, "typ", [ONE])


def test_post_without_run_folder_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "glitch"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_from_environment(tmp_path, monkeypatch):
    folder(tmp_path, "good.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    assert glitch.post(cells=[ONE])["false_captures"] == 0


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
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "wrdata glitch.txt v(clk_ncdff_1) v(d_ncdff_1) v(q_ncdff_1)" in lines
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


def test_deck_unmodelled_cell():
    latch = StudyCell("dotgen_gdllq_1", "latch_low", False, True,
                      ("Q", "GATE_N", "D", "VDD", "VSS"))
    with pytest.raises(StudyError, match="dotgen_gdllq_1: .* style latch_low"):
        glitch.deck([ONE, latch], MISSING_LIBS)
    with pytest.raises(StudyError, match="dotgen_gdllq_1"):
        glitch.post(CASES, "typ", [ONE, latch])
