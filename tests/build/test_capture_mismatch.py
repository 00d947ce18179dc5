# Capture bench under mismatch at slow

import os
import re
import subprocess
import time

import pytest

from dotgen import ROOT
from dotgen.cli import drawn

CELLS = [cell["name"] for cell in drawn()]
SAMPLES = 24
SEED = 60391
COMMAND = ["signoff", "sim", "signoff/dotgen.toml", "capture", "--corner", "slow",
           "--samples", str(SAMPLES), "--seed", str(SEED)]
RUNS = ROOT / "build" / "signoff" / "dotgen.sim.capture" / "spec" / "capture"
FAILED_RUNS = re.compile(r"\b\d+ of \d+ runs failed\b")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def simulated():
    """Run the command once, printing its output as it comes; (exit status,
    lines, {sample folder: figures})."""
    print("running " + " ".join(COMMAND), flush=True)
    start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    lines = []
    with subprocess.Popen(COMMAND, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                          text=True) as process:
        for line in process.stdout:
            print("  " + line.rstrip(), flush=True)
            lines.append(line.rstrip())
    print(f"exit {process.returncode} after {time.monotonic() - start:.0f} s", flush=True)

    # read each sample's figures from its own log
    samples = {}
    for log in sorted(RUNS.glob("slow_sample_*/command.log")):
        figures = dict(FIGURE.findall(log.read_text(errors="replace")))
        samples[log.parent.name] = figures
        print(f"  {log.parent.name}: errors {figures.get('errors')}, short phases "
              f"{figures.get('short_phase_ps_d_rise_ncdff_1')} and "
              f"{figures.get('short_phase_ps_d_fall_ncdff_1')} ps", flush=True)
    return process.returncode, lines, samples


# The kit buffer's mismatch moves the short CLK phase at the pin by several
# ps, so a bench that corrects only by the nominal skew cannot judge every
# sample against the Liberty's pulse.
@pytest.mark.xdist_group("capture_mismatch")
def test_every_sample_judged(simulated):
    status, lines, samples = simulated
    failed = [line for line in lines if FAILED_RUNS.search(line)]
    assert not failed, "samples not judged:\n" + "\n".join(failed)
    assert any(line.startswith("row capture_errors, met") for line in lines), \
        "no line 'row capture_errors, met'"
    assert status == 0
    assert sorted(samples) == [f"slow_sample_{SEED}{n:04d}" for n in range(1, SAMPLES + 1)]
    unread = [name for name, figures in samples.items() if "errors" not in figures]
    assert not unread, f"no errors figure: {' '.join(unread)}"


# signoff judges the row at the nominal run only, so every sample is read
# here, a drawn cell at a time
CELL_MISSES = {"dotgen_ncdff_1": pytest.mark.xfail(strict=True, reason=(
    "at slow, 6 of the 24 samples (seed 60391) miss the capture after the Liberty's least low "
    "CLK phase (570.48 ps at the pin): the Liberty's min_pulse_width has no margin for "
    "mismatch")),
    "dotgen_ncdffr_1": pytest.mark.xfail(strict=True, reason=(
    "at slow, 11 of the 24 samples (seed 60391) give 1 or 2 capture errors, with the Liberty's "
    "least low CLK phase at 944.8 ps at the pin; the nominal run gives none"))}


@pytest.mark.xdist_group("capture_mismatch")
@pytest.mark.parametrize("cell", [pytest.param(n, marks=CELL_MISSES[n]) if n in CELL_MISSES
                                  else n for n in CELLS])
def test_capture_errors_hold_at_every_sample(simulated, cell):
    _, _, samples = simulated
    assert len(samples) == SAMPLES
    short = cell.removeprefix("dotgen_")
    unread = [name for name, figures in samples.items() if f"errors_{short}" not in figures]
    assert not unread, f"no errors_{short} figure: {' '.join(unread)}"
    margins = [float(figures[f"race_margin_ps_{short}"]) for figures in samples.values()
               if f"race_margin_ps_{short}" in figures]
    if margins:
        print(f"  {cell}: least race margin {min(margins):.1f} ps over {len(margins)} samples")
    wrong = {name: figures[f"errors_{short}"] for name, figures in samples.items()
             if figures[f"errors_{short}"] != "0"}
    assert not wrong, f"{cell} capture errors: {wrong}"
