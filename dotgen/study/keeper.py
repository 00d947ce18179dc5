# Keeper ratio bench

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT, ngspice
from dotgen.bench import spice_statements
from dotgen.circuit import CircuitError
from dotgen.study import StudyError
from dotgen.study.runs import Job, Setting, run_jobs

NAME = "keeper"
DEVICE_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LIMITS = ROOT / "signoff" / "dotgen.limits.toml"
ROW = "keeper_ratio"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 125)
VDDS = (1.08, 1.32)
KEEPER_STYLES = ("nc2mos",)

# Mismatch samples of each measurement circuit in a point's deck, beside one
# copy without mismatch. The least of 100 samples lies about 2.5 sigma below
# their mean. Each sample costs about 35 ms, mostly ngspice reading the kit's
# transistor subcircuits, so 20 points take about a CPU minute a cell.
SAMPLES = 100

# measurement circuits on ckgb: kind, gate nets with their level while the
# path conducts, the rail it ends at, and the sign that makes its current
# positive in the direction the path drives ckgb
ROLES = {
    "pullup": ("pmos", {"CLK": "0", "compb": "0", "RESET": "0"}, "VDD", 1),
    "keeper_nmos": ("nmos", {"ckg": "vdd", "VDD": "vdd"}, "VSS", -1),
    "clk_nmos": ("nmos", {"CLK": "vdd"}, "VSS", -1),
    "keeper_pmos": ("pmos", {"ckg": "0", "VSS": "0"}, "VDD", 1),
}
REQUIRED_GATES = {"pullup": {"CLK", "compb"}, "keeper_nmos": {"ckg"},
                  "clk_nmos": {"CLK"}, "keeper_pmos": {"ckg"}}
RATIOS = {"pullup_keeper_ratio": ("pullup", "keeper_nmos"),
          "clk_keeper_ratio": ("clk_nmos", "keeper_pmos")}

# devices on ckgb that are off in normal operation and fight nothing
IDLE_ON_CKGB = {("nmos", "RESET")}
NODE = "ckgb"
LONGEST_PATH = 4

BRANCH_LINE = re.compile(r"^\s*v(\w+)#branch\s*=\s*(.*)$", re.IGNORECASE)


def say(text):
    ngspice.say(f"{NAME}: {text}")


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float
    seed: int

    def __str__(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V"


def sweep_points():
    """Every process, temperature and VDD, each with a fixed seed of its own."""
    points = []
    for process in PROCESSES:
        for temp in TEMPS:
            for vdd in VDDS:
                points.append(Point(process, temp, vdd, len(points) + 1))
    return points


# topology
def _other(device, net):
    return device.source if device.drain == net else device.drain


def _role(device):
    """The path that a device on ckgb starts, by its kind and gate."""
    if device.gate == "ckg":
        return "keeper_nmos" if device.kind == "nmos" else "keeper_pmos"
    if device.kind == "nmos":
        return "clk_nmos" if device.gate == "CLK" else None
    return "pullup" if device.gate in ROLES["pullup"][1] else None


def _walk(circuit, first, role):
    """The devices in series from ckgb through first to the role's rail."""
    kind, gates, rail, _ = ROLES[role]
    path = [first]
    net = _other(first, NODE)
    while net != rail:
        if net in circuit.ports or net == NODE:
            raise StudyError(f"{circuit.name}: the {role} path through "
                             f"{' '.join(d.name for d in path)} reaches {net}, not {rail}")
        others = [d for d in circuit.devices
                  if net in (d.drain, d.source) and d not in path]
        if len(others) != 1:
            raise StudyError(f"{circuit.name}: unknown topology, net {net} of the {role} path "
                             f"has {len(others)} more channels "
                             f"({' '.join(d.name for d in others) or 'none'}), not one")
        device = others[0]
        if device.kind != kind or device.gate not in gates:
            raise StudyError(f"{circuit.name}: unknown topology, {device.name} in the {role} "
                             f"path is {device.kind} with its gate on {device.gate}")
        path.append(device)
        if len(path) > LONGEST_PATH:
            raise StudyError(f"{circuit.name}: the {role} path is longer than "
                             f"{LONGEST_PATH} devices")
        net = _other(device, net)
    missing = REQUIRED_GATES[role] - {d.gate for d in path}
    if missing:
        raise StudyError(f"{circuit.name}: unknown topology, the {role} path "
                         f"{' '.join(d.name for d in path)} has no gate on "
                         f"{' '.join(sorted(missing))}")
    return tuple(path)


def keeper_paths(circuit):
    """The four paths that drive ckgb, each a tuple of devices from ckgb to
    its rail; StudyError for any device on ckgb that fits none of them."""
    found = {role: [] for role in ROLES}
    for device in circuit.devices:
        if NODE not in (device.drain, device.source):
            continue
        if device.drain == device.source:
            raise StudyError(f"{circuit.name}: {device.name} has its drain and source both on "
                             f"{NODE}")
        role = _role(device)
        if role is None:
            if (device.kind, device.gate) in IDLE_ON_CKGB and _other(device, NODE) == "VSS":
                continue
            raise StudyError(f"{circuit.name}: unknown topology, {device.name} on {NODE} is "
                             f"{device.kind} with its gate on {device.gate}")
        found[role].append(device)
    paths = {}
    for role, starts in found.items():
        if len(starts) != 1:
            raise StudyError(f"{circuit.name}: unknown topology, {len(starts)} {role} devices on "
                             f"{NODE} ({' '.join(d.name for d in starts) or 'none'}), not one")
        paths[role] = _walk(circuit, starts[0], role)
    return paths


def keeper_circuits(cells, cells_toml=None):
    """(circuit, paths) of each of the cells with a keeper, in their order;
    StudyError when none has one."""
    from dotgen import circuits

    path = Path(cells_toml or ROOT / "cells.toml")
    try:
        entries = {e["name"]: e for e in tomllib.loads(path.read_text())["cell"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: no cell list ({error})") from error
    chosen = []
    for cell in cells:
        if cell.style not in KEEPER_STYLES:
            continue
        if cell.name not in entries:
            raise StudyError(f"{path}: no cell {cell.name}")
        try:
            circuit = circuits.build(entries[cell.name])
        except CircuitError as error:
            raise StudyError(str(error)) from error
        chosen.append((circuit, keeper_paths(circuit)))
    if not chosen:
        raise StudyError(f"none of {' '.join(cell.name for cell in cells)} has a keeper "
                         f"(style {' or '.join(KEEPER_STYLES)})")
    return chosen


# extracted netlist
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def _number(text, where):
    match = NUMBER.match(text.strip("'\""))
    if not match:
        raise StudyError(f"{where}: not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def netlist_devices(text, cell, where="netlist"):
    """Transistors of one .subckt as (kind, drain, gate, source, w um, l um), or
    None when the netlist has no such cell."""
    statements = spice_statements(text)
    inside = False
    devices = []
    for statement in statements:
        words = statement.split()
        head = words[0].lower()
        if not inside:
            inside = head == ".subckt" and len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            return devices
        if head[0] not in "mx" or len(words) < 6:
            continue
        kind = next((k for k, model in DEVICE_MODELS.items() if words[5].lower() == model), None)
        if kind is None:
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise StudyError(f"{where}: {cell}: device without w or l: {statement}")
        width = _number(params["w"], where) * _number(params.get("m", "1"), where) * 1e6
        devices.append((kind, words[1], words[2], words[3], width,
                        _number(params["l"], where) * 1e6))
    if inside:
        raise StudyError(f"{where}: {cell} has no .ends")
    return None


def _groups(devices, nets):
    """Total width of the devices with a channel on nets, by kind, gate,
    channel nets and length; fingers in parallel add up."""
    groups = {}
    for kind, drain, gate, source, w, l in devices:
        if not {drain, source} & nets:
            continue
        key = (kind, gate, tuple(sorted((drain, source))), round(l, 3))
        groups[key] = groups.get(key, 0.0) + w
    return groups


def check_netlist(circuit, paths, text, where="netlist"):
    """StudyError unless the netlist's devices on ckgb and on the inner nets of
    the paths are those of the description, with the same sizes. Returns
    False when the netlist has no such cell."""
    extracted = netlist_devices(text, circuit.name, where)
    if extracted is None:
        return False

    # extraction writes internal nets in lower case
    spelling = {net.lower(): net for d in circuit.devices for net in (d.drain, d.gate, d.source)}
    extracted = [(kind, *(spelling.get(net.lower(), net) for net in (drain, gate, source)), w, l)
                 for kind, drain, gate, source, w, l in extracted]
    nets = {NODE}
    for path in paths.values():
        net = NODE
        for device in path[:-1]:
            net = _other(device, net)
            nets.add(net)
    described = _groups([(d.kind, d.drain, d.gate, d.source, d.w, d.l)
                         for d in circuit.devices], nets)
    found = _groups(extracted, nets)
    problems = []
    for key in sorted(set(described) | set(found)):
        kind, gate, channel, l = key
        name = f"{kind} gate {gate} between {' and '.join(channel)}, l {l:g} um"
        if key not in found:
            problems.append(f"{name} is missing")
        elif key not in described:
            problems.append(f"{name} is not in the description")
        elif abs(found[key] - described[key]) > 0.0015:
            problems.append(f"{name} is {found[key]:.4g} um wide, described {described[key]:g}")
    if problems:
        raise StudyError(f"{where}: {circuit.name} differs from its description: "
                         + "; ".join(problems))
    return True


def check_signoff_netlist(chosen, path):
    """Check each keeper cell in signoff's netlist, which holds every cell the
    bench lists; StudyError for a cell that is not in it."""
    if not path or not Path(path).is_file():
        raise StudyError(f"SIGNOFF_NETLIST is not a file: {path!r}")
    text = Path(path).read_text(errors="replace")
    missing = [circuit.name for circuit, paths in chosen
               if not check_netlist(circuit, paths, text, path)]
    if missing:
        raise StudyError(f"{path}: {' '.join(missing)} not in it")
    return [circuit.name for circuit, _ in chosen]


# deck
def _copy(role, path, label, mismatch):
    """Lines of one measurement circuit, with ckgb held at VDD/2 by its own source."""
    kind, gates, _, _ = ROLES[role]
    node = f"ckgb_{label}"

    def net(name):
        return {"VDD": "vdd", "VSS": "0", NODE: node}.get(name, f"{name}_{label}".lower())

    lines = [f"V{label} {node} 0 {{vdd/2}}"]
    for device in path:
        bulk = "vdd" if kind == "pmos" else "0"
        extra = "" if mismatch else " mm_ok=0"
        lines.append(f"X{device.name}_{label} {net(device.drain)} {gates[device.gate]} "
                     f"{net(device.source)} {bulk} {DEVICE_MODELS[kind]} "
                     f"w={device.w:g}u l={device.l:g}u ng=1 m=1{extra}")
    return lines


def vector(role, short, sample):
    return f"{role}_{short}_s{sample}".lower()


def deck(chosen, point, samples=SAMPLES, models=None):
    """The deck of one point, with every cell's four circuits once without
    mismatch (sample 0) and samples times with it, and {label: sign} of the
    currents it prints."""
    models = models or ngspice.kit_root() / ngspice.MODEL_FILE
    lines = [f"Keeper ratio at {point} with mismatch, seed {point.seed}",
             "",
             "* models",
             f".lib {models} mos_{point.process}_mismatch",
             f".option seed={point.seed}",
             f".temp {point.temp:g}",
             f".param vdd = {point.vdd:g}",
             "",
             "* supply",
             "Vvdd vdd 0 {vdd}"]
    names = []
    for circuit, paths in chosen:
        short = circuit.name.removeprefix("dotgen_")
        lines += ["", f"* {circuit.name}, sample 0 without mismatch"]
        for sample in range(samples + 1):
            if sample == 1:
                lines += ["", f"* {circuit.name}, samples 1 to {samples} with mismatch"]
            for role, path in paths.items():
                label = vector(role, short, sample)
                lines += _copy(role, path, label, sample > 0)
                names.append((label, ROLES[role][3]))
    if len({name for name, _ in names}) != len(names):
        raise StudyError("two measurements of the deck share a name")

    # operating point and currents
    # One 'print all' is used because a let or print of each current looks its
    # vector up by name, which grows with the square of the sample count.
    lines += ["", "* operating point and currents", ".control", "op", "print all", ".endc",
              "", ".end"]
    return "\n".join(lines) + "\n", dict(names)


# output
def read_currents(text, signs, where="run log"):
    """{label: current in A} of each measurement, from the branch currents of
    their sources, positive in the direction its path drives ckgb; StudyError
    for a missing, repeated or garbled current, or one of the wrong sign."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = BRANCH_LINE.match(line)
        if not match or match.group(1).lower() not in signs:
            continue
        label = match.group(1).lower()
        words = match.group(2).split()
        try:
            value = float(words[0]) if len(words) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{where}:{number}: garbled current: {line.strip()}")
        if label in values:
            raise StudyError(f"{where}:{number}: {label} printed twice")
        current = signs[label] * value
        if not current > 0:
            raise StudyError(f"{where}:{number}: {label} is {current:g} A, "
                             "not a current in the direction its path drives ckgb")
        values[label] = current
    missing = [label for label in signs if label not in values]
    if missing:
        raise StudyError(f"{where}: {len(missing)} of {len(signs)} currents missing, "
                         f"first {missing[0]}")
    return values


def ratios(chosen, currents, samples):
    """{(cell, ratio, sample): value} from the currents of one point."""
    found = {}
    for circuit, _ in chosen:
        short = circuit.name.removeprefix("dotgen_")
        for ratio, (stage, keeper) in RATIOS.items():
            for sample in range(samples + 1):
                found[(circuit.name, ratio, sample)] = (
                    currents[vector(stage, short, sample)]
                    / currents[vector(keeper, short, sample)])
    return found


def check_spread(chosen, currents, samples, where):
    """StudyError when mismatch left every sample of a circuit the same."""
    if samples < 2:
        return
    for circuit, paths in chosen:
        short = circuit.name.removeprefix("dotgen_")
        for role in paths:
            values = {currents[vector(role, short, s)] for s in range(1, samples + 1)}
            if len(values) == 1:
                raise StudyError(f"{where}: every sample of {role} of {circuit.name} "
                                 "is the same, so mismatch was not applied")


# run
def point_ratios(chosen, found, signs, samples):
    """The ratios of one point from its Run."""
    where = str(found.folder / "run.log")
    currents = read_currents(found.log, signs, where)
    check_spread(chosen, currents, samples, where)
    return ratios(chosen, currents, samples)


def sweep(chosen, folder, samples=SAMPLES, points=None, workers=None):
    """Run each point's deck in a folder of its own, in parallel; return
    {(point, cell, ratio, sample): value} and {point: ngspice.Run}. Each deck
    sets its own process section, temperature, VDD and seed, so it runs
    without signoff's header of one corner."""
    points = sweep_points() if points is None else points
    kit = ngspice.kit_root()
    decks = {point: deck(chosen, point, samples, kit / ngspice.MODEL_FILE) for point in points}
    say(f"{len(points)} points, {samples} mismatch samples a point and cell")
    setting = Setting(Path(folder), "every point", None, None)
    jobs = [Job(point.name, decks[point][0]) for point in points]
    found = run_jobs(NAME, setting, jobs, workers, include=False)
    results, runs = {}, {}
    for point in points:
        runs[point] = found[point.name]
        _, signs = decks[point]
        for key, value in point_ratios(chosen, runs[point], signs, samples).items():
            results[(point, *key)] = value
    return results, runs


# report
def least(results, ratios=tuple(RATIOS), nominal=False):
    """(key, value) of the least of the chosen ratios, over the mismatch samples
    or over the copies without mismatch; the first of equal values."""
    best = None
    for key, value in results.items():
        point, cell, ratio, sample = key
        if ratio not in ratios or (sample == 0) != nominal:
            continue
        if not math.isfinite(value):
            raise StudyError(f"{ratio} of {cell} at {point}, sample {sample}, is {value}")
        if best is None or value < best[1]:
            best = (key, value)
    if best is None:
        raise StudyError("no keeper ratio to judge")
    return best


def keeper_limit(path=LIMITS, row=ROW):
    """The least ratio that the specification row allows."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: no spec rows ({error})") from error
    found = [r for r in rows if r.get("name") == row]
    if len(found) != 1 or "min" not in found[0]:
        raise StudyError(f"{path}: no single row {row} with a min")
    return float(found[0]["min"])


def below(results, limit):
    """Mismatch samples (point, cell, sample) whose least ratio is below limit."""
    low = set()
    for (point, cell, ratio, sample), value in results.items():
        if sample > 0 and not value >= limit:
            low.add((point, cell, sample))
    return low


def down(value, digits=6):
    """value cut, not rounded, to digits significant digits, so that a ratio
    just under the limit is never printed at it."""
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"ratio {value} is not positive")
    scale = 10.0 ** (digits - 1 - math.floor(math.log10(value)))
    # the millionth of a digit absorbs the rounding error of the division
    return f"{math.floor(value * scale + 1e-6) / scale:.{digits}g}"


def report(results, samples, limit):
    """{figure: number}, least_ratio first, and word lines without '='. Each
    ratio is cut to six digits as down() prints it."""
    cells = list(dict.fromkeys(key[1] for key in results))
    points = sorted({key[0] for key in results}, key=lambda p: p.seed)
    _, value = least(results)
    figures = {"least_ratio": float(down(value))}
    words = []
    for ratio in RATIOS:
        (point, cell, _, sample), value = least(results, (ratio,))
        figures.update({f"least_{ratio}": float(down(value)),
                        f"least_{ratio}_temp_c": point.temp,
                        f"least_{ratio}_vdd_v": point.vdd,
                        f"least_{ratio}_seed": point.seed,
                        f"least_{ratio}_sample": sample})
        words.append(f"least {ratio} {down(value)} at {point}, seed {point.seed}, "
                     f"sample {sample} of {cell}")
    (point, cell, _, _), value = least(results, nominal=True)
    figures.update({"nominal_least_ratio": float(down(value)),
                    "nominal_least_ratio_temp_c": point.temp,
                    "nominal_least_ratio_vdd_v": point.vdd})
    for ratio in RATIOS:
        (point, cell, _, _), value = least(results, (ratio,), nominal=True)
        figures[f"nominal_least_{ratio}"] = float(down(value))
        words.append(f"least {ratio} without mismatch {down(value)} at {point} of {cell}")
    low = below(results, limit)
    figures.update({"samples": samples, "points": len(points), "cells": len(cells),
                    "samples_below_limit": len(low)})
    words.append(f"{len(low)} of {samples * len(points) * len(cells)} samples below "
                 f"{limit:g}, with {samples} mismatch samples a point and cell "
                 "and one seed a point")

    # least ratios of each point
    table = [f"{'cell':<16}{'point':<18}{'seed':>5}{'pullup':>10}{'nominal':>10}"
             f"{'clk':>10}{'nominal':>10}"]
    for cell in cells:
        for point in points:
            picked = {k: v for k, v in results.items() if k[0] == point and k[1] == cell}
            row = f"{cell:<16}{str(point):<18}{point.seed:>5}"
            for ratio in RATIOS:
                row += f"{down(least(picked, (ratio,))[1], 4):>10}"
                row += f"{down(least(picked, (ratio,), nominal=True)[1], 4):>10}"
            table.append(row)
    return figures, words + table


def run(setting, cells):
    """The sweep on the listed cells with a keeper, after their devices on ckgb
    are checked against signoff's netlist; the figures, least_ratio first."""
    chosen = keeper_circuits(cells)
    for circuit, paths in chosen:
        say(f"{circuit.name}: " + ", ".join(
            f"{role} {' '.join(d.name for d in path)}" for role, path in paths.items()))
    checked = check_signoff_netlist(chosen, setting.netlist)
    say(f"devices and sizes on ckgb of {' '.join(checked)} match the extracted netlist")
    limit = keeper_limit()
    results, _ = sweep(chosen, setting.folder, SAMPLES)
    figures, words = report(results, SAMPLES, limit)
    for line in words:
        print(line)
    return figures
