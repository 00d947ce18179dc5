# Cell list and parallel runs of the study benches

import pytest

from dotgen import ROOT, ngspice
from dotgen.ngspice import BenchError, Run
from dotgen.study import StudyError
from dotgen.study.runs import (Job, Setting, listed_cells, run_jobs, signoff_setting,
                               with_includes, write_cell_list)

CELLS_TWO = ROOT / "tests" / "cases" / "study" / "power" / "cells_two.toml"
TWO = ["dotgen_ncdff_1", "dotgen_ncdff_2"]


def setting(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt a\n.ends\n")
    return Setting(tmp_path / "run", "typ", header, netlist)


# cell list
@pytest.mark.parametrize("names", [TWO, TWO[::-1], TWO[1:]])
def test_listed_cells_in_list_order(tmp_path, names):
    path = tmp_path / "cells"
    path.write_text("".join(f"{name}\n" for name in names) + "\n")
    assert [cell.name for cell in listed_cells(path, CELLS_TWO)] == names


@pytest.mark.parametrize("text, message", [
    (None, "cell list missing"),
    ("", "no cell listed"),
    ("\n  \n", "no cell listed"),
    ("dotgen_ncdff_1\ndotgen_ncdff_1\n", "listed twice: dotgen_ncdff_1"),
    ("dotgen_ncdff_1\ndotgen_ncdffr_1\n", "not a drawn cell: dotgen_ncdffr_1"),
])
def test_bad_cell_list_fails(tmp_path, text, message):
    path = tmp_path / "cells"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=message):
        listed_cells(path, CELLS_TWO)


def test_cell_list_written(tmp_path):
    path = tmp_path / "study" / "cells"
    write_cell_list([], path, CELLS_TWO)
    assert path.read_text() == "dotgen_ncdff_1\ndotgen_ncdff_2\n"
    write_cell_list(["dotgen_ncdff_2"], path, CELLS_TWO)
    assert [cell.name for cell in listed_cells(path, CELLS_TWO)] == ["dotgen_ncdff_2"]
    with pytest.raises(StudyError, match="not a drawn cell: nokit_cell"):
        write_cell_list(["nokit_cell"], path, CELLS_TWO)
    assert path.read_text() == "dotgen_ncdff_2\n"


# signoff's setting
def test_setting_from_signoff(tmp_path, monkeypatch):
    given = setting(tmp_path)
    given.folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(given.folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given.netlist))
    assert signoff_setting() == Setting(given.folder, "slow", given.header, given.netlist)

    # a missing file fails
    given.netlist.unlink()
    with pytest.raises(StudyError, match="SIGNOFF_NETLIST is not set to a file"):
        signoff_setting()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(StudyError, match="SIGNOFF_HEADER is not set to a file"):
        signoff_setting()


def test_includes_follow_the_title(tmp_path):
    given = setting(tmp_path)
    lines = with_includes("A title\n* sources\nV1 a 0 1\n.end\n", given).splitlines()
    assert lines[0] == "A title"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{given.header}"', f'.include "{given.netlist}"']
    assert lines.index(includes[1]) < lines.index("V1 a 0 1")


# parallel runs
def fake_run(calls, failing=()):
    def run(folder, deck, label, kit=None, files=()):
        calls.append((folder.name, deck))
        if folder.name in failing:
            raise BenchError(f"{label}: ngspice exited with 1")
        return Run(folder, f"log of {folder.name}", 2.0, 3.0)
    return run


def test_each_job_runs_in_its_own_folder(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(calls))
    monkeypatch.setattr(ngspice, "kit_root", lambda: tmp_path)
    given = setting(tmp_path)
    found = run_jobs("bench", given, [Job("b", "B deck\nV1\n"), Job("a", "A deck\nV2\n")],
                     workers=2)
    assert list(found) == ["b", "a"]
    assert found["a"].folder == given.folder / "a" and found["a"].log == "log of a"
    decks = dict(calls)
    assert decks["b"] == with_includes("B deck\nV1\n", given)
    assert "run a: CPU 2.0 s, wall 3.0 s" in capsys.readouterr().out


def test_jobs_without_signoff_files(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(calls))
    monkeypatch.setattr(ngspice, "kit_root", lambda: tmp_path)
    run_jobs("keeper", setting(tmp_path), [Job("p1", "P deck\n")], include=False)
    assert calls == [("p1", "P deck\n")]


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch, order):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(calls, failing={"b"}))
    monkeypatch.setattr(ngspice, "kit_root", lambda: tmp_path)
    with pytest.raises(StudyError, match="bench b: ngspice exited with 1"):
        run_jobs("bench", setting(tmp_path), [Job(name, "deck\n") for name in order])


@pytest.mark.parametrize("jobs", [[], [Job("a", "x\n"), Job("a", "y\n")]])
def test_jobs_need_names_of_their_own(tmp_path, monkeypatch, jobs):
    monkeypatch.setattr(ngspice, "kit_root", lambda: tmp_path)
    with pytest.raises(StudyError, match="names of their own"):
        run_jobs("bench", setting(tmp_path), jobs)

