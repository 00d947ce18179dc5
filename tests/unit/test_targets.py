# Targets report from the benches' logs

import math

import pytest

from dotgen import ROOT, targets
from dotgen.targets import TargetError

# The cases are named .txt, because git ignores .log files; each test puts
# them into a signoff output folder as command.log.
CASE = ROOT / "tests" / "cases" / "targets"
LOGS = {bench: CASE / f"{bench}.txt" for bench in targets.BENCHES}
TARGET = {t.name: t for t in targets.TARGETS}
WORST = [t.name for t in targets.TARGETS if len(t.figures) > 1]


def good_figures():
    return targets.read_logs(LOGS)


def rows_by_name(figures):
    return {row.target.name: row for row in targets.judge(figures)}


def signoff_folder(folder, bench=None, old=None, new=None, corner="typ"):
    """A signoff output folder with the case logs, old replaced by new in one bench's log."""
    for name, case in LOGS.items():
        text = case.read_text()
        if name == bench:
            assert old in text, old
            text = text.replace(old, new)
        path = targets.log_path(folder, name, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def run_main(folder, capsys, *extra):
    code = targets.main(["--paper-setup-hold", str(folder), "--power", str(folder), *extra])
    return code, capsys.readouterr().out.splitlines()


# the case run
def test_case_meets_every_target(tmp_path, capsys):
    code, lines = run_main(signoff_folder(tmp_path / "run"), capsys)
    print("\n".join(lines))
    assert code == 0 and lines[-1] == "targets: pass"


def test_case_figures():
    figures = good_figures()
    assert figures["setup_d_fall_ncdff_1"] == 329.5
    assert figures["clock_to_q_setup_d_rise_dfrbp_1"] == 215.3
    # charge_fc_ncdff_1_idle, the mean of the two idle states, is another figure
    assert figures["charge_fc_ncdff_1_idle0"] == 1.5696
    rows = rows_by_name(figures)
    assert [row.target.name for row in targets.judge(figures)] == list(TARGET)
    assert rows["setup_d_fall"].ratio == pytest.approx(329.5 / 170.4)
    assert rows["idle_vdd_clk_charge"].kit == 22.792


def test_table_names_the_bench(tmp_path, capsys):
    _, lines = run_main(signoff_folder(tmp_path / "run"), capsys)
    header = lines.index(next(line for line in lines if line.split()[:2] == ["target", "bench"]))
    table = lines[header:header + 1 + len(targets.TARGETS)]
    for line, target in zip(table[1:], targets.TARGETS):
        assert line.split()[:3] == [target.name, f"({target.unit})", target.bench]
        assert line.split()[-1] == "met"
    assert "bench" in table[0].split()
    assert any(line.startswith("note: clock-to-Q") and "sg13g2_inv_1" in line for line in lines)


# a value just past each limit
@pytest.mark.parametrize("name", [t.name for t in targets.TARGETS if t.ratio])
@pytest.mark.parametrize("factor, met", [(1.001, False), (0.999, True)])
def test_ratio_limit(name, factor, met):
    target = TARGET[name]
    figures = good_figures()
    kit = targets.worst(target, "dfrbp_1", figures)
    for figure in targets.figure_names(target, "ncdff_1"):
        figures[figure] = target.limit * kit * factor
    rows = rows_by_name(figures)
    assert rows[name].met is met
    assert all(row.met for other, row in rows.items() if other != name)
    line, code = targets.verdict(list(rows.values()))
    assert (line, code) == (("targets: pass", 0) if met else (f"targets: missed: {name}", 1))


@pytest.mark.parametrize("value, met", [(2.001, False), (1.999, True)])
def test_idle_vdd_limit_is_absolute(value, met):
    figures = dict(good_figures(), vdd_charge_ncdff_1_idle1=value)
    assert rows_by_name(figures)["idle_vdd_charge"].met is met


def test_two_missed_rows_in_order():
    figures = dict(good_figures(), vdd_charge_ncdff_1_full=52.0, setup_d_fall_ncdff_1=350.0)
    line, code = targets.verdict(targets.judge(figures))
    assert (line, code) == ("targets: missed: setup_d_fall, toggle_vdd_charge", 1)


def test_missed_exits_1(tmp_path, capsys):
    folder = signoff_folder(tmp_path / "run", "paper_setup_hold", "clock_to_q_setup_d_fall_ncdff_1 = 301.7",
                       "clock_to_q_setup_d_fall_ncdff_1 = 313.3")
    code, lines = run_main(folder, capsys)
    assert code == 1 and lines[-1] == "targets: missed: clock_to_q_fall"


# the worst of two figures, in both orders
@pytest.mark.parametrize("name", WORST)
@pytest.mark.parametrize("cell", list(targets.CELLS))
@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_two(name, cell, first, second):
    target = TARGET[name]
    figures = good_figures()
    one, two = targets.figure_names(target, cell)
    figures[one], figures[two] = first, second
    assert targets.worst(target, cell, figures) == 3.0


@pytest.mark.parametrize("name", WORST)
@pytest.mark.parametrize("which", [0, 1])
def test_worse_state_misses(name, which):
    # either idle state alone past the limit misses the target
    target = TARGET[name]
    figures = good_figures()
    kit = targets.worst(target, "dfrbp_1", figures)
    past = target.limit * (kit if target.ratio else 1) * 1.001
    figures[targets.figure_names(target, "ncdff_1")[which]] = past
    assert rows_by_name(figures)[name].met is False


# missing and garbled input
def test_read_missing_figure():
    text = LOGS["power"].read_text()
    text = text.replace("vdd_charge_dfrbp_1_full = 51.06\n", "")
    with pytest.raises(TargetError, match="vdd_charge_dfrbp_1_full missing"):
        targets.read_figures(text, targets.needed("power"))


@pytest.mark.parametrize("line", ["clock_to_q_setup_d_fall_dfrbp_1 = 20x8.8",
                                  "clock_to_q_setup_d_fall_dfrbp_1 =",
                                  "clock_to_q_setup_d_fall_dfrbp_1 = 208.8 ps",
                                  "clock_to_q_setup_d_fall_dfrbp_1 = nan",
                                  "clock_to_q_setup_d_fall_dfrbp_1 = -inf"])
def test_read_garbled_figure(line):
    text = LOGS["paper_setup_hold"].read_text()
    text = text.replace("clock_to_q_setup_d_fall_dfrbp_1 = 208.8", line)
    with pytest.raises(TargetError, match="clock_to_q_setup_d_fall_dfrbp_1 garbled"):
        targets.read_figures(text, targets.needed("paper_setup_hold"))


@pytest.mark.parametrize("again", ["300.5", "301.0"])
def test_read_figure_printed_twice(again):
    text = LOGS["paper_setup_hold"].read_text()
    text += f"setup_d_rise_ncdff_1 = {again}\n"
    with pytest.raises(TargetError, match="setup_d_rise_ncdff_1 printed 2 times"):
        targets.read_figures(text, targets.needed("paper_setup_hold"))


@pytest.mark.parametrize("bench, old, new, match", [
    ("power", "charge_fc_ncdff_1_idle1 = 1.5676\n", "", "charge_fc_ncdff_1_idle1 missing"),
    ("power", "vdd_charge_ncdff_1_idle0 = 0.0196", "vdd_charge_ncdff_1_idle0 = 0.0l96",
     "vdd_charge_ncdff_1_idle0 garbled"),
    ("paper_setup_hold", "setup_d_rise_dfrbp_1 = 180.2",
     "setup_d_rise_dfrbp_1 = 180.2\nsetup_d_rise_dfrbp_1 = 180.2", "printed 2 times"),
    ("paper_setup_hold", "setup_d_rise_dfrbp_1 = 180.2", "setup_d_rise_dfrbp_1 = 0",
     "not positive"),
    ("power", "vdd_charge_ncdff_1_idle1 = 0.0186", "vdd_charge_ncdff_1_idle1 = -0.0186",
     "vdd_charge_ncdff_1_idle1 = -0.0186 fC, not positive"),
    ("paper_setup_hold", "clock_to_q_setup_d_rise_ncdff_1 = 290.1",
     "clock_to_q_setup_d_rise_ncdff_1 = 0", "not positive"),
])
def test_bad_log_exits_2(tmp_path, capsys, bench, old, new, match):
    code, lines = run_main(signoff_folder(tmp_path / "run", bench, old, new), capsys)
    assert code == 2 and lines[-1].startswith("targets: FAIL:") and match in lines[-1]


@pytest.mark.parametrize("bench", targets.BENCHES)
def test_missing_log_exits_2(tmp_path, capsys, bench):
    folder = signoff_folder(tmp_path / "run")
    targets.log_path(folder, bench, "typ").unlink()
    code, lines = run_main(folder, capsys)
    assert code == 2 and lines[-1].startswith(f"targets: FAIL: {bench}: ")
    assert "missing" in lines[-1]


def test_other_corner_missing_exits_2(tmp_path, capsys):
    code, lines = run_main(signoff_folder(tmp_path / "run"), capsys, "--corner", "slow")
    assert code == 2 and "spec/paper_setup_hold/slow/command.log missing" in lines[-1]


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_judge_non_finite(value):
    with pytest.raises(TargetError, match="setup_d_rise_ncdff_1"):
        targets.judge(dict(good_figures(), setup_d_rise_ncdff_1=value))


def test_judge_missing_figure():
    figures = good_figures()
    del figures["vdd_charge_dfrbp_1_full"]
    with pytest.raises(TargetError, match="vdd_charge_dfrbp_1_full missing"):
        targets.judge(figures)


def test_negative_setup_is_a_figure():
    # a setup may be negative, and then meets its ratio
    rows = rows_by_name(dict(good_figures(), setup_d_rise_ncdff_1=-20.0))
    assert rows["setup_d_rise"].met


# command line
def test_default_folders_are_the_last_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(targets, "LAST_RUN", tmp_path / "none")
    code, lines = targets.main([]), capsys.readouterr().out.splitlines()
    assert code == 2 and str(tmp_path / "none" / "spec" / "paper_setup_hold") in lines[-1]


def test_sim_folders(tmp_path, capsys, monkeypatch):
    # each sim folder holds its own bench only
    for bench in targets.BENCHES:
        folder = signoff_folder(tmp_path / f"dotgen.sim.{bench}")
        for other in targets.BENCHES:
            if other != bench:
                targets.log_path(folder, other, "typ").unlink()
    monkeypatch.setattr(targets, "SIGNOFF", tmp_path)
    code = targets.main(["--sim"])
    assert code == 0 and capsys.readouterr().out.splitlines()[-1] == "targets: pass"


def test_wrong_corner_fails():
    with pytest.raises(SystemExit) as exit:
        targets.main(["--corner", "nocorner"])
    assert exit.value.code == 2
