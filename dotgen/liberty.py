# Liberty writer

import math
from dataclasses import dataclass

from dotgen.bench import CORNERS
from dotgen.circuits.function import FUNCTIONS, RESET


class LibertyWriteError(ValueError):
    pass


# index points, all taken from the kit's own index_1 and index_2 lists
DELAY_SLEWS = (0.0186, 0.174, 0.6408, 2.5074)  # ns, 20% to 80%
DELAY_LOADS = (0.001, 0.0234, 0.108, 0.3)  # pF
CONSTRAINT_SLEWS = (0.0186, 0.174, 0.6408)  # ns
PULSE_SLEWS = CONSTRAINT_SLEWS

# thresholds of the kit's Liberty, in percent of VDD
INPUT_THRESHOLD = 50
OUTPUT_THRESHOLD = 50
SLEW_LOWER = 20
SLEW_UPPER = 80

# point at which single figures are quoted (specify blocks, datasheets, notes)
QUOTE_SLEW = DELAY_SLEWS[0]
QUOTE_LOAD = DELAY_LOADS[1]



@dataclass(frozen=True)
class States:
    """The `when` states of a gated cell's power: its clock asleep with D = Q
    high and low, awake by the level of D, and its D power by the level of
    the clock and of Q."""
    equal_high: str
    equal_low: str
    wake: dict  # level of D: when
    data: dict  # (clock level, Q level): when


def power_states(function):
    clock = function.clock
    return States(
        equal_high=function.when(D=1, Q=1), equal_low=function.when(D=0, Q=0),
        wake={1: function.when(D=1, Q=0), 0: function.when(D=0, Q=1)},
        data={(c, q): function.when(**{clock: c, "Q": q}) for c in (1, 0) for q in (0, 1)})


# states of the NC2MOS flop
_NC2MOS = power_states(FUNCTIONS["nc2mos"])
WHEN_EQUAL_HIGH = _NC2MOS.equal_high
WHEN_EQUAL_LOW = _NC2MOS.equal_low
WHEN_WAKE = _NC2MOS.wake
D_WHENS = _NC2MOS.data

FILE_NAMES = {"typ": "dotgen_typ_1p20V_25C", "slow": "dotgen_slow_1p08V_125C"}

TEMPLATES = (
    ("lu_table_template", "delay_4x4", ("input_net_transition", "total_output_net_capacitance"),
     (DELAY_SLEWS, DELAY_LOADS)),
    ("power_lut_template", "power_4x4", ("input_transition_time", "total_output_net_capacitance"),
     (DELAY_SLEWS, DELAY_LOADS)),
    ("power_lut_template", "passive_power_4", ("input_transition_time",), (DELAY_SLEWS,)),
    ("lu_table_template", "constraint_3x3", ("constrained_pin_transition", "related_pin_transition"),
     (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)),
    ("lu_table_template", "pulse_3", ("constrained_pin_transition",), (PULSE_SLEWS,)),
)


@dataclass
class FlopFigures:
    """Figures of one flip-flop or latch at one corner. Times in ns,
    capacitances in pF, energies in pJ, leakage in pW. Tables are lists of
    rows: delay and power [input slew][load], constraints [constrained pin
    slew][clock slew], passive power and pulse widths [input slew]. The
    clock arc is the one from the clock pin's launching edge; a latch adds
    the arc from D while it is open, and a reset cell the arc from RESET_B
    low and the release of RESET_B against the clock."""
    cell: str
    area: float
    cell_rise: list
    rise_transition: list
    cell_fall: list
    fall_transition: list
    q_rise_power: list
    q_fall_power: list
    setup_rise: list
    setup_fall: list
    hold_rise: list
    hold_fall: list
    pulse_high: list
    pulse_low: list  # None for a latch, whose gate has no low limit
    capacitance: dict  # pin: (rise, fall)
    leakage: dict  # when: pW
    clk_power: dict  # when: (rise list, fall list)
    d_power: dict  # when: (rise list, fall list)
    function: object  # the style's pins and function (dotgen.circuits.function)

    # latch: D to Q while open, [D slew][load]
    data_rise: list = None
    data_rise_transition: list = None
    data_fall: list = None
    data_fall_transition: list = None
    data_rise_power: list = None
    data_fall_power: list = None

    # reset: RESET_B low to Q low [RESET_B slew][load], release against the
    # clock [RESET_B slew][clock slew], least low pulse [RESET_B slew]
    reset_fall: list = None
    reset_fall_transition: list = None
    recovery: list = None
    removal: list = None
    reset_pulse: list = None


DELAY_FIELDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                "q_rise_power", "q_fall_power")
LATCH_FIELDS = ("data_rise", "data_rise_transition", "data_fall", "data_fall_transition",
                "data_rise_power", "data_fall_power")
RESET_DELAY_FIELDS = ("reset_fall", "reset_fall_transition")
RESET_CONSTRAINT_FIELDS = ("recovery", "removal")


def number(value):
    if not math.isfinite(value):
        raise LibertyWriteError(f"not a finite number: {value}")
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(kind, template, rows, indent):
    """A table group; rows is a list of lists, or one list for a 1-D template."""
    pad = " " * indent
    if rows and not isinstance(rows[0], (list, tuple)):
        rows = [rows]
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\"]
    for k, values in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {row(values)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def check_shape(name, rows, shape):
    if len(shape) == 1:
        if len(rows) != shape[0] or any(isinstance(v, (list, tuple)) for v in rows):
            raise LibertyWriteError(f"{name}: expected {shape[0]} values")
        return
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        raise LibertyWriteError(f"{name}: expected {shape[0]} rows of {shape[1]}")


def fields_of(function):
    """(needed, refused) optional table fields of a function: a latch needs
    its D arc and has no low gate pulse, a reset cell needs its reset tables."""
    reset = ("reset_pulse",) + RESET_DELAY_FIELDS + RESET_CONSTRAINT_FIELDS
    needed = LATCH_FIELDS if function.kind == "latch" else ("pulse_low",)
    needed += reset if function.reset else ()
    refused = tuple(f for f in LATCH_FIELDS + ("pulse_low",) + reset if f not in needed)
    return needed, refused


def check(figures):
    delay = (len(DELAY_SLEWS), len(DELAY_LOADS))
    constraint = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    function = figures.function
    needed, refused = fields_of(function)
    for name in needed:
        if getattr(figures, name) is None:
            raise LibertyWriteError(f"{figures.cell}: a {function.kind}"
                                    f"{' with reset' if function.reset else ''} needs {name}")
    for name in refused:
        if getattr(figures, name) is not None:
            raise LibertyWriteError(f"{figures.cell}: a {function.kind}"
                                    f"{' with reset' if function.reset else ''} has no {name}")
    present = [n for n in DELAY_FIELDS + LATCH_FIELDS + RESET_DELAY_FIELDS
               if getattr(figures, n) is not None]
    for name in present:
        check_shape(name, getattr(figures, name), delay)
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall") + RESET_CONSTRAINT_FIELDS:
        if getattr(figures, name) is not None:
            check_shape(name, getattr(figures, name), constraint)
    for name in ("pulse_high", "pulse_low", "reset_pulse"):
        if getattr(figures, name) is not None:
            check_shape(name, getattr(figures, name), (len(PULSE_SLEWS),))
    for name in present:
        if name.endswith("power"):
            continue
        if min(min(r) for r in getattr(figures, name)) <= 0:
            raise LibertyWriteError(f"{name}: a delay or slew is not positive")
    for name in ("pulse_high", "pulse_low", "reset_pulse"):
        values = getattr(figures, name)
        if values is not None and min(values) <= 0:
            raise LibertyWriteError(f"{name}: a pulse width is not positive")
    for when, (rise, fall) in list(figures.clk_power.items()) + list(figures.d_power.items()):
        check_shape(f"power when {when}", rise, (len(DELAY_SLEWS),))
        check_shape(f"power when {when}", fall, (len(DELAY_SLEWS),))
    if set(figures.capacitance) != set(function.inputs):
        raise LibertyWriteError(f"{figures.cell}: capacitance of {', '.join(figures.capacitance)}"
                                f" for the inputs {', '.join(function.inputs)}")
    for pin, values in figures.capacitance.items():
        if len(values) != 2 or min(values) <= 0:
            raise LibertyWriteError(f"{pin}: capacitance must be two positive values")
    if not figures.leakage:
        raise LibertyWriteError("no leakage state")


def header(corner):
    c = CORNERS[corner]
    name = FILE_NAMES[corner]
    lines = [
        f"/* Generated by dotgen.characterise from ngspice runs on the extracted",
        f"   netlists at {corner} ({c.section}, {c.vdd:.2f} V, {c.temp:g} C). Do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(DELAY_LOADS[-1])};",
        f"  default_max_transition : {number(DELAY_SLEWS[-1])};",
        "  default_output_pin_cap : 0;",
        f"  input_threshold_pct_fall : {INPUT_THRESHOLD};",
        f"  input_threshold_pct_rise : {INPUT_THRESHOLD};",
        "  nom_process : 1;",
        f"  nom_temperature : {c.temp:g};",
        f"  nom_voltage : {c.vdd:g};",
        f"  output_threshold_pct_fall : {OUTPUT_THRESHOLD};",
        f"  output_threshold_pct_rise : {OUTPUT_THRESHOLD};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {c.temp:g};",
        f"    voltage : {c.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for kind, template, variables, indexes in TEMPLATES:
        lines.append(f"  {kind} ({template}) {{")
        for k, variable in enumerate(variables, 1):
            lines.append(f"    variable_{k} : {variable};")
        for k, index in enumerate(indexes, 1):
            lines.append(f"    index_{k} ({row(index)});")
        lines.append("  }")
    return lines


def input_pin(name, capacitance, before, after=()):
    """Opening lines of an input pin group, with its capacitances."""
    rise, fall = capacitance
    return [f"    pin ({name}) {{", *before, '      direction : "input";', *after,
            f"      max_transition : {number(DELAY_SLEWS[-1])};",
            f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]


def passive_power(powers):
    """internal_power groups {when: (rise list, fall list)} of an input pin."""
    lines = []
    for when, (rise_power, fall_power) in powers.items():
        lines += ["      internal_power () {", f'        when : "{when}";']
        lines += table("rise_power", "passive_power_4", rise_power, 8)
        lines += table("fall_power", "passive_power_4", fall_power, 8)
        lines += ["      }"]
    return lines


def arc(related, sense, timing_type, tables):
    """A timing group of Q; tables are (kind, rows) of the delay template."""
    lines = ["      timing () {", f'        related_pin : "{related}";',
             f"        timing_sense : {sense};", f"        timing_type : {timing_type};"]
    for kind, rows in tables:
        lines += table(kind, "delay_4x4", rows, 8)
    return lines + ["      }"]


def arc_power(related, rise, fall):
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    lines += table("rise_power", "power_4x4", rise, 8)
    lines += table("fall_power", "power_4x4", fall, 8)
    return lines + ["      }"]


def constraint(related, timing_type, tables, template="constraint_3x3"):
    """A timing group of an input; tables are (kind, rows)."""
    lines = ["      timing () {", f'        related_pin : "{related}";',
             f"        timing_type : {timing_type};"]
    for kind, rows in tables:
        lines += table(kind, template, rows, 8)
    return lines + ["      }"]


def flop_cell(figures):
    """Liberty cell group of a flip-flop or latch, from its figures and function."""
    check(figures)
    function = figures.function
    clock, data, output = function.clock, function.data, function.output
    latch = function.kind == "latch"
    leakage = figures.leakage
    lines = [f"  cell ({figures.cell}) {{",
             f"    area : {number(figures.area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{when}";', "    }"]
    lines += function.liberty_state()

    # output
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {number(DELAY_LOADS[-1])};"]
    if latch:
        lines += arc(data, "positive_unate", "combinational",
                     [(k, getattr(figures, f)) for k, f in (
                         ("cell_rise", "data_rise"), ("rise_transition", "data_rise_transition"),
                         ("cell_fall", "data_fall"), ("fall_transition", "data_fall_transition"))])
    lines += arc(clock, "non_unate", function.timing_type("arc"),
                 [(k, getattr(figures, k)) for k in ("cell_rise", "rise_transition", "cell_fall",
                                                      "fall_transition")])
    if function.reset:
        lines += arc(RESET, "positive_unate", "clear",
                     [("cell_fall", figures.reset_fall),
                      ("fall_transition", figures.reset_fall_transition)])
    if latch:
        lines += arc_power(data, figures.data_rise_power, figures.data_fall_power)
    lines += arc_power(clock, figures.q_rise_power, figures.q_fall_power)
    lines += ["    }"]

    # clock
    pulses = [("rise_constraint", figures.pulse_high)]
    if figures.pulse_low is not None:
        pulses.append(("fall_constraint", figures.pulse_low))
    lines += input_pin(clock, figures.capacitance[clock], ["      clock : true;"])
    lines += constraint(clock, "min_pulse_width", pulses, "pulse_3")
    lines += passive_power(figures.clk_power)
    lines += ["    }"]

    # data
    after = [] if latch else ['      nextstate_type : "data";']
    lines += input_pin(data, figures.capacitance[data], [], after)
    for kind in ("setup", "hold"):
        lines += constraint(clock, function.timing_type(kind),
                            [("rise_constraint", getattr(figures, f"{kind}_rise")),
                             ("fall_constraint", getattr(figures, f"{kind}_fall"))])
    lines += passive_power(figures.d_power)
    lines += ["    }"]

    # reset, whose release is timed like a rising D
    if function.reset:
        lines += input_pin(RESET, figures.capacitance[RESET], [])
        for kind in ("recovery", "removal"):
            lines += constraint(clock, function.timing_type(kind),
                                [("rise_constraint", getattr(figures, kind))])
        lines += constraint(RESET, "min_pulse_width", [("fall_constraint", figures.reset_pulse)],
                            "pulse_3")
        lines += ["    }"]
    lines += ["  }"]
    return lines


def library(corner, cells):
    """Text of one Liberty file: header, templates and each cell's group."""
    if corner not in FILE_NAMES:
        raise LibertyWriteError(f"no corner {corner}")
    lines = header(corner)
    for figures in cells:
        lines += flop_cell(figures)
    lines.append("}")
    return "\n".join(lines) + "\n"
