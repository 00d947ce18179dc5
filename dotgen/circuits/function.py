# Pins and function of each style

from dataclasses import dataclass, replace

from dotgen.circuit import CircuitError

SUPPLIES = ("VDD", "VSS")
RESET = "RESET_B"  # active low, clears Q


@dataclass(frozen=True)
class Function:
    """What a cell does at its pins. A flop captures D on the active edge of
    its clock; a latch passes D while its gate is at the active level and
    holds it from the closing edge. A reset cell clears Q while RESET_B is
    low. A gated cell lets the clock reach its latches only while D differs
    from Q."""
    style: str
    kind: str  # flop or latch
    clock: str  # clock or gate pin
    active: str  # flop: rise or fall, the capturing edge; latch: high or low, the open level
    gated: bool
    summary: str  # the datasheet's first sentences, with {name}
    reset: bool = False
    data: str = "D"
    output: str = "Q"

    def __post_init__(self):
        wanted = {"flop": ("rise", "fall"), "latch": ("high", "low")}
        if self.kind not in wanted or self.active not in wanted[self.kind]:
            raise CircuitError(f"{self.style}: a {self.kind} cannot be active on {self.active}")

    # pins
    @property
    def ports(self):
        """Ports in the order of the kit's cells of the same function."""
        if self.kind == "flop":
            inputs = [self.clock, self.data] + ([RESET] if self.reset else [])
        else:
            inputs = [self.data, self.clock]
        return [self.output, *inputs, *SUPPLIES]

    @property
    def inputs(self):
        return [p for p in self.ports if p not in SUPPLIES and p != self.output]

    @property
    def directions(self):
        return {p: "B" if p in SUPPLIES else "O" if p == self.output else "I"
                for p in self.ports}

    # edges
    @property
    def launch(self):
        """Edge of the clock pin that starts the clock-to-Q arc: the capturing
        edge of a flop, the opening edge of a latch."""
        return {"rise": "rise", "fall": "fall", "high": "rise", "low": "fall"}[self.active]

    @property
    def closing(self):
        """Edge of the clock pin that setup and hold are measured to."""
        return {"rise": "rise", "fall": "fall", "high": "fall", "low": "rise"}[self.active]

    @property
    def ignored_phase(self):
        """Level of the clock pin in which a change of D does not reach Q
        before the next capture: the phase after a flop's edge, or a latch's
        closed level."""
        return {"rise": "high", "fall": "low", "high": "low", "low": "high"}[self.active]

    # Liberty
    def clock_term(self, level=1):
        """The clock pin at a level in a Liberty or Verilog expression."""
        return self.clock if level else f"!{self.clock}"

    def liberty_state(self):
        """The ff or latch group of the Liberty cell."""
        active = self.clock_term(self.active in ("rise", "high"))
        if self.kind == "flop":
            lines = ["    ff (IQ,IQN) {", f'      clocked_on : "{active}";',
                     f'      next_state : "{self.data}";']
        else:
            lines = ["    latch (IQ,IQN) {", f'      enable : "{active}";',
                     f'      data_in : "{self.data}";']
        if self.reset:
            lines.append(f'      clear : "!{RESET}";')
        return lines + ["    }"]

    def timing_type(self, kind):
        """timing_type of the clock-to-Q arc (kind arc) or of a setup or hold."""
        edge = {"rise": "rising", "fall": "falling"}
        if kind == "arc":
            return f"{edge[self.launch]}_edge"
        return f"{kind}_{edge[self.closing]}"

    def when(self, **levels):
        """A `when` condition over the named pins, clock first, then data,
        output and reset; a reset cell adds RESET_B high, the state in which
        its clock works, unless levels name it."""
        terms = dict(levels)
        if self.reset and RESET not in terms:
            terms[RESET] = 1
        order = [self.clock, self.data, self.output] + ([RESET] if self.reset else [])
        unknown = [p for p in terms if p not in order]
        if unknown:
            raise CircuitError(f"{self.style}: no pin {', '.join(unknown)} for a when condition")
        return "&".join(("" if terms[p] else "!") + p for p in order if p in terms)

    def description(self, name):
        """The datasheet's opening paragraph."""
        text = self.summary.format(name=name)
        if self.reset:
            text += f" {RESET} low clears Q whatever the clock does."
        return text

    # Verilog
    def verilog_behaviour(self):
        """The always block of the Verilog model."""
        d, q = self.data, self.output
        if self.kind == "flop":
            edge = "posedge" if self.active == "rise" else "negedge"
            if self.reset:
                return [f"  always @({edge} {self.clock} or negedge {RESET})",
                        f"    if (!{RESET})", f"      {q} <= 1'b0;", "    else",
                        f"      {q} <= {d};"]
            return [f"  always @({edge} {self.clock})", f"    {q} <= {d};"]
        level = self.clock if self.active == "high" else f"!{self.clock}"
        if self.reset:
            return [f"  always @*", f"    if (!{RESET})", f"      {q} = 1'b0;",
                    f"    else if ({level})", f"      {q} = {d};"]
        return ["  always @*", f"    if ({level})", f"      {q} = {d};"]

    def with_reset(self, reset):
        return replace(self, reset=bool(reset))


FUNCTIONS = {
    "nc2mos": Function(
        "nc2mos", "flop", "CLK", "rise", True,
        "{name} is a positive-edge D flip-flop with a gated clock. It stores D on the rising "
        "edge of CLK. A comparator lets the clock reach its latches only while D differs from "
        "Q, so the latches of a flop whose D equals Q do not switch on a clock edge."),
    "double": Function(
        "double", "flop", "CLK_N", "fall", True,
        "{name} is a negative-edge D flip-flop with double clock gating. It stores D on the "
        "falling edge of CLK_N. Each of its latches has its own gating, which lets the clock "
        "reach the latch only while its input differs from its output."),
    "latch_high": Function(
        "latch_high", "latch", "GATE", "high", True,
        "{name} is a positive gated D latch. Q follows D while GATE is high and holds while "
        "GATE is low. A comparator opens the latch only while D differs from Q, and the latch "
        "closes itself once Q equals D."),
    "latch_low": Function(
        "latch_low", "latch", "GATE_N", "low", True,
        "{name} is a negative gated D latch. Q follows D while GATE_N is low and holds while "
        "GATE_N is high. A comparator opens the latch only while D differs from Q, and the "
        "latch closes itself once Q equals D."),
    "plain": Function(
        "plain", "flop", "CLK", "rise", False,
        "{name} is a positive-edge D flip-flop without clock gating, the baseline of the "
        "library: a static transmission-gate master-slave flop with its own clock inverters."),
}

# the kit's flops that the benches compare with, sg13g2_dfrbp_1 and sg13g2_dfrbpq_1
KIT_FLOP = Function("kit", "flop", "CLK", "rise", False,
                    "{name} is a positive-edge D flip-flop of the kit, without clock gating.")


def of(cell):
    """The function of one cells.toml entry."""
    style = cell["style"]
    if style not in FUNCTIONS:
        raise CircuitError(f"{cell['name']}: style {style} has no pin and function description")
    return FUNCTIONS[style].with_reset(cell.get("reset", False))
