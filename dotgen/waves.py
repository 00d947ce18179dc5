# Waveform files of ngspice's wrdata

import math
from bisect import bisect_left, bisect_right
from pathlib import Path

from dotgen.ngspice import BenchError


def read_waves(path, names, rows):
    """Columns of a wrdata file as {name: list}, with 'time' first; BenchError
    unless the header holds exactly time and names and every one of rows rows
    holds finite numbers in rising time."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform file missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    expected = ["time"] + list(names)
    if not lines or lines[0].split() != expected:
        raise BenchError(f"{path}: header is not {' '.join(expected)}")
    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}:{number}: garbled row: {line.strip()[:80]}")
        for name, value in zip(expected, values):
            columns[name].append(value)
    if len(columns["time"]) != rows:
        raise BenchError(f"{path}: {len(columns['time'])} rows, ngspice wrote {rows}")
    times = columns["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not rise row by row")
    return columns


def crossing(times, values, level, direction, start, stop):
    """First time in [start, stop] at which values cross level in direction
    ('rise' or 'fall'), interpolated; None if they do not."""
    sign = 1 if direction == "rise" else -1
    for k in range(max(1, bisect_left(times, start)), len(times)):
        if times[k - 1] > stop:
            break
        a, b = sign * (values[k - 1] - level), sign * (values[k] - level)
        if a < 0 <= b:
            t = times[k - 1] + (times[k] - times[k - 1]) * (-a) / (b - a)
            if start <= t <= stop:
                return t
    return None


def value_at(times, values, t):
    """Value at time t, interpolated."""
    if not times[0] <= t <= times[-1]:
        raise BenchError(f"time {t * 1e9:.3f} ns outside the run")
    if len(times) == 1:
        return values[0]
    high = min(max(bisect_right(times, t), 1), len(times) - 1)
    low = high - 1
    return values[low] + (values[high] - values[low]) * (t - times[low]) / (times[high] - times[low])
