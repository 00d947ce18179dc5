# Power study bench

import math
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from dotgen import bench
from dotgen.circuits.function import RESET
from dotgen.study import StudyCell, StudyError, instance, kit_cell, need, read_figures
from dotgen.study.runs import Job, run_jobs

NAME = "power"
KIT_FLOP = "sg13g2_dfrbp_1"
KIT_TWIN = "sg13g2_dfrbpq_1"
KIT_FLOPS = (KIT_FLOP, KIT_TWIN)
BUFFER = "sg13g2_buf_2"
LOAD = "sg13g2_inv_1"
LOAD_CAP = "5f"

# Clock and windows, in ns. Edge k is the closing edge of the cell at
# FIRST_EDGE + k PERIOD: a flop's capturing edge, a latch's closing edge.
PERIOD = 5.0
FIRST_EDGE = 2.5
RAMP = 0.05
SETTLE = 4
MEASURED = 16
SAMPLE_LEAD = 0.2

MAX_STEP = "100p"
CHECK_STEP = "10p"
CAPTURE_TOLERANCE = 0.10  # of VDD, from the rail of the captured D

# reference devices of the gate charge per area, driven like CLK
REFERENCE_WIDTH = 10.0  # um
REFERENCE_LENGTH = bench.REFERENCE_LENGTH
PIN_HAND_TOLERANCE = 0.40

# a kit flop's port that the deck leaves open
OPEN_PORTS = {"Q_N"}

# Static current in reset, in a run of its own. The VDD current of a flop in
# reset still falls hundreds of ns after the last edge (in a trial run the
# kit flop's at 500 ns was a third above its value at 2 us), so it is read
# over the last 100 ns of a 2 us hold, as the characteriser reads leakage.
# A run of its own keeps that hold out of the activity runs. In ns.
RESET_STATES = tuple((clk, d) for clk in (0, 1) for d in (0, 1))
RESET_PHASE = 2.0
RESET_STOP = 2000.0
RESET_WINDOW = 100.0
RESET_STEP = "5n"
RESET_SUFFIX = "_reset"

# figures of the ISLPED 2000 paper, printed as context only
PAPER = {"paper_idle_saving_nc2mos": 0.74,
         "paper_alpha_lim_nc2mos": 0.36,
         "paper_alpha_lim_double_gating": 0.17}


@dataclass(frozen=True)
class Activity:
    tag: str
    activity: Fraction
    level: int = 0  # D of an idle flop

    @property
    def half_period(self):
        """Cycles between changes of D."""
        return int(1 / self.activity)


ACTIVITIES = (
    Activity("idle0", Fraction(0), 0),
    Activity("idle1", Fraction(0), 1),
    Activity("eighth", Fraction(1, 8)),
    Activity("quarter", Fraction(1, 4)),
    Activity("half", Fraction(1, 2)),
    Activity("full", Fraction(1)),
)
IDLE = ("idle0", "idle1")
TOGGLING = ("eighth", "quarter", "half", "full")
PEAK_TAGS = ("idle0", "idle1", "full")


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float


def flop_label(cell, activity):
    return f"{cell.short}_{activity.tag}"


def measured_edges():
    """Index of every closing edge whose capture the window holds."""
    return range(SETTLE, SETTLE + MEASURED)


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def window():
    """Start and end of the measured cycles, each a quarter period before a
    closing edge: in the middle of a flop's low phase or a latch's open one."""
    start = edge_time(SETTLE) - PERIOD / 4
    return start, start + MEASURED * PERIOD


def stop_time():
    return edge_time(SETTLE + MEASURED)


def d_at_edge(activity, k):
    """D that edge k captures. A toggling D first changes in the phase after
    edge 0, in which the cell ignores D, and then every half period, so its
    edges up to 0 see 0."""
    if activity.activity == 0:
        return activity.level
    if k <= 0:
        return 0
    return 1 - ((k - 1) // activity.half_period) % 2


def d_changes(activity):
    """Times at which D changes, up to the end of the run."""
    if activity.activity == 0:
        return []
    times, k = [], 0
    while edge_time(k) + PERIOD / 4 < stop_time():
        times.append(edge_time(k) + PERIOD / 4)
        k += activity.half_period
    return times


def window_activity(activity):
    """Transitions of D per cycle within the measured window."""
    start, end = window()
    return Fraction(sum(start < t < end for t in d_changes(activity)), MEASURED)


def _ns(value):
    return f"{value:.6g}n"


def data_source(activity):
    name = f"Vdata_{activity.tag} data_{activity.tag} 0"
    if activity.activity == 0:
        return f"{name} {'{vdd}' if activity.level else '0'}"
    half = activity.half_period * PERIOD
    start = edge_time(0) + PERIOD / 4 - RAMP / 2
    return (f"{name} PULSE(0 {{vdd}} {_ns(start)} {_ns(RAMP)} {_ns(RAMP)} "
            f"{_ns(half - RAMP)} {_ns(2 * half)})")


def check_ports(cell):
    """Fail unless the cell's ports are those of its function, with Q_N open."""
    function = cell.function
    if set(cell.ports) - OPEN_PORTS != set(function.ports):
        raise StudyError(f"power bench drives {' '.join(function.ports)} of a "
                         f"{function.kind} on {function.clock}; {cell.name} has "
                         f"{' '.join(cell.ports)}")
    return function


def clock_lines(function):
    """The clock source, with the cell's closing edge at each edge time."""
    low, high = ("0", "{vdd}") if function.closing == "rise" else ("{vdd}", "0")
    edge = {"rise": "rising", "fall": "falling"}[function.closing]
    return [f"* clock, {edge} at {FIRST_EDGE:g} ns + {PERIOD:g} ns k",
            f"Vclk clk 0 PULSE({low} {high} {_ns(FIRST_EDGE - RAMP / 2)} {_ns(RAMP)} "
            f"{_ns(RAMP)} {_ns(PERIOD / 2 - RAMP)} {_ns(PERIOD)})"]


def sample_time(function, k):
    """Time at which Q holds the D of closing edge k: just before the next
    opening edge of a latch, or the next edge of a flop."""
    if function.launch == function.closing:
        return edge_time(k + 1) - SAMPLE_LEAD
    return edge_time(k) + PERIOD / 2 - SAMPLE_LEAD


def bench_cells(cells, kits=KIT_FLOPS):
    """The drawn cells, then the kit flops, each checked for ports the deck drives."""
    chosen = list(cells) + [kit_cell(name) for name in kits]
    if not chosen:
        raise StudyError("power bench has no cell")
    for cell in chosen:
        check_ports(cell)
    return chosen


def deck(cell, activities=ACTIVITIES, reference=False, max_step=MAX_STEP):
    """The power deck of one cell, one instance an activity, with the
    reference devices of the gate charge per area and the supply figure when
    asked. The clock drives the cell's clock pin, and D changes in the phase
    in which the cell ignores it."""
    function = check_ports(cell)
    if not activities:
        raise StudyError(f"power deck of {cell.name} has no activity")
    start, end = window()
    stop = stop_time()
    lines = [
        f"Power of {cell.name} at 200 MHz over activity, each {function.kind} with its own "
        f"VDD",
        "",
        "* supplies, at the header's vdd",
        "Vbuffer_clock buffer_clock 0 {vdd}",
        "Vbuffer_data buffer_data 0 {vdd}",
        "Vload load 0 {vdd}",
    ]
    if reference:
        lines.append("Vreference reference 0 {vdd}")
    lines += [
        "",
        *clock_lines(function),
        "",
        f"* data, changing in the middle of the {function.ignored_phase} phase",
    ]
    lines += [data_source(activity) for activity in activities]

    lines += ["", f"* {cell.name}"]
    for activity in activities:
        label = flop_label(cell, activity)
        nets = {function.output: f"q_{label}", function.clock: f"pin_{label}",
                function.data: f"d_{label}", "VDD": f"vdd_{label}", "VSS": "0"}
        lines += [
            f"Vdd_{label} vdd_{label} 0 {{vdd}}",
            f"Xclock_{label} ck_{label} clk buffer_clock 0 {BUFFER}",
            f"Vpin_{label} ck_{label} pin_{label} 0",
            f"Bpin_{label} into_{label} 0 V=max(i(Vpin_{label}), 0)",
            f"Xdata_{label} d_{label} data_{activity.tag} buffer_data 0 {BUFFER}",
            instance(label, cell, nets),
            f"Xload_{label} y_{label} q_{label} load 0 {LOAD}",
            f"Cload_{label} q_{label} 0 {LOAD_CAP}",
        ]

    if reference:
        width = f"{REFERENCE_WIDTH:g}u"
        length = f"{REFERENCE_LENGTH:g}u"
        lines += [
            "",
            "* gate charge per area of devices driven like CLK, with the extracted",
            "* devices' pre_layout=0, so that overlap and fringe come from the wiring",
            "Vgate_nmos clk gate_nmos 0",
            "Vgate_pmos clk gate_pmos 0",
            f"Xgate_nmos 0 gate_nmos 0 0 sg13_lv_nmos w={width} l={length} pre_layout=0",
            f"Xgate_pmos reference gate_pmos reference reference sg13_lv_pmos w={width} "
            f"l={length} pre_layout=0",
            "Bgate_nmos into_nmos 0 V=max(i(Vgate_nmos), 0)",
            "Bgate_pmos into_pmos 0 V=max(i(Vgate_pmos), 0)",
        ]
    lines += [
        "",
        "* analysis",
        "* Gear, because trapezoidal ringing inflates the positive part of a pin",
        "* current. The idle VDD charge of a gated cell is a small difference of",
        "* large edge charges, so reltol and trtol are tight.",
        ".options method=gear reltol=1e-4 trtol=1",
        f".tran 20p {_ns(stop)} 0 {max_step}",
        "",
        "* charges over the measured cycles, in C, and least VDD current, in A",
    ]
    span = f"from={_ns(start)} to={_ns(end)}"
    for activity in activities:
        label = flop_label(cell, activity)
        lines += [
            f".meas tran sum_vdd_{label} integ i(Vdd_{label}) {span}",
            f".meas tran sum_pin_{label} integ v(into_{label}) {span}",
            f".meas tran least_vdd_{label} min i(Vdd_{label}) {span}",
        ]
    if reference:
        lines += [f".meas tran sum_gate_{kind} integ v(into_{kind}) {span}"
                  for kind in ("nmos", "pmos")]

    lines += ["", "* per cycle in fC, peak in uA" + (", and the supply in V" if reference else "")]
    if reference:
        lines.append(".meas tran supply_voltage param='vdd'")
    for activity in activities:
        label = flop_label(cell, activity)
        lines += [
            f".meas tran vdd_charge_{label} param='-sum_vdd_{label}/{MEASURED}*1e15'",
            f".meas tran clk_pin_charge_{label} param='sum_pin_{label}/{MEASURED}*1e15'",
            f".meas tran peak_current_{label} param='-least_vdd_{label}*1e6'",
        ]
    if reference:
        area = REFERENCE_WIDTH * REFERENCE_LENGTH
        lines += [f".meas tran gate_charge_area_{kind} "
                  f"param='sum_gate_{kind}/{MEASURED}*1e15/{area:g}'"
                  for kind in ("nmos", "pmos")]

    lead = f"* Q {SAMPLE_LEAD:g} ns before each"
    if function.launch == function.closing:
        lines += ["", f"{lead} next edge, which holds the D of its edge"]
    else:
        lines += ["", f"{lead} opening edge, which holds the D of the closing edge before it"]
    for activity in activities:
        label = flop_label(cell, activity)
        for k in measured_edges():
            at = sample_time(function, k)
            lines.append(f".meas tran q_{label}_edge{k} find v(q_{label}) at={_ns(at)}")

    # ngspice -b runs the analysis itself, so the deck has no run command
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def reset_cells(cells, kits=KIT_FLOPS):
    """The drawn cells with a reset pin, then sg13g2_dfrbp_1 for context."""
    return [cell for cell in bench_cells(cells, kits)
            if cell.function.reset and (cell.name == KIT_FLOP or cell.name not in kits)]


def reset_label(cell, clk, d):
    return f"{cell.short}_clk{clk}_d{d}"


def reset_sources(label, clk, d):
    """CLK, D and RESET_B of one state. Q is first set to 1 and then
    cleared by RESET_B; in reset the flop then sees the characteriser's
    leakage sequence (a rising CLK with D at 0, CLK to its level, D to its
    level), so that a latch that reset leaves alone holds the same value."""
    phase = RESET_PHASE

    def steps(start, changes):
        points = [f"0 {start}"]
        for t, level in changes:
            before = points[-1].split()[1]
            points += [f"{_ns(t)} {before}", f"{_ns(t + RAMP)} {level}"]
        return f"PWL({' '.join(points)})"

    high, low = "{vdd}", "0"
    clock = [(phase, high), (2 * phase, low), (5 * phase, high), (6 * phase, low)]
    if clk:
        clock.append((7 * phase, high))
    data = [(4 * phase, low)] + ([(8 * phase, high)] if d else [])
    return [f"Vclk_{label} clk_{label} 0 {steps(low, clock)}",
            f"Vdata_{label} d_{label} 0 {steps(high, data)}",
            f"Vreset_{label} reset_{label} 0 {steps(high, [(3 * phase, low)])}"]


def reset_set_time():
    """Q holds the 1 of the first edge, just before RESET_B falls."""
    return 3 * RESET_PHASE - SAMPLE_LEAD


def reset_deck(cell):
    """The static deck of a reset cell: one instance a CLK and D state, each
    with its own VDD, held in reset to RESET_STOP."""
    function = check_ports(cell)
    if not function.reset or function.kind != "flop":
        raise StudyError(f"reset deck of {cell.name}: not a flop with {RESET}")
    start = RESET_STOP - RESET_WINDOW
    lines = [f"Static current of {cell.name} in reset, CLK and D held, each state with its own VDD",
             ""]
    for clk, d in RESET_STATES:
        label = reset_label(cell, clk, d)
        nets = {function.output: f"q_{label}", function.clock: f"clk_{label}",
                function.data: f"d_{label}", RESET: f"reset_{label}",
                "VDD": f"vdd_{label}", "VSS": "0"}
        lines += [f"* CLK {clk}, D {d}",
                  f"Vdd_{label} vdd_{label} 0 {{vdd}}",
                  *reset_sources(label, clk, d),
                  instance(label, cell, nets),
                  ""]
    lines += [
        "* analysis",
        f".tran 20p {_ns(RESET_STOP)} 0 {RESET_STEP}",
        "",
        f"* Q before and in reset, and mean VDD current over the last {RESET_WINDOW:g} ns, in pA",
    ]
    for clk, d in RESET_STATES:
        label = reset_label(cell, clk, d)
        lines += [
            f".meas tran q_set_{label} find v(q_{label}) at={_ns(reset_set_time())}",
            f".meas tran q_reset_{label} find v(q_{label}) at={_ns(RESET_STOP)}",
            f".meas tran reset_vdd_{label} avg i(Vdd_{label}) from={_ns(start)} "
            f"to={_ns(RESET_STOP)}",
            f".meas tran reset_current_pa_{label} param='-reset_vdd_{label}*1e12'",
        ]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def bench_jobs(cells, kits=KIT_FLOPS):
    """One run a cell, drawn cells first, then the kit flops; the reference
    devices go in the run of sg13g2_dfrbp_1 only. Then a static run of each
    reset cell."""
    jobs = [Job(cell.name, deck(cell, reference=cell.name == KIT_FLOP))
            for cell in bench_cells(cells, kits)]
    jobs += [Job(cell.name + RESET_SUFFIX, reset_deck(cell))
             for cell in reset_cells(cells, kits)]
    return jobs


def check_deck(activity):
    """The kit flop at one activity and a finer step, for the second run of its figures."""
    return deck(kit_cell(KIT_FLOP), activities=(activity,), max_step=CHECK_STEP)


def merge(runs):
    """The figures of every run, {run name: {name: value}}, as one dict;
    StudyError for a run without figures or a name printed by two runs."""
    merged, printed_by = {}, {}
    for run_name, figures in runs.items():
        if not figures:
            raise StudyError(f"power: run {run_name} printed no figure")
        for name, value in figures.items():
            if name in printed_by:
                raise StudyError(f"power: {name} printed by both run {printed_by[name]} "
                                 f"and run {run_name}")
            printed_by[name] = run_name
            merged[name] = value
    return merged


def read_runs(folder, cells, kits=KIT_FLOPS):
    """Merged figures of the run.log of every run of the bench under folder."""
    folder = Path(folder)
    return merge({job.name: read_figures(folder / job.name / "run.log")
                  for job in bench_jobs(cells, kits)})


def run(setting, cells):
    """One run a listed cell and a kit flop at signoff's corner; the locked
    figures first, then those of every cell."""
    jobs = bench_jobs(cells)
    runs = run_jobs(NAME, setting, jobs)
    figures = merge({job.name: read_figures(runs[job.name].folder / "run.log") for job in jobs})
    return summarise(figures, cells)


# reading the runs
def flop_figures(figures, cell, activity, where="power"):
    """VDD charge, CLK pin charge, peak VDD current and Q samples of one flop."""
    label = flop_label(cell, activity)
    samples = [need(figures, f"q_{label}_edge{k}", where) for k in measured_edges()]
    return {"vdd": need(figures, f"vdd_charge_{label}", where),
            "pin": need(figures, f"clk_pin_charge_{label}", where),
            "peak": need(figures, f"peak_current_{label}", where),
            "samples": samples}


def measured(figures, cells, where="power"):
    """{cell name: {activity tag: flop figures}} for every cell of the deck."""
    return {cell.name: {activity.tag: flop_figures(figures, cell, activity, where)
                        for activity in ACTIVITIES}
            for cell in cells}


def reset_figures(figures, cell, where="power"):
    """{state: (VDD current in pA, Q before reset, Q in reset)} of one reset cell."""
    out = {}
    for clk, d in RESET_STATES:
        label = reset_label(cell, clk, d)
        out[f"clk{clk}_d{d}"] = (need(figures, f"reset_current_pa_{label}", where),
                                 need(figures, f"q_set_{label}", where),
                                 need(figures, f"q_reset_{label}", where))
    return out


def missed_resets(states, vdd, tolerance=CAPTURE_TOLERANCE):
    """States whose Q was not at 1 before reset or not at 0 in reset."""
    count = 0
    for _, before, held in states.values():
        if not abs(before - vdd) <= tolerance * vdd:
            count += 1
        if not abs(held) <= tolerance * vdd:
            count += 1
    return count


def missed(samples, activity, vdd, tolerance=CAPTURE_TOLERANCE):
    """Samples of Q further than tolerance x VDD from the D of their edge."""
    count = 0
    for k, value in zip(measured_edges(), samples, strict=True):
        if not abs(value - d_at_edge(activity, k) * vdd) <= tolerance * vdd:
            count += 1
    return count


def charge(flop):
    """VDD plus CLK pin charge per cycle."""
    return flop["vdd"] + flop["pin"]


def fit_points(flops):
    """(activity, charge per cycle) at the five activities, activity 0 as
    the mean of its two D values."""
    points = [(0.0, (charge(flops["idle0"]) + charge(flops["idle1"])) / 2)]
    points += [(float(a.activity), charge(flops[a.tag])) for a in ACTIVITIES if a.tag in TOGGLING]
    return points


def fit_line(points):
    """Least-squares line through (x, y) points."""
    if len({x for x, _ in points}) < 2:
        raise StudyError("a line needs two activities")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return Line(slope, mean_y - slope * mean_x)


def break_even(cell, kit, where="power"):
    """Least activity at which the cell's line reaches the kit flop's, 0 if
    it is not below at activity 0, and StudyError if it never reaches it."""
    saving = kit.intercept - cell.intercept
    if saving <= 0:
        return 0.0
    rise = cell.slope - kit.slope
    if rise <= 0:
        raise StudyError(f"{where}: the lines never meet, the cell saves {saving:.4g} fC "
                         f"at activity 0 and its slope {cell.slope:.4g} fC is not above "
                         f"{kit.slope:.4g} fC")
    return saving / rise


def ratio(value, reference, what):
    if not reference > 0:
        raise StudyError(f"{what}: reference {reference:.4g} is not positive")
    return value / reference


def summarise(figures, cells, kits=KIT_FLOPS):
    """The locked figures first, then the per-cell ones, as an ordered dict."""
    chosen = bench_cells(cells, kits)
    gated = [cell for cell in chosen if cell.gated]
    if not gated:
        raise StudyError("power bench: no gated cell is drawn")
    if KIT_FLOP not in kits:
        raise StudyError(f"power bench: {KIT_FLOP} is the reference and must be in the deck")
    references = [cell for cell in chosen if cell.name in kits]
    vdd = need(figures, "supply_voltage", "power")
    if not vdd > 0:
        raise StudyError(f"power bench: supply_voltage {vdd} is not positive")
    data = measured(figures, chosen)
    lines = {cell.name: fit_line(fit_points(data[cell.name])) for cell in chosen}

    # each gated cell against each kit flop
    versus = {}
    for cell in gated:
        for reference in references:
            flops, other = data[cell.name], data[reference.name]
            where = f"{cell.name} against {reference.name}"
            idle = {tag: ratio(charge(flops[tag]), charge(other[tag]), f"{where}, {tag}")
                    for tag in IDLE}
            peak = {tag: ratio(flops[tag]["peak"], other[tag]["peak"], f"{where}, {tag} peak")
                    for tag in PEAK_TAGS}
            saving = 1 - ratio(sum(charge(flops[tag]) for tag in IDLE),
                               sum(charge(other[tag]) for tag in IDLE), where)
            alpha = break_even(lines[cell.name], lines[reference.name], where)
            versus[cell.short, reference.short] = (idle, peak, saving, alpha)
    misses = {cell.name: sum(missed(data[cell.name][a.tag]["samples"], a, vdd)
                             for a in ACTIVITIES)
              for cell in chosen}
    resets = {cell.name: reset_figures(figures, cell) for cell in reset_cells(cells, kits)}
    for name, states in resets.items():
        misses[name] += missed_resets(states, vdd)
    drawn_resets = [name for name in resets if name not in kits]

    # locked rows
    kit = kit_cell(KIT_FLOP).short
    out = {
        "idle_vdd_charge_fc": max(data[cell.name][tag]["vdd"] for cell in gated for tag in IDLE),
        "idle_charge_ratio": max(max(versus[cell.short, kit][0].values()) for cell in gated),
        "peak_current_ratio": max(max(versus[cell.short, kit][1].values()) for cell in gated),
        "missed_captures": sum(misses.values()),
        "alpha_lim": min(versus[cell.short, kit][3] for cell in gated),
    }
    if drawn_resets:
        out["reset_current_pa"] = max(current for name in drawn_resets
                                      for current, _, _ in resets[name].values())

    # every cell on its own
    for cell in chosen:
        flops, short = data[cell.name], cell.short
        for activity in ACTIVITIES:
            flop = flops[activity.tag]
            out[f"charge_fc_{short}_{activity.tag}"] = charge(flop)
            out[f"vdd_charge_{short}_{activity.tag}"] = flop["vdd"]
            out[f"clk_pin_charge_{short}_{activity.tag}"] = flop["pin"]
        out[f"charge_fc_{short}_idle"] = fit_points(flops)[0][1]
        out[f"slope_fc_{short}"] = lines[cell.name].slope
        out[f"intercept_fc_{short}"] = lines[cell.name].intercept
        out[f"missed_captures_{short}"] = misses[cell.name]
        for state, (current, _, _) in resets.get(cell.name, {}).items():
            out[f"reset_current_pa_{short}_{state}"] = current
    for (short, reference), (idle, peak, saving, alpha) in versus.items():
        for tag, value in idle.items():
            out[f"idle_charge_ratio_{short}_{reference}_{tag}"] = value
        for tag, value in peak.items():
            out[f"peak_current_ratio_{short}_{reference}_{tag}"] = value
        out[f"idle_saving_{short}_{reference}"] = saving
        out[f"alpha_lim_{short}_{reference}"] = alpha
    out.update(PAPER)
    return out


# hand check of the idle CLK pin charge
def clk_pin_hand(netlist, cell, figures, vdd):
    """C.V of the clock pin's gates and wiring of cell in netlist, in fC, from
    the deck's gate charge per area of reference devices at the same length.
    cell is a StudyCell, whose function names its clock pin, or the name of a
    cell clocked on CLK."""
    if isinstance(cell, StudyCell):
        cell, net = cell.name, cell.function.clock
    else:
        net = "CLK"
    try:
        area, lengths, wiring = bench.clock_load(netlist, cell, net)
    except bench.BenchError as error:
        raise StudyError(str(error)) from error
    if lengths != {REFERENCE_LENGTH}:
        raise StudyError(f"{cell}: {net} gates of length {sorted(lengths)} um, the reference "
                         f"devices have {REFERENCE_LENGTH} um")
    per_area = {kind: need(figures, f"gate_charge_area_{kind}", "power") for kind in area}
    return bench.clk_pin_hand(area, per_area, wiring, vdd)


# leakage in reset from a Liberty
LEAKAGE = re.compile(r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([^;\s]+)\s*;'
                     r'\s*when\s*:\s*"([^"]*)"\s*;\s*\}')


def when_levels(when):
    """{pin: level} of a `when` product such as "!CLK&D&!RESET_B"; None for
    anything else."""
    levels = {}
    for term in re.split(r"[&*]", when.replace(" ", "")):
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not match or match.group(2) in levels:
            return None
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def reset_leakage(text, cell):
    """{state: leakage in pW} of cell in reset, from the leakage_power groups
    of its Liberty cell, whichever order their `when` names the pins in and
    whatever other pins (Q_N) it names; StudyError for a missing cell, a
    state with no group or two, or a value that is not a number."""
    function = cell.function
    found = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell.name)}\"?\s*\)\s*\{{", text)
    if not found:
        raise StudyError(f"Liberty has no cell {cell.name}")
    following = re.search(r"\bcell\s*\(", text[found.end():])
    body = text[found.end():found.end() + following.start()] if following else text[found.end():]
    groups = [(when_levels(when), when, value) for value, when in LEAKAGE.findall(body)]
    out = {}
    for clk, d in RESET_STATES:
        wanted = {function.clock: clk, function.data: d, function.output: 0, RESET: 0}
        matches = [(when, value) for levels, when, value in groups
                   if levels and all(levels.get(pin) == level for pin, level in wanted.items())]
        state = f"clk{clk}_d{d}"
        if len(matches) != 1:
            raise StudyError(f"{cell.name}: {len(matches)} leakage_power groups in reset "
                             f"state {state}, not one")
        when, value = matches[0]
        try:
            out[state] = float(value)
        except ValueError:
            raise StudyError(f"{cell.name}: leakage when \"{when}\" is not a number: "
                             f"{value}") from None
        if not math.isfinite(out[state]):
            raise StudyError(f"{cell.name}: leakage when \"{when}\" is not finite: {value}")
    return out


def agreement(measured, predicted, tolerance):
    """Relative difference of measured from predicted; StudyError past tolerance."""
    try:
        return bench.agreement(measured, predicted, tolerance)
    except bench.BenchError as error:
        raise StudyError(str(error)) from error
