# ngspice runner

import os

import pytest

from dotgen import ngspice
from dotgen.ngspice import BenchError


@pytest.mark.parametrize("text, count", [
    ("rows = 3.000000e+00\n", 3),
    ("No. of Data Rows : 7\n  rows =  7\n", 7),
])
def test_rows_read(text, count):
    assert ngspice.rows(text) == count


@pytest.mark.parametrize("text, message", [
    ("No. of Data Rows : 7\n", "no single line"),
    ("rows = 7\nrows = 7\n", "no single line"),
    ("rows = 7x\n", "garbled"),
    ("rows = 6.5\n", "not a count"),
    ("rows = 0\n", "not a count"),
])
def test_bad_rows_fail(text, message):
    with pytest.raises(BenchError, match=message):
        ngspice.rows(text)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small",
    "Error: no such vector v(q)", " .meas tran q find v(q) at=1n failed!"])
def test_error_lines_found(line):
    assert ngspice.errors(f"Circuit: a\n{line}\nrows = 2\n") == [line.strip()]


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    """An ngspice on PATH that prints text, spends a little CPU and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    (folder / "output.txt").write_text(text)
    script.write_text(f"#!/bin/sh\ni=0\nwhile [ $i -lt 20000 ]; do i=$((i+1)); done\n"
                      f"echo init=${{SPICE_USERINIT_DIR:-none}}\n"
                      f"cat '{folder / 'output.txt'}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "elsewhere"))


def test_run_writes_its_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: a\nrows = 4\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "wave.txt").write_text("old\n")
    found = ngspice.run(folder, "A deck\n.end\n", "test", files=("wave.txt",))
    assert (folder / "deck.sp").read_text() == "A deck\n.end\n"
    init = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set rndseed=1" in init
    assert not (folder / "wave.txt").exists()
    assert found.rows() == 4 and found.log == (folder / "run.log").read_text()
    # the start-up file of the run folder, never signoff's
    assert "init=none" in found.log
    assert found.cpu > 0 and found.wall >= found.cpu * 0.5


@pytest.mark.parametrize("text, code, message", [
    ("Circuit: a\nrows = 4\n", 1, "exited with 1"),
    ("Circuit: a\nError: unknown subckt: xdut\n", 0, "ngspice reported: Error: unknown subckt"),
])
def test_failed_run_fails(tmp_path, monkeypatch, text, code, message):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(BenchError, match=message):
        ngspice.run(tmp_path / "run", "A deck\n", "test")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not installed"):
        ngspice.run(tmp_path / "run", "A deck\n", "test")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="kit file missing"):
        ngspice.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        ngspice.kit_root()
