# Capture bench

import re
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT, libread
from dotgen.ngspice import BenchError
from dotgen.study import CORNER_VDD, OWN_LIBS, StudyError, corner_param, instance
from dotgen.study.keeper import netlist_devices
from dotgen.study.runs import Job, run_jobs
from dotgen.waves import crossing, read_waves, value_at

NAME = "capture"
WAVE_FILE = "capture.txt"

# clock and sources, ns
PERIOD = 5.0
FIRST_EDGE = 2.5
RAMP = 0.05
LOW_CHANGE = 1.25  # before the edge, in the low phase
HIGH_CHANGE = 1.5  # after the edge, in the high phase
SETTLE = 1.25  # after the edge at the pin, from which Q must hold its value
EDGE_WINDOW = 0.5  # around a nominal edge, where its crossing at the pin is sought
STOP_BEFORE_NEXT = 0.5  # the run ends this long before the edge after the last
MAX_STEP = 20  # ps
LOAD = 5  # fF on Q, beside the input of an sg13g2_inv_1
RAIL = 0.10  # of VDD, the band around a rail
SHORT_TOLERANCE = 1.0  # ps, between the short phase at the pin and the Liberty's

# The CLK buffer's rising delay less its falling delay, ns, at the pin of the
# drawn cell, without mismatch. The first pass starts the short phases from
# it; its measured phases at the pin then trim each one, since the buffer's
# mismatch moves the skew by several ps. The figures measure what it got.
BUFFER_SKEW = {"typ": -0.0043, "slow": -0.0051}


@dataclass(frozen=True)
class Clocking:
    pin: str
    edge: str  # capturing edge of the pin: a flop's active edge, a latch's closing edge
    pulse: str  # Liberty constraint of the phase before that edge
    transparent: bool = False  # a latch, open in the phase before the edge
    self_closing: bool = False  # a gated latch, which closes once Q equals D


DATA_PORTS = {"Q", "D", "VDD", "VSS", "RESET_B"}
PULSE_OF_LEVEL = {"high": "rise_constraint", "low": "fall_constraint"}


def clocking_of(function):
    """Clock pin, capturing edge and the Liberty pulse of the phase before
    the edge, of a flop's or a latch's function. A flop captures on its
    active edge; a latch captures the D it sees at its closing edge, and
    passes D in the phase before it."""
    before = {"high": "low", "low": "high"}[function.ignored_phase]
    latch = function.kind == "latch"
    return Clocking(function.clock, function.closing, PULSE_OF_LEVEL[before], latch,
                    latch and function.gated)


@dataclass(frozen=True)
class Step:
    """D at one capturing edge, and how it got there: first (an edge that
    only sets the state, because the operating point can leave a latch
    between the rails), hold (D equal to Q across the edge, so the gating
    sleeps), low (changed in the phase before the edge), high (changed in
    the phase after the edge before) or short (as high, with the Liberty's
    least phase before the edge). Low and high name the phases of a
    rising-edge clock: for CLK_N they are its high and low phases, and for
    a latch its open and closed phases. A glitch is a D pulse (offset, width
    in ns) after the edge, in the phase after it; a negative offset puts it
    before the edge, in a latch's open phase, which Q may follow."""
    value: int
    change: str
    glitch: tuple = None

    @property
    def passes(self):
        return self.glitch is not None and self.glitch[0] < 0

    @property
    def after(self):
        return self.glitch is not None and self.glitch[0] >= 0


CHANGES = ("first", "hold", "low", "high", "short")

SEQUENCE = [
    Step(0, "first"), Step(0, "hold"), Step(1, "low"), Step(1, "hold"),
    Step(1, "hold"), Step(0, "low"), Step(0, "hold"), Step(0, "hold"),
    Step(1, "high"), Step(1, "hold"), Step(0, "high"), Step(0, "hold"),
    Step(1, "short"), Step(1, "hold"), Step(1, "hold"), Step(0, "short"),
    Step(0, "hold"), Step(0, "hold"), Step(1, "low"), Step(0, "low"),
    Step(1, "low"), Step(0, "low"), Step(0, "hold"), Step(0, "hold"),
]


# schedule
def edge_time(k):
    return FIRST_EDGE + PERIOD * k


def stop_time(steps):
    return edge_time(len(steps)) - STOP_BEFORE_NEXT


def check_steps(steps):
    if not steps or steps[0].change != "first":
        raise StudyError("a sequence starts with its first step")
    for k, step in enumerate(steps):
        if step.passes and not (-PERIOD / 2 < step.glitch[0]
                                and step.glitch[0] + step.glitch[1] < 0):
            raise StudyError(f"step {k}: the pulse {step.glitch} is not inside the phase "
                             f"before the edge")
    for k, (before, step) in enumerate(zip(steps, steps[1:]), 1):
        if step.change not in CHANGES[1:]:
            raise StudyError(f"step {k}: unknown change {step.change!r}")
        if (step.change == "hold") != (step.value == before.value):
            raise StudyError(f"step {k}: {step.change} with D {before.value} then {step.value}")
        if before.after and step.change != "hold":
            raise StudyError(f"step {k}: a change of D after a glitch")
        if step.passes and (before.after or step.change != "hold"):
            raise StudyError(f"step {k}: a pulse before the edge needs D held, and no glitch "
                             f"after the edge before")


def clocking(cell):
    try:
        clock = clocking_of(cell.function)
    except StudyError as error:
        raise StudyError(f"{cell.name}: {error}") from None
    others = set(cell.ports) - DATA_PORTS - {clock.pin}
    if others or not {"Q", "D", clock.pin} <= set(cell.ports):
        raise StudyError(f"{cell.name}: the capture and glitch benches do not model ports "
                         f"{' '.join(cell.ports)}")
    return clock


# Liberty
def liberty_pulse(path, cell, clock):
    """Least pulse width (ns) of the phase before the active edge, at the
    table's first slew index; (value, slew)."""
    try:
        library = libread.read(path)
        libread.check_units(library)
        arc = libread.timing(libread.pin(libread.cell(library, cell.name), clock.pin),
                             clock.pin, "min_pulse_width")
        group = next((g for g in arc.children(clock.pulse)), None)
        if group is None:
            arc.fail(f"min_pulse_width of {clock.pin} has no {clock.pulse}")
        if libread.axes(group) not in [None] + libread.PULSE_AXES:
            group.fail(f"{clock.pulse} has the axes {libread.axes(group)}")
        table = libread.table(group)
    except libread.LibertyReadError as error:
        raise StudyError(f"Liberty of {cell.name}: {error}") from None
    if table.index_1 is None:
        raise StudyError(f"{path}: {cell.name} {clock.pulse} of min_pulse_width is scalar")
    value = table.values[0][0]
    if not value > 0:
        raise StudyError(f"{path}: {cell.name} {clock.pulse} of min_pulse_width is {value}")
    return value, table.index_1[0]


def liberty_paths(libraries=None):
    return {corner: Path(path) for corner, path in (libraries or
            {c: ROOT / p for c, p in OWN_LIBS.items()}).items()}


# sources
def level_text(level):
    return "{vdd}" if level else "0"


class Drive:
    """Points of a PWL source of 50 ps ramps; a time is ns, or ns plus a
    parameter expression in seconds."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, None, level)]

    def to(self, center, level, shift=None):
        if level == self.level:
            return
        start, end = center - RAMP / 2, center + RAMP / 2
        last, last_shift, _ = self.points[-1]
        if shift is None and last_shift is None and start < last - 1e-9:
            raise StudyError(f"ramps overlap at {center:.4f} ns")
        if not (shift is None and last_shift is None and abs(start - last) < 1e-9):
            self.points.append((start, shift, self.level))
        self.points.append((end, shift, level))
        self.level = level

    def pwl(self):
        words = []
        for time, shift, level in self.points:
            text = f"{time:.4f}n" if shift is None else f"{{{time:.4f}e-9{shift}}}"
            words.append(f"{text} {level_text(level)}")
        lines, line = [], []
        for word in words:
            line.append(word)
            if len(line) == 6:
                lines.append(" ".join(line))
                line = []
        if line:
            lines.append(" ".join(line))
        return "PWL(" + "\n+ ".join(lines) + ")"


def pulse_param(cell):
    return f"pulse_{cell.short}"


def shift_param(cell, k):
    """Shift (s) of the opening edge of the short phase before edge k."""
    return f"shift_{cell.short}_{k}"


def short_edges(steps):
    return [k for k, step in enumerate(steps) if step.change == "short"]


def clock_drive(steps, clock, cell):
    """Ideal CLK (or CLK_N) of the steps, active edges at edge_time(k); the
    opening edge of each short phase is the Liberty's pulse before the
    active edge, shifted by its own parameter."""
    active = 1 if clock.edge == "rise" else 0
    drive = Drive(1 - active)
    for k in range(len(steps)):
        drive.to(edge_time(k), active)
        if k + 1 < len(steps) and steps[k + 1].change == "short":
            drive.to(edge_time(k + 1), 1 - active,
                     f"-{pulse_param(cell)}+{shift_param(cell, k + 1)}")
        else:
            drive.to(edge_time(k) + PERIOD / 2, 1 - active)
    return drive


def data_drive(steps):
    drive = Drive(steps[0].value)
    for k, step in enumerate(steps):
        if step.change == "low":
            drive.to(edge_time(k) - LOW_CHANGE, step.value)
        elif step.change in ("high", "short"):
            drive.to(edge_time(k - 1) + HIGH_CHANGE, step.value)
        if step.glitch:
            offset, width = step.glitch
            drive.to(edge_time(k) + offset, 1 - step.value)
            drive.to(edge_time(k) + offset + width, step.value)
    return drive


# deck
def nets(cell):
    s = cell.short
    return {"clk": f"clk_{s}", "d": f"d_{s}", "q": f"q_{s}", "vdd": f"vdd_{s}",
            "clk_ramp": f"clk_ramp_{s}", "d_ramp": f"d_ramp_{s}"}


def probe_names(cell, probes):
    """Vectors of a cell's storage node and latch gate, inside its instance."""
    if cell.name not in (probes or {}):
        return []
    return [f"v(xcell_{cell.short}.{net})".lower() for net in probes[cell.name]]


def wave_names(cells, probes=None):
    names = []
    for cell in cells:
        net = nets(cell)
        names += [f"v({net['clk']})", f"v({net['d']})", f"v({net['q']})"]
        names += probe_names(cell, probes)
    return names


def bench_deck(title, steps, cells, wave, libraries=None, max_step=MAX_STEP, probes=None):
    """Deck text of one block per cell, all driven by the steps; probes
    {cell name: (storage node, latch gate)} adds those inner nets."""
    check_steps(steps)
    clocks = {cell.name: clocking(cell) for cell in cells}
    paths = liberty_paths(libraries)
    shorts = any(step.change == "short" for step in steps)
    lines = [title, ""]

    # least clock phases of the Liberty
    if shorts:
        lines.append("* least CLK phase before the active edge, Liberty at each corner, first slew")
        for cell in cells:
            pulses = {corner: liberty_pulse(path, cell, clocks[cell.name])[0] * 1e-9
                      for corner, path in paths.items()}
            lines.append(corner_param(pulse_param(cell), pulses))
        lines.append(corner_param("clk_buffer_skew",
                                  {c: s * 1e-9 for c, s in BUFFER_SKEW.items()}))
        lines.append("")

        # shift each short phase by the nominal skew until trimmed
        lines.append("* shifts of the short phases' opening edges, trimmed by the first pass")
        for cell in cells:
            sign = "" if clocks[cell.name].edge == "rise" else "-"
            for k in short_edges(steps):
                lines.append(f".param {shift_param(cell, k)} = '{sign}clk_buffer_skew'")
        lines.append(".csparam half_vdd = 'vdd/2'")
        for cell in cells:
            lines.append(f".csparam liberty_{pulse_param(cell)} = '{pulse_param(cell)}'")
            for k in short_edges(steps):
                lines.append(f".csparam first_{shift_param(cell, k)} = '{shift_param(cell, k)}'")
        lines.append("")

    # supplies
    lines += ["* supplies", "Vbuffer vbuffer 0 {vdd}"]
    lines += [f"Vvdd_{cell.short} {nets(cell)['vdd']} 0 {{vdd}}" for cell in cells]
    lines.append("")

    # ideal ramps
    lines.append("* ideal ramps of 50 ps")
    for cell in cells:
        net = nets(cell)
        lines.append(f"Vclk_{cell.short} {net['clk_ramp']} 0 "
                     + clock_drive(steps, clocks[cell.name], cell).pwl())
        lines.append(f"Vd_{cell.short} {net['d_ramp']} 0 " + data_drive(steps).pwl())
    lines.append("")

    # pin buffers
    lines.append("* pin buffers")
    for cell in cells:
        net = nets(cell)
        for pin in ("clk", "d"):
            lines.append(instance(f"{pin}_{cell.short}", "sg13g2_buf_2",
                                  {"X": net[pin], "A": net[f"{pin}_ramp"],
                                   "VDD": "vbuffer", "VSS": "0"}))
    lines.append("")

    # cells with their loads
    lines.append("* cells, Q loaded with an sg13g2_inv_1 and 5 fF")
    for cell in cells:
        net = nets(cell)
        pins = {"Q": net["q"], "D": net["d"], clocks[cell.name].pin: net["clk"],
                "VDD": net["vdd"], "VSS": "0"}
        lines.append(instance(f"cell_{cell.short}", cell, pins))
        lines.append(instance(f"load_{cell.short}", "sg13g2_inv_1",
                              {"Y": f"qb_{cell.short}", "A": net["q"],
                               "VDD": "vbuffer", "VSS": "0"}))
        lines.append(f"Cq_{cell.short} {net['q']} 0 {LOAD}f")
    lines.append("")

    # analysis
    names = wave_names(cells, probes)
    lines += [
        "* analysis",
        f".tran 10p {stop_time(steps):.4f}n 0 {max_step:g}p",
        ".save " + " ".join(names),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if shorts:
        lines += trim_lines(steps, cells, clocks, max_step)
    lines += [
        "",
        "* pin waveforms, one time column",
        "run",
        f"wrdata {wave} " + " ".join(names),
        "let rows = length(time)",
        "print rows",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim_stop(steps):
    """End of the first pass, ns: just after the last short phase."""
    return edge_time(short_edges(steps)[-1]) + EDGE_WINDOW


def trim_lines(steps, cells, clocks, max_step=MAX_STEP):
    """Control lines of the first pass: run to just after the last short
    phase, measure each short phase at the pin, move its opening edge by
    the phase's error, and reset. A run keeps its mismatch sample across
    alterparam and reset, so the second pass drives the same buffer."""
    lines = ["", "* first pass: each short phase at the pin",
             f"tran 10p {trim_stop(steps):.4f}n 0 {max_step:g}p"]
    for cell in cells:
        clock = clocks[cell.name]
        opening = "fall" if clock.edge == "rise" else "rise"
        pin = f"v({nets(cell)['clk']})"
        for k in short_edges(steps):
            name = f"{cell.short}_{k}"
            edge = edge_time(k)
            lines += [
                f"meas tran open_{name} when {pin}=$&half_vdd {opening}=last "
                f"from={edge - PERIOD / 2:.4f}n to={edge:.4f}n",
                f"meas tran close_{name} when {pin}=$&half_vdd {clock.edge}=1 "
                f"from={edge - EDGE_WINDOW:.4f}n to={edge + EDGE_WINDOW:.4f}n",
                f"let trim_{name} = first_{shift_param(cell, k)} + close_{name} - open_{name} "
                f"- liberty_{pulse_param(cell)}",
                f"alterparam {shift_param(cell, k)} = $&trim_{name}",
            ]
    lines += ["reset"]
    return lines


def deck(cells, libraries=None, max_step=MAX_STEP, probes=None):
    return bench_deck("Capture of every drawn sequential cell at 200 MHz", SEQUENCE, cells,
                      WAVE_FILE, libraries, max_step, probes)


# waveforms
def run_waves(runs, cells, wave, probes=None):
    """{cell name: waves} of the runs {cell name: ngspice.Run}, one cell a run."""
    waves = {}
    for cell in cells:
        found = runs[cell.name]
        try:
            rows = found.rows()
        except BenchError as error:
            raise StudyError(str(error)) from None
        waves.update(cell_waves(found.folder / wave, [cell], rows, probes))
    return waves


def cell_waves(path, cells, rows, probes=None):
    """{cell name: {time, clk, d, q}} of a wrdata file, in seconds and volts,
    with storage and gate for a cell that probes names."""
    try:
        columns = read_waves(path, wave_names(cells, probes), rows)
    except BenchError as error:
        raise StudyError(str(error)) from None
    waves = {}
    for cell in cells:
        net = nets(cell)
        waves[cell.name] = {"time": columns["time"], "clk": columns[f"v({net['clk']})"],
                            "d": columns[f"v({net['d']})"], "q": columns[f"v({net['q']})"]}
        inner = probe_names(cell, probes)
        if inner:
            waves[cell.name]["storage"], waves[cell.name]["gate"] = (columns[name]
                                                                     for name in inner)
    return waves


# analysis
def rail(value, vdd):
    """0 or 1 for a value within RAIL of VDD of that rail, else None."""
    for level in (0, 1):
        if abs(value - level * vdd) <= RAIL * vdd:
            return level
    return None


def interpolate(times, values, t):
    try:
        return value_at(times, values, t)
    except BenchError as error:
        raise StudyError(str(error)) from None


def holds(times, values, level, vdd, start, stop):
    """Whether values stay within RAIL of VDD of the rail of level from start
    to stop, at every sample between and at both ends."""
    target = level * vdd
    inside = [interpolate(times, values, start), interpolate(times, values, stop)]
    inside += [v for t, v in zip(times, values) if start < t < stop]
    return all(abs(v - target) <= RAIL * vdd for v in inside)


def active_edges(wave, steps, clock, vdd, label):
    """Crossing at the pin of each active edge, seconds."""
    times, clk = wave["time"], wave["clk"]
    edges = []
    for k in range(len(steps)):
        nominal = edge_time(k) * 1e-9
        found = crossing(times, clk, vdd / 2, clock.edge, nominal - EDGE_WINDOW * 1e-9,
                         nominal + EDGE_WINDOW * 1e-9)
        if found is None:
            raise StudyError(f"{label}: {clock.pin} at the pin has no {clock.edge} "
                             f"near edge {k} at {edge_time(k):.2f} ns")
        edges.append(found)
    return edges


def data_at_edges(wave, steps, edges, vdd, label):
    """D at each active edge, as 0 or 1; StudyError unless it is at the
    rail that the steps drive."""
    values = []
    for k, (step, edge) in enumerate(zip(steps, edges)):
        level = rail(interpolate(wave["time"], wave["d"], edge), vdd)
        if level is None:
            raise StudyError(f"{label}: D at the pin is not within {RAIL:.0%} of a rail at "
                             f"edge {k} ({edge * 1e9:.3f} ns), so the bench is broken")
        if level != step.value:
            raise StudyError(f"{label}: D at the pin is {level} at edge {k}, where the bench "
                             f"drives {step.value}, so the bench is broken")
        values.append(level)
    return values


def short_phase(wave, k, clock, vdd, label):
    """(phase at the pin before active edge k, slew of its opening edge from
    20% to 80%), seconds."""
    times, clk = wave["time"], wave["clk"]
    nominal = edge_time(k) * 1e-9
    edge = crossing(times, clk, vdd / 2, clock.edge, nominal - EDGE_WINDOW * 1e-9,
                    nominal + EDGE_WINDOW * 1e-9)
    opening = "fall" if clock.edge == "rise" else "rise"
    begin = nominal - PERIOD / 2 * 1e-9
    middle = crossing(times, clk, vdd / 2, opening, begin, nominal) if edge else None
    if middle is None:
        raise StudyError(f"{label}: no short {clock.pin} phase before edge {k}")
    while True:
        later = crossing(times, clk, vdd / 2, opening, middle + 1e-15, edge)
        if later is None:
            break
        middle = later
    first, second = (0.8, 0.2) if opening == "fall" else (0.2, 0.8)
    top = crossing(times, clk, first * vdd, opening, middle - EDGE_WINDOW * 1e-9, middle)
    bottom = crossing(times, clk, second * vdd, opening, middle, edge)
    if top is None or bottom is None:
        raise StudyError(f"{label}: the {clock.pin} edge before edge {k} misses 20% or 80%")
    return edge - middle, bottom - top


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def window_ends(wave, edges, clock, vdd, label):
    """End of each edge's window, seconds: a flop's next edge, or the end of
    the run after the last; a latch's next opening edge at the pin, from
    which Q may follow D again."""
    times = wave["time"]
    nexts = edges[1:] + [times[-1]]
    if not clock.transparent:
        return nexts
    ends = []
    for k, (edge, stop) in enumerate(zip(edges, nexts)):
        found = crossing(times, wave["clk"], vdd / 2, opposite(clock.edge), edge, stop)
        if found is None:
            raise StudyError(f"{label}: {clock.pin} at the pin does not open after edge {k} "
                             f"({edge * 1e9:.3f} ns)")
        ends.append(found)
    return ends


def windows(wave, steps, edges, clock, vdd, label):
    """(start, stop) of each edge's window, seconds. It starts at the settle
    point, or for a latch at the edge itself, since an open latch has passed
    D to Q by then; after a short phase a latch starts at the settle point
    too."""
    spans = []
    for k, (edge, end) in enumerate(zip(edges, window_ends(wave, edges, clock, vdd, label))):
        start = edge + SETTLE * 1e-9
        if clock.transparent and steps[k].change not in ("first", "short"):
            start = edge
        if not start < end:
            raise StudyError(f"{label}: edge {k}: the window ends before it starts")
        spans.append((start, end))
    return spans


def capture_errors(wave, steps, clock, vdd, label):
    """Edges at which Q is not the value of D over the edge's window; a list
    of edge indexes."""
    edges = active_edges(wave, steps, clock, vdd, label)
    expected = data_at_edges(wave, steps, edges, vdd, label)
    spans = windows(wave, steps, edges, clock, vdd, label)
    return [k for k, step in enumerate(steps) if step.change != "first"
            and not holds(wave["time"], wave["q"], expected[k], vdd, *spans[k])]


# race of a self-closing latch
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def race_nodes(text, cell, where="netlist"):
    """(storage node, latch gate) of a latch in a netlist: the transmission
    gate on the output of the inverter of D, the node on its other side and
    the gate of its NMOS, which opens the latch while high. StudyError when
    the netlist has no such gate or its nets have no names to probe."""
    data = cell.function.data
    devices = netlist_devices(text, cell.name, where)
    if devices is None:
        raise StudyError(f"{where}: no cell {cell.name}")

    # outputs of the inverter of D
    rails = {"nmos": "VSS", "pmos": "VDD"}
    halves = {kind: {drain if source == rails[kind] else source
                     for k, drain, gate, source, _, _ in devices
                     if k == kind and gate == data and rails[kind] in (drain, source)}
              for kind in rails}
    inverted = halves["nmos"] & halves["pmos"]

    # transmission gates on them
    found = set()
    for nkind, ndrain, ngate, nsource, _, _ in devices:
        if nkind != "nmos":
            continue
        channel = {ndrain, nsource}
        if len(channel) != 2 or len(channel & inverted) != 1:
            continue
        for pkind, pdrain, pgate, psource, _, _ in devices:
            if pkind == "pmos" and {pdrain, psource} == channel and pgate != ngate:
                found.add(((channel - inverted).pop(), ngate))
    if len(found) != 1:
        raise StudyError(f"{where}: {cell.name} has {len(found)} transmission gates on the "
                         f"inverter of {data}, not one, so the bench cannot find its storage "
                         f"node")
    nodes = found.pop()
    for net in nodes:
        if not NET_NAME.match(net) or net in cell.ports:
            raise StudyError(f"{where}: {cell.name}: net {net} of the latch has no name that "
                             f"the bench can probe")
    return nodes


def race_probes(path, cells):
    """{cell name: (storage node, latch gate)} of the self-closing latches,
    read from the extracted netlist; no read when there is none."""
    latches = [cell for cell in cells if clocking(cell).self_closing]
    if not latches:
        return {}
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"extracted netlist missing: {path}")
    text = path.read_text()
    return {cell.name: race_nodes(text, cell, str(path)) for cell in latches}


def past(value, level, vdd):
    """Whether value is past the full swing towards the rail of level."""
    return value >= (1 - RAIL) * vdd if level else value <= RAIL * vdd


def full_swing(times, values, level, vdd, start, at, stop):
    """Time at which values entered the band of the rail of level for the
    stretch that holds at, searched from start; when they are outside it at
    at, the first entry after at, up to stop; None if there is none."""
    samples = [(start, interpolate(times, values, start))]
    samples += [(t, v) for t, v in zip(times, values) if start < t < stop and t != at]
    samples += [(at, interpolate(times, values, at)), (stop, interpolate(times, values, stop))]
    samples.sort()
    target = (1 - RAIL) * vdd if level else RAIL * vdd
    entries = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if not past(v0, level, vdd) and past(v1, level, vdd):
            entries.append(t0 + (t1 - t0) * (target - v0) / (v1 - v0))
    if past(samples[0][1], level, vdd):
        entries.insert(0, start)
    if past(interpolate(times, values, at), level, vdd):
        return max((t for t in entries if t <= at), default=start)
    return min((t for t in entries if t > at), default=None)


def race_margins(wave, steps, clock, vdd, label):
    """([(edge, margin in seconds)], [edge]): the margin of every
    self-closing edge of the latch gate, its fall at VDD/2 in the open phase
    before the closing edge at the pin less the time at which the storage
    node got past its full swing, and the edges after a change of D whose
    full open phase shows no such fall. The storage node is written with the
    inverse of D. A storage node that never gets there counts from the end
    of its window, a bound."""
    times, gate, storage = wave["time"], wave["gate"], wave["storage"]
    edges = active_edges(wave, steps, clock, vdd, label)
    ends = window_ends(wave, edges, clock, vdd, label)
    found, unclosed = [], []
    for k, step in enumerate(steps):
        if step.change not in ("low", "high", "short"):
            continue

        # Search from the opening edge, since a latch that did not close
        # itself before edge k - 1 has its gate fall just after that edge.
        start = ends[k - 1]
        falls = []
        t = start
        while True:
            t = crossing(times, gate, vdd / 2, "fall", t + 1e-15, edges[k])
            if t is None:
                break
            falls.append(t)
        # a short phase may close the latch before the latch does
        if not falls and step.change != "short":
            unclosed.append(k)
        for fall in falls:
            rise = start
            while True:
                later = crossing(times, gate, vdd / 2, "rise", rise + 1e-15, fall)
                if later is None:
                    break
                rise = later
            full = full_swing(times, storage, 1 - step.value, vdd, rise, fall, ends[k])
            found.append((k, fall - (ends[k] if full is None else full)))
    return found, unclosed


def capture_figures(waves, cells, steps, vdd, pulses):
    """Figures of a capture run: errors over all cells, then for each cell
    its errors and, for each short step, the phase at the pin beside the
    Liberty's pulses[cell name] (ns); for a self-closing latch, its race
    margins. An edge with a missed race, or whose open phase held a change
    of D without the latch closing itself, counts as an error, since the
    race cannot be shown there."""
    figures = {"errors": 0}
    races = {}
    for cell in cells:
        clock = clocking(cell)
        wave = waves[cell.name]
        errors = capture_errors(wave, steps, clock, vdd, cell.name)
        if clock.self_closing:
            if "storage" not in wave:
                raise StudyError(f"{cell.name}: no storage node in the waves, so the bench "
                                 f"cannot measure the race")
            margins, unclosed = race_margins(wave, steps, clock, vdd, cell.name)
            races[cell] = margins, unclosed
            errors = sorted(set(errors) | set(unclosed)
                            | {k for k, margin in margins if margin <= 0})
        figures["errors"] += len(errors)
        figures[f"errors_{cell.short}"] = len(errors)
        shorts = [k for k, step in enumerate(steps) if step.change == "short"]
        if shorts:
            figures[f"liberty_pulse_ps_{cell.short}"] = pulses[cell.name] * 1e3
        for k in shorts:
            width, slew = short_phase(wave, k, clock, vdd, cell.name)
            direction = "rise" if steps[k].value else "fall"
            width_ps = width * 1e12
            if abs(width_ps - pulses[cell.name] * 1e3) > SHORT_TOLERANCE:
                raise StudyError(f"{cell.name}: the short phase before edge {k} is "
                                 f"{width_ps:.1f} ps at the pin, against "
                                 f"{pulses[cell.name] * 1e3:.1f} ps in the Liberty, so the "
                                 f"bench does not test the Liberty's pulse")
            figures[f"short_phase_ps_d_{direction}_{cell.short}"] = width_ps
            figures[f"short_slew_ps_d_{direction}_{cell.short}"] = slew * 1e12

    # race of each self-closing latch, and the least of them
    for cell, (margins, unclosed) in races.items():
        figures[f"race_closings_{cell.short}"] = len(margins)
        figures[f"race_unclosed_{cell.short}"] = len(unclosed)
        figures[f"race_misses_{cell.short}"] = sum(margin <= 0 for _, margin in margins)
        if margins:
            figures[f"race_margin_ps_{cell.short}"] = min(m for _, m in margins) * 1e12
    measured = [m for margins, _ in races.values() for _, m in margins]
    if measured:
        figures["race_margin_ps"] = min(measured) * 1e12
    return figures


def run(setting, cells, libraries=None):
    """One run a cell at signoff's corner; the figures of every cell."""
    paths = liberty_paths(libraries)
    pulses = {cell.name: liberty_pulse(paths[setting.corner], cell, clocking(cell))[0]
              for cell in cells}
    probes = race_probes(setting.netlist, cells)
    runs = run_jobs(NAME, setting, [Job(cell.name, deck([cell], libraries, probes=probes))
                                    for cell in cells])
    waves = run_waves(runs, cells, WAVE_FILE, probes)
    return capture_figures(waves, cells, SEQUENCE, CORNER_VDD[setting.corner], pulses)
