# Liberty characteriser

import argparse
import math
import os
import resource
import shutil
import sys
import threading
import time
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from typing import NamedTuple
from pathlib import Path

from dotgen import ROOT, ngspice
from dotgen.access import AccessError, read_layout
from dotgen.bench import CORNERS, fill, prepare_netlist
from dotgen.circuits import function
from dotgen.circuits.function import RESET
from dotgen.ngspice import MODEL_FILE, BenchError, kit_root, say
from dotgen.liberty import (CONSTRAINT_SLEWS, DELAY_LOADS, DELAY_SLEWS, FILE_NAMES, PULSE_SLEWS,
                            SLEW_LOWER, SLEW_UPPER, FlopFigures, library, power_states)
from dotgen.waves import crossing, read_waves, value_at

DECK = "benches/characterise.sp"
WAVE_FILE = "wave.txt"
CORNER_NAMES = ("typ", "slow")
SLEW_SPAN = (SLEW_UPPER - SLEW_LOWER) / 100

# largest time steps, each chosen against a run at 2 ps
DELAY_STEP = 0.01  # ns, heavy decks
LIGHT_STEP = 0.005  # ns, light decks, whose Q edges are fast
SEARCH_STEP = 0.02  # ns
REFERENCE_STEP = 0.002  # ns

# search
SWEEP_POINTS = 6
BISECT_STEPS = 6
BISECT_ABSOLUTE = 0.002  # ns
BISECT_RELATIVE = 0.03
PUSH_OUT = 0.10
RAIL_TOLERANCE = 0.10  # of VDD
SWEEP_SCALE = 0.1  # ns, where the sweep's spacing turns from even to geometric

# slot of a search, ns: the largest setup or hold it can try, the hold margin
# after an edge, the least high phase beyond the CLK ramp, and a gap between ramps
REACH = {"typ": 1.3, "slow": 2.0}
MARGIN = {"typ": 0.4, "slow": 0.6}
HIGH_PHASE = {"typ": 0.8, "slow": 1.4}
GAP = 0.05
SETTLE = {"typ": 5.0, "slow": 8.0}
SETTLE_LIGHT = {"typ": 2.0, "slow": 3.0}
LOAD_SPLIT = range(2, len(DELAY_LOADS))  # loads of the heavy delay decks
PIN_SETTLE = 0.5  # ns after an input ramp, for the charge into the pin

# A flop's hold is tried again after a low phase of WAKE_LOW ns before the trial
# edge, because the reset cell's gating pulls ckgb up through three PMOS in
# series and is still waking at the end of the slot's low phase.
WAKE_LOW = {"typ": 1.6, "slow": 2.6}

# Leakage needs microseconds to settle after the state is set (10 ns after the
# last edge the supply current was twice its value after 2 us), so the deck
# holds each state long, at a large step, and averages over its end.
LEAKAGE_HOLD = 2000.0  # ns
LEAKAGE_STEP = 5.0  # ns
LEAKAGE_WINDOW = 100.0  # ns
START = 1.0  # ns, first edge after this

# budget of simulated flop-ns for one cell at one corner
BUDGET_FLOP_NS = 20000


class CharacteriseError(RuntimeError):
    pass


def full_ramp(slew):
    """0% to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / SLEW_SPAN


# piecewise-linear sources
@dataclass
class Signal:
    initial: int
    changes: list = field(default_factory=list)  # (t50 ns, level, full ramp ns)

    def to(self, t50, level, ramp):
        self.changes.append((t50, level, ramp))

    def pwl(self, vdd):
        points = [(0.0, self.initial * vdd)]
        level = self.initial
        end = 0.0
        for t50, new, ramp in sorted(self.changes):
            start = t50 - ramp / 2
            if start < end + 1e-4:
                raise CharacteriseError(f"ramps overlap at {t50:.4f} ns")
            if new == level:
                raise CharacteriseError(f"a change at {t50:.4f} ns keeps the level {new}")
            points += [(start, level * vdd), (t50 + ramp / 2, new * vdd)]
            level, end = new, t50 + ramp / 2
        return " ".join(f"{t:.5f}n {v:.4g}" for t, v in points)

    def level_at(self, t):
        level = self.initial
        for t50, new, _ in sorted(self.changes):
            if t50 <= t:
                level = new
        return level


@dataclass
class Instance:
    name: str
    clk: Signal
    data: Signal
    load: float = 0.0  # pF
    reset: Signal = None  # RESET_B of a reset cell; held high when None


# run context
@dataclass
class Context:
    cell: str
    corner: str
    kit: Path
    folder: Path
    netlist: Path
    ports: list
    budget: float = BUDGET_FLOP_NS
    max_step: float = None  # ns, in place of each deck's own
    flop_ns: float = 0.0
    runs: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)
    function: object = None  # pins and function of the cell (dotgen.circuits.function)

    def __post_init__(self):
        if self.function is None:
            raise CharacteriseError(f"{self.cell}: no pin and function description")
        if list(self.ports) != list(self.function.ports):
            raise CharacteriseError(f"{self.cell}: ports {' '.join(self.ports)} are not those of "
                                    f"its description, {' '.join(self.function.ports)}")

    @property
    def latch(self):
        return self.function.kind == "latch"

    @property
    def vdd(self):
        return CORNERS[self.corner].vdd

    def spend(self, flop_ns):
        with self.lock:
            if self.flop_ns + flop_ns > self.budget:
                raise CharacteriseError(
                    f"{self.cell} at {self.corner}: the budget of {self.budget:g} flop-ns "
                    f"would be passed ({self.flop_ns:.0f} spent, {flop_ns:.0f} asked)")
            self.flop_ns += flop_ns
            self.runs += 1


def instance_lines(cell, function, instance, vdd):
    """Sources, instance and load of one instance; the clock or gate pin is
    driven by the net ck, D by d and RESET_B by rb."""
    name = instance.name
    nets = {function.clock: f"ck_{name}", function.data: f"d_{name}",
            function.output: f"q_{name}", RESET: f"rb_{name}", "VDD": f"vdd_{name}", "VSS": "0"}
    lines = [f"Vdd_{name} vdd_{name} 0 {vdd:.2f}",
             f"Vck_{name} ck_{name} 0 PWL({instance.clk.pwl(vdd)})",
             f"Vd_{name} d_{name} 0 PWL({instance.data.pwl(vdd)})"]
    if function.reset:
        reset = instance.reset or Signal(1)
        lines.append(f"Vrb_{name} rb_{name} 0 PWL({reset.pwl(vdd)})")
    elif instance.reset is not None:
        raise CharacteriseError(f"{cell} has no {RESET} for instance {name} to drive")
    lines.append(f"X{name} {' '.join(nets[p] for p in function.ports)} {cell}")
    if instance.load > 0:
        lines.append(f"Cq_{name} q_{name} 0 {instance.load * 1e3:g}f")
    return lines


def columns(instance, function):
    name = instance.name
    found = [f"v(ck_{name})", f"v(d_{name})", f"v(q_{name})",
             f"i(vdd_{name})", f"i(vck_{name})", f"i(vd_{name})"]
    if function.reset:
        found += [f"v(rb_{name})", f"i(vrb_{name})"]
    return found


# waveforms
class Waves:
    """Columns of a wrdata file, with time in ns."""

    def __init__(self, path, names, rows):
        try:
            self.data = read_waves(path, names, rows)
        except BenchError as error:
            raise CharacteriseError(str(error)) from None
        self.time = [t * 1e9 for t in self.data["time"]]

    def column(self, name):
        if name not in self.data:
            raise CharacteriseError(f"no column {name} in the run")
        return self.data[name]

    def at(self, name, t):
        try:
            return value_at(self.time, self.column(name), t)
        except BenchError:
            raise CharacteriseError(f"time {t:.3f} ns outside the run") from None

    def crossing(self, name, level, direction, start, stop):
        """First time in [start, stop] at which the column crosses level."""
        return crossing(self.time, self.column(name), level, direction, start, stop)

    def extremes(self, name, start, stop):
        times, values = self.time, self.column(name)
        inside = [values[k] for k in range(bisect_left(times, start), len(times))
                  if times[k] <= stop]
        inside += [self.at(name, start), self.at(name, stop)]
        return min(inside), max(inside)

    def charge(self, name, start, stop):
        """Integral of a current column over [start, stop], in fC (ns times A gives nC)."""
        times, values = self.time, self.column(name)
        points = [(start, self.at(name, start))]
        points += [(times[k], values[k]) for k in range(bisect_left(times, start), len(times))
                   if start < times[k] < stop]
        points.append((stop, self.at(name, stop)))
        total = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
        return total * 1e6


def simulate(context, label, instances, stop, step, counted=True):
    """Run one deck of instances in its own folder and return its waveforms.
    A deck at a step far above the search step is not counted in the budget."""
    # A stop on the 10 ps print grid ended one run with a timestep too small at
    # its last point, so the stop lies just off the grid.
    stop = math.ceil(stop * 10 + 0.5) / 10 + 0.0037
    if counted:
        context.spend(len(instances) * stop)
    step = context.max_step or step
    lines = []
    for instance in instances:
        lines += instance_lines(context.cell, context.function, instance, context.vdd)
    names = [name for instance in instances for name in columns(instance, context.function)]
    corner = CORNERS[context.corner]
    deck = fill((ROOT / DECK).read_text(), {
        "models": context.kit / MODEL_FILE, "section": corner.section,
        "netlist": context.netlist, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:.2f}",
        "maxstep": f"{step * 1000:g}p", "stop": f"{stop:.4f}n",
        "instances": "\n".join(lines), "save": " ".join(names), "wave": WAVE_FILE})
    try:
        found = ngspice.run(context.folder / label, deck,
                            f"{context.cell} {context.corner} {label}: {len(instances)} "
                            f"instances, {len(instances) * stop:.0f} flop-ns",
                            context.kit, files=(WAVE_FILE,))
        rows = found.rows()
    except BenchError as error:
        raise CharacteriseError(str(error)) from None
    return Waves(found.folder / WAVE_FILE, names, rows)


# trials
RESET_KINDS = ("recovery", "removal", "reset_pulse")


@dataclass(frozen=True)
class Trial:
    """One prep edge A and one trial edge B of a search, for one instance."""
    kind: str  # setup, hold, pulse_high, pulse_low, recovery, removal, reset_pulse
    state: str  # "wake" (Q differs from the captured value) or "sleep" (Q equals it)
    direction: str  # of the D or RESET_B change that the constraint is named after
    offset: float  # ns: setup, hold, recovery, removal or pulse width
    level: int = 0  # of the clock during a RESET_B pulse


def captured(kind, direction):
    """Value that the trial edge must store. A release of RESET_B before the
    edge must let it store D, which is held high; a release after it, or a
    RESET_B pulse, must leave Q cleared."""
    if kind == "recovery":
        return 1
    if kind in ("removal", "reset_pulse"):
        return 0
    if kind == "hold":
        return 0 if direction == "rise" else 1
    return 1 if direction == "rise" else 0


@dataclass(frozen=True)
class Geometry:
    """Slot of one trial: a prep edge, then the trial edge one period later.
    A change of D that sets up the trial comes early in the prep edge's high
    phase, and D goes back to the next slot's prep value early in the trial
    edge's high phase, so that each edge has most of a period of setup.

    A latch's edges are the closing edges of its gate, which opens half a
    period after each, and D moves within the open half for setup and hold."""
    period: float
    data_ramp: float
    clock_ramp: float
    margin: float
    latch: bool = False

    @property
    def early(self):
        """Time of the early change after an edge, 50% to 50%."""
        return self.margin + self.clock_ramp / 2 + self.data_ramp / 2

    @property
    def clear_time(self):
        """Least time that RESET_B is low in a recovery or removal trial, 50%
        to 50%, so that the reset clears Q before it is released."""
        return self.margin + self.data_ramp

    def limits(self, kind):
        """Least and greatest offset that the slot can hold, ns."""
        p, rd, rc, m = self.period, self.data_ramp, self.clock_ramp, self.margin
        reach = p - self.early - rd - GAP
        if self.latch and kind in ("setup", "hold"):
            # D changes within the open half and clear of both gate ramps
            half = p / 2 - rc / 2 - rd / 2 - GAP
            return -half, half
        if kind in ("recovery", "removal"):
            # RESET_B stays low for at least the clear time after its early fall
            reach -= self.clear_time
        if kind in ("setup", "recovery"):
            return -(p / 2 - rd - rc / 2 - GAP), reach
        if kind in ("hold", "removal"):
            return -reach, p / 2 - rd - rc / 2 - GAP
        if kind == "pulse_high":
            return rc + 0.005, p / 2
        if kind == "reset_pulse":
            return rd + 0.005, p / 2
        return rc + 0.005, min(p / 2, p - self.early - rd / 2 - rc / 2 - GAP)


def geometry(corner, data_slew, clock_slew, latch=False, reset=False):
    data_ramp, clock_ramp = full_ramp(data_slew), full_ramp(clock_slew)
    margin = MARGIN[corner]
    period = REACH[corner] + margin + clock_ramp / 2 + 1.5 * data_ramp + GAP
    period = max(period, 2 * (clock_ramp + HIGH_PHASE[corner]))
    if latch:
        # the early change of D ends within the closed half
        period = max(period, 2 * (margin + clock_ramp + data_ramp + 2 * GAP))
    if reset:
        period += margin + data_ramp
    return Geometry(period, data_ramp, clock_ramp, margin, latch)


def place_trial(trial, shape, clk, data, prep_edge, restore_level, reset=None):
    """Add the ramps of one trial to clk, data and reset from prep_edge on;
    return (trial edge, captured value)."""
    p, rd, rc = shape.period, shape.data_ramp, shape.clock_ramp
    low, high = shape.limits(trial.kind)
    if not low - 1e-9 <= trial.offset <= high + 1e-9:
        raise CharacteriseError(f"{trial.kind} offset {trial.offset:.4f} ns outside "
                                f"{low:.4f} to {high:.4f} ns of the slot")
    a, b = prep_edge, prep_edge + p
    value = captured(trial.kind, trial.direction)
    wake = trial.state == "wake"
    level = data.level_at(a - 1e-6)

    def move(t, new):
        nonlocal level
        if new != level:
            data.to(t, new, rd)
            level = new

    # the prep edge stores the opposite of the value when waking, else the value
    if level != prep_level(trial):
        raise CharacteriseError("the slot does not start at its prep value")
    if trial.kind in RESET_KINDS:
        if reset is None:
            raise CharacteriseError(f"a {trial.kind} trial needs a {RESET} signal")
        return place_reset(trial, shape, clk, reset, a), value
    if shape.latch and trial.kind in ("setup", "hold"):
        return place_latch(trial, shape, clk, move, a, restore_level), value
    clk.to(a, 1, rc)
    clk.to(b - trial.offset if trial.kind == "pulse_low" else a + p / 2, 0, rc)
    clk.to(b, 1, rc)
    fall = b + (trial.offset if trial.kind == "pulse_high" else p / 2)
    clk.to(fall, 0, rc)

    # data around the trial edge; a latch's D moves while it is closed
    after = b + shape.early
    early = a + shape.early + (p / 2 if shape.latch else 0)
    if trial.kind == "setup":
        if not wake:
            move(early, 1 - value)
        move(b - trial.offset, value)
        after = max(after, b - trial.offset + rd + GAP)
    elif trial.kind == "hold":
        if wake:
            move(early, value)
        move(b + trial.offset, 1 - value)
        after = max(after, b + trial.offset + rd + GAP)
    else:
        move(early, value)
        if trial.kind == "pulse_high":
            after = max(after, fall + rc / 2 + rd / 2 + GAP)

    # back to the next slot's prep value
    if restore_level is not None:
        move(after, restore_level)
    return b, value


def place_latch(trial, shape, gate, move, a, restore_level):
    """Setup or hold of a latch: the gate closes at a, opens half a period
    later and closes again at the trial edge b; D moves as for a flop."""
    p, rd, rc = shape.period, shape.data_ramp, shape.clock_ramp
    b = a + p
    value = captured(trial.kind, trial.direction)
    wake = trial.state == "wake"
    for edge in (a, b):
        gate.to(edge, 0, rc)
        gate.to(edge + p / 2, 1, rc)
    after = b + shape.early
    if trial.kind == "setup":
        if not wake:
            move(a + shape.early, 1 - value)
        move(b - trial.offset, value)
        after = max(after, b - trial.offset + rd + GAP)
    else:
        if wake:
            move(a + shape.early, value)
        move(b + trial.offset, 1 - value)
        after = max(after, b + trial.offset + rd + GAP)
    if restore_level is not None:
        move(after, restore_level)
    return b


def place_reset(trial, shape, clk, reset, a):
    """Recovery, removal or a RESET_B pulse, with D held high. For recovery
    and removal the prep edge stores 1, RESET_B clears Q early in its high
    phase and rises at the offset before or after the trial edge. For a
    pulse, the prep edge stores 1 and RESET_B falls at the trial edge for
    the offset, with the clock low or high over it."""
    p, rr, rc = shape.period, shape.data_ramp, shape.clock_ramp
    b = a + p
    if trial.kind == "reset_pulse":
        clk.to(a, 1, rc)
        clk.to(b + p / 2 + rr / 2 + rc / 2 + GAP if trial.level else a + p / 2, 0, rc)
        reset.to(b, 0, rr)
        reset.to(b + trial.offset, 1, rr)
        return b
    clk.to(a, 1, rc)
    clk.to(a + p / 2, 0, rc)
    clk.to(b, 1, rc)
    clk.to(b + p / 2, 0, rc)
    reset.to(a + shape.early, 0, rr)
    reset.to(b - trial.offset if trial.kind == "recovery" else b + trial.offset, 1, rr)
    return b


def prep_level(trial):
    """Level of D at the prep edge; D stays high in a reset trial."""
    if trial.kind in RESET_KINDS:
        return 1
    value = captured(trial.kind, trial.direction)
    return 1 - value if trial.state == "wake" else value


def build_instances(name, trials, shape):
    """One instance running trials in successive slots; returns the instance and
    the (trial edge, value) of each slot."""
    first = prep_level(trials[0])
    gate_first = shape.latch and trials[0].kind in ("setup", "hold")
    clk, data = Signal(1 if gate_first else 0), Signal(first)
    reset = Signal(1) if any(t.kind in RESET_KINDS for t in trials) else None
    edges = []
    start = START + shape.clock_ramp
    for k, trial in enumerate(trials):
        following = prep_level(trials[k + 1]) if k + 1 < len(trials) else None
        edges.append(place_trial(trial, shape, clk, data, start + 2 * k * shape.period,
                                 following, reset))
    return Instance(name, clk, data, 0.0, reset), edges


@dataclass(frozen=True)
class Outcome:
    passed: bool
    clock_to_q: float  # ns, nan when Q stayed


def judge(waves, name, edge, value, wake, period, vdd, reference=None):
    """Did the trial edge store value, with a clock-to-Q within PUSH_OUT of reference?"""
    q = f"v(q_{name})"
    band = RAIL_TOLERANCE * vdd
    end = edge + period - 0.05
    before = waves.at(q, edge - 0.01)
    expected_before = (1 - value if wake else value) * vdd
    if abs(before - expected_before) > band:
        raise CharacteriseError(f"{name}: Q was {before:.3f} V before the trial edge at "
                                f"{edge:.3f} ns, the prep edge should have left "
                                f"{expected_before:.2f} V")
    if not wake:
        low, high = waves.extremes(q, edge, end)
        rail = value * vdd
        return Outcome(max(abs(low - rail), abs(high - rail)) <= band, math.nan)
    crossing = waves.crossing(q, vdd / 2, "rise" if value else "fall", edge - 0.5, end)
    if crossing is None or abs(waves.at(q, end) - value * vdd) > band:
        return Outcome(False, math.nan)
    delay = crossing - edge
    if reference is not None and delay > (1 + PUSH_OUT) * reference:
        return Outcome(False, delay)
    return Outcome(True, delay)


def judge_latch(waves, name, trial, edge, shape, vdd, reference=None):
    """Did the latch hold the value at its closing edge? Setup passes when Q
    ends at the value and its last move there came within PUSH_OUT of the
    reference D-to-Q delay; hold passes when Q stays within the rail band of
    the value from the D change, or the closing edge if earlier, until the
    gate opens again."""
    q = f"v(q_{name})"
    band = RAIL_TOLERANCE * vdd
    value = captured(trial.kind, trial.direction)
    prep = prep_level(trial) * vdd
    before = waves.at(q, edge - shape.period - 0.01)
    if abs(before - prep) > band:
        raise CharacteriseError(f"{name}: Q was {before:.3f} V at the prep edge at "
                                f"{edge - shape.period:.3f} ns, D should have left {prep:.2f} V")
    end = edge + shape.period / 2 - shape.clock_ramp / 2 - 0.05
    rail = value * vdd
    if abs(waves.at(q, end) - rail) > band:
        return Outcome(False, math.nan)
    if trial.kind == "hold":
        start = edge + min(trial.offset, 0.0) - shape.data_ramp / 2
        low, high = waves.extremes(q, start, end)
        return Outcome(max(abs(low - rail), abs(high - rail)) <= band, math.nan)
    change = edge - trial.offset
    crossing = waves.crossing(q, vdd / 2, "rise" if value else "fall",
                              change - shape.data_ramp / 2, end)
    if crossing is None:
        # Q never left the value's side, which only a D pulse in the open half allows
        return Outcome(trial.state == "sleep", math.nan)
    delay = crossing - change
    if reference is not None and math.isfinite(reference) and delay > (1 + PUSH_OUT) * reference:
        return Outcome(False, delay)
    return Outcome(True, delay)


def judge_trial(waves, name, trial, edge, value, shape, vdd, reference=None):
    """Judge one slot by its kind: a latch's setup and hold by its closing
    edge, everything else by the trial edge."""
    if shape.latch and trial.kind in ("setup", "hold"):
        return judge_latch(waves, name, trial, edge, shape, vdd, reference)
    return judge(waves, name, edge, value, trial.state == "wake", shape.period, vdd, reference)


def sweep_offsets(low, high, points=SWEEP_POINTS, scale=SWEEP_SCALE):
    """Offsets from high (safest) to low, even near zero and geometric far from it."""
    if not low < high or points < 2:
        raise CharacteriseError(f"no sweep from {high} down to {low}")
    a, b = math.asinh(high / scale), math.asinh(low / scale)
    return [scale * math.sinh(a + (b - a) * k / (points - 1)) for k in range(points)]


def bracket(results):
    """(last pass, first fail) of results [(offset, Outcome)] in sweep order."""
    if not results:
        raise CharacteriseError("no trial")
    if not results[0][1].passed:
        raise CharacteriseError(f"the search never brackets: the safest offset "
                                f"{results[0][0]:.4f} ns fails")
    for (passed_at, _), (offset, outcome) in zip(results, results[1:]):
        if not outcome.passed:
            return passed_at, offset
    return results[-1][0], None


def narrow(passed, failed):
    return abs(passed - failed) <= max(BISECT_ABSOLUTE, BISECT_RELATIVE * abs(passed))


def worst(kind, first, second):
    """The worse of two constraints from the two gating states: the larger."""
    for value in (first, second):
        if not math.isfinite(value):
            raise CharacteriseError(f"{kind}: a state gave no value")
    return max(first, second)


# searches
@dataclass
class Search:
    """One constraint at one slew pair and state, bisected within its bracket."""
    key: tuple  # (slew index, ...) of its table
    trial: Trial  # its kind, state and direction; offset of the current try
    shape: Geometry
    reference: float = math.nan
    passed: float = math.nan
    failed: float = math.nan
    done: bool = False


def run_searches(context, label, searches, sweep=True):
    """Sweep then bisect every search; each round is one deck with one instance a search."""
    vdd = context.vdd
    if sweep:
        instances, plan = [], []
        for k, search in enumerate(searches):
            low, high = search.shape.limits(search.trial.kind)
            offsets = sweep_offsets(low, high)
            trials = [replace(search.trial, offset=o) for o in offsets]
            instance, edges = build_instances(f"s{k}", trials, search.shape)
            instances.append(instance)
            plan.append((trials, edges))
        stop = max(edges[-1][0] + s.shape.period for (_, edges), s in zip(plan, searches))
        waves = simulate(context, f"{label}_sweep", instances, stop, SEARCH_STEP)
        for k, (search, (trials, edges)) in enumerate(zip(searches, plan)):
            results = []
            for trial, (edge, value) in zip(trials, edges):
                offset = trial.offset
                reference = search.reference if results else None
                outcome = judge_trial(waves, f"s{k}", trial, edge, value, search.shape, vdd,
                                      reference)
                if not results:
                    search.reference = outcome.clock_to_q
                results.append((offset, outcome))
            passed, failed = bracket(results)
            if failed is None:
                if "pulse" in search.trial.kind:
                    search.passed, search.done = passed, True
                    continue
                raise CharacteriseError(f"{label}: the search never brackets: every offset "
                                        f"down to {passed:.4f} ns passes")
            search.passed, search.failed = passed, failed

    # bisect
    for step in range(BISECT_STEPS):
        open_searches = [s for s in searches if not s.done and not narrow(s.passed, s.failed)]
        if not open_searches:
            break
        instances, plan = [], []
        for k, search in enumerate(open_searches):
            middle = (search.passed + search.failed) / 2
            trial = replace(search.trial, offset=middle)
            instance, edges = build_instances(f"b{k}", [trial], search.shape)
            instances.append(instance)
            plan.append((trial, edges[0]))
        stop = max(edge + s.shape.period for (_, (edge, _)), s in zip(plan, open_searches))
        waves = simulate(context, f"{label}_bisect{step + 1}", instances, stop, SEARCH_STEP)
        for k, (search, (trial, (edge, value))) in enumerate(zip(open_searches, plan)):
            middle = trial.offset
            outcome = judge_trial(waves, f"b{k}", trial, edge, value, search.shape, vdd,
                                  search.reference)
            if outcome.passed:
                search.passed = middle
            else:
                search.failed = middle
    for search in searches:
        if not search.done and not narrow(search.passed, search.failed):
            say(f"{context.cell} {context.corner} {label}: {search.key} stops with a bracket of "
                f"{abs(search.passed - search.failed) * 1000:.1f} ps, at its passing end")
        search.done = True
    return searches


def try_searches(context, label, searches, state):
    """Try each search's result in the given gating state, all in one deck, and
    return whether each passed. In the wake state a trial at the safest offset
    comes first and gives the reference clock-to-Q."""
    vdd = context.vdd
    wake = state == "wake"
    instances, plan = [], []
    for k, search in enumerate(searches):
        low, high = search.shape.limits(search.trial.kind)
        offset = min(max(search.passed, low), high)
        trials = [replace(search.trial, state=state, offset=offset)]
        if wake:
            trials.insert(0, replace(search.trial, state=state, offset=high))
        instance, edges = build_instances(f"v{k}", trials, search.shape)
        instances.append(instance)
        plan.append((trials, edges))
    stop = max(edges[-1][0] + s.shape.period for (_, edges), s in zip(plan, searches))
    waves = simulate(context, f"{label}_{state}_try", instances, stop, SEARCH_STEP)
    passed = []
    for k, (search, (trials, edges)) in enumerate(zip(searches, plan)):
        reference = None
        if wake:
            first = judge_trial(waves, f"v{k}", trials[0], *edges[0], search.shape, vdd)
            if not first.passed:
                raise CharacteriseError(f"{label}: the safest offset fails at {search.key}")
            reference = first.clock_to_q
        outcome = judge_trial(waves, f"v{k}", trials[-1], *edges[-1], search.shape, vdd,
                              reference)
        passed.append(outcome.passed)
    return passed


def again_in(state, search):
    """A new search of the same key and slot in the given state."""
    return Search(search.key, replace(search.trial, state=state, offset=0.0), search.shape)


def check_states(context, label, searches, state):
    """Try each search's result in the given gating state; return the searches
    whose result fails there, as new searches in that state."""
    passed = try_searches(context, label, searches, state)
    return [again_in(state, s) for s, ok in zip(searches, passed) if not ok]


def check_awake(context, label, searches):
    """Try each hold result after a low phase of WAKE_LOW and, in the same deck,
    in its own slot; return the searches that fail only after the long low
    phase, as new searches after it. A result that fails in both is at
    the edge of the search's resolution, which its own slot already measured."""
    awake = [settled(s, context.corner) for s in searches]
    passed = try_searches(context, label, awake + searches, "wake")
    count = len(searches)
    return [again_in("wake", s) for s, ok, own in zip(awake, passed[:count], passed[count:])
            if own and not ok]


def settled(search, corner):
    """A copy of a search whose slot has a low phase of at least WAKE_LOW
    before the trial edge, so that the gating is fully awake there."""
    shape = replace(search.shape, period=max(search.shape.period, 2 * WAKE_LOW[corner]))
    return replace(search, shape=shape)


def slew_groups():
    """Slew pairs [D slew index, CLK slew index] grouped by their slower ramp, so
    that each deck's slot fits its own ramps."""
    groups = {}
    for i in range(len(CONSTRAINT_SLEWS)):
        for j in range(len(CONSTRAINT_SLEWS)):
            groups.setdefault(max(i, j), []).append((i, j))
    return [groups[k] for k in sorted(groups)]


def constraint_group(context, kind, pairs):
    """Setup or hold at some slew pairs, both D edges, worse of both gating
    states, and a flop's hold also after a low phase that wakes the gating
    fully; or recovery or removal of a rising RESET_B. A reset holds Q at 0
    and D is high, so a release meets the gating in one state only: awake
    when the edge must store D (recovery), and Q kept when it must not
    (removal). With D low there is nothing to store, so no second state."""
    reset = kind in RESET_KINDS
    directions = ("rise",) if reset else ("rise", "fall")
    first = "sleep" if kind == "removal" else "wake"
    searches = []
    for i, j in pairs:
        shape = geometry(context.corner, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], context.latch,
                         reset)
        for direction in directions:
            searches.append(Search((i, j, direction), Trial(kind, first, direction, 0.0), shape))
    label = f"{kind}{max(max(pair) for pair in pairs)}"
    say(f"{context.cell} {context.corner}: {label}, {len(searches)} searches")
    run_searches(context, label, searches)
    again = [] if reset else check_states(context, label, searches, "sleep")
    if again:
        say(f"{context.cell} {context.corner}: {label}, {len(again)} searches again "
            f"from the other gating state")
        run_searches(context, f"{label}_sleep", again)

    # try a flop's hold again with the gating fully awake
    later = []
    if kind == "hold" and not context.latch:
        later = check_awake(context, f"{label}_settled", searches)
    if later:
        say(f"{context.cell} {context.corner}: {label}, {len(later)} searches again "
            f"after a low phase of {WAKE_LOW[context.corner]:g} ns")
        run_searches(context, f"{label}_settled", later)
    result = {s.key: s.passed for s in searches}
    for search in again + later:
        result[search.key] = worst(kind, result[search.key], search.passed)
    return result


def constraint_tables(results, directions=("rise", "fall")):
    """Tables [constrained pin slew][clock slew] of each direction from the
    merged group results."""
    merged = {}
    for result in results:
        merged.update(result)
    size = range(len(CONSTRAINT_SLEWS))
    try:
        return {direction: [[merged[(i, j, direction)] for j in size] for i in size]
                for direction in directions}
    except KeyError as missing:
        raise CharacteriseError(f"no constraint at {missing}") from None


def pulse_table(context, kind):
    """Least pulse width at each slew of the pulsed pin, the worse of two
    cases: the clock pulse with either Q direction, or a RESET_B pulse with
    the clock low or high over it. The narrowest pulse that still reaches
    both rails is tried first, and only the slews at which it fails are
    searched."""
    searches = []
    for j, slew in enumerate(PULSE_SLEWS):
        if kind == "reset_pulse":
            shape = geometry(context.corner, slew, CONSTRAINT_SLEWS[0])
            trials = [Trial(kind, "wake", "fall", 0.0, level) for level in (0, 1)]
        else:
            shape = geometry(context.corner, CONSTRAINT_SLEWS[0], slew, context.latch)
            trials = [Trial(kind, "wake", direction, 0.0) for direction in ("rise", "fall")]
        low, _ = shape.limits(kind)
        for trial in trials:
            key = (j, trial.level if kind == "reset_pulse" else trial.direction)
            searches.append(Search(key, replace(trial, offset=low), shape, passed=low))
    say(f"{context.cell} {context.corner}: {kind}, {len(searches)} pulses at full ramp")
    failing = check_states(context, kind, searches, "wake")
    if failing:
        run_searches(context, kind, failing)
    values = {s.key: s.passed for s in searches}
    values.update({s.key: s.passed for s in failing})
    cases = (0, 1) if kind == "reset_pulse" else ("rise", "fall")
    return [worst(kind, values[(j, cases[0])], values[(j, cases[1])])
            for j in range(len(PULSE_SLEWS))]


# delay, energy and capacitance
DECK_PARTS = ("heavy", "light", "power")


def delay_deck(context, slew_index, part):
    """Figures at one input slew. The heavy deck toggles Q into the two largest
    loads, with a long high phase for their slow edges. The light deck toggles Q
    into the two smallest loads, at a finer step for their fast edges. The power
    deck holds an idle instance, a wake-up instance and two for D power.

    A latch's D changes while its gate is low, so the toggling instances time
    its opening edge. It has no wake-up in its open phase, where Q follows D,
    and its D power is taken with the gate low only."""
    heavy = part == "heavy"
    corner = context.corner
    slew = DELAY_SLEWS[slew_index]
    ramp = full_ramp(slew)
    fast = full_ramp(DELAY_SLEWS[0])
    high = ramp + (SETTLE if heavy else SETTLE_LIGHT)[corner]
    period = 2 * high
    edges = [START + ramp + k * period for k in range(3)]
    stop = edges[-1] + period
    loads = {"heavy": LOAD_SPLIT, "light": range(LOAD_SPLIT.start), "power": ()}[part]

    def clock():
        clk = Signal(0)
        for edge in edges:
            clk.to(edge, 1, ramp)
            clk.to(edge + high, 0, ramp)
        return clk

    # toggling at each load: D 0 at edge 0, 1 at edge 1, 0 at edge 2
    instances = []
    data_change = high + ramp / 2 + fast / 2 + 0.1
    for k in loads:
        data = Signal(0)
        data.to(edges[0] + data_change, 1, fast)
        data.to(edges[1] + data_change, 0, fast)
        instances.append(Instance(f"t{k}", clock(), data, DELAY_LOADS[k]))

    data_times = [edges[1], edges[1] + high]
    if part == "power":
        # idle: D and Q stay at each level
        for level in (0, 1):
            instances.append(Instance(f"idle{level}", clock(), Signal(level), DELAY_LOADS[1]))

        # wake-up in the high phase: D changes just after each edge
        if not context.latch:
            wake = Signal(0)
            wake.to(edges[0] + ramp / 2 + MARGIN[corner], 1, fast)
            wake.to(edges[1] + ramp / 2 + MARGIN[corner], 0, fast)
            instances.append(Instance("wake", clock(), wake, DELAY_LOADS[1]))

        # D away from Q and back at this slew, with CLK low or high, after one capture of Q
        for (clk_level, q_level) in data_states(context):
            clk = Signal(0)
            clk.to(edges[0], 1, fast)
            if clk_level == 0:
                clk.to(edges[0] + SETTLE_LIGHT[corner] / 2, 0, fast)
            data = Signal(q_level)
            data.to(data_times[0], 1 - q_level, ramp)
            data.to(data_times[1], q_level, ramp)
            instances.append(Instance(f"d{clk_level}{q_level}", clk, data, DELAY_LOADS[1]))

    step = LIGHT_STEP if part == "light" else DELAY_STEP
    waves = simulate(context, f"delay{slew_index}_{part}", instances, stop, step)
    return read_delay_deck(waves, edges, high, ramp, data_times, context.vdd, loads,
                           part == "power", data_states(context), not context.latch)


def data_states(context):
    """(clock level, Q level) of each D power state: a latch's gate is low."""
    states = power_states(context.function).data
    return [key for key in states if not context.latch or key[0] == 0]


def q_crossings(waves, q, direction, window, vdd):
    """Times at which Q crosses 50% and then the first and the last of its
    slew thresholds in direction within window; None where it does not."""
    low_level, high_level = SLEW_LOWER / 100 * vdd, SLEW_UPPER / 100 * vdd
    middle = waves.crossing(q, vdd / 2, direction, *window)
    if direction == "rise":
        first = waves.crossing(q, low_level, "rise", *window)
        last = waves.crossing(q, high_level, "rise", *window)
    else:
        first = waves.crossing(q, high_level, "fall", *window)
        last = waves.crossing(q, low_level, "fall", *window)
    return middle, first, last


def edge_figures(waves, name, source, direction, window, vdd, load):
    """(delay, transition) of Q after a source's 50% crossing in window, and
    the energy over the window less the load's CV2 on a rise."""
    start = waves.crossing(source, vdd / 2, direction[0], *window)
    middle, first, last = q_crossings(waves, f"v(q_{name})", direction[1], window, vdd)
    if None in (start, middle, first, last):
        raise CharacteriseError(f"Q of {name} did not {direction[1]} after {source} "
                                f"{direction[0]} near {window[0]:.3f} ns")
    energy = supply(waves, name, *window, vdd)
    if direction[1] == "rise":
        energy = energy._replace(energy=energy.energy - load * vdd * vdd)
    return middle - start, last - first, energy


def data_deck(context, slew_index, part):
    """D-to-Q arc of a latch held open, at one D slew: D rises and falls into
    each load, the heavy loads at the delay step and the light ones at the
    finer step."""
    heavy = part == "heavy"
    corner = context.corner
    ramp = full_ramp(DELAY_SLEWS[slew_index])
    high = ramp + (SETTLE if heavy else SETTLE_LIGHT)[corner]
    times = [START + ramp + k * high for k in range(2)]
    stop = times[-1] + high
    loads = LOAD_SPLIT if heavy else range(LOAD_SPLIT.start)
    instances = []
    for k in loads:
        # the gate is high from the operating point on, so Q starts at D
        gate, data = Signal(1), Signal(0)
        data.to(times[0], 1, ramp)
        data.to(times[1], 0, ramp)
        instances.append(Instance(f"a{k}", gate, data, DELAY_LOADS[k]))
    waves = simulate(context, f"data{slew_index}_{part}", instances, stop,
                     DELAY_STEP if heavy else LIGHT_STEP)
    figures = {}
    for k in loads:
        for time, direction in zip(times, ("rise", "fall")):
            window = (time - ramp / 2, time + high - ramp / 2)
            figures[(k, direction)] = edge_figures(waves, f"a{k}", f"v(d_a{k})",
                                                   (direction, direction), window,
                                                   context.vdd, DELAY_LOADS[k])
    return figures


def reset_deck(context, slew_index, part):
    """RESET_B-to-Q arc at one RESET_B slew: Q is set to 1, then RESET_B falls
    into each load, with the clock low and high over it, and rises again. The
    larger delay and the larger transition of the two clock levels are kept.
    The light part at the fastest slew also gives the RESET_B pin capacitance."""
    heavy = part == "heavy"
    corner = context.corner
    ramp = full_ramp(DELAY_SLEWS[slew_index])
    fast = full_ramp(DELAY_SLEWS[0])
    settle = (SETTLE if heavy else SETTLE_LIGHT)[corner]
    edge = START + fast
    fall = edge + SETTLE[corner] + ramp / 2
    rise = fall + ramp + settle
    stop = rise + ramp / 2 + settle
    loads = LOAD_SPLIT if heavy else range(LOAD_SPLIT.start)
    instances = []
    for k in loads:
        for level in (0, 1):
            clk, reset = Signal(0), Signal(1)
            clk.to(edge, 1, fast)
            if level == 0:
                clk.to(edge + SETTLE[corner] / 2, 0, fast)
            reset.to(fall, 0, ramp)
            reset.to(rise, 1, ramp)
            instances.append(Instance(f"r{k}{level}", clk, Signal(1), DELAY_LOADS[k], reset))
    waves = simulate(context, f"reset{slew_index}_{part}", instances, stop,
                     DELAY_STEP if heavy else LIGHT_STEP)
    vdd = context.vdd
    figures = {}
    for k in loads:
        found = []
        for level in (0, 1):
            name = f"r{k}{level}"
            before = waves.at(f"v(q_{name})", fall - ramp / 2 - 0.01)
            if abs(before - vdd) > RAIL_TOLERANCE * vdd:
                raise CharacteriseError(f"{name}: Q is {before:.3f} V before RESET_B falls, "
                                        f"the clock edge should have stored 1")
            delay, transition, _ = edge_figures(waves, name, f"v(rb_{name})", ("fall", "fall"),
                                                (fall - ramp / 2, rise - ramp / 2), vdd, 0.0)
            found.append((delay, transition))
        figures[k] = tuple(worst("reset arc", found[0][n], found[1][n]) for n in (0, 1))
    if slew_index == 0 and not heavy:
        rise_cap, fall_cap = pin_capacitance(waves, "vrb_r10", rise, fall, ramp, vdd)
        figures["capacitance"] = (rise_cap, fall_cap)
    return figures


def leakage_current(waves, name, start, stop):
    """Mean supply current in A over [start, stop], positive into the cell."""
    return -waves.charge(f"i(vdd_{name})", start, stop) * 1e-15 / ((stop - start) * 1e-9)


class Supply(NamedTuple):
    energy: float  # pJ from VDD, leakage still in
    window: float  # ns


def supply(waves, name, start, stop, vdd):
    """Energy from an instance's VDD over [start, stop]; leakage is taken off
    later, from the leakage deck."""
    return Supply(-waves.charge(f"i(vdd_{name})", start, stop) * vdd * 1e-3, stop - start)


def net_energy(value, leakage):
    """Energy in pJ less leakage in pW over the window."""
    return value.energy - leakage * value.window * 1e-9


def pin_capacitance(waves, source, rise_time, fall_time, ramp, vdd):
    """Charge into a pin over its swing, rise and fall, in pF, taken from the start
    of each ramp until PIN_SETTLE after its end."""
    pin = f"i({source})"
    rise = -waves.charge(pin, rise_time - ramp / 2, rise_time + ramp / 2 + PIN_SETTLE)
    fall = waves.charge(pin, fall_time - ramp / 2, fall_time + ramp / 2 + PIN_SETTLE)
    return rise / vdd * 1e-3, fall / vdd * 1e-3


DATA_STATES = [(1, 0), (1, 1), (0, 0), (0, 1)]


def read_delay_deck(waves, edges, high, ramp, data_times, vdd, loads, power, states=None,
                    wake=True):
    figures = {"delay": {}, "power": {}}

    # clock-to-Q and slews at each load
    for k in loads:
        for edge, direction in ((edges[1], "rise"), (edges[2], "fall")):
            window = (edge - ramp, edge + high)
            clock = waves.crossing(f"v(ck_t{k})", vdd / 2, "rise", *window)
            middle, first, last = q_crossings(waves, f"v(q_t{k})", direction, window, vdd)
            if None in (clock, middle, first, last):
                raise CharacteriseError(f"Q of t{k} did not {direction} after the edge at "
                                        f"{edge:.3f} ns")
            figures["delay"][(k, direction)] = (middle - clock, last - first)

    # arc energy at each load, less the load's CV2 on a rise
    for k in loads:
        for edge, direction in ((edges[1], "rise"), (edges[2], "fall")):
            total = supply(waves, f"t{k}", edge - ramp / 2, edge + high - ramp / 2, vdd)
            if direction == "rise":
                total = total._replace(energy=total.energy - DELAY_LOADS[k] * vdd * vdd)
            figures["power"][(k, direction)] = total
    if not power:
        return figures

    # CLK edges while D equals Q, and the wake-up at a falling edge
    rise = (edges[1] - ramp / 2, edges[1] + high - ramp / 2)
    fall = (edges[1] + high - ramp / 2, edges[2] - ramp / 2)
    for level in (0, 1):
        figures[f"clk_equal{level}"] = (supply(waves, f"idle{level}", *rise, vdd),
                                        supply(waves, f"idle{level}", *fall, vdd))
    if wake:
        figures["clk_wake"] = {
            1: supply(waves, "wake", edges[0] + high - ramp / 2, edges[1] - ramp / 2, vdd),
            0: supply(waves, "wake", *fall, vdd)}
    figures["clk_capacitance"] = pin_capacitance(waves, "vck_idle1", edges[1], edges[1] + high,
                                                 ramp, vdd)

    # D away from Q and back, with CLK low and CLK high
    away = (data_times[0] - ramp / 2, data_times[1] - ramp / 2)
    back = (data_times[1] - ramp / 2, data_times[1] + high - ramp / 2)
    for clk_level, q_level in states if states is not None else DATA_STATES:
        name = f"d{clk_level}{q_level}"
        first, second = supply(waves, name, *away, vdd), supply(waves, name, *back, vdd)
        figures[f"d_power{clk_level}{q_level}"] = (first, second) if q_level == 0 else (second, first)
    rise_cap, _ = pin_capacitance(waves, "vd_d00", data_times[0], data_times[1], ramp, vdd)
    _, fall_cap = pin_capacitance(waves, "vd_d01", data_times[1], data_times[0], ramp, vdd)
    figures["d_capacitance"] = (rise_cap, fall_cap)
    return figures


LEAKAGE_STATES = [(clk, d, q) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]


def leakage_states(function):
    """(clock, D, Q, RESET_B) levels of each static state: every level of the
    clock, D and Q with RESET_B high, but an open latch only with Q equal to
    D, and for a reset cell each level of the clock and D with RESET_B low
    and Q cleared."""
    states = [(clk, d, q, 1) for clk, d, q in LEAKAGE_STATES
              if function.kind != "latch" or clk != (function.active == "high") or d == q]
    if function.reset:
        states += [(clk, d, 0, 0) for clk in (0, 1) for d in (0, 1)]
    return states


def state_name(function, clk, d, q, reset=1):
    levels = {function.clock: clk, function.data: d, function.output: q}
    if function.reset:
        levels[RESET] = reset
    return function.when(**levels)


def leakage_deck(context):
    """Supply power in pW of each static state of the clock, D, Q and RESET_B."""
    corner = context.corner
    function = context.function
    fast = full_ramp(DELAY_SLEWS[0])
    edge = START + 0.5
    settle = SETTLE[corner]
    instances = []
    states = leakage_states(function)
    for k, (clk_level, d_level, q_level, reset_level) in enumerate(states):
        clk, data = Signal(0), Signal(q_level)
        clk.to(edge, 1, fast)
        clk.to(edge + settle / 2, 0, fast)
        if clk_level:
            clk.to(edge + settle, 1, fast)
        if d_level != q_level:
            data.to(edge + settle * 1.5, d_level, fast)
        reset = None
        if not reset_level:
            reset = Signal(1)
            reset.to(edge + settle * 1.5, 0, fast)
        instances.append(Instance(f"l{k}", clk, data, 0.0, reset))
    stop = edge + 2 * settle + LEAKAGE_HOLD
    waves = simulate(context, "leakage", instances, stop, LEAKAGE_STEP, counted=False)
    vdd = context.vdd
    power = {}
    for k, (clk_level, d_level, q_level, reset_level) in enumerate(states):
        name = state_name(function, clk_level, d_level, q_level, reset_level)
        q = waves.at(f"v(q_l{k})", stop)
        if abs(q - q_level * vdd) > RAIL_TOLERANCE * vdd:
            raise CharacteriseError(f"leakage state {name}: Q is {q:.3f} V")
        current = leakage_current(waves, f"l{k}", stop - LEAKAGE_WINDOW, stop)
        power[name] = current * vdd * 1e12
    return power


# one cell at one corner
def constraint_kinds(function):
    return ("setup", "hold") + (("recovery", "removal") if function.reset else ())


def pulse_kinds(function):
    kinds = ("pulse_high",) if function.kind == "latch" else ("pulse_high", "pulse_low")
    return kinds + (("reset_pulse",) if function.reset else ())


def characterise(contexts, pool):
    """Jobs of every cell and corner on the pool, the longest chains of runs
    first, so that the short decks fill the workers at the end."""
    jobs = {id(context): {} for context in contexts}
    groups = slew_groups()
    for k in reversed(range(len(groups))):
        for context in contexts:
            for kind in constraint_kinds(context.function):
                jobs[id(context)].setdefault(kind, []).insert(
                    0, pool.submit(constraint_group, context, kind, groups[k]))
    for context in contexts:
        for kind in pulse_kinds(context.function):
            jobs[id(context)][kind] = pool.submit(pulse_table, context, kind)
    for context in contexts:
        jobs[id(context)]["delay"] = [[pool.submit(delay_deck, context, k, part)
                                       for part in DECK_PARTS] for k in range(len(DELAY_SLEWS))]
        for name, deck, wanted in (("data", data_deck, context.latch),
                                   ("reset", reset_deck, context.function.reset)):
            if wanted:
                jobs[id(context)][name] = [[pool.submit(deck, context, k, part)
                                            for part in ("heavy", "light")]
                                           for k in range(len(DELAY_SLEWS))]
        jobs[id(context)]["leakage"] = pool.submit(leakage_deck, context)
    return [jobs[id(context)] for context in contexts]


def merged_parts(parts):
    """One dict of the results of each slew's decks."""
    found = []
    for row in parts:
        merged = {}
        for job in row:
            merged.update(job.result())
        found.append(merged)
    return found


def collect(context, jobs, area, function):
    delays = []
    for parts in jobs["delay"]:
        merged = {"delay": {}, "power": {}}
        for job in parts:
            result = job.result()
            for key, value in result.items():
                if key in ("delay", "power"):
                    merged[key].update(value)
                else:
                    merged[key] = value
        delays.append(merged)
    setup = constraint_tables([job.result() for job in jobs["setup"]])
    hold = constraint_tables([job.result() for job in jobs["hold"]])
    latch = function.kind == "latch"

    def table(key, direction, part):
        return [[delays[i][key][(k, direction)][part] if key == "delay"
                 else delays[i][key][(k, direction)]
                 for k in range(len(DELAY_LOADS))] for i in range(len(DELAY_SLEWS))]

    # energies less the cell's mean leakage over each window
    leakage = jobs["leakage"].result()
    mean = sum(leakage.values()) / len(leakage)

    def net(value):
        return net_energy(value, mean)

    def power_table(direction):
        return [[net(delays[i]["power"][(k, direction)]) for k in range(len(DELAY_LOADS))]
                for i in range(len(DELAY_SLEWS))]

    def passive(key, edge):
        return [net(d[key][edge]) for d in delays]

    states = power_states(function)
    clk_power = {states.equal_high: (passive("clk_equal1", 0), passive("clk_equal1", 1)),
                 states.equal_low: (passive("clk_equal0", 0), passive("clk_equal0", 1))}
    if not latch:
        clk_power.update({when: ([0.0] * len(delays),
                                 [net(d["clk_wake"][level]) for d in delays])
                          for level, when in states.wake.items()})
    fast = delays[0]
    capacitance = {function.clock: fast["clk_capacitance"], function.data: fast["d_capacitance"]}
    extra = {}
    if latch:
        data = merged_parts(jobs["data"])
        for direction in ("rise", "fall"):
            for name, part in ((f"data_{direction}", 0), (f"data_{direction}_transition", 1)):
                extra[name] = [[data[i][(k, direction)][part] for k in range(len(DELAY_LOADS))]
                               for i in range(len(DELAY_SLEWS))]
            extra[f"data_{direction}_power"] = [
                [net(data[i][(k, direction)][2]) for k in range(len(DELAY_LOADS))]
                for i in range(len(DELAY_SLEWS))]
    else:
        extra["pulse_low"] = jobs["pulse_low"].result()
    if function.reset:
        reset = merged_parts(jobs["reset"])
        for name, part in (("reset_fall", 0), ("reset_fall_transition", 1)):
            extra[name] = [[reset[i][k][part] for k in range(len(DELAY_LOADS))]
                           for i in range(len(DELAY_SLEWS))]
        for kind in ("recovery", "removal"):
            extra[kind] = constraint_tables([job.result() for job in jobs[kind]], ("rise",))["rise"]
        extra["reset_pulse"] = jobs["reset_pulse"].result()
        capacitance[RESET] = reset[0]["capacitance"]
    return FlopFigures(
        cell=context.cell, area=area,
        cell_rise=table("delay", "rise", 0), rise_transition=table("delay", "rise", 1),
        cell_fall=table("delay", "fall", 0), fall_transition=table("delay", "fall", 1),
        q_rise_power=power_table("rise"), q_fall_power=power_table("fall"),
        setup_rise=setup["rise"], setup_fall=setup["fall"],
        hold_rise=hold["rise"], hold_fall=hold["fall"],
        pulse_high=jobs["pulse_high"].result(), pulse_low=extra.pop("pulse_low", None),
        capacitance=capacitance,
        leakage=leakage,
        clk_power=clk_power,
        d_power={states.data[key]: (passive(f"d_power{key[0]}{key[1]}", 0),
                                    passive(f"d_power{key[0]}{key[1]}", 1))
                 for key in data_states(context)},
        function=function,
        **extra,
    )


# step check
def step_check(context, pool, reference_step=REFERENCE_STEP):
    """Figures of a few decks at their own steps and at reference_step; returns
    lines of the largest differences."""
    fine = Context(context.cell, context.corner, context.kit, context.folder / "reference",
                   context.netlist, context.ports, max_step=reference_step,
                   function=context.function)
    fine.folder.mkdir(parents=True, exist_ok=True)
    runs = [("delay, fastest slew", delay_deck, (0, "light")),
            ("delay, largest loads, slowest slew", delay_deck, (len(DELAY_SLEWS) - 1, "heavy")),
            ("energy and pin capacitance, fastest slew", delay_deck, (0, "power")),
            ("setup, fastest slews", constraint_group, ("setup", slew_groups()[0])),
            ("hold, fastest slews", constraint_group, ("hold", slew_groups()[0]))]
    jobs = [(name, pool.submit(work, context, *args), pool.submit(work, fine, *args))
            for name, work, args in runs]
    lines = []
    for name, own, reference in jobs:
        worst = max(differences(own.result(), reference.result()), key=lambda d: abs(d[1]))
        lines.append(f"{name}: largest difference {worst[1] * 1000:+.2f} ps or fJ or fF "
                     f"({worst[0]}), of {worst[2]:.4g}")
    return lines


def differences(own, reference, path=""):
    """(where, own - reference, reference) of every number in two results."""
    if isinstance(reference, dict):
        return [d for key in reference for d in differences(own[key], reference[key],
                                                             f"{path}/{key}")]
    if isinstance(reference, (list, tuple)):
        return [d for k, value in enumerate(reference)
                for d in differences(own[k], value, f"{path}/{k}")]
    return [(path, own - reference, reference)]


# command line
def cell_area(gds, name):
    """Area in um2 of the cell's boundary (189/4)."""
    try:
        layout, cell = read_layout(gds, name)
    except AccessError as error:
        raise CharacteriseError(str(error)) from None
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise CharacteriseError(f"{gds}: no boundary on 189/4")
    box = cell.bbox_per_layer(boundary)
    return round(box.width() * box.height() * layout.dbu ** 2, 4)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cell_function(entries, name):
    """The pins and function of a cells.toml cell that the searches here can
    characterise: a flop on a rising clock or a latch open while its gate is
    high, with or without reset."""
    if name not in entries:
        raise CharacteriseError(f"{name} is not in cells.toml")
    found = function.of(entries[name])
    if found.active not in ("rise", "high"):
        raise CharacteriseError(f"{name}: the characteriser has searches for a flop on a rising "
                                f"clock and a latch open while its gate is high only, and {name} "
                                f"is a {found.kind} active on {found.clock} {found.active}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every drawn cell)")
    parser.add_argument("--corner", action="append", choices=CORNER_NAMES)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--max-step", type=float, help="one largest step for every deck, ns")
    parser.add_argument("--step-check", action="store_true",
                        help="run a few decks at their own steps and at 2 ps, and print the "
                             "differences, in place of the characterisation")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNER_NAMES)
    from dotgen.cli import library as cell_list
    entries = {cell["name"]: cell for cell in cell_list()}
    if not args.cells:
        args.cells = [name for name, cell in entries.items() if cell["drawn"]]
    wall, cpu = time.monotonic(), cpu_seconds()
    try:
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not installed")
        kit = kit_root()
        contexts, areas, functions = [], {}, {}
        for cell in args.cells:
            functions[cell] = cell_function(entries, cell)
            areas[cell] = cell_area(Path(args.gds) / f"{cell}.gds", cell)
            for corner in corners:
                folder = Path(args.runs).resolve() / cell / corner
                folder.mkdir(parents=True, exist_ok=True)
                netlist = folder / "cell.spice"
                ports = functions[cell].ports
                prepare_netlist(Path(args.extracted) / f"{cell}.spice", netlist, cell, ports)
                contexts.append(Context(cell, corner, kit, folder, netlist, ports,
                                        max_step=args.max_step, function=functions[cell]))
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        if args.step_check:
            try:
                for context in contexts:
                    for line in step_check(context, pool):
                        print(f"{context.cell} {context.corner}: {line}")
            finally:
                pool.shutdown(wait=True, cancel_futures=True)
            return 0
        try:
            jobs = zip(contexts, characterise(contexts, pool))
            results = {}
            for context, job in jobs:
                results[(context.cell, context.corner)] = collect(
                    context, job, areas[context.cell], functions[context.cell])
                say(f"{context.cell} {context.corner}: {context.runs} runs, "
                    f"{context.flop_ns:.0f} simulated flop-ns")
        finally:
            # a failed job stops the queued ones; running decks finish
            pool.shutdown(wait=True, cancel_futures=True)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            text = library(corner, [results[(cell, corner)] for cell in args.cells])
            path = out / f"{FILE_NAMES[corner]}.lib"
            path.write_text(text)
            print(f"wrote {path}")
    except (CharacteriseError, BenchError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    spent_wall, spent_cpu = time.monotonic() - wall, cpu_seconds() - cpu
    flop_ns = sum(c.flop_ns for c in contexts)
    print(f"characterised {len(args.cells)} cells at {len(corners)} corners: "
          f"{sum(c.runs for c in contexts)} runs, {flop_ns:.0f} simulated flop-ns, "
          f"wall {spent_wall:.1f} s, CPU {spent_cpu:.1f} s, "
          f"{spent_cpu / max(flop_ns, 1):.3f} CPU-s per flop-ns, {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
