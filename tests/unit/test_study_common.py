# Study bench helper tests

import re
import subprocess

import pytest

from dotgen import ROOT
from dotgen.study import (StudyError, corner_param, drawn_cells, instance, kit_cell, need,
                          read_figures, run_corner, run_folder)

CASES = ROOT / "tests" / "cases" / "study" / "common"
NETS = {"Q": "q", "CLK": "ck", "D": "d", "VDD": "vdd", "VSS": "0"}


def test_figures_read():
    figures = read_figures(CASES / "run_good.txt")
    print(f"  read {figures}")
    assert figures == {"qend": pytest.approx(6.980667e-08), "errors": 0.0, "tnom": 27.0}


@pytest.mark.parametrize("case, words", [("run_twice.txt", "printed twice"),
                                         ("run_same_twice.txt", "printed twice"),
                                         ("run_garbled.txt", "errors is not a number: zero"),
                                         ("run_nan.txt", "not finite"),
                                         ("absent.txt", "missing")])
def test_bad_run_log_fails(case, words):
    with pytest.raises(StudyError, match=words):
        read_figures(CASES / case)


def test_missing_figure_fails():
    with pytest.raises(StudyError, match="errors is missing"):
        need({"qend": 1.0}, "errors", "capture")


def test_drawn_cells_in_file_order():
    cells = drawn_cells(CASES / "cells_two.toml")
    print(f"  drawn {cells}")
    assert [c.name for c in cells] == ["dotgen_ncdff_1"]
    assert cells[0].ports == ("Q", "CLK", "D", "VDD", "VSS")
    assert cells[0].gated and cells[0].short == "ncdff_1"


def test_no_drawn_cell_fails():
    with pytest.raises(StudyError, match="no cell is drawn"):
        drawn_cells(CASES / "cells_none.toml")


def test_instance_ties_reset_and_names_q_n():
    line = instance("k", kit_cell("sg13g2_dfrbp_1"), NETS)
    print(f"  {line}")
    assert line == "Xk q qn_k ck d vdd vdd 0 sg13g2_dfrbp_1"


def test_instance_without_a_net_fails():
    nets = dict(NETS)
    del nets["D"]
    with pytest.raises(StudyError, match="port D"):
        instance("a", kit_cell("sg13g2_dfrbpq_1"), nets)


@pytest.mark.parametrize("vdd, expected", [(1.20, 355e-12), (1.08, 570e-12), (1.32, -1)])
def test_corner_param_picks_by_vdd(tmp_path, vdd, expected):
    line = corner_param("low_pulse", {"typ": 355e-12, "slow": 570e-12})
    deck = tmp_path / "param.sp"
    deck.write_text(f"corner parameter\n.param vdd = {vdd}\n{line}\n"
                    "V1 a 0 {low_pulse}\nR1 a 0 1\n"
                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, stdin=subprocess.DEVNULL)
    print(f"  {line}\n  vdd {vdd}: {done.stdout.strip().splitlines()[-1]}")
    value = float(re.search(r"v\(a\) = (\S+)", done.stdout).group(1))
    assert value == pytest.approx(expected)


def test_run_folder_and_corner_must_be_set(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(StudyError, match="SIGNOFF_DIR"):
        run_folder()
    with pytest.raises(StudyError, match="SIGNOFF_CORNER"):
        run_corner()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert run_folder() == tmp_path and run_corner() == "slow"
