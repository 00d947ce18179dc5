# Targets bench of dotgen_ncdff_1 on the extracted netlist

from concurrent.futures import ThreadPoolExecutor

import pytest

from dotgen import ROOT, bench, targets
from dotgen.bench import BenchError

EXTRACTED = ROOT / "build" / "extracted" / "dotgen_ncdff_1.spice"
FINE_STEP = "1p"

# A fine step may move a setup by one bisection bracket (3%) and a little more.
# 5% still catches a factor of 2, and a swapped D edge on the drawn cell, whose
# two setups differ by about 10%.
SETUP_TOLERANCE = 0.05
SETUP_FLOOR = 5.0  # ps
CLOCK_TO_Q_TOLERANCE = 0.02

# a wire of two inverters in the flop's place
BUFFER = (ROOT / "tests" / "cases" / "benches" / "buffer.spice").read_text()


def inputs():
    for path in (EXTRACTED, targets.KIT_NETLIST, targets.BUFFER_NETLIST):
        assert path.is_file(), f"{path} missing: run make first"


def setup_search(folder, netlist=EXTRACTED, max_step=None):
    setting = targets.prepare(bench.kit_root(), folder, netlist, targets.KIT_NETLIST,
                              targets.BUFFER_NETLIST, "typ", max_step)
    return targets.timing(setting, cells=("ncdff",))


def test_setup_against_fine_step(tmp_path):
    inputs()
    with ThreadPoolExecutor(2) as pool:
        default = pool.submit(setup_search, tmp_path / "default")
        fine = pool.submit(setup_search, tmp_path / "fine", max_step=FINE_STEP)
        default, fine = default.result(), fine.result()
    for name in sorted(fine):
        print(f"{name}: {default[name]:.1f} ps, {fine[name]:.1f} ps at {FINE_STEP}")
    for direction in targets.DIRECTIONS:
        name = f"setup_d_{direction}_ncdff"
        allowed = max(SETUP_FLOOR, SETUP_TOLERANCE * fine[name])
        assert abs(default[name] - fine[name]) <= allowed, name
        name = f"clock_to_q_{direction}_ncdff"
        assert default[name] == pytest.approx(fine[name], rel=CLOCK_TO_Q_TOLERANCE), name


def test_buffer_fails(tmp_path):
    # Q follows D, so it has left the old value before the first trial edge
    inputs()
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(BUFFER)
    with pytest.raises(BenchError, match="restore failed"):
        setup_search(tmp_path / "run", netlist)
