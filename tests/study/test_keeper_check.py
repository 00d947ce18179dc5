# Second run of the keeper bench's nominal ratios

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


def test_nominal_ratios_match_keeper_dc(tmp_path):
    log = RUN / "command.log"
    assert log.is_file(), f"{log} missing: run `signoff run signoff/dotgen.toml` first"
    figures = read_figures(log)
    results = bench.keeper_sweep(ncdff.build("dotgen_ncdff_1"), tmp_path)
    second = {ratio: bench.worst(results, ratio) for ratio in bench.KEEPER_RATIOS}
    for ratio, (point, value) in second.items():
        first = figures[f"nominal_least_{ratio}"]
        print(f"  {ratio}: keeper bench {first:.5g}, keeper_dc {value:.5g} at {point}")
        assert first == pytest.approx(value, rel=TOLERANCE)

    # the two ratios lie apart, so a swapped ratio would fail above
    pullup, clk = (second[ratio][1] for ratio in ("pullup_keeper_ratio", "clk_keeper_ratio"))
    assert clk != pytest.approx(pullup, rel=10 * TOLERANCE)
