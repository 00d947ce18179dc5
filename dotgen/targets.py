# Targets bench of dotgen_ncdff_1 beside sg13g2_dfrbp_1

import argparse
import math
import resource
import shutil
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT
from dotgen.bench import (CORNERS, DUT_CELL, MODEL_FILE, BenchError, _ngspice, fill, kit_root,
                          parse, prepare_netlist, say)
from dotgen.waves import crossing, read_waves, value_at

NAME = "targets"
KIT_CELL = "sg13g2_dfrbp_1"
KIT_PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
BUFFER_CELL = "sg13g2_buf_2"
BUFFER_PORTS = ["X", "A", "VDD", "VSS"]
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
BUFFER_NETLIST = ROOT / "build" / "extracted" / f"{BUFFER_CELL}.spice"
TIMING_DECK = "benches/targets.sp"
CHARGE_DECK = "benches/targets_charge.sp"

# short names of the two cells in figure names
CELLS = {"ncdff": DUT_CELL, "dfrbp": KIT_CELL}
DIRECTIONS = ("rise", "fall")

# timing clock in ns: rising edges at FIRST_EDGE + PERIOD k
PERIOD = 6.0
HIGH = 2.5
FIRST_EDGE = 1.5
RAMP = 0.05
SETTLE_EDGES = 2
RESTORE_AFTER_FALL = 0.3
Q_LOAD = "10f"

# setup search, offsets in ps from the longest, which gives the reference
OFFSETS = (3000, 2200, 1600, 1200, 900, 700, 540, 420, 330, 260, 200, 150, 110, 75, 40, 0)
PUSH_OUT = 0.10
BISECT_STEPS = 5
BISECT_ABSOLUTE = 2.0
BISECT_RELATIVE = 0.03
RAIL_TOLERANCE = 0.10  # of VDD

# largest time steps; against a 1 ps run, 5 ps moves a clock-to-Q by under 1 ps
TIMING_MAX_STEP = "5p"
CHARGE_MAX_STEP = "20p"

# charge deck
STATES = ("idle0", "idle1", "toggle")
TOGGLE_EDGES = range(5, 13)


@dataclass(frozen=True)
class Target:
    name: str
    unit: str
    limit: float
    ratio: bool  # limit on dotgen_ncdff_1 over sg13g2_dfrbp_1, else on the figure itself


TARGETS = [
    Target("setup_d_rise", "ps", 2.0, True),
    Target("setup_d_fall", "ps", 2.0, True),
    Target("clock_to_q_rise", "ps", 1.5, True),
    Target("clock_to_q_fall", "ps", 1.5, True),
    Target("idle_vdd_charge", "fC", 2.0, False),
    Target("idle_vdd_clk_charge", "fC", 0.1, True),
    Target("toggle_vdd_charge", "fC", 1.0, True),
]


@dataclass(frozen=True)
class Trial:
    offset: float  # ps, between the ideal ramps
    pin_offset: float  # ps, 50% of D to 50% of CLK at the cell's pins
    clock_to_q: float  # ps, nan when Q did not cross before the next edge
    captured: bool  # Q at the new rail at the next edge


def passes(trial, reference):
    """A capture with a clock-to-Q at most PUSH_OUT above the reference's."""
    return (trial.captured and math.isfinite(trial.clock_to_q)
            and trial.clock_to_q <= (1 + PUSH_OUT) * reference)


# run folders
def _clean(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("deck.sp", ".spiceinit", "run.log", "wave.txt"):
        (folder / old).unlink(missing_ok=True)
    return folder


@dataclass(frozen=True)
class Setting:
    kit: Path
    folder: Path
    corner: str
    timing_step: str
    charge_step: str

    @property
    def vdd(self):
        return CORNERS[self.corner].vdd

    def common(self):
        corner = CORNERS[self.corner]
        return {
            "models": self.kit / MODEL_FILE,
            "section": corner.section,
            "buffer": self.folder / "buffer.spice",
            "kit": self.folder / "kit.spice",
            "netlist": self.folder / "dut.spice",
            "vdd": f"{corner.vdd:.2f}",
            "temp": f"{corner.temp:g}",
        }


def prepare(kit, folder, netlist, kit_netlist, buffer_netlist, corner, max_step=None):
    """Copy the three netlists into folder; return the Setting of the runs."""
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    prepare_netlist(netlist, folder / "dut.spice")
    prepare_netlist(kit_netlist, folder / "kit.spice", KIT_CELL, KIT_PORTS)
    prepare_netlist(buffer_netlist, folder / "buffer.spice", BUFFER_CELL, BUFFER_PORTS)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    return Setting(kit, folder, corner, max_step or TIMING_MAX_STEP, max_step or CHARGE_MAX_STEP)


# timing deck
def edge_time(edge):
    return FIRST_EDGE + PERIOD * edge


def trial_edge(k):
    return SETTLE_EDGES + 2 * k


def check_offset(offset):
    """An offset must put the change of D in the low phase before its edge and
    the change back after the edge."""
    longest = (PERIOD - HIGH - 0.5) * 1000
    shortest = -(HIGH - 0.5) * 1000
    if not (math.isfinite(offset) and shortest <= offset <= longest):
        raise BenchError(f"offset {offset} ps outside {shortest:g} to {longest:g} ps")


def data_source(name, direction, offsets, vdd):
    """PWL of the ideal D ramp of one search: old value, then for each trial a
    change to the new value offset before the trial edge and back after it."""
    old, new = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    points = [(0.0, old)]
    for k, offset in enumerate(offsets):
        check_offset(offset)
        edge = edge_time(trial_edge(k))
        change = edge - offset / 1000
        back = edge + HIGH + RESTORE_AFTER_FALL
        points += [(change - RAMP / 2, old), (change + RAMP / 2, new),
                   (back - RAMP / 2, new), (back + RAMP / 2, old)]
    text = " ".join(f"{t:.4f}n {v:.2f}" for t, v in points)
    return f"Vd_{name} dsrc_{name} 0 PWL({text})"


def timing_deck(template, values, searches, vdd):
    """Fill the timing template for searches {name: (cell, direction, offsets)}."""
    trials = max(len(offsets) for _, _, offsets in searches.values())
    stop = edge_time(trial_edge(trials - 1) + 1) + 0.5
    sources, buffers, flops, save = [], [], [], []
    for name, (cell, direction, offsets) in searches.items():
        sources.append(data_source(name, direction, offsets, vdd))
        buffers.append(f"Xck_{name} ck_{name} clk vbuf vss {BUFFER_CELL}")
        buffers.append(f"Xd_{name} d_{name} dsrc_{name} vbuf vss {BUFFER_CELL}")
        if cell == "ncdff":
            flops.append(f"X{name} q_{name} ck_{name} d_{name} vdd vss {DUT_CELL}")
        else:
            flops.append(f"X{name} q_{name} qn_{name} ck_{name} d_{name} vdd vdd vss {KIT_CELL}")
        flops.append(f"Cq_{name} q_{name} 0 {Q_LOAD}")
        save += [f"v(ck_{name})", f"v(d_{name})", f"v(q_{name})"]
    clock = (f"Vclk clk 0 PULSE(0 {vdd:.2f} {FIRST_EDGE - RAMP / 2:.4f}n {RAMP * 1000:g}p "
             f"{RAMP * 1000:g}p {HIGH - RAMP:.4f}n {PERIOD:g}n)")
    return fill(template, {**values, "stop": f"{stop:g}n", "clock": clock,
                           "sources": "\n".join(sources), "buffers": "\n".join(buffers),
                           "flops": "\n".join(flops), "save": " ".join(save),
                           "wave": "wave.txt"})


def trials_of(waves, name, direction, offsets, vdd):
    """Trial results of one search from its waveforms."""
    times = waves["time"]
    clk, d, q = waves[f"v(ck_{name})"], waves[f"v(d_{name})"], waves[f"v(q_{name})"]
    half = vdd / 2
    old, new = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    against = "fall" if direction == "rise" else "rise"
    results = []
    for k, offset in enumerate(offsets):
        edge = edge_time(trial_edge(k)) * 1e-9
        change = edge - offset * 1e-12
        window = 0.5e-9
        clk_at = crossing(times, clk, half, "rise", edge - window, edge + window)
        clk_next = crossing(times, clk, half, "rise", edge + PERIOD * 1e-9 - window,
                            edge + PERIOD * 1e-9 + window)
        d_at = crossing(times, d, half, direction, change - window, change + window)
        if clk_at is None or clk_next is None or d_at is None:
            raise BenchError(f"{name}: CLK or D at the pins missed their edges at trial "
                             f"{k + 1} ({offset:g} ps)")
        if not abs(value_at(times, q, clk_at) - old) <= RAIL_TOLERANCE * vdd:
            raise BenchError(f"{name}: Q is not at its old value at the edge of trial "
                             f"{k + 1} ({offset:g} ps), so the restore failed")
        q_at = crossing(times, q, half, direction, clk_at, clk_next)
        captured = abs(value_at(times, q, clk_next) - new) <= RAIL_TOLERANCE * vdd
        # a Q that crossed and came back was not captured
        if q_at is not None and crossing(times, q, half, against, q_at, clk_next) is not None:
            captured = False
        clock_to_q = (q_at - clk_at) * 1e12 if q_at is not None else math.nan
        results.append(Trial(offset, (clk_at - d_at) * 1e12, clock_to_q, captured))
    return results


def run_timing(setting, label, searches):
    """Run one timing deck; return {name: [Trial]}."""
    folder = _clean(setting.folder / label)
    values = {**setting.common(), "maxstep": setting.timing_step}
    template = (ROOT / TIMING_DECK).read_text()
    deck = timing_deck(template, values, searches, setting.vdd)
    rows = _ngspice(setting.kit, folder, deck, NAME,
                    f"{label} at {setting.corner} for {' '.join(searches)}", ["rows"])["rows"]
    names = []
    for name in searches:
        names += [f"v(ck_{name})", f"v(d_{name})", f"v(q_{name})"]
    waves = read_waves(folder / "wave.txt", names, int(round(rows)))
    return {name: trials_of(waves, name, direction, offsets, setting.vdd)
            for name, (_, direction, offsets) in searches.items()}


# setup search
def bracket(trials):
    """(failing, passing) trials around the first failure from the longest
    offset; BenchError if the scan never brackets."""
    if not trials:
        raise BenchError("no trials")
    reference = trials[0]
    if not (reference.captured and math.isfinite(reference.clock_to_q)):
        raise BenchError(f"never brackets: no capture even at the longest offset, "
                         f"{reference.offset:g} ps")
    for before, trial in zip(trials, trials[1:]):
        if not before.offset > trial.offset:
            raise BenchError("the offsets must fall from the longest")
        if not passes(trial, reference.clock_to_q):
            return trial, before
    raise BenchError(f"never brackets: passes even at the shortest offset, "
                     f"{trials[-1].offset:g} ps")


def narrow(failing, passing):
    return passing - failing < max(BISECT_ABSOLUTE, BISECT_RELATIVE * abs(passing))


def bisect(brackets, references, probe, steps=BISECT_STEPS):
    """Narrow each bracket {name: (failing, passing)} of trials by halving.

    probe({name: offset}, step) runs the offsets and returns {name: Trial}.
    Each step probes only the brackets still wide, and there are at most steps
    of them. BenchError if a bracket is still wide after the last.
    """
    brackets = dict(brackets)
    for step in range(1, steps + 1):
        wide = {name: (failing.offset + passing.offset) / 2
                for name, (failing, passing) in brackets.items()
                if not narrow(failing.offset, passing.offset)}
        if not wide:
            break
        found = probe(wide, step)
        for name in wide:
            trial = found[name]
            failing, passing = brackets[name]
            if passes(trial, references[name]):
                brackets[name] = (failing, trial)
            else:
                brackets[name] = (trial, passing)
    still = [f"{name} ({failing.offset:.4g} to {passing.offset:.4g} ps)"
             for name, (failing, passing) in brackets.items()
             if not narrow(failing.offset, passing.offset)]
    if still:
        raise BenchError(f"bisection still wide after {steps} steps: " + ", ".join(still))
    return brackets


def search_names(cells=tuple(CELLS)):
    return {f"{cell}_{direction}": (cell, direction) for cell in cells for direction in DIRECTIONS}


def timing(setting, cells=tuple(CELLS), offsets=OFFSETS):
    """Setup of each cell and D direction, and the long-offset clock-to-Q; return figures."""
    searches = search_names(cells)
    say(f"{NAME}: setup scan of {len(offsets)} offsets")
    scan = run_timing(setting, "scan", {name: (cell, direction, list(offsets))
                                        for name, (cell, direction) in searches.items()})
    brackets, references = {}, {}
    for name in searches:
        references[name] = scan[name][0].clock_to_q
        try:
            brackets[name] = bracket(scan[name])
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        later = [t.offset for t in scan[name][scan[name].index(brackets[name][0]) + 1:]
                 if passes(t, references[name])]
        if later:
            say(f"{NAME}: {name} passes again at {', '.join(f'{o:g}' for o in later)} ps, "
                "below its first failure; the first failure is kept")

    def probe(offsets_now, step):
        say(f"{NAME}: bisection step {step} of at most {BISECT_STEPS}, "
            + ", ".join(f"{name} at {offset:.1f} ps" for name, offset in offsets_now.items()))
        found = run_timing(setting, f"bisect{step}",
                           {name: (*searches[name], [offset])
                            for name, offset in offsets_now.items()})
        return {name: trials[0] for name, trials in found.items()}

    brackets = bisect(brackets, references, probe)
    figures = {}
    for name, (cell, direction) in searches.items():
        figures[f"setup_d_{direction}_{cell}"] = brackets[name][1].pin_offset
        figures[f"clock_to_q_{direction}_{cell}"] = references[name]
    return figures


# charges
def charge_names():
    names = []
    for cell in CELLS:
        for state in STATES:
            names += [f"vdd_charge_{cell}_{state}", f"clk_pin_charge_{cell}_{state}"]
    for cell in CELLS:
        names += [f"q_{cell}_idle0", f"q_{cell}_idle1"]
        names += [f"q_toggle_{cell}_edge{k}" for k in TOGGLE_EDGES]
    return names


def charge_states(values, vdd):
    """BenchError unless each idle Q holds its D and each toggling Q holds the D
    of the edge before."""
    expected = {}
    for cell in CELLS:
        expected[f"q_{cell}_idle0"] = 0.0
        expected[f"q_{cell}_idle1"] = vdd
        for k in TOGGLE_EDGES:
            expected[f"q_toggle_{cell}_edge{k}"] = vdd * ((k - 1) % 2)
    wrong = [f"{name} = {values[name]:.4g} V" for name, rail in expected.items()
             if not abs(values[name] - rail) <= RAIL_TOLERANCE * vdd]
    if wrong:
        raise BenchError("Q wrong in the charge run: " + ", ".join(wrong))


def charge_figures(values):
    """Each cell's idle figures, the worse of its two idle states, and its toggle figure."""
    figures = {}
    for cell in CELLS:
        for state in STATES:
            charge = values[f"vdd_charge_{cell}_{state}"]
            if not (math.isfinite(charge) and charge > 0):
                raise BenchError(f"vdd_charge_{cell}_{state} = {charge} fC, not a positive charge")
        idle = [values[f"vdd_charge_{cell}_{state}"] for state in ("idle0", "idle1")]
        total = [values[f"vdd_charge_{cell}_{state}"] + values[f"clk_pin_charge_{cell}_{state}"]
                 for state in ("idle0", "idle1")]
        figures[f"idle_vdd_charge_{cell}"] = max(idle)
        figures[f"idle_vdd_clk_charge_{cell}"] = max(total)
        figures[f"toggle_vdd_charge_{cell}"] = values[f"vdd_charge_{cell}_toggle"]
    return figures


def charges(setting):
    """Charge figures of both cells; return (deck figures, target figures)."""
    folder = _clean(setting.folder / "charge")
    template = (ROOT / CHARGE_DECK).read_text()
    deck = fill(template, {**setting.common(), "maxstep": setting.charge_step})
    values = _ngspice(setting.kit, folder, deck, NAME, f"charge at {setting.corner}",
                      charge_names())
    charge_states(values, setting.vdd)
    return values, charge_figures(values)


# judgement
@dataclass(frozen=True)
class Row:
    target: Target
    dut: float
    kit: float
    ratio: float
    met: bool


def judge(figures, targets=TARGETS):
    """A Row for each target; BenchError on a missing or non-finite figure."""
    rows = []
    for target in targets:
        pair = []
        for cell in CELLS:
            name = f"{target.name}_{cell}"
            if name not in figures:
                raise BenchError(f"figure {name} missing")
            if not math.isfinite(figures[name]):
                raise BenchError(f"figure {name} = {figures[name]}")
            pair.append(figures[name])
        dut, kit = pair
        if not kit > 0:
            raise BenchError(f"{target.name}_dfrbp = {kit} {target.unit}, not positive")
        ratio = dut / kit
        met = ratio <= target.limit if target.ratio else dut <= target.limit
        rows.append(Row(target, dut, kit, ratio, met))
    return rows


def limit_text(target):
    if target.ratio:
        return f"<= {target.limit:g} x"
    return f"<= {target.limit:g} {target.unit}"


def table(rows):
    columns = [("target", 27), (DUT_CELL, 16), (KIT_CELL, 16), ("ratio", 8), ("limit", 12),
               ("result", 6)]
    lines = ["".join(f"{title:<{width}}" for title, width in columns).rstrip()]
    for row in rows:
        cells = [f"{row.target.name} ({row.target.unit})", f"{row.dut:.4g}", f"{row.kit:.4g}",
                 f"{row.ratio:.3g}", limit_text(row.target), "met" if row.met else "missed"]
        lines.append("".join(f"{cell:<{width}}" for cell, (_, width) in zip(cells, columns)))
    return lines


def verdict(rows):
    """The last line and the exit code."""
    missed = [row.target.name for row in rows if not row.met]
    if missed:
        return f"{NAME}: missed: " + ", ".join(missed), 1
    return f"{NAME}: pass", 0


def figure_units():
    return {f"{t.name}_{cell}": t.unit for t in TARGETS for cell in CELLS}


def read_figures(text):
    """Target figures from printed `name = value unit` lines; BenchError if one
    is missing, printed twice or garbled."""
    return parse(text, list(figure_units()))


# command line
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.targets")
    parser.add_argument("netlist", help=f"netlist of {DUT_CELL}")
    parser.add_argument("--corner", choices=["typ", "slow"], default="typ")
    parser.add_argument("--kit-netlist", default=str(KIT_NETLIST), help=f"netlist of {KIT_CELL}")
    parser.add_argument("--buffer-netlist", default=str(BUFFER_NETLIST),
                        help=f"netlist of {BUFFER_CELL}")
    parser.add_argument("--max-step", help="largest time step of every run, e.g. 1p")
    parser.add_argument("--folder", help="run folder, default build/benches/targets")
    args = parser.parse_args(argv)

    start = cpu_seconds()
    try:
        setting = prepare(kit_root(), args.folder or ROOT / "build" / "benches" / NAME,
                          args.netlist, args.kit_netlist, args.buffer_netlist, args.corner,
                          args.max_step)
        figures = timing(setting)
        values, charge_targets = charges(setting)
        figures.update(charge_targets)
        for name in charge_names():
            if name.startswith(("vdd_charge", "clk_pin_charge")):
                print(f"{name} = {values[name]:.4g} fC")
        units = figure_units()
        for name in units:
            print(f"{name} = {figures[name]:.4g} {units[name]}")
        rows = judge(figures)
    except BenchError as error:
        print(f"{NAME}: FAIL: {error}")
        return 2
    except Exception as error:
        # a crash must not exit 1, which means a missed target
        traceback.print_exc()
        print(f"{NAME}: FAIL: {type(error).__name__}: {error}")
        return 2
    print(f"cpu_time = {cpu_seconds() - start:.1f} s")
    for line in table(rows):
        print(line)
    line, code = verdict(rows)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
