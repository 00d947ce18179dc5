# Benches of dotgen_ncdff_1 on one netlist

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT, ngspice
from dotgen.circuits.function import FUNCTIONS
from dotgen.ngspice import MODEL_FILE, STDCELL_FILE, BenchError, kit_root, say

# The kit's transistors are subcircuits, so an M line that names one must become an X line.
SUBCIRCUIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# the cell of the probes and short decks, with its style's ports
DUT_CELL = "dotgen_ncdff_1"
DUT_PORTS = FUNCTIONS["nc2mos"].ports


@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float


# typ and slow are the library's corners; fs_cold is where the keeper is
# strongest against the pull-up of ckgb (fast NMOS, slow PMOS, cold, low VDD)
CORNERS = {
    "typ": Corner("mos_tt", 1.20, 25),
    "slow": Corner("mos_ss", 1.08, 125),
    "fs_cold": Corner("mos_fs", 1.08, -40),
}


@dataclass(frozen=True)
class Bench:
    deck: str
    figures: dict  # name: unit, in the order printed


CAPTURE_EXPECTED = {
    "q_cycle0": 0, "q_cycle1": 1, "q_cycle2": 1, "q_cycle3": 1, "q_cycle4": 1,
    "q_cycle5": 0, "q_cycle6": 0, "q_cycle7": 0, "q_cycle8": 0,
    "q_pulse_high_min": 1, "q_pulse_low_max": 0,
}
CAPTURE_TOLERANCE = 0.10  # of VDD, from the expected rail

BENCHES = {
    "capture_hold": Bench("benches/capture_hold.sp", {n: "V" for n in CAPTURE_EXPECTED}),
}


# netlist
def spice_statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)
    return statements


def _subcircuit(text, cell):
    """Ports and body statements of one .subckt, or None."""
    body = None
    for statement in spice_statements(text):
        words = statement.split()
        if body is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
                body = []
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(statement)
    return None


def prepare_netlist(source, target, cell=DUT_CELL, ports=DUT_PORTS):
    """Copy a CDL or SPICE netlist for ngspice, and check the cell's ports."""
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"netlist missing: {source}")
    text = source.read_text()
    found = _subcircuit(text, cell)
    if found is None:
        raise BenchError(f"{source}: no complete .subckt {cell}")
    if found[0] != ports:
        raise BenchError(f"{source}: {cell} has ports {' '.join(found[0])}, "
                         f"the bench needs {' '.join(ports)}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if (words and words[0][0] in "Mm" and len(words) > 5
                and words[5].lower() in SUBCIRCUIT_MODELS):
            line = "X" + line.lstrip()
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
                    re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip("'\""))
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def clock_load(netlist, cell=DUT_CELL, net="CLK"):
    """Load of net in the cell: gate area in um2 by kind, gate lengths in um, wiring in fF."""
    found = _subcircuit(Path(netlist).read_text(), cell) if Path(netlist).is_file() else None
    if found is None:
        raise BenchError(f"{netlist}: no complete .subckt {cell}")
    area = {"nmos": 0.0, "pmos": 0.0}
    lengths = set()
    wiring = 0.0
    for statement in found[1]:
        words = statement.split()
        if words[0][0] in "Cc" and len(words) >= 4 and net in words[1:3] and words[1] != words[2]:
            wiring += spice_number(words[3].rpartition("=")[2]) * 1e15
            continue
        if words[0][0] not in "MmXx" or len(words) < 6 or words[5].lower() not in SUBCIRCUIT_MODELS:
            continue
        if words[2] != net:
            continue
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise BenchError(f"{netlist}: device without w or l: {statement}")
        w = spice_number(params["w"]) * 1e6
        l = spice_number(params["l"]) * 1e6
        multiplier = spice_number(params.get("m", "1"))
        kind = "nmos" if "nmos" in words[5].lower() else "pmos"
        area[kind] += w * l * multiplier
        lengths.add(round(l, 4))
    if not any(area.values()):
        raise BenchError(f"{netlist}: no transistor gate on {net}")
    return area, lengths, wiring


# deck
PLACEHOLDER = re.compile(r"\{(\w+)\}")


def fill(template, values, optional=("stdcells",)):
    """Replace each {key} of values; other braces are ngspice expressions.

    Every key but the optional ones must appear in the template.
    """
    used = set()

    def swap(match):
        if match.group(1) in values:
            used.add(match.group(1))
            return str(values[match.group(1)])
        return match.group(0)

    text = PLACEHOLDER.sub(swap, template)
    unused = sorted(set(values) - used - set(optional))
    if unused:
        raise BenchError("the deck template has no " + ", ".join(f"{{{k}}}" for k in unused))
    return text


# output
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")


def parse(text, names):
    """Return {name: value} for each wanted name, or raise BenchError."""
    errors = ngspice.errors(text)
    if errors:
        raise BenchError("ngspice reported: " + " | ".join(errors[:5]))
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        words = match.group(2).split()
        try:
            value = float(words[0]) if words else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"garbled figure line: {line.strip()}")
        if name in values:
            raise BenchError(f"figure {name} printed twice")
        values[name] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return values


def parse_file(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice output missing: {path}")
    return parse(path.read_text(errors="replace"), names)


# run
def _run_folder(folder, name):
    """The run folder, by default build/benches/NAME, made if missing."""
    folder = Path(folder).resolve() if folder else ROOT / "build" / "benches" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def measure(kit, folder, deck, label, names):
    """Run deck in folder; return the figures it prints."""
    return parse(ngspice.run(folder, deck, label, kit).log, names)


def run(name, netlist, corner="typ", folder=None, max_step=None):
    """Run one bench on a netlist; return its figures."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name}")
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    bench = BENCHES[name]
    kit = kit_root()
    folder = _run_folder(folder, name)

    # run folder
    prepare_netlist(netlist, folder / "dut.spice")
    c = CORNERS[corner]
    template = (ROOT / bench.deck).read_text()
    deck = fill(template, {
        "models": kit / MODEL_FILE,
        "section": c.section,
        "stdcells": kit / STDCELL_FILE,
        "netlist": folder / "dut.spice",
        "vdd": f"{c.vdd:.2f}",
        "temp": f"{c.temp:g}",
        **({"maxstep": max_step} if max_step else {}),
    })
    return measure(kit, folder, deck, f"{name} at {corner} on {netlist}", list(bench.figures))


# capture check
def capture_failures(values, vdd, expected=CAPTURE_EXPECTED, tolerance=CAPTURE_TOLERANCE):
    """Return a line for each sampled Q farther than tolerance from its rail."""
    failures = []
    for name, rail in expected.items():
        if name not in values:
            failures.append(f"{name}: not measured")
            continue
        error = abs(values[name] - rail * vdd)
        if not error <= tolerance * vdd:
            failures.append(f"{name} = {values[name]:.4g} V, expected {rail * vdd:.2f} V "
                            f"within {tolerance * vdd:.3g} V")
    return failures


# hand checks of the power study
REFERENCE_LENGTH = 0.13  # um, of the devices whose gate charge per area the power deck measures


def clk_pin_hand(area, charge_per_area, wiring=0.0, vdd=0.0):
    """C.V of the CLK gate area in fC, from the gate charge per um2 of each kind,
    plus C.V of the wiring in fF."""
    return sum(area[kind] * charge_per_area[kind] for kind in area) + wiring * vdd


def agreement(measured, predicted, tolerance):
    """Relative difference of measured from predicted; BenchError past tolerance."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted <= 0:
        raise BenchError(f"hand check needs a positive prediction, got {predicted}")
    difference = measured / predicted - 1
    if not abs(difference) <= tolerance:
        raise BenchError(f"measured {measured:.4g} against hand {predicted:.4g}: "
                         f"{difference:+.0%}, more than {tolerance:.0%}")
    return difference


# keeper ratio
KEEPER = "keeper_dc"
KEEPER_DECK = "benches/keeper_dc.sp"
KEEPER_CELL = "dotgen_ncdff_1"
KEEPER_CURRENTS = ["pullup_current", "keeper_nmos_current",
                   "clk_nmos_current", "keeper_pmos_current"]
KEEPER_RATIOS = {"pullup_keeper_ratio": ("pullup_current", "keeper_nmos_current"),
                 "clk_keeper_ratio": ("clk_nmos_current", "keeper_pmos_current")}
KEEPER_LIMIT = 2.0

# kind, gate and channel nets of each device the deck draws
KEEPER_DEVICES = {
    "MP_ck": ("pmos", "CLK", {"VDD", "pu"}),
    "MP_cmp": ("pmos", "compb", {"pu", "ckgb"}),
    "MN_k": ("nmos", "ckg", {"ckgb", "kn"}),
    "MN_kl": ("nmos", "VDD", {"kn", "VSS"}),
    "MN_ck": ("nmos", "CLK", {"ckgb", "VSS"}),
    "MP_k": ("pmos", "ckg", {"kp", "ckgb"}),
    "MP_kl": ("pmos", "VSS", {"VDD", "kp"}),
}
KEEPER_NETS = ("ckgb", "pu", "kn", "kp")

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
SWEEP_TEMPS = (-40, 125)
SWEEP_VDDS = (1.08, 1.32)


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise BenchError(f"no process {self.process}, only {' '.join(PROCESSES)}")
        if not math.isfinite(self.temp):
            raise BenchError(f"temperature {self.temp} C")
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise BenchError(f"VDD {self.vdd} V")

    def __str__(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V"


def sweep_points(processes=PROCESSES, temps=SWEEP_TEMPS, vdds=SWEEP_VDDS):
    return [Point(p, t, v) for p in processes for t in temps for v in vdds]


def keeper_sizes(circuit):
    """Fill values w_DEVICE and l_DEVICE in um; BenchError if the circuit's
    gating stage and keeper are not what the deck draws."""
    values = {}
    for name, (kind, gate, channel) in KEEPER_DEVICES.items():
        found = [d for d in circuit.devices if d.name == name]
        if len(found) != 1:
            raise BenchError(f"{circuit.name}: no device {name}")
        device = found[0]
        if device.kind != kind or device.gate != gate or {device.drain, device.source} != channel:
            raise BenchError(f"{circuit.name}: {name} is {device.kind} {device.drain} "
                             f"{device.gate} {device.source}, the deck draws {kind} "
                             f"with gate {gate} between {' and '.join(sorted(channel))}")
        if not (device.w > 0 and device.l > 0):
            raise BenchError(f"{circuit.name}: {name} has w {device.w} um and l {device.l} um")
        values[f"w_{name}"] = f"{device.w:g}"
        values[f"l_{name}"] = f"{device.l:g}"

    # check the deck has every channel on the nodes it draws
    for net in KEEPER_NETS:
        found = sorted(d.name for d in circuit.devices if net in (d.drain, d.source))
        drawn = sorted(n for n, (_, _, channel) in KEEPER_DEVICES.items() if net in channel)
        if found != drawn:
            raise BenchError(f"{circuit.name}: channels on {net} are {' '.join(found)}, "
                             f"the deck draws {' '.join(drawn)}")
    return values


def keeper_ratios(currents):
    """Each stage's current over its keeper's; BenchError unless every current is positive."""
    for name in KEEPER_CURRENTS:
        if name not in currents:
            raise BenchError(f"{name} not measured")
        if not (math.isfinite(currents[name]) and currents[name] > 0):
            raise BenchError(f"{name} = {currents[name]} A, not a positive current")
    return {ratio: currents[stage] / currents[keeper]
            for ratio, (stage, keeper) in KEEPER_RATIOS.items()}


def run_keeper(circuit, point, folder):
    """Run the keeper deck on one circuit at one point; return currents and ratios."""
    kit = kit_root()
    sizes = keeper_sizes(circuit)
    folder = _run_folder(folder, KEEPER)
    template = (ROOT / KEEPER_DECK).read_text()
    deck = fill(template, {
        "models": kit / MODEL_FILE,
        "section": PROCESSES[point.process],
        "vdd": f"{point.vdd:g}",
        "temp": f"{point.temp:g}",
        **sizes,
    })
    currents = measure(kit, folder, deck, f"{KEEPER} at {point} on {circuit.name}",
                       KEEPER_CURRENTS)
    return {**currents, **keeper_ratios(currents)}


def keeper_sweep(circuit, folder=None, points=None):
    """Run the keeper deck at each point, each in a run folder of its own; return
    a list of (point, figures)."""
    base = Path(folder).resolve() if folder else ROOT / "build" / "benches" / KEEPER
    points = sweep_points() if points is None else points
    results = []
    for k, point in enumerate(points, 1):
        say(f"{KEEPER}: point {k} of {len(points)}, {point}")
        results.append((point, run_keeper(circuit, point, base / point.name)))
    return results


def worst(results, ratio):
    """(point, value) of the least ratio, the first of equal ones."""
    if not results:
        raise BenchError("no keeper points to judge")
    least = None
    for point, values in results:
        if ratio not in values:
            raise BenchError(f"{ratio} not measured at {point}")
        if not math.isfinite(values[ratio]):
            raise BenchError(f"{ratio} = {values[ratio]} at {point}")
        if least is None or values[ratio] < least[1]:
            least = (point, values[ratio])
    return least


def keeper_report(results, limit=KEEPER_LIMIT):
    """Lines of the worst ratios, and a failure for each ratio below limit."""
    lines, failures = [], []
    for ratio in KEEPER_RATIOS:
        point, value = worst(results, ratio)
        lines.append(f"worst_{ratio} = {value:.4g} at {point}")
        if not value >= limit:
            below = sum(1 for _, values in results if not values[ratio] >= limit)
            failures.append(f"{ratio} = {value:.4g} at {point}, below {limit:g} "
                            f"at {below} of {len(results)} points")
    return lines, failures


KEEPER_COLUMNS = [("process", 8), ("temp_C", 7), ("vdd_V", 6), ("pullup_uA", 10),
                  ("keeper_nmos_uA", 15), ("pullup_keeper_ratio", 20), ("clk_nmos_uA", 12),
                  ("keeper_pmos_uA", 15), ("clk_keeper_ratio", 16)]


def keeper_table(results):
    """Lines of a table of every point."""
    lines = ["".join(f"{title:<{width}}" for title, width in KEEPER_COLUMNS).rstrip()]
    for point, values in results:
        cells = [point.process, f"{point.temp:g}", f"{point.vdd:g}",
                 f"{values['pullup_current'] * 1e6:.4g}",
                 f"{values['keeper_nmos_current'] * 1e6:.4g}",
                 f"{values['pullup_keeper_ratio']:.4g}",
                 f"{values['clk_nmos_current'] * 1e6:.4g}",
                 f"{values['keeper_pmos_current'] * 1e6:.4g}",
                 f"{values['clk_keeper_ratio']:.4g}"]
        lines.append("".join(f"{cell:<{width}}" for cell, (_, width)
                             in zip(cells, KEEPER_COLUMNS)).rstrip())
    return lines


def keeper_check(results, sweep=True):
    """Print the table and worst ratios of a sweep, and the verdict; return the exit code."""
    lines, failures = keeper_report(results)
    if sweep:
        for line in keeper_table(results) + lines:
            print(line)
    print(f"{KEEPER}: no mismatch in this probe, while the limit of {KEEPER_LIMIT:g} "
          "is to hold with mismatch too")
    if failures:
        print(f"{KEEPER}: FAIL: " + "; ".join(failures))
        return 1
    print(f"{KEEPER}: pass")
    return 0


def keeper_main(args):
    from dotgen.circuit import CircuitError
    from dotgen.circuits import ncdff
    try:
        circuit = ncdff.build(KEEPER_CELL)
        if args.sweep:
            results = keeper_sweep(circuit, args.folder)
            return keeper_check(results)

        # one point
        corner = CORNERS[args.corner or "typ"]
        process = args.process or next(p for p, section in PROCESSES.items()
                                       if section == corner.section)
        point = Point(process, corner.temp if args.temp is None else args.temp,
                      corner.vdd if args.vdd is None else args.vdd)
        results = keeper_sweep(circuit, args.folder, [point])
        for name in KEEPER_CURRENTS:
            print(f"{name} = {results[0][1][name] * 1e6:.4g} uA")
        for name in KEEPER_RATIOS:
            print(f"{name} = {results[0][1][name]:.4g}")
        return keeper_check(results, sweep=False)
    except (BenchError, CircuitError) as error:
        print(f"{KEEPER}: FAIL: {error}")
        return 1


# command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.bench")
    parser.add_argument("bench", choices=sorted(BENCHES) + [KEEPER])
    parser.add_argument("netlist", nargs="?",
                        help=f"netlist of {DUT_CELL}, for every bench but {KEEPER}")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="default typ")
    parser.add_argument("--folder", help="run folder, default build/benches/BENCH, "
                        f"which for {KEEPER} holds a folder for each point")
    parser.add_argument("--max-step", help="largest time step, e.g. 0.5p, for a second run")
    keeper = parser.add_argument_group(KEEPER, "a point apart from the --corner, or the sweep")
    keeper.add_argument("--sweep", action="store_true",
                        help="every process at -40 and 125 C, at 1.08 and 1.32 V")
    keeper.add_argument("--process", choices=list(PROCESSES))
    keeper.add_argument("--temp", type=float, help="temperature in C")
    keeper.add_argument("--vdd", type=float, help="supply in V")
    args = parser.parse_args(argv)
    point_given = args.process or args.temp is not None or args.vdd is not None
    if args.bench == KEEPER:
        if args.netlist:
            parser.error(f"{KEEPER} reads the circuit description of {KEEPER_CELL}, "
                         "not a netlist")
        if args.max_step:
            parser.error(f"{KEEPER} has no time step")
        if args.sweep and (point_given or args.corner):
            parser.error("--sweep runs its own points, without --corner, --process, "
                         "--temp or --vdd")
        return keeper_main(args)
    if args.netlist is None:
        parser.error(f"{args.bench} needs a netlist")
    if args.sweep or point_given:
        parser.error(f"--sweep, --process, --temp and --vdd are for {KEEPER} only")

    corner = args.corner or "typ"
    vdd = CORNERS[corner].vdd
    try:
        values = run(args.bench, args.netlist, corner, args.folder, args.max_step)
        for name, unit in BENCHES[args.bench].figures.items():
            print(f"{name} = {values[name]:.4g} {unit}")
        failures = capture_failures(values, vdd)
        for line in failures:
            print(f"wrong: {line}")
        if failures:
            raise BenchError(f"{len(failures)} sampled Q wrong")
    except BenchError as error:
        print(f"{args.bench}: FAIL: {error}")
        return 1
    print(f"{args.bench}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
