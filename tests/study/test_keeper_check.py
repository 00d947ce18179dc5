# Second run of the keeper bench's nominal ratios

import re

import pytest

from dotgen import ROOT, bench
from dotgen.circuits import ncdff
from dotgen.study import read_figures

# the keeper bench's folder of the last `signoff run`; it runs its own
# corners, so the typ folder holds the whole sweep
RUN = ROOT / "build" / "signoff" / "dotgen" / "spec" / "keeper" / "typ"

# Both runs hold the same devices at the same points with the same models,
# so only the printed digits part them; a factor of 2 or the other ratio's
# value falls far outside.
TOLERANCE = 0.01

# The bench's table, a row a cell and point: seed, then the pull-up and CLK
# ratios with mismatch and without. keeper_dc draws the plain cell's stack of
# two PMOS, so the second run is of dotgen_ncdff_1 alone.
CELL = "dotgen_ncdff_1"
ROW = re.compile(r"^(dotgen_\w+)\s+(\w+ -?\d+ C [\d.]+ V)\s+(\d+)\s+([\d.]+)\s+([\d.]+)"
                 r"\s+([\d.]+)\s+([\d.]+)\s*$", re.M)
COLUMNS = {"pullup_keeper_ratio": 5, "clk_keeper_ratio": 7}


def nominal_rows(text, cell):
    """{ratio: [nominal value at each point]} of one cell in the bench's table."""
    rows = [m for m in ROW.finditer(text) if m.group(1) == cell]
    assert rows, f"no row of {cell} in the keeper bench's table"
    return {ratio: [float(m.group(column)) for m in rows] for ratio, column in COLUMNS.items()}


def test_nominal_ratios_match_keeper_dc(tmp_path):
    log = RUN / "command.log"
    assert log.is_file(), f"{log} missing: run `signoff run signoff/dotgen.toml` first"
    read_figures(log)
    rows = nominal_rows(log.read_text(errors="replace"), CELL)
    results = bench.keeper_sweep(ncdff.build(CELL), tmp_path)
    second = {ratio: bench.worst(results, ratio) for ratio in bench.KEEPER_RATIOS}
    for ratio, (point, value) in second.items():
        first = sorted(rows[ratio])[0]
        print(f"  {ratio} of {CELL}: keeper bench {first:.5g}, keeper_dc {value:.5g} at {point}")
        assert first == pytest.approx(value, rel=TOLERANCE)

    # the two ratios lie apart, so a swapped ratio would fail above
    pullup, clk = (second[ratio][1] for ratio in ("pullup_keeper_ratio", "clk_keeper_ratio"))
    assert clk != pytest.approx(pullup, rel=10 * TOLERANCE)


TABLE = """cell            point              seed    pullup   nominal       clk   nominal
dotgen_ncdff_1  tt -40 C 1.08 V       1     2.757       3.1     3.804     4.368
dotgen_ncdffr_1  fs -40 C 1.08 V      17     2.113     2.327     3.001     3.512
dotgen_ncdff_1  fs -40 C 1.08 V      17     2.257      2.48     3.104     3.371
"""


def test_nominal_rows_of_one_cell():
    rows = nominal_rows(TABLE, CELL)
    assert rows == {"pullup_keeper_ratio": [3.1, 2.48], "clk_keeper_ratio": [4.368, 3.371]}


def test_nominal_rows_of_an_absent_cell_fail():
    with pytest.raises(AssertionError, match="no row of dotgen_gdlhq_1"):
        nominal_rows(TABLE, "dotgen_gdlhq_1")
