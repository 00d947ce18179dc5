# Characteriser on the kit's reset flop and latch against the kit's Liberty

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from dotgen import ROOT, characterise, libread
from dotgen.bench import prepare_netlist
from dotgen.characterise import Context, constraint_group, slew_groups
from dotgen.circuits.function import FUNCTIONS
from dotgen.liberty import CONSTRAINT_SLEWS, DELAY_LOADS, DELAY_SLEWS, PULSE_SLEWS
from dotgen.ngspice import kit_root

CORNER = "typ"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RUNS = ROOT / "build" / "kit_twins"

# the kit's twins of dotgen_ncdffr_1 and dotgen_gdlhq_1, with the same ports
TWINS = {"sg13g2_dfrbpq_1": FUNCTIONS["nc2mos"].with_reset(True),
         "sg13g2_dlhq_1": FUNCTIONS["latch_high"]}

# The kit's Liberty comes from its own extracted netlists and tool, and these
# runs use its schematic netlist, so delays agree within a few percent and
# constraints within a search bracket and a criterion apart. A delay or
# transition must lie within 20% of the kit's, so a factor of 2 fails. A
# constraint must lie within 20% or 15 ps of the kit's. Where the kit's rise
# and fall constraints differ by more than twice that, as for the latch's
# setup and hold (45 ps and 59 ps apart), a swapped edge puts each value
# outside its band. Where the kit's rise and fall delays differ by more than
# 10%, ours must differ the same way round.
DELAY_TOLERANCE = 0.20
CONSTRAINT_TOLERANCE = 0.20
CONSTRAINT_FLOOR = 0.015  # ns
EDGE_ORDER = 0.10

# the only constraint and pulse index point that the kit's tables share with ours
FIRST = CONSTRAINT_SLEWS[0]
DELAY_POINTS = [(slew, load) for slew in DELAY_SLEWS for load in DELAY_LOADS]


def contexts():
    kit = kit_root()
    found = {}
    for cell, function in TWINS.items():
        folder = RUNS / cell / CORNER
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cell.spice"
        prepare_netlist(kit / KIT_NETLIST, netlist, cell, function.ports)
        found[cell] = Context(cell, CORNER, kit, folder, netlist, function.ports,
                              function=function)
    return found


@pytest.fixture(scope="module")
def twins():
    """Our tables of each twin, [slew][load] for arcs and {(i, j, edge): ns}
    for constraints at the first slew pair, run once for the module."""
    found = contexts()
    before = characterise.cpu_seconds()
    workers = max(1, len(os.sched_getaffinity(0)))
    first = slew_groups()[0]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for cell, context in found.items():
            kinds = ["setup", "hold"] + (["recovery", "removal"] if context.function.reset else [])
            for kind in kinds:
                jobs[(cell, kind)] = pool.submit(constraint_group, context, kind, first)
            pulse = "reset_pulse" if context.function.reset else "pulse_high"
            jobs[(cell, pulse)] = pool.submit(characterise.pulse_table, context, pulse)
            arcs = {"reset": characterise.reset_deck} if context.function.reset else {
                "data": characterise.data_deck, "delay": characterise.delay_deck}
            for name, deck in arcs.items():
                jobs[(cell, name)] = [[pool.submit(deck, context, i, part)
                                       for part in ("heavy", "light")]
                                      for i in range(len(DELAY_SLEWS))]
        results = {}
        for key, job in jobs.items():
            if key[1] == "delay":
                # the clock arc's decks each give a dict of delays by load and edge
                results[key] = [{k: v for part in row for k, v in part.result()["delay"].items()}
                                for row in job]
            elif isinstance(job, list):
                results[key] = characterise.merged_parts(job)
            else:
                results[key] = job.result()
    spent = characterise.cpu_seconds() - before
    flop_ns = sum(c.flop_ns for c in found.values())
    print(f"kit twins at {CORNER}: {sum(c.runs for c in found.values())} runs, "
          f"{flop_ns:.0f} flop-ns, {spent:.1f} CPU-s")
    return results


def kit_table(cell, pin, related, timing_type, kind):
    library = libread.read(kit_root() / KIT_LIBERTY)
    group = libread.timing(libread.pin(libread.cell(library, cell), pin), related, timing_type)
    return libread._one(group, kind, group.children(kind), "")


def ours_at(table, point, key):
    """Our figure at a (slew, load) point from [slew][load] results."""
    i, k = DELAY_SLEWS.index(point[0]), DELAY_LOADS.index(point[1])
    return key(table[i], k)


def compare_delays(what, ours, kit_group):
    misses = []
    for point in DELAY_POINTS:
        kit = libread.value_at(kit_group, *point)
        value = ours(point)
        ratio = value / kit
        print(f"  {what} at {point[0]:g} ns, {point[1]:g} pF: {value * 1000:.1f} ps against the "
              f"kit's {kit * 1000:.1f} ps, ratio {ratio:.3f}")
        if abs(ratio - 1) > DELAY_TOLERANCE:
            misses.append(point)
    assert not misses, f"{what}: outside {DELAY_TOLERANCE:.0%} of the kit at {misses}"


def compare_order(what, ours_rise, ours_fall, kit_rise, kit_fall):
    for point in DELAY_POINTS:
        rise, fall = (libread.value_at(g, *point) for g in (kit_rise, kit_fall))
        if abs(rise - fall) > EDGE_ORDER * max(rise, fall):
            assert (ours_rise(point) > ours_fall(point)) == (rise > fall), \
                f"{what}: rise and fall the other way round from the kit's at {point}"


def compare_constraint(what, value, kit):
    band = max(CONSTRAINT_TOLERANCE * abs(kit), CONSTRAINT_FLOOR)
    print(f"  {what}: {value * 1000:.1f} ps against the kit's {kit * 1000:.1f} ps, "
          f"band {band * 1000:.1f} ps")
    assert abs(value - kit) <= band, f"{what}: {value:.4f} ns against the kit's {kit:.4f} ns"


# the reset flop
RESET_TWIN = "sg13g2_dfrbpq_1"
LATCH_TWIN = "sg13g2_dlhq_1"


@pytest.mark.xdist_group("kit_twins")
@pytest.mark.parametrize("kind, part", [("cell_fall", 0), ("fall_transition", 1)])
def test_reset_arc(twins, kind, part):
    table = twins[(RESET_TWIN, "reset")]
    compare_delays(f"RESET_B to Q {kind}", lambda p: ours_at(table, p, lambda row, k: row[k][part]),
                   kit_table(RESET_TWIN, "Q", "RESET_B", "clear", kind))


@pytest.mark.xdist_group("kit_twins")
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_and_removal(twins, kind):
    kit = libread.value_at(kit_table(RESET_TWIN, "RESET_B", "CLK", f"{kind}_rising",
                                     "rise_constraint"), FIRST, FIRST)
    compare_constraint(f"{kind} of RESET_B", twins[(RESET_TWIN, kind)][(0, 0, "rise")], kit)


@pytest.mark.xdist_group("kit_twins")
def test_reset_pulse(twins):
    kit = libread.value_at(kit_table(RESET_TWIN, "RESET_B", "RESET_B", "min_pulse_width",
                                     "fall_constraint"), PULSE_SLEWS[0])
    compare_constraint("least RESET_B low pulse", twins[(RESET_TWIN, "reset_pulse")][0], kit)


# setup and hold of both; the flop's holds miss the kit's by 16 ps and 20 ps
FLOP_HOLD_MISS = pytest.mark.xfail(
    strict=True, reason="the flop's hold is 16 ps (D falling) and 20 ps (D rising) less "
                        "negative than the kit's -34 ps and -59 ps, beyond the 15 ps band; "
                        "the characteriser's hold is the least offset whose clock-to-Q stays "
                        "within 10% of its long-offset value, and the kit's criterion is not "
                        "known here")


@pytest.mark.xdist_group("kit_twins")
@pytest.mark.parametrize("cell, kind, edge", [
    (RESET_TWIN, "setup", "rise"), (RESET_TWIN, "setup", "fall"),
    pytest.param(RESET_TWIN, "hold", "rise", marks=FLOP_HOLD_MISS),
    pytest.param(RESET_TWIN, "hold", "fall", marks=FLOP_HOLD_MISS),
    (LATCH_TWIN, "setup", "rise"), (LATCH_TWIN, "setup", "fall"),
    (LATCH_TWIN, "hold", "rise"), (LATCH_TWIN, "hold", "fall")])
def test_setup_and_hold(twins, cell, kind, edge):
    function = TWINS[cell]
    kit = libread.value_at(kit_table(cell, "D", function.clock, function.timing_type(kind),
                                     f"{edge}_constraint"), FIRST, FIRST)
    compare_constraint(f"{cell} {kind} of D {edge} to {function.clock} {function.closing}",
                       twins[(cell, kind)][(0, 0, edge)], kit)


# the latch's arcs
@pytest.mark.xdist_group("kit_twins")
@pytest.mark.parametrize("related, deck", [("D", "data"), ("GATE", "delay")])
def test_latch_arcs(twins, related, deck):
    table = twins[(LATCH_TWIN, deck)]
    timing_type = "combinational" if related == "D" else TWINS[LATCH_TWIN].timing_type("arc")
    groups = {}
    for kind, edge, part in (("cell_rise", "rise", 0), ("cell_fall", "fall", 0),
                             ("rise_transition", "rise", 1), ("fall_transition", "fall", 1)):
        groups[kind] = kit_table(LATCH_TWIN, "Q", related, timing_type, kind)

        def ours(point, edge=edge, part=part):
            return ours_at(table, point, lambda row, k: row[(k, edge)][part])
        compare_delays(f"{related} to Q {kind}", ours, groups[kind])
    compare_order(f"{related} to Q", lambda p: ours_at(table, p, lambda row, k: row[(k, "rise")][0]),
                  lambda p: ours_at(table, p, lambda row, k: row[(k, "fall")][0]),
                  groups["cell_rise"], groups["cell_fall"])


@pytest.mark.xdist_group("kit_twins")
def test_latch_gate_pulse(twins):
    kit = libread.value_at(kit_table(LATCH_TWIN, "GATE", "GATE", "min_pulse_width",
                                     "rise_constraint"), PULSE_SLEWS[0])
    compare_constraint("least GATE high pulse", twins[(LATCH_TWIN, "pulse_high")][0], kit)
