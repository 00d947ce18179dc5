# Glitch bench

import math

from dotgen.study import CORNER_VDD, StudyError
from dotgen.study.capture import (MAX_STEP, RAIL, SETTLE, Step, active_edges, bench_deck,
                                  check_steps, clocking, data_at_edges, edge_time, holds,
                                  interpolate, run_waves, window_ends)
from dotgen.study.runs import Job, run_jobs

NAME = "glitch"
WAVE_FILE = "glitch.txt"

# D pulses at the buffer's input, ns after the capturing edge
WIDTHS = (0.05, 0.15, 0.40)
OFFSETS = (0.25, 1.1, 1.9)

# the widest pulse, half a nanosecond into a latch's open phase, ns before
# the closing edge
OPEN_PULSE = (-2.0, WIDTHS[-1])


def glitches():
    return [(offset, width) for offset in OFFSETS for width in WIDTHS]


def sequence(function=None):
    """First and capture edges, then a glitch in the phase after each of nine
    edges with Q = 0, a quiet edge and a real change to 1, the same with
    Q = 1 and a real change back to 0. The phase after a latch's capturing
    edge is its closed phase; a latch then takes the widest pulse in its
    open phase with Q = 0, a real change to 1, and the pulse with Q = 1."""
    steps = [Step(0, "first"), Step(0, "hold")]
    for value in (0, 1):
        steps += [Step(value, "hold", glitch) for glitch in glitches()]
        steps += [Step(value, "hold"), Step(1 - value, "low")]
    if function is not None and function.kind == "latch":
        steps += [Step(0, "hold", OPEN_PULSE), Step(1, "low"), Step(1, "hold", OPEN_PULSE)]
    return steps


SEQUENCE = sequence()


def cell_sequence(cells):
    """The one sequence of the cells of a deck."""
    found = {tuple(sequence(cell.function)) for cell in cells}
    if len(found) != 1:
        raise StudyError(f"{' '.join(cell.name for cell in cells)} need sequences of their "
                         f"own, so they cannot share a deck")
    return list(found.pop())


def deck(cells, libraries=None, max_step=MAX_STEP):
    for cell in cells:
        clocking(cell)
    return bench_deck("Glitches on D of every drawn sequential cell at 200 MHz",
                      cell_sequence(cells), cells, WAVE_FILE, libraries, max_step)


# analysis
def leaves(times, values, level, vdd, start, stop):
    """Whether values go from within RAIL of VDD of the rail of level to
    outside it between start and stop."""
    target = level * vdd
    samples = [interpolate(times, values, start)]
    samples += [v for t, v in zip(times, values) if start < t < stop]
    samples.append(interpolate(times, values, stop))
    inside = [abs(v - target) <= RAIL * vdd for v in samples]
    return any(a and not b for a, b in zip(inside, inside[1:]))


def false_captures(wave, steps, clock, vdd, label):
    """Edges with a glitch in the phase after them, or a quiet edge after
    such an edge, in whose window Q leaves its value, and edges after a
    pulse in a latch's open phase at which Q has not come back to its value;
    StudyError when Q misses the first capture or a real change, since the
    bench then cannot show anything. A glitch's window runs to the settle
    point after the following edge, so that a value captured there is
    counted with it."""
    check_steps(steps)
    edges = active_edges(wave, steps, clock, vdd, label)
    expected = data_at_edges(wave, steps, edges, vdd, label)
    times, q = wave["time"], wave["q"]
    ends = window_ends(wave, edges, clock, vdd, label)
    found = []
    previous_end = None
    for k, step in enumerate(steps):
        if step.change == "first":
            continue
        settle = edges[k] + SETTLE * 1e-9

        # A pulse in the open phase may move Q, since the latch is
        # transparent then; only a value kept past the closing edge counts.
        # A slow corner's D to Q delay can keep the pulse off Q altogether.
        if step.passes:
            if not settle < ends[k] or not holds(times, q, expected[k], vdd, settle, ends[k]):
                found.append(k)
            previous_end = ends[k]
            continue

        after_glitch = k > 0 and steps[k - 1].after
        if step.glitch is None and not after_glitch:
            if not settle < ends[k] or not holds(times, q, expected[k], vdd, settle, ends[k]):
                what = "first capture" if k == 1 else "real change"
                raise StudyError(f"{label}: Q missed the {what} to {expected[k]} at edge {k} "
                                 f"({edges[k] * 1e9:.3f} ns), so the bench cannot show a "
                                 f"false capture")
            previous_end = ends[k]
            continue
        if step.glitch is not None:
            if k + 1 >= len(steps):
                raise StudyError(f"{label}: the glitch after edge {k} has no edge after it")
            end = edges[k + 1] + SETTLE * 1e-9
        else:
            end = ends[k]
        start = previous_end if previous_end is not None else settle
        if leaves(times, q, expected[k], vdd, start, end):
            found.append(k)
        previous_end = end
    return found


def swings(wave, steps, vdd):
    """{width: least excursion of D at the pin towards the glitch's rail, as a
    fraction of VDD}, over the glitches of each width after the edge."""
    times, d = wave["time"], wave["d"]
    least = {}
    for k, step in enumerate(steps):
        if not step.after:
            continue
        offset, width = step.glitch
        start = (edge_time(k) + offset) * 1e-9
        stop = (edge_time(k + 1)) * 1e-9
        inside = [v for t, v in zip(times, d) if start <= t <= stop]
        inside.append(interpolate(times, d, start))
        peak = max(inside) if step.value == 0 else vdd - min(inside)
        least[width] = min(least.get(width, math.inf), peak / vdd)
    return least


def open_swing(wave, steps, edges, vdd):
    """Least excursion of Q towards the other rail, as a fraction of VDD,
    over the pulses in a latch's open phase; None without such a pulse."""
    times, q = wave["time"], wave["q"]
    least = None
    for k, step in enumerate(steps):
        if not step.passes:
            continue
        start = (edge_time(k) + step.glitch[0]) * 1e-9
        inside = [v for t, v in zip(times, q) if start <= t <= edges[k]]
        inside.append(interpolate(times, q, start))
        peak = max(inside) if step.value == 0 else vdd - min(inside)
        least = peak / vdd if least is None else min(least, peak / vdd)
    return least


def glitch_figures(waves, cells, vdd):
    """Figures of a glitch run, each cell on the sequence of its function."""
    figures = {"false_captures": 0}
    for cell in cells:
        clock = clocking(cell)
        steps = sequence(cell.function)
        wave = waves[cell.name]
        found = false_captures(wave, steps, clock, vdd, cell.name)
        figures["false_captures"] += len(found)
        figures[f"false_captures_{cell.short}"] = len(found)
        for width, swing in sorted(swings(wave, steps, vdd).items()):
            figures[f"least_swing_{width * 1e3:.0f}ps_{cell.short}"] = swing
        swing = open_swing(wave, steps, active_edges(wave, steps, clock, vdd, cell.name), vdd)
        if swing is not None:
            figures[f"least_open_swing_q_{cell.short}"] = swing
    return figures


def run(setting, cells):
    """One run a cell at signoff's corner; the figures of every cell."""
    for cell in cells:
        clocking(cell)
    runs = run_jobs(NAME, setting, [Job(cell.name, deck([cell])) for cell in cells])
    waves = run_waves(runs, cells, WAVE_FILE)
    return glitch_figures(waves, cells, CORNER_VDD[setting.corner])
