# Liberty reader

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from dotgen.liberty import QUOTE_LOAD, QUOTE_SLEW

PUNCTUATION = "{}():;,"
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


class LibertyReadError(ValueError):
    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        where = self.path if line is None else f"{self.path}:{line}"
        super().__init__(f"{where}: {message}")


@dataclass(eq=False)
class Group:
    """One Liberty group. attributes holds the first value of each key, a
    string for a simple attribute and a list of strings for a complex one;
    entries holds every attribute in order as (key, value, line)."""
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list, repr=False)
    entries: list = field(default_factory=list, repr=False)
    argument_lines: dict = field(default_factory=dict, repr=False)
    line: int = 0
    path: str = "<text>"
    parent: "Group" = field(default=None, repr=False)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def fail(self, message, line=None):
        raise LibertyReadError(self.path, self.line if line is None else line, message)

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def every(self, key):
        return [value for k, value, _ in self.entries if k == key]

    def line_of(self, key):
        return next(line for k, _, line in self.entries if k == key)

    def value(self, key):
        """The one value of an attribute, which must be there exactly once."""
        found = self.every(key)
        if len(found) != 1:
            self.fail(f"{self.title()} has {len(found)} {key} attributes, not one")
        return found[0]

    def number(self, key):
        text = self.value(key)
        if not isinstance(text, str):
            self.fail(f"{key} is a list, not a number", self.line_of(key))
        return _float(text, self, self.line_of(key), key)


class Table(NamedTuple):
    index_1: list
    index_2: list
    values: list


# read the text into tokens

def _tokens(text, path):
    """(kind, text, line) for each word, string and punctuation mark."""
    tokens = []
    i, line, size = 0, 1, len(text)
    while i < size:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c.isspace():
            i += 1
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                raise LibertyReadError(path, line, "comment is not closed")
            line += text.count("\n", i, end)
            i = end + 2
        elif c == "\\" and text[i + 1:i + 2] in ("\n", "\r"):
            i += 1
        elif c == '"':
            start, i, chars = line, i + 1, []
            while True:
                if i >= size:
                    raise LibertyReadError(path, start, "string is not closed")
                c = text[i]
                if c == '"':
                    i += 1
                    break
                if c == "\\" and i + 1 < size:
                    if text.startswith("\r\n", i + 1):
                        i += 1
                    if text[i + 1] == "\n":
                        line += 1
                    else:
                        chars.append(text[i + 1])
                    i += 2
                    continue
                if c == "\n":
                    # A string runs over a line only after a backslash, so a bare
                    # end of line means the closing quote is missing here.
                    raise LibertyReadError(path, start, "string is not closed on its line")
                chars.append(c)
                i += 1
            tokens.append(("string", "".join(chars), start))
        elif c in PUNCTUATION:
            tokens.append(("mark", c, line))
            i += 1
        else:
            start = i
            while i < size and not text[i].isspace() and text[i] not in PUNCTUATION + '"' \
                    and not text.startswith("/*", i):
                i += 1
            tokens.append(("word", text[start:i], line))
    return tokens


# build the groups

def _body(group, tokens, position, path):
    """Read statements into group until its closing brace; return the position after it."""
    while True:
        if position >= len(tokens):
            if group.parent is None:
                return position
            raise LibertyReadError(path, group.line,
                                   f"{group.title()} is not closed by the end of the file")
        kind, text, line = tokens[position]
        if (kind, text) == ("mark", "}"):
            if group.parent is None:
                raise LibertyReadError(path, line, "closing brace without an open group")
            return position + 1
        if kind != "word":
            raise LibertyReadError(path, line, f"expected an attribute or group, found {text!r}")
        key = text
        position += 1
        mark = tokens[position][1] if position < len(tokens) else None

        # simple attribute
        if mark == ":":
            position += 1
            words = []
            while position < len(tokens) and tokens[position][1] != ";":
                if tokens[position][0] == "mark":
                    raise LibertyReadError(path, line, f"attribute {key} does not end with ';'")
                words.append(tokens[position][1])
                position += 1
            if position >= len(tokens) or not words:
                raise LibertyReadError(path, line, f"attribute {key} has no value or no ';'")
            value = words[0] if len(words) == 1 else " ".join(words)
            group.attributes.setdefault(key, value)
            group.entries.append((key, value, line))
            position += 1
            continue
        if mark != "(":
            raise LibertyReadError(path, line, f"{key} is followed by neither ':' nor '('")

        # arguments of a complex attribute or group
        position += 1
        arguments, lines = [], []
        while True:
            if position >= len(tokens):
                raise LibertyReadError(path, line, f"{key} ( is not closed")
            kind, text, where = tokens[position]
            position += 1
            if (kind, text) == ("mark", ")"):
                break
            if (kind, text) == ("mark", ","):
                continue
            if kind == "mark":
                raise LibertyReadError(path, where, f"unexpected {text!r} in the arguments of {key}")
            arguments.append(text)
            lines.append(where)
        if position < len(tokens) and tokens[position][1] == "{":
            child = Group(key, arguments, line=line, path=path, parent=group)
            group.groups.append(child)
            position = _body(child, tokens, position + 1, path)
            continue
        if position < len(tokens) and tokens[position][1] == ";":
            position += 1
        group.attributes.setdefault(key, arguments)
        group.entries.append((key, arguments, line))
        group.argument_lines.setdefault(key, lines)


def parse(text, path="<text>"):
    """The single top-level group of a Liberty text."""
    top = Group("", [], path=str(path))
    _body(top, _tokens(text, str(path)), 0, str(path))
    if len(top.groups) != 1 or top.entries:
        raise LibertyReadError(path, 1, f"expected one top-level group, found {len(top.groups)} "
                                        f"and {len(top.entries)} attributes")
    library = top.groups[0]
    library.parent = None

    # read every table, so a garbled one fails here
    pending = [library]
    while pending:
        group = pending.pop()
        if "values" in group.attributes:
            table(group)
        pending.extend(group.groups)
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyReadError(path, None, "no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyReadError(path, None, f"cannot read: {error}") from None
    return parse(text, path)


# find groups

def _one(parent, kind, found, what):
    if len(found) != 1:
        count = "no" if not found else f"{len(found)}"
        parent.fail(f"{parent.title()} has {count} {kind} groups {what}".rstrip())
    return found[0]


def cell(library, name):
    return _one(library, "cell", [g for g in library.children("cell") if g.name == name], f"named {name}")


def pin(cell_group, name):
    return _one(cell_group, "pin", [g for g in cell_group.children("pin") if g.name == name], f"named {name}")


def timing(pin_group, related_pin, timing_type):
    found = [g for g in pin_group.children("timing")
             if g.attributes.get("related_pin") == related_pin
             and g.attributes.get("timing_type") == timing_type]
    return _one(pin_group, "timing", found, f"of related_pin {related_pin} and timing_type {timing_type}")


def _condition(text):
    return None if text is None else "".join(text.split())


def internal_power(pin_group, when=None, related_pin=None):
    """The internal_power group of this when (None for the one without a when),
    and of this related_pin when one is given."""
    found = [g for g in pin_group.children("internal_power")
             if _condition(g.attributes.get("when")) == _condition(when)
             and (related_pin is None or g.attributes.get("related_pin") == related_pin)]
    what = f"when {when}" if when is not None else "without a when"
    if related_pin is not None:
        what += f" and of related_pin {related_pin}"
    return _one(pin_group, "internal_power", found, what)


# read tables

def _float(text, group, line, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        group.fail(f"{what}: {text.strip()!r} is not a number", line)
    return value


def _numbers(text, group, line, what):
    return [_float(word, group, line, what) for word in text.split(",")]


def template(group):
    """The library template that a table group names, or None."""
    name = group.name
    for kind in TEMPLATE_KINDS:
        for found in group.root().children(kind):
            if found.name == name:
                return found
    return None


def axes(group):
    """The template's variable names of a table group, or None without a template."""
    found = template(group)
    if found is None:
        return None
    return tuple(found.attributes[k] for k in ("variable_1", "variable_2", "variable_3")
                 if k in found.attributes)


def _index(group, key):
    for source in (group, template(group)):
        if source is not None and key in source.attributes:
            arguments = source.attributes[key]
            if len(arguments) != 1:
                source.fail(f"{key} must be one quoted list", source.line_of(key))
            return _numbers(arguments[0], source, source.line_of(key), key)
    return None


def table(group, kind=None):
    """(index_1, index_2 or None, rows of floats) of a table group, or of its
    one child group of this kind. A scalar table has no index_1 either."""
    if kind is not None:
        group = _one(group, kind, group.children(kind), "")
    if "values" not in group.attributes:
        group.fail(f"{group.title()} has no values")
    rows = group.attributes["values"]
    lines = group.argument_lines["values"]
    values = [_numbers(text, group, line, group.kind) for text, line in zip(rows, lines)]
    if group.name == "scalar":
        if len(values) != 1 or len(values[0]) != 1:
            group.fail(f"{group.title()} is scalar but holds more than one value", lines[0])
        return Table(None, None, values)
    index_1, index_2 = _index(group, "index_1"), _index(group, "index_2")
    if index_1 is None:
        group.fail(f"{group.title()} has no index_1, in itself or its template")

    # check the shape against the indexes
    if index_2 is None:
        if len(values) != 1 or len(values[0]) != len(index_1):
            group.fail(f"{group.title()}: expected one row of {len(index_1)} values", lines[0])
        return Table(index_1, None, values)
    if len(values) != len(index_1):
        group.fail(f"{group.title()}: {len(values)} rows against {len(index_1)} in index_1",
                   group.line_of("values"))
    for row, line in zip(values, lines):
        if len(row) != len(index_2):
            group.fail(f"{group.title()}: a row of {len(row)} values against {len(index_2)} "
                       f"in index_2", line)
    return Table(index_1, index_2, values)


def position(index, point, what):
    for k, value in enumerate(index):
        if math.isclose(value, point, rel_tol=1e-6, abs_tol=1e-12):
            return k
    raise ValueError(f"{what}: {point:g} is not one of its index points {index}")


def value_at(group, first, second=None):
    """The table entry at an index point, never interpolated."""
    found = table(group)
    try:
        if found.index_1 is None:
            raise ValueError(f"{group.title()} is scalar")
        i = position(found.index_1, first, f"{group.title()} index_1")
        if found.index_2 is None:
            if second is not None:
                raise ValueError(f"{group.title()} has no index_2")
            return found.values[0][i]
        if second is None:
            raise ValueError(f"{group.title()} has an index_2, and no point was given for it")
        return found.values[i][position(found.index_2, second, f"{group.title()} index_2")]
    except ValueError as error:
        group.fail(str(error))


# figures of a positive-edge D flip-flop at the quoted point

DELAY_AXES = [("input_net_transition", "total_output_net_capacitance"),
              ("input_transition_time", "total_output_net_capacitance")]
CONSTRAINT_AXES = [("constrained_pin_transition", "related_pin_transition")]
PULSE_AXES = [("constrained_pin_transition",), ("related_pin_transition",)]
PASSIVE_AXES = [("input_transition_time",)]


def quoted(parent, kind, expected, first, second=None):
    """The entry at an index point of the one table of this kind in parent,
    whose template axes must be one of the expected tuples."""
    group = _one(parent, kind, parent.children(kind), "")
    found = axes(group)
    if found is not None and found not in expected:
        group.fail(f"{group.title()} has the axes {', '.join(found)}, not {', '.join(expected[0])}")
    return value_at(group, first, second)


def check_units(library):
    for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1pW")):
        if library.value(key) != unit:
            library.fail(f"{key} is {library.value(key)}, not {unit}", library.line_of(key))
    load = [word.strip().lower() for word in library.value("capacitive_load_unit")]
    if load != ["1", "pf"]:
        library.fail(f"capacitive_load_unit is ({', '.join(load)}), not (1, pf)",
                     library.line_of("capacitive_load_unit"))


def flop_timing(cell_group, function=None):
    """Timing figures in ns at input slews QUOTE_SLEW and output load
    QUOTE_LOAD, of the pins and edges of function (a D flop on a rising CLK
    when None): the clock arc, setup and hold, clock pulses, and a latch's
    D arc or a reset cell's clear arc, recovery, removal and reset pulse."""
    if function is None:
        from dotgen.circuits.function import KIT_FLOP as function
    check_units(cell_group.root())
    clock, data, output = function.clock, function.data, function.output
    q, clk, d = (pin(cell_group, name) for name in (output, clock, data))
    delays = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    arc = timing(q, clock, function.timing_type("arc"))
    figures = {kind: quoted(arc, kind, DELAY_AXES, QUOTE_SLEW, QUOTE_LOAD) for kind in delays}
    for check in ("setup", "hold"):
        arc = timing(d, clock, function.timing_type(check))
        for edge in ("rise", "fall"):
            figures[f"{check}_{edge}"] = quoted(arc, f"{edge}_constraint", CONSTRAINT_AXES,
                                                 QUOTE_SLEW, QUOTE_SLEW)
    arc = timing(clk, clock, "min_pulse_width")
    figures["pulse_high"] = quoted(arc, "rise_constraint", PULSE_AXES, QUOTE_SLEW)
    if function.kind == "latch":
        arc = timing(q, data, "combinational")
        for kind in delays:
            key = "data_" + kind.removeprefix("cell_")
            figures[key] = quoted(arc, kind, DELAY_AXES, QUOTE_SLEW, QUOTE_LOAD)
    else:
        figures["pulse_low"] = quoted(arc, "fall_constraint", PULSE_AXES, QUOTE_SLEW)
    if function.reset:
        from dotgen.circuits.function import RESET
        arc = timing(q, RESET, "clear")
        figures["reset_fall"] = quoted(arc, "cell_fall", DELAY_AXES, QUOTE_SLEW, QUOTE_LOAD)
        figures["reset_fall_transition"] = quoted(arc, "fall_transition", DELAY_AXES,
                                                  QUOTE_SLEW, QUOTE_LOAD)
        reset = pin(cell_group, RESET)
        for check in ("recovery", "removal"):
            arc = timing(reset, clock, function.timing_type(check))
            figures[check] = quoted(arc, "rise_constraint", CONSTRAINT_AXES, QUOTE_SLEW, QUOTE_SLEW)
        arc = timing(reset, RESET, "min_pulse_width")
        figures["reset_pulse"] = quoted(arc, "fall_constraint", PULSE_AXES, QUOTE_SLEW)
    return figures
