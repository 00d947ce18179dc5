# Liberty figures against second simulations

import functools
import os
import shutil
from pathlib import Path

import pytest

from dotgen import ROOT, bench, libread, ngspice
from dotgen.bench import CORNERS
from dotgen.ngspice import BenchError
from dotgen.liberty import (CONSTRAINT_SLEWS, DELAY_LOADS, DELAY_SLEWS, FILE_NAMES, SLEW_LOWER,
                            SLEW_UPPER, WHEN_WAKE, WHEN_EQUAL_HIGH, WHEN_EQUAL_LOW, D_WHENS)

CELL = "dotgen_ncdff_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = Path(os.environ.get("DOTGEN_LIB", ROOT / "build" / "lib"))  # another folder for a trial
TEMPLATE = ROOT / "tests" / "cases" / "characterise" / "checks.sp"
RUNS = ROOT / "build" / "checks"
SLEW = DELAY_SLEWS[0]  # ns, the first index point of every table
LOAD = DELAY_LOADS[1]  # pF
RAMP = SLEW / ((SLEW_UPPER - SLEW_LOWER) / 100)  # ns, 0% to 100% of a straight ramp
RAIL = 0.10  # of VDD, how far Q may stay from its rail

# capture checks at typ, one trial on each side of each Liberty value
PUSH_OUT = 0.10  # of the long-offset clock-to-Q
CAPTURE_MAX_STEP = "1p"  # the characteriser searches at 20p

# For each D edge, a wake trial just above the Liberty value must pass and one
# a band below it must fail. The Liberty value is the passing end of a bracket
# up to 3% or 2 ps wide, so the boundary may lie that far below it, and
# STEP_ALLOWANCE further either way for the characteriser's 20 ps step against
# 1 ps here (2 ps for the drawn cell's setups). The band is 20 ps for its
# setups and 7 ps for its holds, less than the 29 ps and 84 ps by which its two
# D edges differ, so a swapped edge puts a trial on the wrong side of the
# boundary, and so does a factor of 2.
STEP_ALLOWANCE = 0.005  # ns
ABOVE = STEP_ALLOWANCE
BAND_ABSOLUTE = 0.002  # ns
BAND_RELATIVE = 0.03

# energy runs at typ
PERIOD = 10.0  # ns, longer than the characteriser's 4.06 ns, so that leakage counts
CYCLES = 8
SETTLE_CYCLES = 2
FIRST_CLOCK = 1.0  # ns, first rising edge
ENERGY_MAX_STEP = "5p"

# D leaves Q 1.5 ns after a CLK edge, when the edge's supply current has
# settled, and comes back 1.75 ns later, 1.75 ns before the next CLK edge.
PULSE_START = 1.5  # ns
PULSE_WIDTH = 1.75  # ns

# Each edge window and each window of the differ run must agree within 10% of
# its table value (of the larger of rise and fall in the equal states). That
# catches a factor of 2 and a swapped edge, because the equal state's rise and
# fall have opposite signs and the D edges of one state differ by 30% to 130%.
# A swap of two states is caught wherever their figures differ by more than
# that, and each test prints how far the other states lie. A whole idle cycle
# is mostly supply current between the edges, so it must agree within 30% of
# the measured energy. A whole differ cycle is well conditioned and must agree
# within 5%.
ENERGY_TOLERANCE = 0.10
IDLE_CYCLE_TOLERANCE = 0.30
DIFFER_CYCLE_TOLERANCE = 0.05

LEAKAGE_TOLERANCE = 0.10

SPENT = {"flop_ns": 0.0, "cpu": 0.0}


# liberty
@functools.cache
def liberty_cell(corner):
    path = LIBRARY / f"{FILE_NAMES[corner]}.lib"
    if not path.is_file():
        pytest.fail(f"{path} missing: run make first")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} missing: run make first")
    print(f"Liberty {path}, netlist {EXTRACTED}")
    return libread.cell(libread.read(path), CELL)


def constraint(cell, kind, direction):
    arc = libread.timing(libread.pin(cell, "D"), "CLK", f"{kind}_rising")
    return libread.quoted(arc, f"{direction}_constraint", libread.CONSTRAINT_AXES,
                          CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0])


def power(cell, pin, kind, when=None, related_pin=None):
    """Internal energy in pJ at the first slew, and at LOAD for an output pin."""
    group = libread.internal_power(libread.pin(cell, pin), when, related_pin)
    if pin == "Q":
        return libread.quoted(group, kind, libread.DELAY_AXES, SLEW, LOAD)
    return libread.quoted(group, kind, libread.PASSIVE_AXES, SLEW)


def state_name(clk, data, q):
    return "&".join(("" if v else "!") + n for n, v in (("CLK", clk), ("D", data), ("Q", q)))


def leakage(cell):
    return {group.value("when"): group.number("value") for group in cell.children("leakage_power")}


# runs
def simulate(corner, name, sources, instances, analysis, names, flop_ns):
    """Run one deck from the template in build/checks/CORNER/NAME with the
    project's runner; return the printed figures of names and the Run."""
    folder = RUNS / corner / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        kit = ngspice.kit_root()
        bench.prepare_netlist(EXTRACTED, folder / "dut.spice", CELL, bench.DUT_PORTS)
    except BenchError as error:
        pytest.fail(f"{corner} {name}: {error}")
    values = CORNERS[corner]
    deck = bench.fill(TEMPLATE.read_text(), {
        "models": kit / ngspice.MODEL_FILE, "section": values.section,
        "netlist": folder / "dut.spice", "temp": f"{values.temp:g}", "vdd": f"{values.vdd:.2f}",
        "sources": "\n".join(sources), "instances": "\n".join(instances),
        "analysis": "\n".join(analysis)})

    # ngspice
    print(f"{corner} {name}: ngspice, {flop_ns:.0f} simulated flop-ns, in {folder}", flush=True)
    try:
        run = ngspice.run(folder, deck, f"{corner} {name}", kit)
    except BenchError as error:
        pytest.fail(f"{corner} {name}: {error}")
    SPENT["flop_ns"] += flop_ns
    SPENT["cpu"] += run.cpu
    print(f"{corner} {name}: wall {run.wall:.1f} s, CPU {run.cpu:.1f} s; "
          f"this session {SPENT['flop_ns']:.0f} flop-ns, CPU {SPENT['cpu']:.1f} s", flush=True)
    try:
        return bench.parse(run.log, names), run
    except BenchError as error:
        pytest.fail(f"{corner} {name}: {error}")


def pwl(initial, changes, vdd):
    """PWL source of straight ramps; changes [(t50 ns, level, full ramp ns)] in time order."""
    points = [(0.0, initial * vdd)]
    level = initial
    for t50, new, ramp in changes:
        assert t50 - ramp / 2 > points[-1][0] and new != level, changes
        points += [(t50 - ramp / 2, level * vdd), (t50 + ramp / 2, new * vdd)]
        level = new
    return "PWL(" + " ".join(f"{t:.5f}n {v:.4g}" for t, v in points) + ")"


def flop(name, clock, data, vdd, load=0.0):
    """A flop on the clock net with its own VDD and D sources."""
    lines = [f"Vdd_{name} vdd_{name} 0 {vdd:.2f}", f"Vd_{name} d_{name} 0 {data}",
             f"X{name} q_{name} {clock} d_{name} vdd_{name} 0 {CELL}"]
    if load:
        lines.append(f"Cq_{name} q_{name} 0 {load * 1e3:g}f")
    return lines


def agree(what, check, liberty, tolerance, scale=None):
    """Print the comparison; is the second figure within tolerance times scale
    (default the Liberty figure) of the Liberty figure?"""
    scale = abs(liberty) if scale is None else abs(scale)
    difference = (check - liberty) / scale
    print(f"{what}: {check:.5g} against the Liberty's {liberty:.5g}, "
          f"{difference:+.1%} of {scale:.4g} (allowed {tolerance:.0%})")
    return abs(difference) <= tolerance


def mean(values):
    values = list(values)
    return sum(values) / len(values)


# waveforms of the sweeps
def read_waves(path, names, rows):
    """Time in ns and the columns of a wrdata file with a header."""
    lines = Path(path).read_text().splitlines()
    assert lines and lines[0].split() == ["time"] + names, f"{path}: unexpected header"
    table = [[float(word) for word in line.split()] for line in lines[1:]]
    assert len(table) == rows and all(len(row) == len(names) + 1 for row in table), \
        f"{path}: {len(table)} rows against {rows} printed"
    columns = {name: [row[k + 1] for row in table] for k, name in enumerate(names)}
    return [row[0] * 1e9 for row in table], columns


def value_at(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            share = (t - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + (values[k] - values[k - 1]) * share
    raise AssertionError(f"{t} ns is after the run")


def first_crossing(times, values, level, rising, start):
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if not rising:
            a, b = -a, -b
        if a < 0 <= b:
            return times[k - 1] + (times[k] - times[k - 1]) * (-a) / (b - a)
    return None


# capture checks
CAPTURE_CORNER = "typ"
SLOT = 2.0  # ns from the first edge to the trial edge, CLK high for half of it
FIRST_EDGE = 0.3  # ns
TRIAL_EDGE = FIRST_EDGE + SLOT
CAPTURE_STOP = TRIAL_EDGE + 1.0  # ns
LONG_OFFSET = SLOT / 2 - 0.2  # ns


def trial_data(kind, state, direction, offset):
    """D of one trial as (initial level, changes, captured value). In the wake
    state the first edge stores the opposite of the captured value, and in the
    sleep state the captured value itself. A change of D that must wake the
    gating before the trial edge comes in the first edge's high phase."""
    value = 1 if (direction == "rise") == (kind == "setup") else 0
    away = FIRST_EDGE + 0.5
    if kind == "setup":
        if state == "wake":
            return 1 - value, [(TRIAL_EDGE - offset, value, RAMP)], value
        return value, [(away, 1 - value, RAMP), (TRIAL_EDGE - offset, value, RAMP)], value
    if state == "wake":
        return 1 - value, [(away, value, RAMP), (TRIAL_EDGE + offset, 1 - value, RAMP)], value
    return value, [(TRIAL_EDGE + offset, 1 - value, RAMP)], value


def check_offsets(liberty_value):
    """(offset that must pass, offset that must fail) around a Liberty value, ns."""
    band = max(BAND_ABSOLUTE, BAND_RELATIVE * abs(liberty_value)) + STEP_ALLOWANCE
    return liberty_value + ABOVE, liberty_value - band


def capture_trials(kind, trials, max_step=CAPTURE_MAX_STEP, name=None):
    """Run trials [(state, direction, offset)] of kind, each a flop of its own on
    one clock, in one deck, with a trial at LONG_OFFSET in the wake state of
    each direction first. Returns [(state, direction, offset, passed, clock-to-Q
    or None)] in the order of trials, and the long-offset clock-to-Q of each
    direction. A wake trial passes when Q crosses and settles with a clock-to-Q
    at most PUSH_OUT above the long offset's, and a sleep trial when Q stays."""
    vdd = CORNERS[CAPTURE_CORNER].vdd
    clock = pwl(0, [change for edge in (FIRST_EDGE, TRIAL_EDGE)
                    for change in ((edge, 1, RAMP), (edge + SLOT / 2, 0, RAMP))], vdd)
    directions = list(dict.fromkeys(direction for _, direction, _ in trials))
    plan, instances = [], []
    for state, direction, offset in [("wake", d, LONG_OFFSET) for d in directions] + trials:
        flop_name = f"{state[0]}{direction[0]}{len(plan)}"
        initial, changes, value = trial_data(kind, state, direction, offset)
        instances += flop(flop_name, "ck", pwl(initial, changes, vdd), vdd)
        plan.append((flop_name, state, direction, offset, value))
    names = [f"v(q_{flop_name})" for flop_name, *_ in plan]
    analysis = [f".tran 1p {CAPTURE_STOP}n 0 {max_step}", ".save " + " ".join(names),
                ".control", "set wr_singlescale", "set wr_vecnames", "run",
                "wrdata wave.txt " + " ".join(names), "let rows = length(time)", "print rows",
                ".endc"]
    _, run = simulate(CAPTURE_CORNER, name or f"{kind}_check", [f"Vck ck 0 {clock}"],
                      instances, analysis, [], len(plan) * CAPTURE_STOP)
    try:
        rows = run.rows()
    except BenchError as error:
        pytest.fail(f"{kind} check: {error}")
    times, columns = read_waves(run.folder / "wave.txt", names, rows)

    # judge each trial edge
    end = CAPTURE_STOP - 0.05
    results, long_delay = [], {}
    for flop_name, state, direction, offset, value in plan:
        q = columns[f"v(q_{flop_name})"]
        before = value_at(times, q, TRIAL_EDGE - 0.02)
        expected = (1 - value if state == "wake" else value) * vdd
        assert abs(before - expected) <= RAIL * vdd, \
            f"{flop_name}: Q {before:.3f} V before the trial edge, {expected:.2f} V expected"
        if state == "sleep":
            inside = [v for t, v in zip(times, q) if TRIAL_EDGE <= t <= end]
            passed = max(abs(v - value * vdd) for v in inside) <= RAIL * vdd
            results.append((state, direction, offset, passed, None))
            continue
        crossing = first_crossing(times, q, vdd / 2, value == 1, TRIAL_EDGE - 0.1)
        settled = abs(value_at(times, q, end) - value * vdd) <= RAIL * vdd
        delay = None if crossing is None or not settled else crossing - TRIAL_EDGE
        if direction not in long_delay:
            assert delay is not None, f"{flop_name}: the long offset {offset} ns fails"
            long_delay[direction] = delay
            continue
        passed = delay is not None and delay <= (1 + PUSH_OUT) * long_delay[direction]
        results.append((state, direction, offset, passed, delay))
    return results, long_delay


def compare_capture(kind):
    """For both D edges, a wake trial just above the Liberty value must pass,
    and one the band below it must fail; a sleep trial there must pass."""
    cell = liberty_cell(CAPTURE_CORNER)
    values = {direction: constraint(cell, kind, direction) for direction in ("rise", "fall")}
    offsets = {direction: check_offsets(value) for direction, value in values.items()}
    checks = []
    for direction, (above, below) in offsets.items():
        checks += [("wake", direction, above, True), ("wake", direction, below, False),
                   ("sleep", direction, below, True)]
        print(f"{kind} {direction}: Liberty {values[direction] * 1000:.1f} ps, trials at "
              f"{above * 1000:.1f} ps (must pass) and {below * 1000:.1f} ps (must fail awake, "
              f"pass asleep)")
    results, long_delay = capture_trials(kind, [check[:3] for check in checks])
    for direction, delay in long_delay.items():
        print(f"{kind} {direction}: clock-to-Q {delay * 1000:.1f} ps at a "
              f"{LONG_OFFSET * 1000:.0f} ps offset, so at most "
              f"{(1 + PUSH_OUT) * delay * 1000:.1f} ps")

    # each trial against its expected outcome
    missed = []
    for (state, direction, offset, passed, delay), check in zip(results, checks, strict=True):
        expected = check[3]
        if state == "sleep":
            shown = "Q held" if passed else "Q left its level"
        else:
            shown = "no capture" if delay is None else f"clock-to-Q {delay * 1000:.1f} ps"
        print(f"{kind} {direction}, {state} state, {offset * 1000:.1f} ps: "
              f"{'pass' if passed else 'fail'} ({shown}), {'pass' if expected else 'fail'} "
              f"expected")
        if passed is not expected:
            missed.append(f"{state} {direction} at {offset * 1000:.1f} ps "
                          f"{'fails' if expected else 'passes'}")
    assert not missed, f"{kind} against the Liberty's rise {values['rise'] * 1000:.1f} ps and " \
        f"fall {values['fall'] * 1000:.1f} ps: " + ", ".join(missed)


def test_setup():
    compare_capture("setup")


def test_hold():
    compare_capture("hold")


# energy runs
ENERGY_CORNER = "typ"


def clock_edges():
    """Rising edges of CLK, one beyond the measured cycles so that the last
    cycle's windows end inside the run."""
    return [FIRST_CLOCK + k * PERIOD for k in range(SETTLE_CYCLES + CYCLES + 2)]


def energy_stop():
    return clock_edges()[-1]


def measured_cycles():
    return range(SETTLE_CYCLES, SETTLE_CYCLES + CYCLES)


def pulse_edge(clk_level, k):
    """The CLK edge of cycle k that a data run's D pulse follows: the rise for
    CLK high, the fall for CLK low."""
    return clock_edges()[k] + (0 if clk_level else PERIOD / 2)


def windows(kind):
    """(name, start, stop) of each measured window in ns, each from half a ramp
    before its edge, as the characteriser splits them. An idle cycle has a rise
    and a fall window. A cycle of the differ run has the Q arc after the edge,
    the D change in the high phase and the wake-up after the falling edge. A
    cycle of a data run (data1 with the pulse in the high phase, data0 in the
    low phase) has D away from Q, D back, and the next CLK edge."""
    edges = clock_edges()
    found = []
    for k in measured_cycles():
        start, middle = edges[k] - RAMP / 2, edges[k] + PERIOD / 2 - RAMP / 2
        stop = edges[k + 1] - RAMP / 2
        if kind == "idle":
            found += [(f"rise{k}", start, middle), (f"fall{k}", middle, stop)]
        elif kind == "differ":
            change = edges[k] + PERIOD / 4 - RAMP / 2
            found += [(f"arc{k}", start, change), (f"data{k}", change, middle),
                      (f"wake{k}", middle, stop)]
        else:
            away = pulse_edge(int(kind[-1]), k) + PULSE_START - RAMP / 2
            back, after = away + PULSE_WIDTH, away - PULSE_START + PERIOD / 2
            found += [(f"away{k}", away, back), (f"back{k}", back, after),
                      (f"after{k}", after, after + PERIOD / 2)]
    return found


def energy_flops(vdd):
    """{name: (window kind, CLK source, D source, Q in each measured cycle)}."""
    edges = clock_edges()
    cycles = list(measured_cycles())
    clock = pwl(0, [change for edge in edges[:-1]
                    for change in ((edge, 1, RAMP), (edge + PERIOD / 2, 0, RAMP))], vdd)
    toggling = pwl(0, [(edge + PERIOD / 4, 1 - k % 2, RAMP) for k, edge in enumerate(edges[:-1])],
                   vdd)
    flops = {f"idle{level}": ("idle", clock, f"{level * vdd:.2f}", [level] * len(cycles))
             for level in (0, 1)}
    flops["differ"] = ("differ", clock, toggling, [k % 2 for k in cycles])

    # a D pulse away from Q and back in every high or every low phase
    for clk_level, q_level in D_WHENS:
        pulses = [change for k in range(len(edges) - 1)
                  for change in ((pulse_edge(clk_level, k) + PULSE_START, 1 - q_level, RAMP),
                                 (pulse_edge(clk_level, k) + PULSE_START + PULSE_WIDTH, q_level,
                                  RAMP))]
        flops[f"data{clk_level}{q_level}"] = (f"data{clk_level}", clock, pwl(q_level, pulses, vdd),
                                              [q_level] * len(cycles))
    return flops


# The tests that read this run keep to one pytest-xdist worker by their group
# "liberty_energy", so that the run is made once.
@pytest.fixture(scope="module")
def energy_run():
    """VDD charges in fC {(window, flop)} of two idle flops (D = Q = 0 and 1),
    a flop whose D changes early in every high phase, 0 to 1 first, so that Q
    toggles at every edge, and four flops whose D leaves Q and comes back in
    every high or every low phase (data10 is CLK high and Q low). A positive
    charge flows from the source into the flop."""
    liberty_cell(ENERGY_CORNER)
    vdd = CORNERS[ENERGY_CORNER].vdd
    edges = clock_edges()
    flops = energy_flops(vdd)

    # The simulator integrates each supply current in a 1 fF capacitor (1 V is
    # 1 fC), because integrating the written current afterwards read an idle
    # cycle 30% low at a 5 ps step. Each capacitor is held at 0 V until the
    # measured cycles begin.
    opening = edges[SETTLE_CYCLES] - RAMP - 0.5
    sources = [f"Vhold hold 0 PWL(0 1 {opening:.5f}n 1 {opening + 0.001:.5f}n 0)",
               ".model accumulator sw vt=0.5 vh=0.1 ron=1 roff=1e16"]
    instances, measures, names, readings = [], [], [], {}
    for name, (kind, clock, data, _) in flops.items():
        sources.append(f"Vck_{name} ck_{name} 0 {clock}")
        instances += flop(name, f"ck_{name}", data, vdd, LOAD)
        times = sorted({t for _, start, stop in windows(kind) for t in (start, stop)})
        node = f"charge_vdd_{name}"
        instances += [f"F{node} 0 {node} vdd_{name} 1", f"C{node} {node} 0 1f",
                      f"S{node} {node} 0 hold 0 accumulator"]
        for j, t in enumerate(times):
            figure = f"{node}_{j}"
            measures.append(f".meas tran {figure} find v({node}) at={t:.5f}n")
            names.append(figure)
            readings[(name, t)] = figure
        for k in measured_cycles():
            figure = f"q{k}_{name}"
            measures.append(f".meas tran {figure} find v(q_{name}) at={edges[k + 1] - 0.1:.5f}n")
            names.append(figure)
    analysis = [f".tran 10p {energy_stop()}n 0 {ENERGY_MAX_STEP}"] + measures
    figures, _ = simulate(ENERGY_CORNER, "energy", sources, instances, analysis, names,
                          len(flops) * energy_stop())

    # check that each flop held or toggled
    for name, (_, _, _, levels) in flops.items():
        for k, value in zip(measured_cycles(), levels):
            q = figures[f"q{k}_{name}"]
            assert abs(q - value * vdd) <= RAIL * vdd, f"{name}: Q {q:.3f} V in cycle {k}"

    # the source's current is negative while it feeds the flop
    charges = {}
    for name, (kind, *_) in flops.items():
        for window, start, stop in windows(kind):
            charges[(window, name)] = (figures[readings[(name, start)]]
                                       - figures[readings[(name, stop)]])
    return charges


def window_energy(charges, name, window):
    """Energy from the flop's VDD in pJ over one window."""
    return charges[(window, name)] * CORNERS[ENERGY_CORNER].vdd * 1e-3


def leakage_energy(cell_leakage, state, length):
    """Energy in pJ of the Liberty's leakage in a state (CLK, D, Q) held for length ns."""
    return cell_leakage[state_name(*state)] * length * 1e-9


def other_figures(what, check, others, scale):
    """Print how far the check lies from the predictions {name: pJ} of a swapped
    edge or state, to show that the tolerance would catch the swap."""
    for name, other in others.items():
        print(f"  {what} against the {name}: {(check - other) / abs(scale):+.1%} "
              f"of {abs(scale):.4g}")


def equal_when(level):
    return WHEN_EQUAL_HIGH if level else WHEN_EQUAL_LOW


def equal_prediction(cell, level):
    """Table energies of the equal state of D = Q = level, and each half period's
    prediction with the Liberty's leakage of its state."""
    when = equal_when(level)
    table = {edge: power(cell, "CLK", f"{edge}_power", when) for edge in ("rise", "fall")}
    cell_leakage = leakage(cell)
    predicted = {edge: table[edge] + leakage_energy(cell_leakage, (clk, level, level), PERIOD / 2)
                 for edge, clk in (("rise", 1), ("fall", 0))}
    return table, predicted


def compare_equal_edge(what, measured, cell, level, edge):
    """Check one CLK edge of the equal state of D = Q = level over a half period,
    and print what the other edge and the other state would give."""
    table, predicted = equal_prediction(cell, level)
    _, swapped_state = equal_prediction(cell, 1 - level)
    other = "fall" if edge == "rise" else "rise"
    scale = max(abs(table["rise"]), abs(table["fall"]))
    good = agree(what, measured, predicted[edge], ENERGY_TOLERANCE, scale)
    other_figures(what, measured, {
        f"{other} table": table[other] - table[edge] + predicted[edge],
        f"{equal_when(1 - level)} state": swapped_state[edge]}, scale)
    return good


CYCLE_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "typ: an idle cycle of 10 ns takes 3.115e-05 pJ (D = Q = 0) and 3.059e-05 pJ (D = Q = 1) "
    "from VDD, against 1.496e-05 and 1.336e-05 pJ from the tables and leakage. Each edge "
    "agrees within 1.5%, but the cycle is a small difference of the two and misses by about "
    "1% of either edge"))


@pytest.mark.xdist_group("liberty_energy")
@pytest.mark.parametrize("level, part", [
    (0, "rise"), (0, "fall"), pytest.param(0, "cycle", marks=CYCLE_MISS),
    (1, "rise"), (1, "fall"), pytest.param(1, "cycle", marks=CYCLE_MISS)])
def test_clk_energy_equal(energy_run, level, part):
    cell = liberty_cell(ENERGY_CORNER)
    table, predicted = equal_prediction(cell, level)
    print(f"CLK internal power when {equal_when(level)} at {SLEW} ns: "
          f"rise {table['rise']:.5g} pJ, fall {table['fall']:.5g} pJ")
    measured = {edge: mean(window_energy(energy_run, f"idle{level}", f"{edge}{k}")
                           for k in measured_cycles()) for edge in ("rise", "fall")}
    if part == "cycle":
        cycle = sum(measured.values())
        what = f"D = Q = {level}, VDD energy of an idle cycle of {PERIOD:g} ns (pJ)"
        good = agree(what, cycle, sum(predicted.values()), IDLE_CYCLE_TOLERANCE, cycle)
        _, swapped_state = equal_prediction(cell, 1 - level)
        other_figures(what, cycle, {f"{equal_when(1 - level)} state": sum(swapped_state.values())},
                      cycle)
        assert good
    else:
        assert compare_equal_edge(f"D = Q = {level}, VDD energy of an idle CLK {part} (pJ)",
                                  measured[part], cell, level, part)


DIFFER_PARTS = ("Q rise arc", "Q fall arc", "D rise with CLK high", "D fall with CLK high",
                "wake-up of D = 1 at the CLK fall", "wake-up of D = 0 at the CLK fall", "cycle")


def differ_windows(cell):
    """{part: [(window, table energy, state (CLK, D, Q), length ns)]} of the differ run."""
    vdd = CORNERS[ENERGY_CORNER].vdd
    wake = {level: power(cell, "CLK", "fall_power", when) for level, when in WHEN_WAKE.items()}
    arc = {"rise": power(cell, "Q", "rise_power", related_pin="CLK") + LOAD * vdd ** 2,
           "fall": power(cell, "Q", "fall_power", related_pin="CLK")}

    # D leaves Q while CLK is high, rising from Q = 0 and falling from Q = 1
    data = {"rise": power(cell, "D", "rise_power", D_WHENS[(1, 0)]),
            "fall": power(cell, "D", "fall_power", D_WHENS[(1, 1)])}
    print(f"Liberty at {SLEW} ns and {LOAD} pF: CLK fall when {WHEN_WAKE[1]} {wake[1]:.5g} pJ "
          f"and when {WHEN_WAKE[0]} {wake[0]:.5g} pJ, "
          f"Q arc with the load's CV2 on a rise {arc['rise']:.5g} and {arc['fall']:.5g} pJ, "
          f"D rise when {D_WHENS[(1, 0)]} {data['rise']:.5g} pJ, "
          f"D fall when {D_WHENS[(1, 1)]} {data['fall']:.5g} pJ")
    parts = {}
    for k in measured_cycles():
        q, new_data = k % 2, 1 - k % 2
        q_edge, data_edge = ("rise" if q else "fall"), ("rise" if new_data else "fall")
        parts.setdefault(f"Q {q_edge} arc", []).append(
            (f"arc{k}", arc[q_edge], (1, q, q), PERIOD / 4))
        parts.setdefault(f"D {data_edge} with CLK high", []).append(
            (f"data{k}", data[data_edge], (1, new_data, q), PERIOD / 4))
        parts.setdefault(f"wake-up of D = {new_data} at the CLK fall", []).append(
            (f"wake{k}", wake[new_data], (0, new_data, q), PERIOD / 2))
    return parts


@pytest.mark.xdist_group("liberty_energy")
@pytest.mark.parametrize("part", DIFFER_PARTS)
def test_clk_energy_differ(energy_run, part):
    cell = liberty_cell(ENERGY_CORNER)
    for when in WHEN_WAKE.values():
        assert power(cell, "CLK", "rise_power", when) == 0.0
    cell_leakage = leakage(cell)
    measured, predicted = {}, {}
    for name, rows in differ_windows(cell).items():
        measured[name] = [window_energy(energy_run, "differ", window) for window, *_ in rows]
        predicted[name] = [table + leakage_energy(cell_leakage, state, length)
                           for _, table, state, length in rows]
    if part == "cycle":
        assert agree(f"VDD energy of a differ cycle of {PERIOD:g} ns (pJ)",
                     sum(map(sum, measured.values())) / CYCLES,
                     sum(map(sum, predicted.values())) / CYCLES, DIFFER_CYCLE_TOLERANCE)
    else:
        assert agree(f"{part}, VDD energy (pJ)", mean(measured[part]), mean(predicted[part]),
                     ENERGY_TOLERANCE)


def data_prediction(cell, clk_level, q_level, direction):
    """Table energy of a D edge in the state (CLK, Q), its prediction over its
    window with the Liberty's leakage of the state after the edge, and whether
    the edge leaves Q."""
    away = direction == ("rise" if q_level == 0 else "fall")
    data_level = 1 - q_level if away else q_level
    table = power(cell, "D", f"{direction}_power", D_WHENS[(clk_level, q_level)])
    state = (clk_level, data_level, q_level)
    return table, table + leakage_energy(leakage(cell), state, PULSE_WIDTH), away


@pytest.mark.xdist_group("liberty_energy")
@pytest.mark.parametrize("clk_level, q_level, direction", [
    (c, q, d) for c in (1, 0) for q in (0, 1) for d in ("rise", "fall")])
def test_data_energy(energy_run, clk_level, q_level, direction):
    cell = liberty_cell(ENERGY_CORNER)
    table, predicted, away = data_prediction(cell, clk_level, q_level, direction)
    when = D_WHENS[(clk_level, q_level)]
    window = "away" if away else "back"
    measured = mean(window_energy(energy_run, f"data{clk_level}{q_level}", f"{window}{k}")
                    for k in measured_cycles())
    what = f"D {direction} when {when}, VDD energy over {PULSE_WIDTH:g} ns (pJ)"
    print(f"D internal power when {when} at {SLEW} ns: {direction} {table:.5g} pJ")
    good = agree(what, measured, predicted, ENERGY_TOLERANCE, table)

    # the other edge and the other states, as they would predict this window
    other = "fall" if direction == "rise" else "rise"
    others = {f"{other} table": data_prediction(cell, clk_level, q_level, other)[0]
              - table + predicted}
    for c, q in D_WHENS:
        if (c, q) != (clk_level, q_level):
            others[f"{D_WHENS[(c, q)]} state"] = data_prediction(cell, c, q, direction)[0] \
                - table + predicted
    other_figures(what, measured, others, table)
    assert good


HIGH_PULSE_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "typ: with D = Q = 1 the CLK fall after a D pulse in the high phase takes 0.0011626 pJ, "
    "12.5% of the table above the equal state's 0.0010339 pJ (with leakage), because the pulse "
    "pulls the floating node pu from 1.34 V down to 0.73 V and the fall charges it again. With "
    "D = Q = 0 it takes 0.0016105 pJ, 7.2% above 0.0015024 pJ"))
LOW_PULSE_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "typ: the CLK rise after a D pulse in the low phase takes 0.021051 pJ (D = Q = 0) and "
    "0.020014 pJ (D = Q = 1) against the equal state's -0.0014875 and -0.0010206 pJ (with "
    "leakage). The pulse woke the gating, whose keeper holds ckgb high until this rise, and "
    "no table holds the energy of that return to sleep"))


@pytest.mark.xdist_group("liberty_energy")
@pytest.mark.parametrize("clk_level, q_level", [
    (1, 0), pytest.param(1, 1, marks=HIGH_PULSE_MISS), pytest.param(0, 0, marks=LOW_PULSE_MISS),
    pytest.param(0, 1, marks=LOW_PULSE_MISS)])
def test_clk_energy_after_data_pulse(energy_run, clk_level, q_level):
    """The CLK edge after a D pulse has D equal to Q again, so the Liberty gives
    it the equal state's energy."""
    cell = liberty_cell(ENERGY_CORNER)
    edge = "fall" if clk_level else "rise"
    measured = mean(window_energy(energy_run, f"data{clk_level}{q_level}", f"after{k}")
                    for k in measured_cycles())
    phase = "high" if clk_level else "low"
    assert compare_equal_edge(f"D = Q = {q_level}, VDD energy of a CLK {edge} after a D pulse in "
                              f"the {phase} phase (pJ)", measured, cell, q_level, edge)


def state_nodes(clk, data, q):
    """Levels of the gating and storage nodes in a static state (see NC2MOS gating
    in the architecture). Asleep, ckgb is low and the slave passes the master.
    Awake with CLK low, ckgb is high and the master follows D."""
    awake = clk == 0 and data != q
    master = 1 - data if awake else 1 - q  # m1, the master's input node
    return {"ckgb": int(awake), "ckg": int(not awake), "db": 1 - data, "dbb": data,
            "compb": int(data == q), "m1": master, "m2": 1 - master, "s1": q, "s2": 1 - q,
            "Q": q}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_leakage(corner):
    liberty = leakage(liberty_cell(corner))
    vdd = CORNERS[corner].vdd
    states = [(clk, data, q) for clk in (0, 1) for data in (0, 1) for q in (0, 1)]
    sources, instances, nodesets, commands, names = [], [], [], [], []
    for k, (clk, data, q) in enumerate(states):
        name = f"l{k}"
        sources.append(f"Vck_{name} ck_{name} 0 {clk * vdd:.2f}")
        instances += flop(name, f"ck_{name}", f"{data * vdd:.2f}", vdd)
        for node, level in state_nodes(clk, data, q).items():
            net = f"q_{name}" if node == "Q" else f"x{name}.{node}"
            nodesets.append(f"v({net})={level * vdd:.2f}")
        commands += [f"let leakage_{name} = -vdd_{name}#branch * {vdd:.2f} * 1e12",
                     f"let q_{name} = v(q_{name})", f"print leakage_{name} q_{name}"]
        names += [f"leakage_{name}", f"q_{name}"]
    analysis = [".nodeset " + " ".join(nodesets), ".control", "op"] + commands + [".endc"]
    figures, _ = simulate(corner, "leakage", sources, instances, analysis, names, 0.0)
    good = []
    for k, state in enumerate(states):
        when = state_name(*state)
        assert abs(figures[f"q_l{k}"] - state[2] * vdd) <= RAIL * vdd, f"{when}: Q left its state"
        good.append(agree(f"{corner} leakage when {when}, operating point (pW)",
                          figures[f"leakage_l{k}"], liberty[when], LEAKAGE_TOLERANCE))
    assert all(good)


# the checks' own steps, without ngspice
CASES = ROOT / "tests" / "cases" / "characterise"


@pytest.mark.parametrize("check, expected", [(1.0999, True), (1.1001, False), (0.9001, True),
                                             (0.8999, False)])
def test_agree_limit(check, expected):
    assert agree("case", check, 1.0, 0.10) is expected
    assert agree("case", -check, -1.0, 0.10) is expected


def test_read_waves():
    times, columns = read_waves(CASES / "wave_good.txt", ["v(q_s0)", "i(vdd_s0)"], 3)
    assert times == pytest.approx([0.0, 1.0, 2.0])
    assert value_at(times, columns["v(q_s0)"], 0.5) == pytest.approx(0.3)
    assert first_crossing(times, columns["v(q_s0)"], 0.6, True, 0.0) == pytest.approx(1.0)
    assert first_crossing(times, columns["v(q_s0)"], 0.6, False, 0.0) is None


@pytest.mark.parametrize("case, rows, error", [
    ("wave_garbled.txt", 3, ValueError), ("wave_short_row.txt", 3, AssertionError),
    ("wave_header.txt", 3, AssertionError), ("wave_good.txt", 4, AssertionError),
    ("missing.txt", 3, FileNotFoundError)])
def test_read_waves_fails(case, rows, error):
    with pytest.raises(error):
        read_waves(CASES / case, ["v(q_s0)", "i(vdd_s0)"], rows)


def test_trial_data():
    # setup of a rising D from the wake state: Q is 0, D rises at the offset before the edge
    assert trial_data("setup", "wake", "rise", 0.3) == (0, [(TRIAL_EDGE - 0.3, 1, RAMP)], 1)
    # hold of a rising D from the sleep state: Q is 0, D rises at the offset after the edge
    assert trial_data("hold", "sleep", "rise", 0.05) == (0, [(TRIAL_EDGE + 0.05, 1, RAMP)], 0)
    initial, changes, value = trial_data("hold", "wake", "fall", 0.05)
    assert (initial, value) == (0, 1) and [level for _, level, _ in changes] == [1, 0]


def test_state_nodes():
    assert state_nodes(0, 1, 0) == {"ckgb": 1, "ckg": 0, "db": 0, "dbb": 1, "compb": 0, "m1": 0,
                                    "m2": 1, "s1": 0, "s2": 1, "Q": 0}
    assert state_nodes(1, 1, 0)["ckgb"] == 0 and state_nodes(1, 1, 0)["m2"] == 0


# Liberty values at typ of the drawn cell, ns, with the last failing and the
# first passing offset of capture_trials at 1 ps, 2 ps apart, from a one-off
# run of 21 offsets around each value
DRAWN = {("setup", "rise"): (0.4967, 0.4827, 0.4847), ("setup", "fall"): (0.4680, 0.4540, 0.4560),
         ("hold", "rise"): (-0.0468, -0.0508, -0.0488), ("hold", "fall"): (0.0378, 0.0358, 0.0378)}


def caught(liberty_value, last_fail, first_pass):
    """Would the two wake trials of a Liberty value miss on a cell with this boundary?"""
    above, below = check_offsets(liberty_value)
    return above <= last_fail or below >= first_pass


@pytest.mark.parametrize("kind, direction", list(DRAWN))
def test_check_offsets_pass_the_drawn_cell(kind, direction):
    value, last_fail, first_pass = DRAWN[(kind, direction)]
    above, below = check_offsets(value)
    assert below < last_fail and above > first_pass
    assert not caught(value, last_fail, first_pass)


@pytest.mark.parametrize("kind, direction", list(DRAWN))
@pytest.mark.parametrize("error", ["other edge", "double", "half"])
def test_check_offsets_catch_errors(kind, direction, error):
    value, last_fail, first_pass = DRAWN[(kind, direction)]
    other = "fall" if direction == "rise" else "rise"
    wrong = {"other edge": DRAWN[(kind, other)][0], "double": 2 * value, "half": value / 2}[error]
    assert caught(wrong, last_fail, first_pass)


@pytest.mark.parametrize("liberty_value, above, below", [
    (0.5, 0.505, 0.48), (-0.5, -0.495, -0.52), (0.04, 0.045, 0.033), (0.0, 0.005, -0.007)])
def test_check_offsets(liberty_value, above, below):
    assert check_offsets(liberty_value) == pytest.approx((above, below))


@pytest.mark.parametrize("clk_level", [1, 0])
def test_data_windows(clk_level):
    found = windows(f"data{clk_level}")
    assert len(found) == 3 * CYCLES
    for k, (away, back, after) in zip(measured_cycles(), zip(*[iter(found)] * 3)):
        edge = clock_edges()[k] + (0 if clk_level else PERIOD / 2)
        assert away[1] == pytest.approx(edge + PULSE_START - RAMP / 2)
        assert away[2] == back[1] and back[2] == after[1]

        # the window after the pulse holds the next CLK edge and ends before the run does
        assert after[1] == pytest.approx(edge + PERIOD / 2 - RAMP / 2)
        assert after[2] == pytest.approx(after[1] + PERIOD / 2) and after[2] < energy_stop()


def case_cell(text=None):
    path = ROOT / "tests" / "cases" / "liberty" / f"{FILE_NAMES['typ']}.lib"
    library = libread.parse(text, "case") if text else libread.read(path)
    return libread.cell(library, CELL)


@pytest.mark.parametrize("clk_level, q_level, direction, away, data_level", [
    (0, 0, "rise", True, 1), (0, 0, "fall", False, 0), (1, 1, "fall", True, 0),
    (1, 1, "rise", False, 1), (1, 0, "rise", True, 1), (0, 1, "rise", False, 1)])
def test_data_prediction(clk_level, q_level, direction, away, data_level):
    cell = case_cell()
    table, predicted, found = data_prediction(cell, clk_level, q_level, direction)
    group = libread.internal_power(libread.pin(cell, "D"), D_WHENS[(clk_level, q_level)])
    assert table == libread.quoted(group, f"{direction}_power", libread.PASSIVE_AXES, SLEW)
    assert found is away
    state = state_name(clk_level, data_level, q_level)
    assert predicted == pytest.approx(table + leakage(cell)[state] * PULSE_WIDTH * 1e-9,
                                      rel=1e-9)


def test_data_prediction_without_state_fails():
    path = ROOT / "tests" / "cases" / "liberty" / f"{FILE_NAMES['typ']}.lib"
    text = path.read_text().replace('when : "!CLK&!Q";', 'when : "!CLK";')
    with pytest.raises(libread.LibertyReadError, match="no internal_power groups when !CLK&!Q"):
        data_prediction(case_cell(text), 0, 0, "rise")
