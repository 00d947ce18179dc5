# Two-flop setup and hold bench

import math
from dataclasses import dataclass

from dotgen import ROOT, libread
from dotgen.circuits.function import KIT_FLOP as KIT_FLOP_FUNCTION
from dotgen.study import (KIT_LIBS, OWN_LIBS, StudyError, corner_param, expand_pdk, instance,
                          kit_cell, need, read_figures)
from dotgen.study.runs import Job, run_jobs

NAME = "paper_setup_hold"
KIT_FLOP = "sg13g2_dfrbp_1"
BUFFER = "sg13g2_buf_2"
LOGIC = "sg13g2_inv_1"

# searches, each on its own pair of flops
KINDS = ("setup", "duty50", "hold")
EDGES = ("rise", "fall")  # of D2
OPEN_PORTS = {"Q_N"}  # a kit flop's port that the deck leaves open

# clock and sources, ps
POWER_UP = 100
RAMP = 50
LONG_PERIOD = {"typ": 1400, "slow": 2200}
DATA_CHANGE = 0.25  # of the period, after each edge
MAX_STEP = "10p"

# The supplies ramp up from 0 V, because the operating point can leave a latch
# between the rails. Edge 0 waits until the flops have settled and woken.
FIRST_EDGE = {"typ": 600, "slow": 1000}

# brackets, from the long-period run
HIGH_FRACTION = 0.65  # of the path delay, the high phase while T is swept
SETUP_SPAN = 1.6  # clock-to-Q above the path delay, the first passing guess of T
DUTY_SPAN = 1.6
HOLD_SPAN = 0.15  # clock-to-Q, and HOLD_MARGIN ps, on either side of the path delay
HOLD_MARGIN = 25
# A latch's hold lies between zero and minus its setup, so its hold search
# fails first where its setup search passes first.
LATCH_HOLD_SPAN = 0.5
PERIOD_MARGIN = 1.1  # over the longest passing T, the cycles that set the state
WINDOW = 1.25  # clock-to-Q after the trial edge at the pin, where Q must have settled

# A latch is flop 2 behind a kit flop, and closes at each edge of the flop's
# clock. It is opaque for LATCH_OPAQUE ps after each closing edge and then
# transparent, so D2 changes in its transparent phase from the long-period run
# on. Its delay is from D2, or from its opening when that comes later, to Q2.
LATCH_OPAQUE = 100

# pass criterion and bisection; a trial edge that lands further than
# EDGE_SLIP ps from its place shows a parameter that did not take
EDGE_SLIP = 5
PUSH_OUT = 1.10
HOLD_BAND = 0.10  # of VDD, that a latch's Q2 may move after its closing edge in a hold trial
WIDTH_PS = 2.0
WIDTH_RELATIVE = 0.03
STEPS = 12  # runs after the long-period one, two of them maybe on the pass end

# agreement with the Liberty
TOLERANCE_RELATIVE = 0.10
TOLERANCE_PS = 10.0
SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # checked against each library's header
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")

# state vectors of the control block, one entry a search
STATE = ("trial", "passx", "failx", "passok", "failok", "tpath", "tref", "result", "dslew",
         "cslew", "broken", "longfail", "high", "window", "delay", "confirm", "span")

# figures that every run prints; the counts are added over the runs, and the
# most bisection runs that any run took is kept
COUNTS = ("open_searches", "broken_trials", "long_period_failures")
GREATEST = ("runs_after_long_run",)


@dataclass(frozen=True)
class Search:
    index: int
    cell: object
    kind: str
    edge: str

    @property
    def label(self):
        return f"s{self.index}"

    @property
    def tag(self):
        return f"d_{self.edge}_{self.cell.short}"

    @property
    def function(self):
        return self.cell.function

    @property
    def latch(self):
        return self.function.kind == "latch"

    @property
    def launcher(self):
        """Flop 1: the cell itself, or the kit flop in front of a latch."""
        return kit_cell(KIT_FLOP) if self.latch else self.cell

    # Flop 2 holds its value at the launch edge of a setup search, so that its
    # gating is asleep when D2 changes and must wake. If Q2 toggled there, a high
    # phase shorter than its clock-to-Q would let the gating wake at the clock fall,
    # and the bench would measure the setup of the awake gating.
    @property
    def levels(self):
        """Q1 after edges 0, 1 and 2, so D2 takes the edge between the last two.
        A hold search toggles Q2, so that the gating is awake when the late D2
        change comes."""
        if self.kind == "hold":
            return (1, 0, 1) if self.edge == "rise" else (0, 1, 0)
        return (0, 0, 1) if self.edge == "rise" else (1, 1, 0)

    @property
    def q2_levels(self):
        """Q2 at the launch, just before the trial edge and after it. Q2 at the
        trial edge takes the new D2 in a setup trial and the old one in a hold
        trial. A latch's Q2 is checked when D2 changes instead: before the
        launch of a hold search, where the latch is transparent and takes the
        old D2, and after the launch, where Q2 must still be old."""
        initial, old, new = self.levels
        if self.kind == "hold":
            return (initial, old, old) if self.latch else (initial, initial, old)
        return initial, old, new

    @property
    def flop_hold(self):
        """A flop's hold search, which judges its push-out against a reference
        pair and tries both ends of its first bracket."""
        return self.kind == "hold" and not self.latch

    @property
    def q2_rises(self):
        return self.q2_levels[2] == 1


def check_cell(cell):
    """Fail unless the cell's ports are those of its function, with Q_N open."""
    function = cell.function
    if set(cell.ports) - OPEN_PORTS != set(function.ports):
        raise StudyError(f"{NAME} bench drives {' '.join(function.ports)} of a "
                         f"{function.kind} on {function.clock}; {cell.name} has "
                         f"{' '.join(cell.ports)}")
    return function


def bench_cells(cells):
    chosen = list(cells) + [kit_cell(KIT_FLOP)]
    for cell in chosen:
        check_cell(cell)
    return chosen


def searches(cell, edge):
    """The setup, duty50 and hold searches of one cell and D2 edge, which one run holds."""
    return [Search(k, cell, kind, edge) for k, kind in enumerate(KINDS)]


def job_name(cell, edge):
    return f"{cell.name}_d_{edge}"


def bench_jobs(cells):
    """One run a cell and D2 edge, with the kit flop's two runs after the drawn cells'."""
    return [Job(job_name(cell, edge), deck(searches(cell, edge)))
            for cell in bench_cells(cells) for edge in EDGES]


# netlist of a search
def _seconds(expression):
    return f"{{({expression})*1e-12}}"


def _pulses(pulses, closing="rise"):
    """PWL of a clock pin from (start, width) expressions. The pin makes its
    closing edge at each start and returns after width between the 50%
    points, or stays to the end for a width of None."""
    rest, away = ("0", "{vdd}") if closing == "rise" else ("{vdd}", "0")
    points = [f"0 {rest}"]
    for start, width in pulses:
        points += [f"{_seconds(start)} {rest}", f"{_seconds(f'{start}+ramp')} {away}"]
        if width is not None:
            points += [f"{_seconds(f'{start}+{width}')} {away}",
                       f"{_seconds(f'{start}+{width}+ramp')} {rest}"]
    return f"pwl({' '.join(points)})"


def _level(bit):
    return "{vdd}" if bit else "0"


def search_lines(search):
    """Edges 0 and 1 set Q1 and Q2, edge 2 launches the D2 edge, and the trial
    edge of CK2 is edge 3 of a setup search and a late edge 2 of a hold search."""
    s = search.label
    initial, old, new = search.levels
    edges = ["first", "first+period", "first+2*period"]
    trial = f"first+2*period+x_{s}"
    lines = [f"* {search.kind} search, D2 {search.edge}, {search.cell.name}"]
    if search.latch:
        lines.append(f"* behind {search.launcher.name}, closing at each edge of its clock")

    # clocks
    state = [(edges[0], f"h_{s}"), (edges[1], f"h_{s}")]
    if search.kind == "hold":
        pulses1 = state + [(edges[2], f"h_{s}")]
        pulses2 = state + [(trial, "period0/2")]
    else:
        high = f"h_{s}" if search.kind == "setup" else f"x_{s}/2"
        pulses1 = state + [(edges[2], high), (trial, high)]
        pulses2 = pulses1
    if search.latch:
        pulses2 = latch_pulses(search, edges, trial)
    closing1, closing2 = search.launcher.function.closing, search.function.closing
    lines.append(f"Vck1_{s} cks1_{s} 0 {_pulses(pulses1, closing1)}")
    clock2 = f"cks1_{s}"
    if pulses2 != pulses1 or closing2 != closing1:
        lines.append(f"Vck2_{s} cks2_{s} 0 {_pulses(pulses2, closing2)}")
        clock2 = f"cks2_{s}"
    lines.append(f"Xbc1_{s} ck1_{s} cks1_{s} vbuf 0 {BUFFER}")
    lines.append(f"Xbc2_{s} ck2_{s} {clock2} vbuf 0 {BUFFER}")

    # D1 sets Q1 at edges 0, 1 and 2
    lines.append(data_source("1", s, (initial, old, new)))
    lines.append(f"Xbd_{s} d1_{s} ds1_{s} vbuf 0 {BUFFER}")

    # flops and logic
    lines += pair_lines(search, "1", "2", "")
    if search.flop_hold:
        lines += reference_lines(search, clock2)

    # The threshold of Q2 gives way at the end of the window, so that its crossing
    # is always found and a Q2 that never moves reads as a late clock-to-Q.
    late = f"{trial}+w_{s}"
    away = "{-vdd}" if search.q2_rises else "{2*vdd}"
    lines.append(f"Vthr_{s} thr_{s} 0 pwl(0 {{vdd/2}} {_seconds(late)} {{vdd/2}} "
                 f"{_seconds(late + '+10')} {away})")
    lines.append(f".save v(ck1_{s}) v(ck2_{s}) v(d2_{s}) v(q2_{s}) v(thr_{s})")
    return lines


def data_source(flop, s, levels):
    """PWL of D1 that takes levels (after edges 0, 1 and 2) at DATA_CHANGE of each period."""
    initial, old, new = levels
    points = [f"0 {_level(initial)}"]
    for k, (before, after) in enumerate(((initial, old), (old, new))):
        change = f"first+period*{k + DATA_CHANGE}"
        points += [f"{_seconds(change)} {_level(before)}",
                   f"{_seconds(change + '+ramp')} {_level(after)}"]
    return f"Vd{flop}_{s} ds{flop}_{s} 0 pwl({' '.join(points)})"


def pair_lines(search, first, second, suffix):
    """Flop 1, the two inverters, flop 2 and its load, on the nets of flops
    first and second; suffix tells the inverters of the reference pair apart."""
    s = search.label
    return [instance(f"f{first}_{s}", search.launcher, pins(search.launcher, first, s)),
            f"Xg1{suffix}_{s} n{first}_{s} q{first}_{s} vdd 0 {LOGIC}",
            f"Xg2{suffix}_{s} d{second}_{s} n{first}_{s} vdd 0 {LOGIC}",
            instance(f"f{second}_{s}", search.cell, pins(search.cell, second, s)),
            f"Xload{suffix}_{s} load{suffix}_{s} q{second}_{s} vdd 0 {LOGIC}"]


# The push-out of a hold trial is measured against the reference pair's Q2 at
# the same trial edge. Its D1 keeps the old level at edge 2, so its D2 never
# makes the late change, while its clocks, buffers, load and the D2 change
# that wakes the gating are those of the trial. A reference from the
# long-period run would see another high phase and period, and a gating that
# wakes slowly would give it another clock-to-Q.
def reference_lines(search, clock2):
    """The reference pair of a hold search, flops 3 and 4, on the trial's clock sources."""
    s = search.label
    initial, old, _ = search.levels
    return ["* reference pair, D2 without the late change",
            f"Xbc3_{s} ck3_{s} cks1_{s} vbuf 0 {BUFFER}",
            f"Xbc4_{s} ck4_{s} {clock2} vbuf 0 {BUFFER}",
            data_source("3", s, (initial, old, old)),
            f"Xbd3_{s} d3_{s} ds3_{s} vbuf 0 {BUFFER}",
            *pair_lines(search, "3", "4", "r"),
            f".save v(ck4_{s}) v(q4_{s})"]


def latch_pulses(search, edges, trial):
    """Closing edges of a latch's gate, with the opaque time after each: at
    every edge of the flop's clock but the launch in a hold search, opaque for
    half the trial period after the launch in a duty50 search, and opaque to
    the end after the trial edge."""
    s = search.label
    opaque = str(LATCH_OPAQUE)
    if search.kind == "hold":
        return [(edges[0], opaque), (edges[1], opaque), (trial, None)]
    launch = opaque if search.kind == "setup" else f"x_{s}/2"
    return [(edges[0], opaque), (edges[1], opaque), (edges[2], launch), (trial, None)]


def pins(cell, flop, s):
    """Nets of flop 1 or 2 of a search, by the pins of the cell's function."""
    function = cell.function
    return {function.output: f"q{flop}_{s}", function.clock: f"ck{flop}_{s}",
            function.data: f"d{flop}_{s}", "VDD": "vdd", "VSS": "0"}


def search_params(search):
    s = search.label
    trial = "0" if search.kind == "hold" else "{period0}"
    return [f".param x_{s} = {trial} h_{s} = {{period0/2}} w_{s} = {{period0/2}}"]


# control block
def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.splitlines())


def long_trial(search):
    """The trial of a search in the long-period run: 0 ps, or period0 of the control block."""
    return "0" if search.kind == "hold" else "period0"


def extend_lines(search):
    """Move a failed pass end out to the long-period run's trial, which
    passed, or close the search unbracketed when the failed trial is that one
    or lies past it."""
    k = search.index
    beyond = "lt" if search.kind != "hold" else "gt"
    return f"""\
if trial[{k}] {beyond} {long_trial(search)}
  let passx[{k}] = {long_trial(search)}
else
  let isopen[{k}] = 0
end"""


def first_bracket(search):
    """Bracket of a search from the long-period run, in which tcq is its clock-to-Q."""
    k = search.index
    if search.kind == "hold" and search.latch:
        return f"""\
let passx[{k}] = tpath[{k}] - {LATCH_HOLD_SPAN}*tcq - {HOLD_MARGIN}
let failx[{k}] = tpath[{k}] + {SETUP_SPAN}*tcq"""
    if search.kind == "hold":
        return f"""\
let passx[{k}] = tpath[{k}] - {HOLD_SPAN}*tcq - {HOLD_MARGIN}
let failx[{k}] = tpath[{k}] + {HOLD_SPAN}*tcq + {HOLD_MARGIN}
let span[{k}] = failx[{k}] - tpath[{k}]"""
    span = SETUP_SPAN if search.kind == "setup" else DUTY_SPAN
    return f"""\
let failx[{k}] = tpath[{k}]
let passx[{k}] = tpath[{k}] + {span}*tcq
if passx[{k}] gt period0
  let passx[{k}] = period0
end"""


def slew(net, start, end, edge, after):
    """Trigger and target of a 20% to 80% slew of the first edge after a time."""
    return (f"trig v({net}) val=$&{start} {edge}=1 from=$&{after} "
            f"targ v({net}) val=$&{end} {edge}=1 from=$&{after}")


def edge_slew(net, edge, after):
    """Trigger and target of a 20% to 80% slew of a rising or falling edge."""
    start, end = ("low20", "high80") if edge == "rise" else ("high80", "low20")
    return slew(net, start, end, edge, after)


def flop_measures(search):
    """Measures of a flop 2, whose clock-to-Q is from its trial edge. A
    trial passes with the clock-to-Q at most PUSH_OUT over the long-period
    run's, or in a hold search over the reference pair's at the same edge;
    a reference Q2 that misses a level breaks the trial."""
    s = search.label
    initial, old, new = ("gt" if level else "lt" for level in search.q2_levels)
    closing1, closing2 = search.launcher.function.closing, search.function.closing
    quiet = "> /dev/null"
    lines = f"""\
  meas tran mc1_{s} when v(ck1_{s})=$&half {closing1}=1 from=$&launch {quiet}
  meas tran mc2_{s} when v(ck2_{s})=$&half {closing2}=1 from=$&edge {quiet}
  meas tran md2_{s} when v(d2_{s})=$&half cross=1 from=$&launch {quiet}
  meas tran mq2_{s} when v(q2_{s})=v(thr_{s}) cross=1 from=$&mc2_{s} {quiet}
  meas tran mqa_{s} find v(q2_{s}) at=$&launch {quiet}
  let before = mc2_{s} - 30e-12
  meas tran mqb_{s} find v(q2_{s}) at=$&before {quiet}
  let after = edge + (window[{search.index}] - 5)*1e-12
  meas tran mqe_{s} find v(q2_{s}) at=$&after {quiet}
  meas tran mds_{s} {edge_slew(f"d2_{s}", search.edge, "launch")} {quiet}
  meas tran mcs_{s} {edge_slew(f"ck2_{s}", closing2, "edge")} {quiet}
  let tcq = (mq2_{s} - mc2_{s})*1e12
  let shift = mc2_{s}*1e12 - (first + 2*period + trial[{search.index}])
  let started = (mqa_{s} {initial} half) and (mqb_{s} {old} half)"""
    reference = f"tref[{search.index}]"
    if search.flop_hold:
        reference = "reference"
        lines += f"""
  meas tran mc4_{s} when v(ck4_{s})=$&half {closing2}=1 from=$&edge {quiet}
  meas tran mq4_{s} when v(q4_{s})=v(thr_{s}) cross=1 from=$&mc4_{s} {quiet}
  meas tran mra_{s} find v(q4_{s}) at=$&launch {quiet}
  meas tran mrb_{s} find v(q4_{s}) at=$&before {quiet}
  meas tran mre_{s} find v(q4_{s}) at=$&after {quiet}
  let reference = (mq4_{s} - mc4_{s})*1e12
  let started = started and (mra_{s} {initial} half) and (mrb_{s} {old} half)
  let started = started and (mre_{s} {new} half)"""
    return lines + f"""
  let good = (mqe_{s} {new} half) and ((runs eq 0) or (tcq le {PUSH_OUT}*{reference}))"""


def latch_measures(search):
    """Measures of a latch as flop 2. In a setup or duty50 trial Q2 must take
    the new D2 with a delay from D2, or from the opening when that is later,
    at most PUSH_OUT over the long-period run's, and a setup trial counts only
    when the latch opened before D2 changed. In a hold trial Q2 must keep the
    old D2 within HOLD_BAND of its rail from the closing edge to the end of
    the window; its delay is that of the old D2 passing before the launch."""
    s, k = search.label, search.index
    initial, old, new = ("gt" if level else "lt" for level in search.q2_levels)
    closing1, closing2 = search.launcher.function.closing, search.function.closing
    opening2 = search.function.launch
    quiet = "> /dev/null"

    lines = f"""\
  meas tran mc1_{s} when v(ck1_{s})=$&half {closing1}=1 from=$&launch {quiet}
  meas tran mc2_{s} when v(ck2_{s})=$&half {closing2}=1 from=$&edge {quiet}
  meas tran md2_{s} when v(d2_{s})=$&half cross=1 from=$&launch {quiet}
"""

    # Q2 at the launch, or at the D2 change before the launch of a hold search
    first_check = "launch"
    if search.kind == "hold":
        first_check = f"mdt_{s}"
        lines += f"""\
  let toggle = (first + period)*1e-12
  meas tran mdt_{s} when v(d2_{s})=$&half cross=1 from=$&toggle {quiet}
"""
    lines += f"""\
  meas tran mqa_{s} find v(q2_{s}) at=$&{first_check} {quiet}
  meas tran mqb_{s} find v(q2_{s}) at=$&md2_{s} {quiet}
  let after = edge + (window[{k}] - 5)*1e-12
  meas tran mqe_{s} find v(q2_{s}) at=$&after {quiet}
  meas tran mds_{s} {edge_slew(f"d2_{s}", search.edge, "launch")} {quiet}
  meas tran mcs_{s} {edge_slew(f"ck2_{s}", closing2, "edge")} {quiet}
  let shift = mc2_{s}*1e12 - (first + 2*period + trial[{k}])
  let started = (mqa_{s} {initial} half) and (mqb_{s} {old} half)
"""
    if search.kind == "hold":
        extreme, bound = (("min", f"gt {1 - HOLD_BAND:g}*vsupply") if search.q2_levels[2]
                          else ("max", f"lt {HOLD_BAND:g}*vsupply"))
        return lines + f"""\
  meas tran mqt_{s} when v(q2_{s})=$&half cross=1 from=$&mdt_{s} {quiet}
  meas tran mqx_{s} {extreme} v(q2_{s}) from=$&mc2_{s} to=$&after {quiet}
  let tcq = (mqt_{s} - mdt_{s})*1e12
  let good = (mqe_{s} {new} half) and (mqx_{s} {bound})"""
    lines += f"""\
  meas tran mo2_{s} when v(ck2_{s})=$&half {opening2}=1 from=$&launch {quiet}
  let release = md2_{s}
  if mo2_{s} gt release
    let release = mo2_{s}
  end
  meas tran mq2_{s} when v(q2_{s})=v(thr_{s}) cross=1 from=$&release {quiet}
  let tcq = (mq2_{s} - release)*1e12
  let good = (mqe_{s} {new} half) and ((runs eq 0) or (tcq le {PUSH_OUT}*tref[{k}]))"""
    if search.kind == "setup":
        lines += f"\n  let started = started and (mo2_{s} lt md2_{s})"
    return lines


def judge_lines(search):
    """Measure one open search in the last run and move its bracket. A trial
    counts only when Q2 held its level from edge 1 at the launch and its level
    from the edge before the trial edge just before the trial edge (a latch's
    when D2 changes), so that Q2 took the level of each earlier edge as in a
    running circuit; else the run fails."""
    s, k = search.label, search.index
    constraint = (f"(mc2_{s} - md2_{s})*1e12" if search.kind != "hold"
                  else f"(md2_{s} - mc2_{s})*1e12")
    measures = latch_measures(search) if search.latch else flop_measures(search)
    delay = "data-to-Q" if search.latch else "clock-to-Q"
    shown, kept = "", ""
    if search.flop_hold:
        shown = ", reference $&reference ps"
        kept = f"\n      let tref[{k}] = reference"

    # A latch's hold window reaches past the D2 change at the path delay
    # after the launch, however early the trial edge falls.
    window = f"shift + {WINDOW}*tcq"
    if search.latch and search.kind == "hold":
        window = f"shift + tpath[{k}] + {WINDOW}*tcq"

    # Try the pass end of the first bracket before the bisection, because it is
    # a guess. Where it fails, the pass end moves out to the long-period run's
    # trial and is tried there, so that a setup past the guess still brackets.
    # A flop's hold search then tries its fail end (confirm 2) unless a trial
    # failed already, because that end is a guess too: the path delay grows in
    # the trials' clock shape. Where it passes, it moves out by its first
    # distance from the path delay and is tried again.
    moved, confirmed = f"let confirm[{k}] = 0", ""
    if search.flop_hold:
        moved = f"""\
if confirm[{k}] eq 2
  let failx[{k}] = trial[{k}] + span[{k}]
end
if confirm[{k}] eq 1
  let confirm[{k}] = 2
  if failok[{k}] gt 0
    let confirm[{k}] = 0
  end
end"""
        confirmed = f"""
      if confirm[{k}] eq 2
        let confirm[{k}] = 0
      end"""

    # The high phase is rounded to a whole ps, because clock falls of two
    # searches a few fs apart make the simulator take a burst of tiny steps.
    high = f"floor({HIGH_FRACTION}*tpath[{k}] + 0.5)"
    return f"""\
if isopen[{k}] gt 0
  let edge = (first + 2*period + trial[{k}])*1e-12
{measures}
  let value = trial[{k}]
  echo "  {search.kind} {search.tag}: trial $&value ps, {delay} $&tcq ps{shown}, \
started $&started, passed $&good"
  if runs eq 0
    let delay[{k}] = shift
  end
  if (started eq 0) or (abs(shift - delay[{k}]) gt {EDGE_SLIP})
    let broken[{k}] = 1
    let isopen[{k}] = 0
  end
  if (runs eq 0) and (started gt 0)
    if good
      let tref[{k}] = tcq
      let tpath[{k}] = (md2_{s} - mc1_{s})*1e12
      let window[{k}] = {window}
      let high[{k}] = {high}
{indent(first_bracket(search), 6)}
      let confirm[{k}] = 1
    else
      let longfail[{k}] = 1
      let isopen[{k}] = 0
    end
  end
  if (runs gt 0) and (started gt 0)
    if good
      let passx[{k}] = trial[{k}]
      let passok[{k}] = 1
      let result[{k}] = {constraint}
      let dslew[{k}] = mds_{s}*1e12
      let cslew[{k}] = mcs_{s}*1e12{kept}
{indent(moved, 6)}
    else
      let failx[{k}] = trial[{k}]
      let failok[{k}] = 1
      if confirm[{k}] eq 1
{indent(extend_lines(search), 8)}
      end{confirmed}
    end
    let tolerance = {WIDTH_RELATIVE}*abs(result[{k}])
    if tolerance lt {WIDTH_PS}
      let tolerance = {WIDTH_PS}
    end
    if (abs(passx[{k}] - failx[{k}]) lt tolerance) and (confirm[{k}] eq 0)
      let isopen[{k}] = 0
    end
  end
  if confirm[{k}] eq 1
    let trial[{k}] = passx[{k}]
  end
  if confirm[{k}] eq 2
    let trial[{k}] = failx[{k}]
  end
  if confirm[{k}] eq 0
    let trial[{k}] = (passx[{k}] + failx[{k}])/2
  end
end"""


def figure_names(search):
    """Figure of the deck for each state entry of a search, in ps. A latch's
    delays are from D2 (d_to_q), or from D2 or its opening (q_delay). A
    flop's hold clock_to_q is its reference pair's at the passing end."""
    tag = search.tag
    delay = {"setup": "d_to_q", "duty50": "q_delay", "hold": "d_to_q"} if search.latch else {
        "setup": "clock_to_q", "duty50": "clock_to_q", "hold": "clock_to_q"}
    if search.kind == "setup":
        return {"result": f"setup_{tag}", "passx": f"t_min_{tag}",
                "dslew": f"d2_slew_setup_{tag}", "cslew": f"ck2_slew_setup_{tag}",
                "tpath": f"path_delay_{tag}", "tref": f"{delay['setup']}_setup_{tag}",
                "high": f"high_phase_{tag}"}
    if search.kind == "duty50":
        return {"result": f"duty50_setup_{tag}", "passx": f"duty50_t_min_{tag}",
                "tref": f"{delay['duty50']}_duty50_{tag}"}
    return {"result": f"hold_{tag}", "passx": f"skew_max_{tag}",
            "dslew": f"d2_slew_hold_{tag}", "cslew": f"ck2_slew_hold_{tag}",
            "tref": f"{delay['hold']}_hold_{tag}"}


def figure_lines(search):
    k = search.index
    lines = [f"let value = passok[{k}]*failok[{k}]", "if value gt 0"]
    for entry, name in figure_names(search).items():
        lines += [f"  let value = {entry}[{k}]", f'  echo "{name} = $&value"']
    lines += [f"  let value = abs(passx[{k}] - failx[{k}])",
              f'  echo "bracket_{search.kind}_{search.tag} = $&value"',
              "else",
              f'  echo "unbracketed_{search.kind}_{search.tag} = 1"',
              "end"]
    return lines


def _count(name):
    return f"mean({name})*length({name})"


def control_lines(all_searches):
    n = len(all_searches)
    setups = [search for search in all_searches if search.kind == "setup"]
    lines = [".control", "",
             "* levels and times of the corner, ps",
             "let vsupply = @vlevel[dc]", "let half = vsupply/2",
             f"let low20 = {SLEW_LOW}*vsupply", f"let high80 = {SLEW_HIGH}*vsupply",
             "let period0 = @vperiod0[dc]", "let first = @vfirst[dc]", "let period = period0", "",
             "* state of every search"]
    lines += [f"let {name} = vector({n})*0" for name in STATE]
    lines.append(f"let isopen = vector({n})*0 + 1")
    for search in all_searches:
        k = search.index
        lines.append(f"let trial[{k}] = {long_trial(search)}")
        lines += [f"let window[{k}] = period0/2", f"let high[{k}] = period0/2"]

    # trials
    lines += ["", "* the long-period run, then one bisection step a run", "let runs = 0",
              f"let open = {n}", f"while (runs le {STEPS}) and (open gt 0)",
              "  if runs gt 0", "    let value = period", "    alterparam period = $&value"]
    for search in all_searches:
        s, k = search.label, search.index
        for param, entry in (("x", "trial"), ("h", "high"), ("w", "window")):
            lines += [f"    let value = {entry}[{k}]", f"    alterparam {param}_{s} = $&value"]
    lines += ["    reset", "  end", "", "  * run to the end of the last open window",
              "  let stoptime = 0"]
    for search in all_searches:
        k = search.index
        lines += [f"  let finish = (first + 2*period + trial[{k}] + window[{k}])*isopen[{k}]",
                  "  if finish gt stoptime", "    let stoptime = finish", "  end"]
    lines += ["  let stoptime = (stoptime + 50)*1e-12",
              "  let launch = (first + 2*period)*1e-12",
              '  echo "paper_setup_hold: run $&runs, $&open searches open"',
              f"  tran 1p $&stoptime 0 {MAX_STEP}", ""]
    for search in all_searches:
        lines.append(indent(judge_lines(search), 2))

    # The cycles that set the state follow the longest passing period of the
    # setup searches in the deck, since each of their edges must capture. In a
    # deck of one cell and D2 edge they carry the other D2 edge too: after
    # power-up, where a miss fails the started check, and before the late
    # edge of the hold search, which adds a path delay to the period.
    lines += ["", "  * cycles that set the state", "  let longest = 0"]
    for search in setups:
        k = search.index
        lines += [f"  if passx[{k}] gt longest", f"    let longest = passx[{k}]", "  end"]

    # A latch takes the old D2 of a hold search in the cycle before the
    # launch, and must have settled before the new D2 comes, so that its hold
    # does not follow the setup searches' period.
    for search in all_searches:
        if search.latch and search.kind == "hold":
            k = search.index
            lines += [f"  let settle = (tpath[{k}] + {WINDOW}*tref[{k}])",
                      "  if settle gt longest", "    let longest = settle", "  end"]
    lines += [f"  let period[0] = {PERIOD_MARGIN}*longest",
              "  if period gt period0", "    let period[0] = period0", "  end",
              f"  let open[0] = {_count('isopen')}", "  destroy all", "  let runs[0] = runs + 1",
              "end", "", "* figures, ps", "let value = runs - 1",
              'echo "runs_after_long_run = $&value"']
    for name, figure in (("isopen", "open_searches"), ("broken", "broken_trials"),
                         ("longfail", "long_period_failures")):
        lines += [f"let value = {_count(name)}", f'echo "{figure} = $&value"']
    for search in all_searches:
        lines += figure_lines(search)
    lines += ["rusage time", ".endc"]
    return lines


def deck(all_searches):
    """Deck of the searches, which hold the indices 0, 1, 2 and on in their order."""
    if not all_searches or [search.index for search in all_searches] != list(
            range(len(all_searches))):
        raise StudyError(f"{NAME} deck needs searches numbered from 0 in order")
    for search in all_searches:
        check_cell(search.cell)
    names = dict.fromkeys(search.cell.name for search in all_searches)
    edges = dict.fromkeys(search.edge for search in all_searches)
    lines = [f"* {NAME}: two-flop setup and hold of Figure 11, {' '.join(names)}, "
             f"D2 {' '.join(edges)}", "",
             "* timing, ps", corner_param("period0", LONG_PERIOD),
             corner_param("first", FIRST_EDGE), f".param ramp = {RAMP} period = {{period0}}"]
    for search in all_searches:
        lines += search_params(search)
    lines += ["", "* supplies, with the buffers apart from the flops",
              f"Vdd vdd 0 pwl(0 0 {POWER_UP}p {{vdd}})",
              f"Vbuf vbuf 0 pwl(0 0 {POWER_UP}p {{vdd}})",
              "", "* corner figures that the control block reads",
              "Vlevel level_node 0 {vdd}", "Vperiod0 period_node 0 {period0}",
              "Vfirst first_node 0 {first}", ""]
    for search in all_searches:
        lines += search_lines(search) + [""]
    lines += control_lines(all_searches)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Liberty
def check_header(library):
    """Fail unless the library's slews are the 20% to 80% times that the deck
    measures, and its times are in ns."""
    libread.check_units(library)
    for edge in ("rise", "fall"):
        for key, value in ((f"slew_lower_threshold_pct_{edge}", SLEW_LOW),
                           (f"slew_upper_threshold_pct_{edge}", SLEW_HIGH)):
            if not math.isclose(library.number(key), 100 * value):
                library.fail(f"{key} is {library.number(key):g}, not {100 * value:g}",
                             library.line_of(key))
    if "slew_derate_from_library" in library.attributes:
        derate = library.number("slew_derate_from_library")
        if not math.isclose(derate, 1.0):
            library.fail(f"slew_derate_from_library is {derate:g}, not 1")


def constraint_table(library, cell_name, check, edge, function=KIT_FLOP_FUNCTION):
    """(table, swapped) of the setup or hold of a D edge against the edge of
    the clock pin that the function measures them to (a latch's closing
    edge); swapped when the template puts the clock slew first."""
    timing_type = function.timing_type(check)
    arc = libread.timing(libread.pin(libread.cell(library, cell_name), function.data),
                         function.clock, timing_type)
    groups = arc.children(f"{edge}_constraint")
    if len(groups) != 1:
        arc.fail(f"{cell_name} {timing_type} has {len(groups)} {edge}_constraint tables, not one")
    group = groups[0]
    table = libread.table(group)
    found = libread.axes(group)
    if table.index_2 is None or found not in (CONSTRAINT_VARIABLES, CONSTRAINT_VARIABLES[::-1]):
        group.fail(f"{cell_name} {check} {edge}: the axes are {found}, not "
                   f"{' and '.join(CONSTRAINT_VARIABLES)}")
    return table, found != CONSTRAINT_VARIABLES


def _segment(index, point):
    """Lower end of the index segment that interpolates point, the end segment
    outside the index, so that a point past the ends extrapolates linearly."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise StudyError(f"index {index} is not rising with two points or more")
    for k in range(len(index) - 2, -1, -1):
        if point >= index[k]:
            return k
    return 0


def bilinear(table, first, second):
    """The table at (first on index_1, second on index_2), bilinear within a cell
    of the index and linear past its ends."""
    i, j = _segment(table.index_1, first), _segment(table.index_2, second)
    x0, x1 = table.index_1[i], table.index_1[i + 1]
    y0, y1 = table.index_2[j], table.index_2[j + 1]
    u, v = (first - x0) / (x1 - x0), (second - y0) / (y1 - y0)
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def liberty_constraint(library, cell_name, check, edge, d_slew, clk_slew,
                       function=KIT_FLOP_FUNCTION):
    """Setup or hold (ps) of a D edge at the D and clock slews (ps)."""
    table, swapped = constraint_table(library, cell_name, check, edge, function)
    first, second = (clk_slew, d_slew) if swapped else (d_slew, clk_slew)
    return 1000 * bilinear(table, first / 1000, second / 1000)


def read_library(path):
    try:
        library = libread.read(path)
        check_header(library)
    except libread.LibertyReadError as error:
        raise StudyError(str(error)) from error
    return library


# figures of the runs
def merge(logs, names):
    """The figures of the runs named, from logs {run name: figures}; StudyError
    for a run missing or not asked for, a run without its counts, or another
    figure that two runs print."""
    missing = [name for name in names if name not in logs]
    if missing:
        raise StudyError(f"{NAME}: no figures of run {' '.join(missing)}")
    unknown = [name for name in logs if name not in names]
    if unknown:
        raise StudyError(f"{NAME}: figures of a run not asked for: {' '.join(unknown)}")
    merged, printed_by = {}, {}
    for name in names:
        figures = logs[name]
        for figure in COUNTS + GREATEST:
            need(figures, figure, f"run {name}")
        for figure, value in figures.items():
            if figure in COUNTS:
                merged[figure] = merged.get(figure, 0) + value
            elif figure in GREATEST:
                merged[figure] = max(merged.get(figure, value), value)
            elif figure in printed_by:
                raise StudyError(f"{NAME}: {figure} is printed by runs {printed_by[figure]} "
                                 f"and {name}")
            else:
                merged[figure] = value
                printed_by[figure] = name
    return merged


def check_searches(figures, where):
    """Fail on any search that did not close on a bracket."""
    for name in COUNTS:
        if need(figures, name, where) != 0:
            raise StudyError(f"{where}: {name} is {figures[name]:g}")
    unbracketed = sorted(name for name in figures if name.startswith("unbracketed_"))
    if unbracketed:
        raise StudyError(f"{where}: {', '.join(unbracketed)}")


def deviation(two_flop, liberty):
    """|two-flop - Liberty| over the larger of 10% of the Liberty and 10 ps."""
    return abs(two_flop - liberty) / max(TOLERANCE_RELATIVE * abs(liberty), TOLERANCE_PS)


def compare(figures, cells, libraries, where="run log"):
    """The bench's figures from the merged figures of its runs; libraries
    maps each cell's name to its Liberty."""
    check_searches(figures, where)
    kit = kit_cell(KIT_FLOP)
    result = {}
    disagreement = ratio = None
    for cell in list(cells) + [kit]:
        library = libraries[cell.name]
        for edge in EDGES:
            tag = f"d_{edge}_{cell.short}"
            for check in ("setup", "hold"):
                two_flop = need(figures, f"{check}_{tag}", where)
                d_slew = need(figures, f"d2_slew_{check}_{tag}", where)
                clk_slew = need(figures, f"ck2_slew_{check}_{tag}", where)
                if d_slew <= 0 or clk_slew <= 0:
                    raise StudyError(f"{where}: a slew of {check}_{tag} is not positive")
                try:
                    liberty = liberty_constraint(library, cell.name, check, edge, d_slew,
                                                 clk_slew, cell.function)
                except libread.LibertyReadError as error:
                    raise StudyError(str(error)) from error
                result[f"liberty_{check}_{tag}"] = liberty
                result[f"disagreement_{check}_{tag}"] = deviation(two_flop, liberty)
                if cell is not kit:
                    disagreement = max(disagreement or 0.0, result[f"disagreement_{check}_{tag}"])
    for cell in cells:
        for edge in EDGES:
            reference = need(figures, f"setup_d_{edge}_{kit.short}", where)
            if reference <= 0:
                raise StudyError(f"{where}: setup_d_{edge}_{kit.short} is not positive")
            value = need(figures, f"setup_d_{edge}_{cell.short}", where) / reference
            result[f"setup_ratio_d_{edge}_{cell.short}"] = value
            ratio = value if ratio is None else max(ratio, value)
    if disagreement is None or ratio is None:
        raise StudyError(f"{where}: no drawn cell")
    return {"disagreement": disagreement, "setup_ratio": ratio, **result}


def libraries_of(corner, cells):
    """{cell name: Liberty} at the corner: build/lib/ for the drawn cells, the
    kit's for the kit flop."""
    own = read_library(ROOT / OWN_LIBS[corner])
    kit = read_library(expand_pdk(KIT_LIBS[corner]))
    libraries = {cell.name: own for cell in cells}
    libraries[KIT_FLOP] = kit
    return libraries


def check_tables(libraries, cells):
    """Fail unless every Liberty holds each constraint table that the
    comparison reads, before any run starts."""
    for cell in list(cells) + [kit_cell(KIT_FLOP)]:
        for check in ("setup", "hold"):
            for edge in EDGES:
                try:
                    constraint_table(libraries[cell.name], cell.name, check, edge, cell.function)
                except libread.LibertyReadError as error:
                    raise StudyError(str(error)) from error


def run(setting, cells):
    """One run a cell and D2 edge at signoff's corner, and the kit flop's two;
    the figures of the comparison, then those that the runs print."""
    libraries = libraries_of(setting.corner, cells)
    check_tables(libraries, cells)
    jobs = bench_jobs(cells)
    runs = run_jobs(NAME, setting, jobs)
    logs = {name: read_figures(found.folder / "run.log") for name, found in runs.items()}
    figures = merge(logs, [job.name for job in jobs])
    result = compare(figures, cells, libraries, f"{NAME} runs in {setting.folder}")
    both = [name for name in figures if name in result]
    if both:
        raise StudyError(f"{NAME}: a run prints {', '.join(both)}, which the comparison sets")
    return {**result, **figures}
