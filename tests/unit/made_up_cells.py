# Made-up figures of a reset flop and a gated latch

import dataclasses

from dotgen.circuits.function import FUNCTIONS
from dotgen.liberty import power_states

RESET_CELL = "dotgen_ncdffr_1"
LATCH_CELL = "dotgen_gdlhq_1"
RESET_FUNCTION = FUNCTIONS["nc2mos"].with_reset(True)
LATCH_FUNCTION = FUNCTIONS["latch_high"]


def reset_figures(made_up, corner):
    """The made-up flop with RESET_B: its power and leakage states name
    RESET_B, and it has a clear arc, recovery, removal and a RESET_B pulse."""
    delay, _, leak = made_up.SCALES[corner]
    flop = made_up.figures(corner, RESET_CELL)
    function = RESET_FUNCTION
    states = power_states(function)
    leakage = {}
    for when, value in flop.leakage.items():
        levels = dict(zip(("CLK", "D", "Q"), (int(not term.startswith("!"))
                                                for term in when.split("&"))))
        leakage[function.when(**levels)] = value
    for k, (clk, d) in enumerate((c, d) for c in (0, 1) for d in (0, 1)):
        leakage[function.when(CLK=clk, D=d, Q=0, RESET_B=0)] = round((402.2 + 7.5 * k) * leak, 3)
    old = power_states(FUNCTIONS["nc2mos"])
    renamed = {old.equal_high: states.equal_high, old.equal_low: states.equal_low,
               old.wake[1]: states.wake[1], old.wake[0]: states.wake[0],
               **{old.data[key]: states.data[key] for key in old.data}}
    return dataclasses.replace(
        flop, function=function, leakage=leakage,
        clk_power={renamed[w]: v for w, v in flop.clk_power.items()},
        d_power={renamed[w]: v for w, v in flop.d_power.items()},
        capacitance={**flop.capacitance, "RESET_B": (0.00412, 0.00398)},
        reset_fall=made_up.grid(0.251, 0.132, 3.12, delay),
        reset_fall_transition=made_up.grid(0.0183, 0.009, 3.28, delay),
        recovery=made_up.constraint(0.1174, 0.187, -0.062, delay),
        removal=made_up.constraint(-0.0936, -0.041, 0.073, delay),
        reset_pulse=made_up.line(0.1217, 0.118, delay, made_up.PULSE_SLEWS))


def latch_figures(made_up, corner):
    """The made-up flop's tables as a positive gated latch: a D arc, no low
    gate pulse, power with GATE low for D and D equal to Q for GATE."""
    delay, energy, leak = made_up.SCALES[corner]
    flop = made_up.figures(corner, LATCH_CELL)
    function = LATCH_FUNCTION
    states = power_states(function)
    leakage = {}
    for k, (gate, d, q) in enumerate((g, d, q) for g in (0, 1) for d in (0, 1) for q in (0, 1)):
        if gate and d != q:
            continue
        leakage[function.when(GATE=gate, D=d, Q=q)] = round((351.4 + 9.3 * k) * leak, 3)
    line = made_up.line
    return dataclasses.replace(
        flop, function=function, leakage=leakage, pulse_low=None,
        capacitance={"GATE": (0.00231, 0.00187), "D": (0.00244, 0.00239)},
        clk_power={states.equal_high: (line(0.00058, 0.00011, energy), line(0.00055, 0.00010, energy)),
                   states.equal_low: (line(0.00049, 0.00009, energy), line(0.00047, 0.00009, energy))},
        d_power={states.data[(0, 0)]: (line(0.00117, 0.00018, energy), line(0.00111, 0.00017, energy)),
                 states.data[(0, 1)]: (line(0.00108, 0.00018, energy), line(0.00119, 0.00017, energy))},
        data_rise=made_up.grid(0.241, 0.121, 4.05, delay),
        data_rise_transition=made_up.grid(0.0201, 0.012, 4.58, delay),
        data_fall=made_up.grid(0.209, 0.104, 3.11, delay),
        data_fall_transition=made_up.grid(0.0169, 0.009, 3.27, delay),
        data_rise_power=made_up.grid(0.00611, 0.00044, 0.0011, energy),
        data_fall_power=made_up.grid(0.00583, 0.00041, 0.0010, energy))


def drawn_libraries(made_up, folder):
    """Case Liberty files at typ and slow with made-up figures of every drawn
    cell; the paths and the drawn cell names."""
    from dotgen.cli import drawn
    from dotgen.liberty import library

    makers = {"dotgen_ncdff_1": lambda corner: made_up.figures(corner),
              RESET_CELL: lambda corner: reset_figures(made_up, corner),
              LATCH_CELL: lambda corner: latch_figures(made_up, corner)}
    names = [cell["name"] for cell in drawn()]
    unknown = [name for name in names if name not in makers]
    assert not unknown, f"no made-up figures of {', '.join(unknown)}"
    paths = []
    folder.mkdir(parents=True, exist_ok=True)
    for corner in ("typ", "slow"):
        path = folder / made_up.path(corner).name
        path.write_text(library(corner, [makers[name](corner) for name in names]))
        paths.append(path)
    return paths[0], paths[1], names
