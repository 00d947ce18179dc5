"""Stage timer tests."""

import re
import subprocess
import sys

LINE = re.compile(r"^stage (\S+): wall (\d+\.\d) s, CPU (\d+\.\d) s$", re.M)


def stage(*args):
    return subprocess.run(
        [sys.executable, "-m", "dotgen.stage", *args],
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )


def test_passing_command():
    result = stage("ok", "--", sys.executable, "-c", "print('hello')")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "hello"
    match = LINE.search(result.stdout)
    assert match and match.group(1) == "ok"


def test_cpu_of_children_counted():
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"
    result = stage("burn", "--", sys.executable, "-c", burn)
    assert result.returncode == 0
    match = LINE.search(result.stdout)
    assert match and float(match.group(3)) >= 0.2


def test_failing_command_passes_exit_code():
    result = stage("bad", "--", sys.executable, "-c", "raise SystemExit(3)")
    assert result.returncode == 3
    match = LINE.search(result.stdout)
    assert match and match.group(1) == "bad"


def test_missing_command():
    result = stage("gone", "--", "dotgen-no-such-command")
    assert result.returncode == 127
    assert "command not found: dotgen-no-such-command" in result.stderr
    assert not LINE.search(result.stdout)


def test_no_command_given():
    for args in (["empty", "--"], ["empty"], []):
        result = stage(*args)
        assert result.returncode == 2
        assert "usage:" in result.stderr
