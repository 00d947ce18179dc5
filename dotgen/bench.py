"""ngspice bench runner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT

KIT = "ihp-sg13g2"
MODEL_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELL_FILE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT_FILE = "libs.tech/ngspice/.spiceinit"

# The kit's transistors are subcircuits, so an M line that names one must become an X line.
SUBCIRCUIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

DUT_CELL = "dotgen_ncdff_1"
DUT_PORTS = ["Q", "CLK", "D", "VDD", "VSS"]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("mos_tt", 1.20, 25),
    "slow": Corner("mos_ss", 1.08, 125),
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

IDLE_CELLS = ["ncdff_d0", "ncdff_d1", "dfrbp_d0", "dfrbp_d1"]


def _idle_figures():
    figures = {}
    for cell in IDLE_CELLS:
        figures[f"vdd_charge_{cell}"] = "fC"
        figures[f"clk_pin_charge_{cell}"] = "fC"
        figures[f"clk_buffer_charge_{cell}"] = "fC"
        figures[f"vdd_current_low_{cell}"] = "nA"
        figures[f"vdd_current_high_{cell}"] = "nA"
        figures[f"q_{cell}"] = "V"
    for kind in ("nmos", "pmos"):
        figures[f"gate_charge_area_{kind}"] = "fC/um2"
    for kind in ("nmos", "pmos"):
        figures[f"gate_charge_area_long_{kind}"] = "fC/um2"
    return figures


BENCHES = {
    "capture_hold": Bench("benches/capture_hold.sp", {n: "V" for n in CAPTURE_EXPECTED}),
    "idle_charge": Bench("benches/idle_charge.sp", _idle_figures()),
}


def say(text):
    print(text, file=sys.stderr, flush=True)


# kit files
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    for part in (MODEL_FILE, STDCELL_FILE, SPICEINIT_FILE):
        if not (root / part).is_file():
            raise BenchError(f"kit file missing: {root / part}")
    return root


# netlist
def _statements(text):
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
    for statement in _statements(text):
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
ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|\bfailed!|timestep too small|could not find|"
    r"no simulations run|simulation interrupted|unknown subckt|"
    r"unknown (model|parameter)|singular matrix",
    re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")


def parse(text, names):
    """Return {name: value} for each wanted name, or raise BenchError."""
    lines = text.splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise BenchError("ngspice reported: " + " | ".join(errors[:5]))
    values = {}
    for line in lines:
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
RUN_FILES = ("dut.spice", ".spiceinit", "deck.sp", "run.log")


def run(name, netlist, corner="typ", folder=None, max_step=None):
    """Run one bench on a netlist; return its figures."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name}")
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    bench = BENCHES[name]
    kit = kit_root()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    folder = Path(folder).resolve() if folder else ROOT / "build" / "benches" / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in RUN_FILES:
        (folder / old).unlink(missing_ok=True)

    # run folder
    prepare_netlist(netlist, folder / "dut.spice")
    # ngspice's own OpenMP threads are set here, not by OMP_NUM_THREADS
    spiceinit = (kit / SPICEINIT_FILE).read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\nset rndseed=1\n")
    c = CORNERS[corner]
    template = (ROOT / bench.deck).read_text()
    deck = fill(template, {
        "models": kit / "libs.tech/ngspice/models/cornerMOSlv.lib",
        "section": c.section,
        "stdcells": kit / STDCELL_FILE,
        "netlist": folder / "dut.spice",
        "vdd": f"{c.vdd:.2f}",
        "temp": f"{c.temp:g}",
        **({"maxstep": max_step} if max_step else {}),
    })
    (folder / "deck.sp").write_text(deck)

    # ngspice
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT, PDK_ROOT=str(kit.parent))
    say(f"{name}: ngspice at {corner} on {netlist}, in {folder}")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    say(f"{name}: ngspice done in {time.monotonic() - start:.1f} s")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return parse_file(folder / "run.log", list(bench.figures))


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


# idle hand checks
IDLE_EXPECTED = {"q_ncdff_d0": 0, "q_ncdff_d1": 1, "q_dfrbp_d0": 0, "q_dfrbp_d1": 1}
PERIOD_NS = 5.0
CLK_PIN_TOLERANCE = 0.40  # catches a factor of 2 either way and a wrong sign
REFERENCE_LENGTH = 0.13  # um, of the devices whose gate charge per area the deck measures


def clk_pin_hand(area, charge_per_area, wiring=0.0, vdd=0.0):
    """C.V of the CLK gate area in fC, from the gate charge per um2 of each kind,
    plus C.V of the wiring in fF."""
    return sum(area[kind] * charge_per_area[kind] for kind in area) + wiring * vdd


def leakage_hand(current_low, current_high, period=PERIOD_NS):
    """Leakage times the period in fC, from the supply current in nA of each half."""
    charge = (current_low + current_high) / 2 * period * 1e-3
    if not charge > 0:
        raise BenchError(f"supply currents {current_low} and {current_high} nA give no leakage")
    return charge


def agreement(measured, predicted, tolerance):
    """Relative difference of measured from predicted; BenchError past tolerance."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted <= 0:
        raise BenchError(f"hand check needs a positive prediction, got {predicted}")
    difference = measured / predicted - 1
    if not abs(difference) <= tolerance:
        raise BenchError(f"measured {measured:.4g} against hand {predicted:.4g}: "
                         f"{difference:+.0%}, more than {tolerance:.0%}")
    return difference


def idle_report(values, vdd, netlist):
    """Lines of the idle hand checks; BenchError if a flop left its state or a check fails."""
    failures = capture_failures(values, vdd, IDLE_EXPECTED)
    if failures:
        raise BenchError("not idle: " + "; ".join(failures))
    area, lengths, wiring = clock_load(netlist)
    if lengths != {REFERENCE_LENGTH}:
        raise BenchError(f"CLK gates of length {sorted(lengths)} um; the deck measures "
                         f"gate charge per area at {REFERENCE_LENGTH} um only")
    per_area = {kind: values[f"gate_charge_area_{kind}"] for kind in area}
    long_area = {kind: values[f"gate_charge_area_long_{kind}"] for kind in area}
    pin_hand = clk_pin_hand(area, per_area, wiring, vdd)
    lines = [f"clk_gate_area_ncdff = {sum(area.values()):.4g} um2",
             f"clk_wiring_ncdff = {wiring:.4g} fF",
             f"clk_pin_hand_ncdff = {pin_hand:.4g} fC",
             f"clk_pin_hand_long_ncdff = {clk_pin_hand(area, long_area, wiring, vdd):.4g} fC"]
    for state in ("d0", "d1"):
        cell = f"ncdff_{state}"
        difference = agreement(values[f"clk_pin_charge_{cell}"], pin_hand, CLK_PIN_TOLERANCE)
        lines.append(f"clk_pin_vs_hand_{cell} = {difference * 100:+.1f} %")
    for state in ("d0", "d1"):
        cell = f"ncdff_{state}"
        leak = leakage_hand(values[f"vdd_current_low_{cell}"], values[f"vdd_current_high_{cell}"])
        lines.append(f"vdd_leakage_hand_{cell} = {leak:.4g} fC")
        lines.append(f"vdd_vs_leakage_hand_{cell} = {values[f'vdd_charge_{cell}'] / leak:.3g} x")
    return lines


# command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--folder", help="run folder, default build/benches/BENCH")
    parser.add_argument("--max-step", help="largest time step, e.g. 0.5p, for a second run")
    args = parser.parse_args(argv)
    vdd = CORNERS[args.corner].vdd
    try:
        values = run(args.bench, args.netlist, args.corner, args.folder, args.max_step)
        for name, unit in BENCHES[args.bench].figures.items():
            print(f"{name} = {values[name]:.4g} {unit}")
        if args.bench == "capture_hold":
            failures = capture_failures(values, vdd)
            for line in failures:
                print(f"wrong: {line}")
            if failures:
                raise BenchError(f"{len(failures)} sampled Q wrong")
        else:
            for line in idle_report(values, vdd, args.netlist):
                print(line)
    except BenchError as error:
        print(f"{args.bench}: FAIL: {error}")
        return 1
    print(f"{args.bench}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
