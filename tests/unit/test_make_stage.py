# Test folder stage of the Makefile

import shutil
import subprocess

import pytest

from dotgen import ROOT


def stage(folder):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval",
                           f"probe: ; @$(call pytest_stage,probe,{folder})", "probe"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def test_missing_folder_fails(tmp_path):
    code, output = stage(tmp_path / "none")
    assert code != 0
    assert "no test files" in output


def test_folder_without_test_files_fails(tmp_path):
    (tmp_path / "helper.py").write_text("VALUE = 1\n")
    code, output = stage(tmp_path)
    assert code != 0
    assert "no test files" in output


def test_failing_test_fails_the_stage(tmp_path):
    (tmp_path / "test_probe.py").write_text("def test_probe():\n    assert False\n")
    code, output = stage(tmp_path)
    assert code != 0
    assert "1 failed" in output


def test_passing_test_passes_the_stage(tmp_path):
    (tmp_path / "test_probe.py").write_text("def test_probe():\n    assert True\n")
    code, output = stage(tmp_path)
    assert code == 0
    assert "1 passed" in output
