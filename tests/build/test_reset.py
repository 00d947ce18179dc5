# Reset of dotgen_ncdffr_1

import re

import pytest

from dotgen import ROOT, libread, ngspice, waves
from dotgen.bench import CORNERS, fill, prepare_netlist
from dotgen.circuits.function import FUNCTIONS
from dotgen.liberty import FILE_NAMES

CELL = "dotgen_ncdffr_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK = ROOT / "tests" / "cases" / "benches" / "reset_ncdffr.sp"
NAMES = ["v(clk)", "v(d)", "v(rb)", "v(q)", "v(xdut.reset)", "v(xdut.ckgb)", "v(xdut.m1)",
         "v(xdut.m2)", "v(xdut.s1)"]
RAIL = 0.10  # of VDD

# The deck's RESET_B ramp is 50 ps from rail to rail (30 ps from 20% to 80%)
# into 5 fF on Q; the Liberty's clear arc, read between its index points,
# must give each delay within 10%, which a factor of 2 does not.
DECK_SLEW = 0.030  # ns
DECK_LOAD = 0.005  # pF
ARC_TOLERANCE = 0.10

# RESET_B low (ns), and whether Q was high before: CLK running, CLK stopped
# high, CLK stopped low with the slave holding, CLK stopped low with the
# master open on db = 0
RESETS = [(8.0, 19.0, True), (29.0, 36.0, True), (47.0, 53.0, True), (55.0, 56.5, False)]
# Q at these times (ns): before each reset, after each release and capture
Q_LEVELS = [(7.9, 1), (21.8, 0), (24.5, 1), (41.9, 0), (44.5, 1), (54.9, 0), (59.9, 0),
            (62.0, 1), (67.0, 0)]
# storage nodes at a release: ckgb, m2 and s1 low, m1 high
RESET_STATE = {"ckgb": 0, "m1": 1, "m2": 0, "s1": 0}


def run(netlist, corner, folder):
    """Waves of the reset deck on a netlist of the cell at a corner."""
    assert netlist.is_file(), f"{netlist} missing: run make first"
    kit = ngspice.kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    prepare_netlist(netlist, folder / "dut.spice", CELL, FUNCTIONS["nc2mos"].with_reset(True).ports)
    c = CORNERS[corner]
    deck = fill(DECK.read_text(), {"models": kit / ngspice.MODEL_FILE, "section": c.section,
                                   "netlist": folder / "dut.spice", "vdd": f"{c.vdd:.2f}",
                                   "temp": f"{c.temp:g}", "waves": folder / "waves.txt"})
    result = ngspice.run(folder, deck, f"reset {corner}", kit, files=("waves.txt",))
    return waves.read_waves(folder / "waves.txt", NAMES, result.rows()), c.vdd


def faults(found, vdd):
    """Lines for each reset that does not clear Q and the storage nodes, and
    each Q level that is wrong; the RESET_B to Q delays in ps."""
    t, ns, half = found["time"], 1e-9, vdd / 2
    lines, delays = [], []
    for start, stop, was_high in RESETS:
        low = waves.crossing(t, found["v(rb)"], half, "fall", (start - 0.2) * ns, (start + 0.2) * ns)
        if low is None:
            lines.append(f"RESET_B does not fall at {start} ns")
            continue
        q_fall = waves.crossing(t, found["v(q)"], half, "fall", low, stop * ns)
        if was_high:
            if q_fall is None:
                lines.append(f"reset at {start} ns: Q never falls")
                continue
            delays.append((q_fall - low) / 1e-12)
        settle = (q_fall or low) + 0.5 * ns
        highest = max(v for when, v in zip(t, found["v(q)"]) if settle <= when <= stop * ns)
        if highest > RAIL * vdd:
            lines.append(f"reset at {start} ns: Q rises to {highest:.3f} V")
        for node, level in RESET_STATE.items():
            value = waves.value_at(t, found[f"v(xdut.{node})"], (stop - 0.05) * ns)
            if abs(value - level * vdd) > RAIL * vdd:
                lines.append(f"reset at {start} ns: {node} is {value:.3f} V at the release")
    for when, level in Q_LEVELS:
        value = waves.value_at(t, found["v(q)"], when * ns)
        if abs(value - level * vdd) > RAIL * vdd:
            lines.append(f"Q is {value:.3f} V at {when} ns, not {level}")
    return lines, delays


def between(low, high, at, first, second):
    return first + (second - first) * (at - low) / (high - low)


def clear_arc(corner, slew=DECK_SLEW, load=DECK_LOAD):
    """The Liberty's RESET_B to Q fall delay in ps, read linearly between the
    first two slews and loads of its table."""
    path = ROOT / "build" / "lib" / f"{FILE_NAMES[corner]}.lib"
    assert path.is_file(), f"{path} missing: run make first"
    cell = libread.cell(libread.read(path), CELL)
    arc = libread.timing(libread.pin(cell, "Q"), "RESET_B", "clear")
    slews, loads = (0.0186, 0.174), (0.001, 0.0234)
    rows = [[libread.quoted(arc, "cell_fall", libread.DELAY_AXES, s, l) for l in loads]
            for s in slews]
    return 1000 * between(slews[0], slews[1], slew,
                          between(loads[0], loads[1], load, *rows[0]),
                          between(loads[0], loads[1], load, *rows[1]))


@pytest.mark.parametrize("corner", ["typ", "slow", "fs_cold"])
def test_reset_clears_and_releases(corner, tmp_path):
    found, vdd = run(EXTRACTED, corner, tmp_path)
    lines, delays = faults(found, vdd)
    print(f"{corner}: RESET_B to Q {', '.join(f'{d:.1f}' for d in delays)} ps; {lines or 'no fault'}")
    assert lines == []
    assert len(delays) == 3
    if corner in FILE_NAMES:
        liberty = clear_arc(corner)
        print(f"  the Liberty's clear arc at {DECK_SLEW} ns and {DECK_LOAD} pF: {liberty:.1f} ps")
        for delay in delays:
            assert abs(delay / liberty - 1) <= ARC_TOLERANCE


def test_between():
    assert between(0.0, 1.0, 0.25, 10.0, 20.0) == 12.5
    assert between(0.0, 1.0, 0.25, 20.0, 10.0) == 17.5


def test_missing_pull_downs_fail(tmp_path):
    # plant a reset without the storage pull-downs, in a copy of the netlist
    text = EXTRACTED.read_text()
    pulls = [line for line in text.splitlines()
             if (m := re.match(r"^X\S+ (\S+) reset (\S+) VSS sg13_lv_nmos ", line))
             and {m.group(1), m.group(2)} in ({"m2", "VSS"}, {"s1", "VSS"})]
    assert len(pulls) == 2, pulls
    planted = tmp_path / "no_pull_downs.spice"
    planted.write_text("\n".join(line for line in text.splitlines() if line not in pulls) + "\n")
    found, vdd = run(planted, "typ", tmp_path / "run")
    lines, _ = faults(found, vdd)
    print("without pull-downs:", lines)
    assert any("Q never falls" in line for line in lines)
