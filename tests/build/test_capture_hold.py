# Capture and hold of dotgen_ncdff_1

import pytest

from dotgen import ROOT, bench, ngspice
from dotgen.bench import BenchError
from dotgen.circuit import cdl
from dotgen.circuits import ncdff

EXTRACTED = ROOT / "build" / "extracted" / "dotgen_ncdff_1.spice"
VDD = bench.CORNERS["typ"].vdd

# a wire of two inverters in the flop's place
BUFFER = (ROOT / "tests" / "cases" / "benches" / "buffer.spice").read_text()
# its samples that no flop gives: Q follows D through every phase
BUFFER_WRONG = {"q_cycle0", "q_cycle4", "q_pulse_high_min", "q_pulse_low_max"}


def capture(netlist, folder, corner="typ"):
    values = bench.run("capture_hold", netlist, corner, folder)
    return bench.capture_failures(values, bench.CORNERS[corner].vdd)


def test_extracted(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} missing: run make first"
    assert capture(EXTRACTED, tmp_path) == []

    # the runner's one thread and fixed seed
    assert (tmp_path / ".spiceinit").read_text() == ngspice.spiceinit(ngspice.kit_root())


def test_extracted_fs_cold(tmp_path):
    # the keeper of ckgb is strongest here against the PMOS pull-up
    assert EXTRACTED.is_file(), f"{EXTRACTED} missing: run make first"
    assert capture(EXTRACTED, tmp_path, "fs_cold") == []


def test_short_keeper_fails_fs_cold(tmp_path):
    # plant a keeper NMOS a fifth as long, in a copy of the netlist
    length = ncdff.SIZES["MN_kl"][1]
    text = EXTRACTED.read_text()
    long_device = [line for line in text.splitlines()
                   if " sg13_lv_nmos " in line and f" l={length:g}u " in line]
    assert len(long_device) == 1, long_device
    planted = tmp_path / "short_keeper.spice"
    short = long_device[0].replace(f" l={length:g}u ", f" l={length / 5:g}u ")
    planted.write_text(text.replace(long_device[0], short))
    failures = capture(planted, tmp_path / "run", "fs_cold")
    print("short keeper at fs_cold:", failures)
    assert any(line.startswith("q_cycle1") for line in failures)


def test_schematic(tmp_path):
    netlist = tmp_path / "dotgen_ncdff_1.cdl"
    netlist.write_text(cdl(ncdff.build("dotgen_ncdff_1")))
    assert capture(netlist, tmp_path / "run") == []


def test_buffer_is_caught(tmp_path):
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(BUFFER)
    failures = capture(netlist, tmp_path / "run")
    print("buffer:", failures)
    assert {line.split()[0] for line in failures} == BUFFER_WRONG


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(BUFFER.replace("MN_c CLK CLK VSS VSS sg13_lv_nmos",
                                      "MN_c CLK CLK VSS VSS no_such_model"))
    with pytest.raises(BenchError, match="ngspice (exited|reported)"):
        capture(netlist, tmp_path / "run")


def test_relative_folder(tmp_path, monkeypatch):
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(BUFFER)
    monkeypatch.chdir(tmp_path)
    failures = capture(netlist, "run")
    assert {line.split()[0] for line in failures} == BUFFER_WRONG
    assert (tmp_path / "run" / ".spiceinit").is_file()
