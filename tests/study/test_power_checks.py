# Hand checks of the power bench

import os
import subprocess

import pytest

from dotgen import ROOT
from dotgen.study import drawn_cells, kit_cell, need, read_figures
from dotgen.study import power

CORNERS = ["typ", "slow"]
# the power bench's folders of the last `signoff run`
RUNS = ROOT / "build" / "signoff" / "dotgen" / "spec" / "power"

# the kit flop alone at a finer step, on a configuration of its own
CHECKS = ROOT / "build" / "power_checks"
CONFIG = CHECKS / "power_check.toml"
CHECK_BENCH = "kit_flop"
CHECK_RUN = ROOT / "build" / "signoff" / "power_check.sim.kit_flop" / "spec" / "kit_flop" / "typ"
CONFIG_TEXT = f"""# Written by tests/build/test_power_checks.py
kind = "cells"
kit = "ihp-sg13g2"

# signoff reads a typical and a slow corner, and the check runs at typ only
[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "{CHECK_BENCH}"
deck = "build/power_checks/kit_flop.sp"
"""

# The two-point line and the least-squares line differ only by the bend of
# charge over activity, a few percent; a factor of 2 falls far outside.
ALPHA_TOLERANCE = 0.10
# A finer step moves the kit flop's charges by well under 1% and its peak
# current by about 1%.
STEP_TOLERANCE = {"vdd": 0.02, "pin": 0.02, "peak": 0.03}


def finished_run(corner):
    """Run folder of the power bench at corner, which must hold the current deck."""
    folder = RUNS / corner
    command = "signoff run signoff/dotgen.toml"
    for name in ("run.sp", "run.log", "cells.spice"):
        assert (folder / name).is_file(), f"{folder / name} missing: run `{command}` first"
    ran = set((folder / "run.sp").read_text().splitlines())
    deck = power.deck(drawn_cells()).splitlines()[1:]
    stale = [line for line in deck if line.strip() and not line.startswith("*")
             and line not in (".end", ".control", ".endc") and line not in ran]
    assert not stale, f"{folder} ran another deck ({stale[0]}): run `{command}` again"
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
def test_idle_clk_pin_charge_against_gates(corner):
    folder = finished_run(corner)
    figures = read_figures(folder / "run.log")
    vdd = need(figures, "supply_voltage", folder)
    for cell in gated_cells():
        hand = power.clk_pin_hand(folder / "cells.spice", cell.name, figures, vdd)
        print(f"\n  {cell.name} at {corner}: C.V of CLK gates and wiring {hand:.4g} fC")
        for tag in power.IDLE:
            measured = need(figures, f"clk_pin_charge_{cell.short}_{tag}", folder)
            difference = power.agreement(measured, hand, power.PIN_HAND_TOLERANCE)
            print(f"  {tag}: CLK pin charge {measured:.4g} fC, {difference:+.1%} from hand, "
                  f"{measured / (2 * hand) - 1:+.0%} from twice the hand figure")


@pytest.mark.parametrize("corner", CORNERS)
def test_alpha_lim_against_two_points(corner):
    folder = finished_run(corner)
    figures = read_figures(folder / "run.log")
    out = power.summarise(figures, drawn_cells())

    def charge(short, tag):
        return (need(figures, f"vdd_charge_{short}_{tag}", folder)
                + need(figures, f"clk_pin_charge_{short}_{tag}", folder))

    def points(short):
        return (charge(short, "idle0") + charge(short, "idle1")) / 2, charge(short, "full")

    kit_idle, kit_full = points(kit_cell(power.KIT_FLOP).short)
    for cell in gated_cells():
        idle, full = points(cell.short)
        two_point = (kit_idle - idle) / ((full - idle) - (kit_full - kit_idle))
        fitted = out[f"alpha_lim_{cell.short}_dfrbp_1"]
        print(f"\n  {cell.name} at {corner}: alpha_lim {fitted:.4g} from the fitted lines, "
              f"{two_point:.4g} from the idle and full-activity charges")
        assert fitted == pytest.approx(two_point, rel=ALPHA_TOLERANCE)
    assert out["alpha_lim"] == min(out[f"alpha_lim_{c.short}_dfrbp_1"] for c in gated_cells())


def test_kit_flop_against_a_finer_step():
    folder = finished_run("typ")
    base = read_figures(folder / "run.log")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    CHECKS.mkdir(parents=True, exist_ok=True)
    (CHECKS / "kit_flop.sp").write_text(power.check_deck())
    CONFIG.write_text(CONFIG_TEXT)
    print(f"\n  signoff sim {CONFIG.relative_to(ROOT)} {CHECK_BENCH} at {power.CHECK_STEP}")
    done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), CHECK_BENCH,
                           "--corner", "typ"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    fine = read_figures(CHECK_RUN / "run.log")
    print(f"  {cpu_seconds(CHECK_RUN / 'run.log'):.0f} s of analysis at {power.CHECK_STEP}, "
          f"{cpu_seconds(folder / 'run.log'):.0f} s for the whole deck at {power.MAX_STEP}")

    kit = kit_cell(power.KIT_FLOP)
    vdd = need(fine, "supply_voltage", CHECK_RUN)
    for activity in power.ACTIVITIES:
        default = power.flop_figures(base, kit, activity, folder)
        finer = power.flop_figures(fine, kit, activity, CHECK_RUN)
        assert power.missed(finer["samples"], activity, vdd) == 0, activity.tag
        for key, tolerance in STEP_TOLERANCE.items():
            print(f"  {activity.tag} {key}: {default[key]:.5g} at {power.MAX_STEP}, "
                  f"{finer[key]:.5g} at {power.CHECK_STEP}")
            assert default[key] == pytest.approx(finer[key], rel=tolerance), (activity.tag, key)
