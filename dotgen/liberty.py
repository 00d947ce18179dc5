# Liberty writer

import math
from dataclasses import dataclass

from dotgen.bench import CORNERS
from dotgen.circuits.function import FUNCTIONS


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
    """Figures of one positive-edge D flip-flop at one corner. Times in ns,
    capacitances in pF, energies in pJ, leakage in pW. Tables are lists of
    rows: delay and power [CLK slew][load], constraints [D slew][CLK slew],
    passive power [input slew]."""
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
    pulse_low: list
    capacitance: dict  # pin: (rise, fall)
    leakage: dict  # when: pW
    clk_power: dict  # when: (rise list, fall list)
    d_power: dict  # when: (rise list, fall list)
    function: object  # the style's pins and function (dotgen.circuits.function)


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


def check(figures):
    delay = (len(DELAY_SLEWS), len(DELAY_LOADS))
    constraint = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                 "q_rise_power", "q_fall_power"):
        check_shape(name, getattr(figures, name), delay)
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        check_shape(name, getattr(figures, name), constraint)
    for name in ("pulse_high", "pulse_low"):
        check_shape(name, getattr(figures, name), (len(PULSE_SLEWS),))
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if min(min(r) for r in getattr(figures, name)) <= 0:
            raise LibertyWriteError(f"{name}: a delay or slew is not positive")
    for when, (rise, fall) in list(figures.clk_power.items()) + list(figures.d_power.items()):
        check_shape(f"power when {when}", rise, (len(DELAY_SLEWS),))
        check_shape(f"power when {when}", fall, (len(DELAY_SLEWS),))
    function = figures.function
    if function.kind != "flop" or function.reset:
        raise LibertyWriteError(f"{figures.cell}: the writer has tables of a flop without reset "
                                f"only, not of a {function.kind}"
                                f"{' with reset' if function.reset else ''}")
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


def flop_cell(figures):
    """Liberty cell group of a D flip-flop, from its figures and function."""
    check(figures)
    function = figures.function
    clock, data, output = function.clock, function.data, function.output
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
              f"      max_capacitance : {number(DELAY_LOADS[-1])};",
              "      timing () {", f'        related_pin : "{clock}";',
              "        timing_sense : non_unate;",
              f"        timing_type : {function.timing_type('arc')};"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(kind, "delay_4x4", getattr(figures, kind), 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
    lines += table("rise_power", "power_4x4", figures.q_rise_power, 8)
    lines += table("fall_power", "power_4x4", figures.q_fall_power, 8)
    lines += ["      }", "    }"]

    # clock
    lines += input_pin(clock, figures.capacitance[clock], ["      clock : true;"])
    lines += ["      timing () {", f'        related_pin : "{clock}";',
              "        timing_type : min_pulse_width;"]
    lines += table("rise_constraint", "pulse_3", figures.pulse_high, 8)
    lines += table("fall_constraint", "pulse_3", figures.pulse_low, 8)
    lines += ["      }"]
    lines += passive_power(figures.clk_power)
    lines += ["    }"]

    # data
    lines += input_pin(data, figures.capacitance[data], [], ['      nextstate_type : "data";'])
    for kind in ("setup", "hold"):
        lines += ["      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_type : {function.timing_type(kind)};"]
        lines += table("rise_constraint", "constraint_3x3", getattr(figures, f"{kind}_rise"), 8)
        lines += table("fall_constraint", "constraint_3x3", getattr(figures, f"{kind}_fall"), 8)
        lines += ["      }"]
    lines += passive_power(figures.d_power)
    lines += ["    }", "  }"]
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
