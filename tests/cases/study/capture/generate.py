# Capture bench test cases
#
# This script generated every .txt, .lib and .spice file beside it. Run it
# again from anywhere with `python3 tests/cases/study/capture/generate.py`.
# Each wave file holds the breakpoints of straight-line waveforms in the
# format of ngspice's wrdata with one time column, for the schedule of the
# capture bench at typ. A latch's file adds its storage node and latch gate.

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
SHORT = {"ncdff_1": 0.35, "ncdff_2": 0.30, "dgdffn_1": 0.25, "gdlhq_1": 0.30}
# inner nets of the gated latch's netlist cases
PROBES = ("m1", "ckg")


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
    """columns: {cell short name: (clk, d, q)}, or (clk, d, q, storage, gate)
    for a latch."""
    waves = {}
    for short, (clk, d, q, *inner) in columns.items():
        waves[f"v(clk_{short})"], waves[f"v(d_{short})"], waves[f"v(q_{short})"] = clk, d, q
        for net, wave in zip(PROBES, inner):
            waves[f"v(xcell_{short}.{net})"] = wave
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


# an ideal gated latch on the bench's schedule
D_TO_Q = 0.3  # ns from a change of D or an opening edge to the middle of Q's ramp
STORAGE = 0.15  # ns from it to the middle of the storage node's ramp
GATE_RISE = 0.05  # ns from it to the middle of the latch gate's rise
MARGIN = 0.15  # ns from the storage node's full swing to the middle of the gate's fall
CLOSE_AFTER_EDGE = 0.06  # ns from the closing edge to the gate's fall, without self-closing


def changes(wave):
    """(middle, level as 0 or 1) of each ramp of a wave that crosses VDD/2."""
    found = []
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            found.append((t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0), int(v1 > VDD / 2)))
    return found


def latch(clk, d, open_level=1, margins=None, no_close=(), stall=None, keep=(), swing=None,
          flips=(), inner=True):
    """(q, storage, gate) of a gated latch that passes D while clk is at
    open_level and closes itself once Q equals D. Each write is numbered in
    time order; margins {write: ns} replaces MARGIN, no_close lists writes
    whose gate falls only after the next closing edge, stall {write: level
    as a fraction of VDD} stops the storage node there for good, keep lists
    writes after which the latch does not follow D back until it closes,
    swing {write: fraction} takes Q only that far towards its new rail, and
    at each time (ns) in flips Q and the storage node take the other value,
    which a later write puts right. Without inner, the storage node and
    the gate stay flat."""
    margins, swing = margins or {}, swing or {}
    clock_changes = changes(clk)
    events = sorted([(t, "clk", v) for t, v in clock_changes]
                    + [(t, "d", v) for t, v in changes(d)]
                    + [(t, "flip", None) for t in flips])
    level = {"clk": round(clk.points[0][1] / VDD), "d": round(d.points[0][1] / VDD)}
    value = level["d"]
    q, storage, gate = Wave(value * VDD), Wave((1 - value) * VDD), Wave(0.0)
    writes = 0
    kept = False
    for t, pin, new in events:
        if pin == "flip":
            value = 1 - value
            q.ramp(t, value * VDD)
            if inner:
                storage.ramp(t, (1 - value) * VDD)
            continue
        level[pin] = new
        if pin == "clk" and new != open_level:
            kept = False
        if level["clk"] != open_level or level["d"] == value or kept:
            continue
        value = level["d"]
        target = (1 - value) * VDD
        stalled = (stall or {}).get(writes)
        if inner:
            storage.ramp(t + STORAGE, target if stalled is None else stalled * VDD)
        full = t + STORAGE + 0.4 * RAMP
        if writes in no_close:
            closing = min(c for c, v in clock_changes if c > t and v != open_level)
            fall = closing + CLOSE_AFTER_EDGE
        else:
            fall = full + margins.get(writes, MARGIN)
        if inner:
            gate.pulse(t + GATE_RISE, fall, VDD)
        old = 1 - value
        q.ramp(t + D_TO_Q, (old + (value - old) * swing.get(writes, 1.0)) * VDD)
        kept = writes in keep
        writes += 1
    return q, storage, gate


def latch_cell(steps=SEQUENCE, short="gdlhq_1", clock_options=None, data_options=None,
               **latch_options):
    clk = clock(steps, SHORT[short], active="fall", **(clock_options or {}))
    d = data(steps, **(data_options or {}))
    return (clk, d, *latch(clk, d, **latch_options))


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
           "dotgen_dgdffn_1": ("CLK_N", SHORT["dgdffn_1"], 0.4),
           "dotgen_gdlhq_1": ("GATE", SHORT["gdlhq_1"], 0.45)}
    slow = {"dotgen_ncdff_1": ("CLK", 0.37, 0.57), "dotgen_ncdff_2": ("CLK", 0.33, 0.5),
            "dotgen_dgdffn_1": ("CLK_N", 0.45, 0.65), "dotgen_gdlhq_1": ("GATE", 0.42, 0.61)}
    (HERE / "typ.lib").write_text(liberty("case_typ", 1.2, typ))
    (HERE / "slow.lib").write_text(liberty("case_slow", 1.08, slow))
    (HERE / "no_pulse.lib").write_text(liberty("case_typ", 1.2, typ, pulse=False))

    # the latch's high pulse left out, its low one kept
    text = liberty("case_slow", 1.08, slow)
    cell = text.index("cell (dotgen_gdlhq_1)")
    start = text.index("        rise_constraint (pulse_3) {", cell)
    end = text.index("        fall_constraint", start)
    (HERE / "no_high_pulse.lib").write_text(text[:start] + text[end:])
    print("wrote typ.lib, slow.lib, no_pulse.lib, no_high_pulse.lib")


# netlists of the gated latch in the form of signoff's extraction, with the
# inverter of D on db and the latch's transmission gate from db to m1, opened
# by ckg; the NMOS of the gate in two fingers
LATCH_DEVICES = """X0 db D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X1 db D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X2 ckgb D xa VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xa m1 xn VSS sg13_lv_nmos w=0.6u l=0.13u
X4 ckgb db xb VSS sg13_lv_nmos w=0.6u l=0.13u
X5 xb Q xn VSS sg13_lv_nmos w=0.6u l=0.13u
X6 xn GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 ckgb GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 xp D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X9 xp m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X10 ckgb db xp VDD sg13_lv_pmos w=0.3u l=0.13u
X11 ckgb Q xp VDD sg13_lv_pmos w=0.3u l=0.13u
X12 ckg ckgb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X13 ckg ckgb VSS VSS sg13_lv_nmos w=0.45u l=0.13u
X14 m1 ckg db VSS sg13_lv_nmos w=0.225u l=0.13u
X15 db ckg m1 VSS sg13_lv_nmos w=0.225u l=0.13u
X16 m1 ckgb db VDD sg13_lv_pmos w=0.6u l=0.13u
X17 m2 m1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X18 m2 m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X19 mfp m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X20 m1 ckg mfp VDD sg13_lv_pmos w=0.3u l=0.13u
X21 m1 ckgb mfn VSS sg13_lv_nmos w=0.3u l=0.13u
X22 mfn m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X23 Q m1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X24 Q m1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 GATE ckg 2.1e-17
Cw1 m1 VSS 3.4e-16
"""


def netlist(devices, name="dotgen_gdlhq_1"):
    return (f"* {name}, extracted by Magic\n.subckt {name} Q D GATE VDD VSS\n{devices}.ends\n"
            "\n.subckt sg13g2_buf_2 X A VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
            ".ends\n")


def write_netlists():
    lines = LATCH_DEVICES.splitlines(keepends=True)
    cases = {
        "latch_good.spice": netlist(LATCH_DEVICES),
        # the NMOS fingers of the transmission gate gone
        "latch_no_gate.spice": netlist("".join(line for line in lines
                                               if not line.startswith(("X14 ", "X15 ")))),
        # a second transmission gate on db, to another node
        "latch_two_gates.spice": netlist(LATCH_DEVICES + "X25 m3 ckg db VSS sg13_lv_nmos "
                                         "w=0.3u l=0.13u\nX26 m3 ckgb db VDD sg13_lv_pmos "
                                         "w=0.3u l=0.13u\n"),
        # the storage node left without a label
        "latch_unlabelled.spice": netlist(LATCH_DEVICES.replace(" m1 ", " a_812_340# ")),
        "latch_other_cell.spice": netlist(LATCH_DEVICES, "dotgen_gdllq_1"),
    }
    for name, text in cases.items():
        (HERE / name).write_text(text)
    print(f"wrote {', '.join(cases)}")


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

    # the gated latch: its writes are numbered in time order, the first
    # (number 0) the change to 1 in the open phase before edge 2 and the
    # third (number 2) the change to 1 in the closed phase before edge 8
    latch_one = "gdlhq_1"
    cases.update({
        "latch_good.txt": {latch_one: latch_cell()},
        "latch_race_in.txt": {latch_one: latch_cell(margins={2: 0.001})},
        "latch_race_out.txt": {latch_one: latch_cell(margins={2: -0.001})},
        "latch_margins.txt": {latch_one: latch_cell(margins={0: 0.04, 2: 0.06})},
        "latch_margins_swapped.txt": {latch_one: latch_cell(margins={0: 0.06, 2: 0.04})},
        "latch_no_close.txt": {latch_one: latch_cell(no_close=(2,))},
        # write 7 (before edge 19) left open until GATE falls, then write 8
        # (before edge 20) closing itself, or left open too
        "latch_no_close_then_close.txt": {latch_one: latch_cell(no_close=(7,))},
        "latch_no_close_twice.txt": {latch_one: latch_cell(no_close=(7, 8))},
        "latch_stall.txt": {latch_one: latch_cell(stall={2: 0.15})},
        "latch_low_level.txt": {latch_one: latch_cell(open_level=0)},
    })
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

    # the latch without its inner nets
    good = (HERE / "latch_good.txt").read_text().splitlines()
    (HERE / "latch_no_inner.txt").write_text("\n".join(" ".join(line.split()[:4])
                                                       for line in good) + "\n")
    print("wrote latch_no_inner.txt")
    write_liberty()
    write_netlists()


if __name__ == "__main__":
    main()
