# Cell datasheets

import json
from datetime import datetime, timezone
from pathlib import Path

from dotgen import ROOT, libread
from dotgen.circuit import CircuitError
from dotgen.circuits import function as functions
from dotgen.liberty import FILE_NAMES, QUOTE_LOAD, QUOTE_SLEW, power_states
from dotgen.libread import (DELAY_AXES, PASSIVE_AXES, LibertyReadError, check_units, flop_timing,
                            internal_power, pin, quoted)

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLIES = {"VDD": "power", "VSS": "ground"}

def timing_rows(function):
    """(label, key) of each timing figure of a function."""
    clock, reset = function.clock, functions.RESET
    rows = []
    if function.kind == "latch":
        rows += [("D to Q, Q rising", "data_rise"), ("D to Q, Q falling", "data_fall"),
                 (f"{clock} to Q, Q rising", "cell_rise"), (f"{clock} to Q, Q falling", "cell_fall")]
    else:
        rows += [("clock to Q, Q rising", "cell_rise"), ("clock to Q, Q falling", "cell_fall")]
    rows += [("Q transition, rising", "rise_transition"),
             ("Q transition, falling", "fall_transition"),
             ("setup, D rising", "setup_rise"), ("setup, D falling", "setup_fall"),
             ("hold, D rising", "hold_rise"), ("hold, D falling", "hold_fall"),
             (f"minimum pulse width, {clock} high", "pulse_high")]
    if function.kind != "latch":
        rows.append((f"minimum pulse width, {clock} low", "pulse_low"))
    if function.reset:
        rows += [(f"{reset} to Q, Q falling", "reset_fall"),
                 (f"recovery, {reset} rising", "recovery"),
                 (f"removal, {reset} rising", "removal"),
                 (f"minimum pulse width, {reset} low", "reset_pulse")]
    return rows


def power_rows(function):
    """(label, key) of each energy of a function."""
    clock = function.clock
    rows = [(f"{clock} rising edge, D and Q high", "clk_high_rise"),
            (f"{clock} falling edge, D and Q high", "clk_high_fall"),
            (f"{clock} rising edge, D and Q low", "clk_low_rise"),
            (f"{clock} falling edge, D and Q low", "clk_low_fall")]
    if function.kind != "latch":
        rows += [(f"{clock} falling edge, D high and Q low", "clk_wake_high_fall"),
                 (f"{clock} falling edge, D low and Q high", "clk_wake_low_fall")]
    else:
        rows += [("Q rising after D", "d_rise"), ("Q falling after D", "d_fall")]
    return rows + [(f"Q rising after {clock}", "q_rise"), (f"Q falling after {clock}", "q_fall")]


class DatasheetError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_library(path, corner):
    library = libread.read(path)
    if library.name != FILE_NAMES[corner]:
        raise DatasheetError(f"{path}: library {library.name} is not the {corner} library "
                             f"{FILE_NAMES[corner]}")
    check_units(library)
    return library


def read_report(folder):
    """Version, verdict and name of one signoff run."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no signoff report; run signoff first") from None
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: cannot read the signoff report: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: the signoff report is not an object")
    for key in ("version", "verdict", "name"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise DatasheetError(f"{path}: the signoff report has no {key}")
    finished = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return {**{key: report[key] for key in ("version", "verdict", "name")},
            "finished": finished.strftime("%Y-%m-%d %H:%M UTC")}


def corner_title(library, corner):
    voltage, temperature = library.number("nom_voltage"), library.number("nom_temperature")
    return f"{corner} ({voltage:g} V, {temperature:g} C)"


def power(cell_group, function):
    """Energies in fJ at the quoted point, and leakage in pW."""
    q, clk = pin(cell_group, function.output), pin(cell_group, function.clock)
    states = power_states(function)
    figures = {}
    named = [("high", states.equal_high), ("low", states.equal_low)]
    if function.kind != "latch":
        named += [("wake_high", states.wake[1]), ("wake_low", states.wake[0])]
    for name, when in named:
        group = internal_power(clk, when)
        for edge in ("rise", "fall"):
            figures[f"clk_{name}_{edge}"] = 1000 * quoted(group, f"{edge}_power", PASSIVE_AXES, QUOTE_SLEW)
    related = [("q", function.clock)] + ([("d", function.data)] if function.kind == "latch" else [])
    for name, source in related:
        group = internal_power(q, related_pin=source)
        for edge in ("rise", "fall"):
            figures[f"{name}_{edge}"] = 1000 * quoted(group, f"{edge}_power", DELAY_AXES, QUOTE_SLEW,
                                                      QUOTE_LOAD)

    # leakage over every stated state
    states = [group.number("value") for group in cell_group.children("leakage_power")]
    if not states:
        cell_group.fail(f"{cell_group.title()} has no leakage_power group")
    figures["leakage"] = cell_group.number("cell_leakage_power")
    figures["leakage_least"], figures["leakage_most"] = min(states), max(states)
    return figures


def size(cell_group, rules):
    area = cell_group.number("area")
    height, site = rules.row("height"), rules.row("site")
    width = area / height
    sites = round(width / site)
    if abs(width - sites * site) > 0.0005:
        raise DatasheetError(f"{cell_group.path}: {cell_group.name} has an area of {area:g} um2, "
                             f"which is not a whole number of {site:g} um sites at {height:g} um")
    return area, width, height, site, sites


def stated(described):
    """(group kind, [(attribute, value)]) of the ff or latch group that a
    description writes."""
    lines = described.liberty_state()
    kind = lines[0].split()[0]
    pairs = []
    for line in lines[1:-1]:
        key, value = line.split(":", 1)
        pairs.append((key.strip(), value.strip().rstrip(";").strip('"')))
    return kind, pairs


def function(cell_group, described):
    """The ff or latch group, its attributes as the description gives them,
    and the function of Q."""
    kind, expected = stated(described)
    found = cell_group.children(kind)
    if len(found) != 1:
        cell_group.fail(f"{cell_group.title()} has {len(found)} {kind} groups, not one")
    group = found[0]
    values = [(key, group.value(key)) for key, _ in expected]
    if values != expected:
        said = " with ".join(f"{key} {value}" for key, value in values)
        group.fail(f"{cell_group.name} is {said}, which is not the {described.kind} the "
                   f"description gives")
    output = pin(cell_group, described.output).value("function")
    return group, values, output


def pin_rows(circuit, cell_group):
    signals = [p for p in circuit.ports if p not in SUPPLIES]
    stated = sorted(group.name for group in cell_group.children("pin"))
    if sorted(signals) != stated:
        cell_group.fail(f"{cell_group.name} has the Liberty pins {', '.join(stated)}, "
                        f"and the circuit {', '.join(sorted(signals))}")
    rows = []
    for port in circuit.ports:
        if port in SUPPLIES:
            rows.append(f"| {port} | {SUPPLIES[port]} | | |")
            continue
        group = pin(cell_group, port)
        direction = group.value("direction")
        if direction != DIRECTIONS[circuit.directions[port]]:
            group.fail(f"{port} is an {direction} in Liberty and an "
                       f"{DIRECTIONS[circuit.directions[port]]} in the circuit")
        if direction == "input":
            rise, fall = (1000 * group.number(key) for key in ("rise_capacitance", "fall_capacitance"))
            rows.append(f"| {port} | {direction} | {rise:.2f} | {fall:.2f} |")
        else:
            rows.append(f"| {port} | {direction} | | |")
    return rows


def page(cell, circuit, rules, libraries, paths, report):
    """Markdown datasheet of one drawn cell; libraries and paths are keyed by corner."""
    name = cell["name"]
    try:
        described = functions.of(cell)
    except CircuitError as error:
        raise DatasheetError(str(error)) from None
    typ = libread.cell(libraries["typ"], name)
    slow = libread.cell(libraries["slow"], name)
    state, attributes, q_function = function(typ, described)
    area, width, height, site, sites = size(typ, rules)
    timing = {"typ": flop_timing(typ, described), "slow": flop_timing(slow, described)}
    energy = {"typ": power(typ, described), "slow": power(slow, described)}
    corners = [corner_title(libraries[corner], corner) for corner in ("typ", "slow")]

    # title, description and pins
    lines = ["<!-- Generated by dotgen datasheets from the Liberty files and the signoff report; do not edit. -->",
             "", f"# {name}", "", described.description(name), "",
             "## Pins", "",
             "| pin | direction | rise capacitance (fF) | fall capacitance (fF) |",
             "|---|---|---|---|",
             *pin_rows(circuit, typ), "",
             f"Capacitances are given at {corners[0]}.", ""]

    # function and size
    lines += ["## Function", "",
              "| Liberty attribute | value |", "|---|---|",
              f"| {state.kind} | {', '.join(state.names)} |",
              *(f"| {key} | {value} |" for key, value in attributes),
              f"| function of {described.output} | {q_function} |", "",
              "## Size", "",
              "| figure | value |", "|---|---|",
              f"| area | {area:.4f} um2 |",
              f"| width | {width:.2f} um ({sites} sites of {site:g} um) |",
              f"| height | {height:g} um |", ""]

    # timing and power at both corners
    lines += ["## Timing", "",
              f"Every figure is taken at an input slew of {QUOTE_SLEW:g} ns on each input and a "
              f"load of {QUOTE_LOAD:g} pF on Q. Both are index points of the Liberty tables, so no "
              "figure is interpolated.", "",
              f"| figure (ns) | {corners[0]} | {corners[1]} |", "|---|---|---|"]
    lines += [f"| {label} | {timing['typ'][key]:.3f} | {timing['slow'][key]:.3f} |"
              for label, key in timing_rows(described)]
    lines += ["", "## Power", "",
              "Energies are given per edge at the same slew and load as the timing.", "",
              f"| figure | {corners[0]} | {corners[1]} |", "|---|---|---|"]
    lines += [f"| {label} (fJ) | {energy['typ'][key]:.2f} | {energy['slow'][key]:.2f} |"
              for label, key in power_rows(described)]
    lines += [f"| leakage, average (pW) | {energy['typ']['leakage']:.1f} | {energy['slow']['leakage']:.1f} |",
              "| leakage, range over the states (pW) | "
              + " | ".join(f"{energy[c]['leakage_least']:.1f} to {energy[c]['leakage_most']:.1f}"
                           for c in ("typ", "slow")) + " |", ""]

    # source
    lines += ["## Source of these figures", "",
              "Every capacitance, area, timing and power figure on this page comes from the "
              f"Liberty written by the characteriser, {paths['typ']} for typ and {paths['slow']} "
              "for slow. The list of pins is that of the circuit description.", "",
              f"The signoff run of {report['name']} read from {paths['signoff']} was made with "
              f"signoff {report['version']}, wrote its report at {report['finished']} and ended "
              f"with the verdict {report['verdict']}. Only the verdict PASS means that the "
              "library is signed off."]
    return "\n".join(lines) + "\n"


def write_pages(cells, circuits, rules, typ, slow, signoff, out):
    """Write one page per cell into out; read every input before writing any page."""
    paths = {"typ": shown(typ), "slow": shown(slow), "signoff": shown(signoff)}
    try:
        libraries = {"typ": read_library(typ, "typ"), "slow": read_library(slow, "slow")}
        report = read_report(signoff)
        pages = {cell["name"]: page(cell, circuit, rules, libraries, paths, report)
                 for cell, circuit in zip(cells, circuits)}
    except LibertyReadError as error:
        raise DatasheetError(str(error)) from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in pages.items():
        (out / f"{name}.md").write_text(text)
        written.append(out / f"{name}.md")
    return written
