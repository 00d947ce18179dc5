# Hand checks of the power bench

import os
from pathlib import Path

import pytest

from dotgen import ROOT, ngspice
from dotgen.study import KIT_LIBS, OWN_LIBS, drawn_cells, expand_pdk, kit_cell, need, read_figures
from dotgen.study import power
from dotgen.study.runs import Setting, with_includes

CORNERS = ["typ", "slow"]
COMMAND = "signoff run signoff/dotgen.toml"
# The power bench's corner folders of the last `signoff run`. Set
# DOTGEN_POWER_RUNS to a folder of the same layout, such as a copy of the
# corner folders of `signoff sim`, to check those runs instead.
RUNS = Path(os.environ.get("DOTGEN_POWER_RUNS")
            or ROOT / "build" / "signoff" / "dotgen" / "spec" / "power")

# the kit flop at a finer step, one run an activity
CHECKS = ROOT / "build" / "power_checks"

# The two-point line and the least-squares line differ only by the bend of
# charge over activity, a few percent; a factor of 2 falls far outside.
ALPHA_TOLERANCE = 0.10
# A finer step moves the kit flop's charges by well under 1% and its peak
# current by about 1%.
STEP_TOLERANCE = {"vdd": 0.02, "pin": 0.02, "peak": 0.03}
# The bench and the characteriser hold the same reset sequence for 2 us and
# read the mean over the last 100 ns, so they differ only by step and run
# (a few percent in the runs read); 25% keeps well inside a factor of 2,
# which a state read before settling or a wrong unit would give.
RESET_TOLERANCE = 0.25
# the bench prints 6 significant digits
PRINTED_TOLERANCE = 1e-5


def significant(deck):
    """Lines of a deck without comments, blank lines and signoff's includes."""
    lines = [line.rstrip() for line in deck.splitlines()]
    return [line for line in lines if line and not line.startswith(("*", ".include"))]


def finished_run(corner):
    """Corner folder of the power bench, whose runs must hold the current decks."""
    folder = RUNS / corner
    for name in ("command.log", "header.spice", "cells.spice"):
        assert (folder / name).is_file(), f"{folder / name} missing: run `{COMMAND}` first"
    for job in power.bench_jobs(drawn_cells()):
        for name in ("deck.sp", "run.log"):
            path = folder / job.name / name
            assert path.is_file(), f"{path} missing: run `{COMMAND}` first"
        ran = significant((folder / job.name / "deck.sp").read_text())
        current = significant(job.deck)
        if ran != current:
            other = ([line for line in current if line not in ran]
                     + [line for line in ran if line not in current] + ["lines in another order"])
            pytest.fail(f"{folder / job.name} ran another deck ({other[0]}): "
                        f"run `{COMMAND}` again")
    return folder


def gated_cells():
    cells = [cell for cell in drawn_cells() if cell.gated]
    assert cells, "no gated cell is drawn"
    return cells


def cpu_seconds(log):
    for line in reversed(log.read_text(errors="replace").splitlines()):
        if line.startswith("Total analysis time"):
            return float(line.split("=")[1])
    return float("nan")


@pytest.mark.parametrize("corner", CORNERS)
def test_printed_figures_come_from_the_runs(corner):
    folder = finished_run(corner)
    printed = read_figures(folder / "command.log")
    out = power.summarise(power.read_runs(folder, drawn_cells()), drawn_cells())
    print(f"\n  {corner}: {len(out)} figures printed in {folder / 'command.log'}")
    for name, value in out.items():
        assert need(printed, name, folder / "command.log") == pytest.approx(
            value, rel=PRINTED_TOLERANCE), name


@pytest.mark.parametrize("corner", CORNERS)
def test_idle_clk_pin_charge_against_gates(corner):
    folder = finished_run(corner)
    figures = power.read_runs(folder, drawn_cells())
    vdd = need(figures, "supply_voltage", folder)
    for cell in gated_cells():
        hand = power.clk_pin_hand(folder / "cells.spice", cell, figures, vdd)
        print(f"\n  {cell.name} at {corner}: C.V of CLK gates and wiring {hand:.4g} fC")
        for tag in power.IDLE:
            measured = need(figures, f"clk_pin_charge_{cell.short}_{tag}", folder)
            difference = power.agreement(measured, hand, power.PIN_HAND_TOLERANCE)
            print(f"  {tag}: CLK pin charge {measured:.4g} fC, {difference:+.1%} from hand, "
                  f"{measured / (2 * hand) - 1:+.0%} from twice the hand figure")


@pytest.mark.parametrize("corner", CORNERS)
def test_alpha_lim_against_two_points(corner):
    folder = finished_run(corner)
    figures = power.read_runs(folder, drawn_cells())
    printed = read_figures(folder / "command.log")

    def charge(short, tag):
        return (need(figures, f"vdd_charge_{short}_{tag}", folder)
                + need(figures, f"clk_pin_charge_{short}_{tag}", folder))

    def points(short):
        return (charge(short, "idle0") + charge(short, "idle1")) / 2, charge(short, "full")

    kit_idle, kit_full = points(kit_cell(power.KIT_FLOP).short)
    fitted, two_points = {}, {}
    for cell in gated_cells():
        idle, full = points(cell.short)
        two_points[cell.name] = (kit_idle - idle) / ((full - idle) - (kit_full - kit_idle))
        fitted[cell.name] = need(printed, f"alpha_lim_{cell.short}_dfrbp_1", folder)
        print(f"\n  {cell.name} at {corner}: alpha_lim {fitted[cell.name]:.4g} from the fitted "
              f"lines, {two_points[cell.name]:.4g} from the idle and full-activity charges")
        assert fitted[cell.name] == pytest.approx(two_points[cell.name], rel=ALPHA_TOLERANCE)

    # the row's figure against the least two-point figure
    alpha_lim = need(printed, "alpha_lim", folder)
    least = sorted(two_points.items(), key=lambda item: item[1])[0]
    print(f"  alpha_lim {alpha_lim:.4g}, least two-point figure {least[1]:.4g} ({least[0]})")
    assert alpha_lim == pytest.approx(least[1], rel=ALPHA_TOLERANCE)
    assert alpha_lim in fitted.values()
    for value in fitted.values():
        assert alpha_lim <= value


@pytest.mark.parametrize("activity", power.ACTIVITIES, ids=lambda activity: activity.tag)
def test_kit_flop_against_a_finer_step(activity):
    folder = finished_run("typ")
    base = power.read_runs(folder, drawn_cells())
    setting = Setting(CHECKS / activity.tag, "typ", folder / "header.spice",
                      folder / "cells.spice")
    print(f"\n  {power.KIT_FLOP} at {activity.tag}, {power.CHECK_STEP} step, "
          f"in {setting.folder}")
    run = ngspice.run(setting.folder, with_includes(power.check_deck(activity), setting),
                      f"power check {activity.tag}")
    fine = read_figures(run.folder / "run.log")
    print(f"  CPU {run.cpu:.0f} s at {power.CHECK_STEP} for this activity, "
          f"{cpu_seconds(folder / power.KIT_FLOP / 'run.log'):.0f} s of analysis for the "
          f"kit flop's six activities at {power.MAX_STEP}")

    kit = kit_cell(power.KIT_FLOP)
    vdd = need(base, "supply_voltage", folder)
    default = power.flop_figures(base, kit, activity, folder)
    finer = power.flop_figures(fine, kit, activity, run.folder)
    assert power.missed(finer["samples"], activity, vdd) == 0, activity.tag
    for key, tolerance in STEP_TOLERANCE.items():
        print(f"  {key}: {default[key]:.5g} at {power.MAX_STEP}, "
              f"{finer[key]:.5g} at {power.CHECK_STEP}")
        assert default[key] == pytest.approx(finer[key], rel=tolerance), (activity.tag, key)


@pytest.mark.parametrize("corner", CORNERS)
def test_reset_current_against_liberty_leakage(corner):
    folder = finished_run(corner)
    figures = power.read_runs(folder, drawn_cells())
    vdd = need(figures, "supply_voltage", folder)
    cells = power.reset_cells(drawn_cells())
    drawn = [cell for cell in cells if cell.name not in power.KIT_FLOPS]
    assert drawn, "no drawn cell has a reset"

    # the kit flop against the kit's Liberty, printed for context
    kit_text = expand_pdk(KIT_LIBS[corner]).read_text()
    kit = kit_cell(power.KIT_FLOP)
    kit_leakage = power.reset_leakage(kit_text, kit)
    for state, (current, _, _) in power.reset_figures(figures, kit, folder).items():
        print(f"\n  {kit.name} at {corner}, {state}: {current * vdd:.4g} pW from the bench, "
              f"{kit_leakage[state]:.4g} pW in the kit's Liberty")

    # each drawn reset cell against its own Liberty
    own = (ROOT / OWN_LIBS[corner]).read_text()
    for cell in drawn:
        leakage = power.reset_leakage(own, cell)
        for state, (current, _, _) in power.reset_figures(figures, cell, folder).items():
            bench = current * vdd
            difference = power.agreement(bench, leakage[state], RESET_TOLERANCE)
            print(f"  {cell.name} at {corner}, {state}: {bench:.4g} pW from the bench, "
                  f"{leakage[state]:.4g} pW in the Liberty, {difference:+.1%}")
