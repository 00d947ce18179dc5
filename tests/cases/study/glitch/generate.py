# Glitch bench test cases
#
# This script generated every .txt file beside it, with the waveform helpers
# of the capture cases' generator. Run it again from anywhere with
# `python3 tests/cases/study/glitch/generate.py`. Each file holds the
# breakpoints of straight-line waveforms in the format of ngspice's wrdata
# with one time column, for the schedule of the glitch bench at typ.

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[3]))

from dotgen.circuits.function import FUNCTIONS  # noqa: E402
from dotgen.study.glitch import SEQUENCE, sequence  # noqa: E402

spec = importlib.util.spec_from_file_location("capture_cases",
                                              HERE.parent / "capture" / "generate.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

VDD = cases.VDD

# peak of each glitch at the pin as a fraction of VDD; the 50 ps ones are
# filtered by the buffer, each to its own height
GLITCH_EDGES = [k for k, step in enumerate(SEQUENCE) if step.glitch]


def peaks(fifty):
    """{edge: peak}, with the 50 ps glitches' peaks in the order given."""
    found, narrow = {}, iter(fifty)
    for k in GLITCH_EDGES:
        found[k] = next(narrow) if SEQUENCE[k].glitch[1] == 0.05 else 1.0
    return found


LEAST_SECOND = peaks([0.3, 0.2, 0.25, 0.35, 0.3, 0.4])
LEAST_LAST = peaks([0.5, 0.45, 0.4, 0.35, 0.3, 0.25])


def flop(d, flips=(), bumps=None, skip=()):
    """Q of a flop that stores D at each active edge, with a false capture
    at each edge in flips (Q takes the other value until the next edge
    restores it), a bump {edge: height as a fraction of VDD} 1.5 ns after
    the edge, and nothing stored at the edges in skip."""
    q = cases.Wave(VDD)
    bumps = bumps or {}
    value = 1
    edge_time = cases.edge_time
    for k in range(len(SEQUENCE)):
        at = edge_time(k) + cases.BUFFER
        target = round(d.value(at) / VDD)
        if k in flips:
            target = 1 - target
        if k not in skip and target != value:
            q.ramp(at + cases.CLOCK_TO_Q, target * VDD)
            value = target
        if k in bumps:
            sign = 1 if value == 0 else -1
            q.pulse(at + 1.4, at + 1.6, value * VDD + sign * bumps[k] * VDD, 0.1)
    return q


def cell(glitch_peaks=LEAST_SECOND, **options):
    clk = cases.clock(SEQUENCE, 0.0)
    d = cases.data(SEQUENCE, glitch_peaks=glitch_peaks)
    return clk, d, flop(d, **options)


# the gated latch: its closed phase follows each closing edge of GATE. Its
# writes are the real changes before edges 12 and 23 (numbers 0 and 1), the
# pulse in the open phase before edge 24 (2 and 3), the change before edge
# 25 (4) and the pulse before edge 26 (5 and 6).
LATCH_SEQUENCE = sequence(FUNCTIONS["latch_high"])
LATCH_PEAKS = {**LEAST_SECOND, 24: 1.0, 26: 1.0}


def latch_cell(**options):
    clk = cases.clock(LATCH_SEQUENCE, 0.0, active="fall")
    d = cases.data(LATCH_SEQUENCE, glitch_peaks=LATCH_PEAKS)
    q, _, _ = cases.latch(clk, d, inner=False, **options)
    return clk, d, q


def glitch_time(k):
    """Middle of the rising ramp of the glitch after edge k at the pin, ns."""
    offset, _ = LATCH_SEQUENCE[k].glitch
    return cases.edge_time(k) + cases.BUFFER + offset


def main():
    end = cases.stop(SEQUENCE)
    one = "ncdff_1"
    table = {
        "good.txt": {one: cell()},
        "one_false.txt": {one: cell(flips=(5,))},
        "two_false.txt": {one: cell(flips=(5, 17))},
        "quiet_false.txt": {one: cell(bumps={11: 0.2})},
        "bump_in.txt": {one: cell(bumps={7: 0.09})},
        "bump_out.txt": {one: cell(bumps={7: 0.11})},
        "first_missed.txt": {one: cell(skip=(0, 1))},
        "change_missed.txt": {one: cell(skip=(12,))},
        "back_missed.txt": {one: cell(skip=(23,))},
        "two_cells_ncdff_1.txt": {one: cell(flips=(5,))},
        "two_cells_ncdff_2.txt": {"ncdff_2": cell(glitch_peaks=LEAST_LAST, flips=(5, 17))},
        "two_cells_swapped_ncdff_1.txt": {one: cell(glitch_peaks=LEAST_LAST, flips=(5, 17))},
        "two_cells_swapped_ncdff_2.txt": {"ncdff_2": cell(flips=(5,))},
    }
    for name, columns in table.items():
        cases.write(name, columns, end, HERE)

    # the latch; a false capture turns Q over 0.6 ns after a glitch after
    # edges 5 and 17, and the open phase restores it
    latch_end = cases.stop(LATCH_SEQUENCE)
    latch_one = "gdlhq_1"
    latch_table = {
        "latch_good.txt": latch_cell(),
        "latch_one_false.txt": latch_cell(flips=(glitch_time(5) + 0.6,)),
        "latch_two_false.txt": latch_cell(flips=(glitch_time(5) + 0.6, glitch_time(17) + 0.6)),
        "latch_open_kept.txt": latch_cell(keep=(2,)),
        "latch_open_in.txt": latch_cell(swing={2: 0.51, 5: 0.51}),
        "latch_open_out.txt": latch_cell(swing={2: 0.49}),
        "latch_open_out_one.txt": latch_cell(swing={5: 0.49}),
        "latch_open_off.txt": latch_cell(swing={2: 0.0, 5: 0.0}),
        "latch_low_level.txt": latch_cell(open_level=0),
    }
    for name, columns in latch_table.items():
        cases.write(name, {latch_one: columns}, latch_end, HERE)

    # a garbled file from the good one
    good = (HERE / "good.txt").read_text().splitlines()
    words = good[50].split()
    words[2] = "nan"
    (HERE / "garbled.txt").write_text("\n".join(good[:50] + [" ".join(words)] + good[51:]) + "\n")
    print("wrote garbled.txt")


if __name__ == "__main__":
    main()
