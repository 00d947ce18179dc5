# Capture bench test cases
#
# This script generated every .txt and .lib file beside it. Run it again from
# anywhere with `python3 tests/cases/study/capture/generate.py`. Each wave file
# holds the breakpoints of straight-line waveforms in the format of ngspice's
# wrdata with one time column, for the schedule of the capture bench at typ.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[3]))

from dotgen.study.capture import SEQUENCE, SETTLE, edge_time  # noqa: E402

VDD = 1.2
RAMP = 0.05  # ns, every edge in the cases
BUFFER = 0.05  # ns from an ideal edge to the pin
CLOCK_TO_Q = 0.5  # ns from the CLK edge at the pin to the middle of Q's ramp
# ns, the Liberty pulse of typ.lib before the active edge (low, or high for CLK_N)
SHORT = {"ncdff_1": 0.35, "ncdff_2": 0.30, "dgdffn_1": 0.25}


class Wave:
    """Breakpoints (ns, V) of a straight-line waveform."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, center, level, width=RAMP):
        start = center - width / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"ramp at {center} ns overlaps the point before")
        self.points += [(start, self.level), (start + width, level)]

    def pulse(self, start, stop, level, width=RAMP):
        """To level from start to stop (middles of the ramps), then back."""
        back = self.level
        self.ramp(start, level, width)
        self.ramp(stop, back, width)

    def value(self, t):
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return self.points[-1][1]


def write(name, columns, stop, folder=HERE):
    """columns: {cell short name: (clk, d, q)}."""
    waves = {}
    for short, (clk, d, q) in columns.items():
        waves[f"v(clk_{short})"], waves[f"v(d_{short})"], waves[f"v(q_{short})"] = clk, d, q
    times = sorted({round(t, 6) for wave in waves.values() for t, _ in wave.points
                    if t <= stop} | {stop})
    lines = [" time " + " ".join(waves)]
    for t in times:
        lines.append(f" {t * 1e-9:.9e} " + " ".join(f"{w.value(t):.6e}" for w in waves.values()))
    (folder / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}, {len(times)} rows")


# an ideal flop on the bench's schedule
def clock(steps, short, missing=(), short_extra=0.0, active="rise"):
    on, off = (VDD, 0.0) if active == "rise" else (0.0, VDD)
    clk = Wave(off)
    for k in range(len(steps)):
        if k in missing:
            continue
        clk.ramp(edge_time(k) + BUFFER, on)
        if k + 1 < len(steps) and steps[k + 1].change == "short":
            clk.ramp(edge_time(k + 1) + BUFFER - short - short_extra, off)
        else:
            clk.ramp(edge_time(k) + 2.5 + BUFFER, off)
    return clk


def data(steps, plateaus=None, glitch_peaks=None):
    """D at the pin; plateaus {edge: level in V} hold D there from 0.3 ns
    before the edge to 0.3 ns after it."""
    plateaus = plateaus or {}
    d = Wave(steps[0].value * VDD)
    for k, step in enumerate(steps):
        at = edge_time(k) + BUFFER
        if step.change == "low":
            d.ramp(at - 1.25, step.value * VDD)
        elif step.change in ("high", "short"):
            d.ramp(edge_time(k - 1) + BUFFER + 1.5, step.value * VDD)
        if k in plateaus:
            d.pulse(at - 0.3, at + 0.3, plateaus[k], 0.1)
        if step.glitch:
            offset, width = step.glitch
            peak = glitch_peaks[k] if glitch_peaks else 1.0
            level = peak * VDD if step.value == 0 else (1 - peak) * VDD
            d.pulse(at + offset, at + offset + width, level, min(RAMP, 0.8 * width))
    return d


def flop(steps, d, start=1, stuck=None, late=None, dips=None, skip=()):
    """Q of a flop that stores D at each active edge. stuck: a value Q keeps
    from edge 1 on; late: {edge: ns after the settle point at which Q enters
    the band}; dips: {edge: depth as a fraction of VDD, at the middle of the
    window}; skip: edges that store nothing."""
    q = Wave(start * VDD)
    late, dips = late or {}, dips or {}
    value = start
    for k in range(len(steps)):
        at = edge_time(k) + BUFFER
        target = round(d.value(at) / VDD)
        if stuck is not None and k >= 1:
            target = stuck
        if k not in skip and target != value:
            center = at + CLOCK_TO_Q
            if k in late:
                # the band is entered 90% of the way through the ramp
                center = at + SETTLE + late[k] - 0.4 * RAMP
            q.ramp(center, target * VDD)
            value = target
        if k in dips:
            middle = at + 3.0
            sign = 1 if value == 0 else -1
            q.pulse(middle - 0.1, middle + 0.1, value * VDD + sign * dips[k] * VDD, 0.1)
    return q


def stop(steps):
    return edge_time(len(steps)) - 0.5


def cell(steps=SEQUENCE, short="ncdff_1", clock_options=None, data_options=None, **flop_options):
    clock_options = dict(clock_options or {})
    if short.startswith("dg"):
        clock_options["active"] = "fall"
    clk = clock(steps, SHORT[short], **clock_options)
    d = data(steps, **(data_options or {}))
    return clk, d, flop(steps, d, **flop_options)


# Liberty cases
def liberty(name, voltage, cells, pulse=True):
    out = [f"library ({name}) {{", "  capacitive_load_unit (1,pf);", '  time_unit : "1ns";',
           '  voltage_unit : "1V";', '  leakage_power_unit : "1pW";',
           f"  nom_voltage : {voltage};", "  lu_table_template (pulse_3) {",
           "    variable_1 : constrained_pin_transition;",
           '    index_1 ("0.0186, 0.174, 0.6408");', "  }"]
    for cell_name, (pin, high, low) in cells.items():
        out += [f"  cell ({cell_name}) {{", f"    pin ({pin}) {{", "      clock : true;",
                '      direction : "input";']
        if pulse:
            out += ["      timing () {", f'        related_pin : "{pin}";',
                    "        timing_type : min_pulse_width;", "        rise_constraint (pulse_3) {",
                    f'          values ("{high}, {high + 0.1:.3f}, {high + 0.5:.3f}");',
                    "        }", "        fall_constraint (pulse_3) {",
                    f'          values ("{low}, {low + 0.1:.3f}, {low + 0.5:.3f}");',
                    "        }", "      }"]
        out += ["    }", "  }"]
    out.append("}")
    return "\n".join(out) + "\n"


def write_liberty():
    typ = {"dotgen_ncdff_1": ("CLK", 0.21, SHORT["ncdff_1"]),
           "dotgen_ncdff_2": ("CLK", 0.2, SHORT["ncdff_2"]),
           "dotgen_dgdffn_1": ("CLK_N", SHORT["dgdffn_1"], 0.4)}
    slow = {"dotgen_ncdff_1": ("CLK", 0.37, 0.57), "dotgen_ncdff_2": ("CLK", 0.33, 0.5),
            "dotgen_dgdffn_1": ("CLK_N", 0.45, 0.65)}
    (HERE / "typ.lib").write_text(liberty("case_typ", 1.2, typ))
    (HERE / "slow.lib").write_text(liberty("case_slow", 1.08, slow))
    (HERE / "no_pulse.lib").write_text(liberty("case_typ", 1.2, typ, pulse=False))
    print("wrote typ.lib, slow.lib, no_pulse.lib")


def main():
    end = stop(SEQUENCE)
    one = "ncdff_1"
    cases = {
        "good.txt": {one: cell()},
        "stuck.txt": {one: cell(stuck=0)},
        "late_in.txt": {one: cell(late={2: -0.01})},
        "late_out.txt": {one: cell(late={2: 0.01})},
        "dip_in.txt": {one: cell(dips={4: 0.09})},
        "dip_out.txt": {one: cell(dips={4: 0.11})},
        "d_in.txt": {one: cell(data_options={"plateaus": {6: 0.09 * VDD}})},
        "d_out.txt": {one: cell(data_options={"plateaus": {6: 0.11 * VDD}})},
        "d_wrong.txt": {one: cell(data_options={"plateaus": {6: VDD}})},
        "clk_missing.txt": {one: cell(clock_options={"missing": (7,)})},
        "short_in.txt": {one: cell(clock_options={"short_extra": 0.0009})},
        "short_out.txt": {one: cell(clock_options={"short_extra": 0.0011})},
        "shorter_in.txt": {one: cell(clock_options={"short_extra": -0.0009})},
        "shorter_out.txt": {one: cell(clock_options={"short_extra": -0.0011})},
        "short_missed.txt": {one: cell(skip=(12,))},
        "two_cells_ncdff_1.txt": {one: cell(dips={4: 0.2})},
        "two_cells_ncdff_2.txt": {"ncdff_2": cell(short="ncdff_2", skip=(2, 18))},
        "two_cells_swapped_ncdff_1.txt": {one: cell(skip=(2, 18))},
        "two_cells_swapped_ncdff_2.txt": {"ncdff_2": cell(short="ncdff_2", dips={4: 0.2})},
        "falling.txt": {"dgdffn_1": cell(short="dgdffn_1", skip=(5,))},
    }
    for name, columns in cases.items():
        write(name, columns, end)

    # garbled files from the good one
    good = (HERE / "good.txt").read_text().splitlines()
    rows = good[1:]
    words = rows[40].split()
    words[3] = "1.2x"
    (HERE / "garbled.txt").write_text("\n".join([good[0]] + rows[:40] + [" ".join(words)]
                                                + rows[41:]) + "\n")
    (HERE / "short_row.txt").write_text("\n".join([good[0]] + rows[:40] + [" ".join(words[:3])]
                                                  + rows[41:]) + "\n")
    (HERE / "header.txt").write_text("\n".join([good[0].replace("v(q_ncdff_1)", "v(q)")] + rows)
                                     + "\n")
    print("wrote garbled.txt, short_row.txt, header.txt")
    write_liberty()


if __name__ == "__main__":
    main()
