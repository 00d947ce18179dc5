# Bench runner tests

import dataclasses
import os

import pytest

from dotgen import bench, ngspice
from dotgen.bench import BenchError

# ngspice -b output, as printed by ngspice-45
GOOD = """
Note: No compatibility mode selected!

Circuit: capture and hold of dotgen_ncdff_1 at 200 mhz

 Reference value :  0.00000e+00\r Reference value :  2.13280e-10
No. of Data Rows : 2466

  Measurements for Transient Analysis

q_cycle0            =  -6.587943e-06
q_cycle1            =  1.200000e+00
q_pulse_high_min    =  1.191846e+00 at=  1.753000e-08
clk_pin_charge_ncdff_d0=  1.25766e+00
sum_vdd_ncdff_d0    =   -9.78144e-16 from=  2.12500e-08 to=  6.12500e-08
"""
NAMES = ["q_cycle0", "q_cycle1", "q_pulse_high_min", "clk_pin_charge_ncdff_d0"]

CELL = """* a cell
.SUBCKT dotgen_ncdff_1 Q CLK D VDD VSS
*.PININFO Q:O CLK:I D:I VDD:B VSS:B
MN_ck ckgb CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_ck pu CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
XM2 q s2 VSS VSS sg13_lv_nmos w=420n
+ l=130n m=2
MN_x Q CLK VSS VSS sg13_lv_nmos m=2 w=1u l=1u
C1 CLK VSS 1f
.ENDS
.end
"""


# parser
def test_good_output():
    values = bench.parse(GOOD, NAMES)
    assert values == {"q_cycle0": -6.587943e-06, "q_cycle1": 1.2,
                      "q_pulse_high_min": 1.191846, "clk_pin_charge_ncdff_d0": 1.25766}


def test_failed_measure():
    text = GOOD.replace("q_cycle1            =  1.200000e+00\n", "") + (
        "Error: measure  q_cycle1  find(AT) : out of interval\n"
        " .meas tran q_cycle1 find v(q) at=12.3n failed!\n")
    with pytest.raises(BenchError, match="out of interval"):
        bench.parse(text, NAMES)


def test_failed_measure_without_error_line():
    text = GOOD.replace("q_cycle1            =  1.200000e+00\n", "")
    with pytest.raises(BenchError, match="missing figures: q_cycle1"):
        bench.parse(text, NAMES)


@pytest.mark.parametrize("line", [
    "Error on line 5 or its substitute:",
    "could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "    Simulation interrupted due to error!",
])
def test_error_line(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.parse(GOOD + line + "\n", NAMES)


@pytest.mark.parametrize("line", [
    "q_cycle1            =  1.2x",
    "q_cycle1            =",
    "q_cycle1            =  nan",
    "q_cycle1            =  inf",
])
def test_garbled_line(line):
    text = GOOD.replace("q_cycle1            =  1.200000e+00", line)
    with pytest.raises(BenchError, match="garbled"):
        bench.parse(text, NAMES)


def test_figure_printed_twice():
    with pytest.raises(BenchError, match="twice"):
        bench.parse(GOOD + "q_cycle0 = 0.5\n", NAMES)


def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="output missing"):
        bench.parse_file(tmp_path / "run.log", NAMES)


def test_file_read(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    assert bench.parse_file(tmp_path / "run.log", NAMES)["q_cycle1"] == 1.2


# deck template
def test_fill_keeps_expressions():
    text = bench.fill(".lib {models} mos_tt\nV1 a 0 {vdd}\nB1 b 0 V={2*vdd}\n",
                      {"models": "m.lib", "vdd": "1.20"})
    assert text == ".lib m.lib mos_tt\nV1 a 0 1.20\nB1 b 0 V={2*vdd}\n"


def test_fill_unused_key_fails():
    with pytest.raises(BenchError, match=r"\{maxstep\}"):
        bench.fill(".include {netlist}\n", {"netlist": "a", "maxstep": "1p"})


def test_fill_optional_key():
    assert bench.fill(".include {netlist}\n", {"netlist": "a", "stdcells": "s"}) == ".include a\n"


@pytest.mark.parametrize("name", sorted(bench.BENCHES))
def test_deck_templates_fill(name):
    template = (bench.ROOT / bench.BENCHES[name].deck).read_text()
    values = {"models": "m", "section": "mos_tt", "stdcells": "s", "netlist": "n",
              "vdd": "1.20", "temp": "25", "maxstep": "1p"}
    text = bench.fill(template, values)
    assert text.splitlines()[0] and not text.startswith("*")
    for figure in bench.BENCHES[name].figures:
        assert f".meas tran {figure} " in text


# netlist
def test_prepare_netlist(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL)
    target = tmp_path / "dut.spice"
    bench.prepare_netlist(source, target)
    lines = target.read_text().splitlines()
    assert "XMN_ck ckgb CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1" in lines
    assert "XM2 q s2 VSS VSS sg13_lv_nmos w=420n" in lines
    assert "C1 CLK VSS 1f" in lines
    assert ".end" not in lines and ".ENDS" in lines


def test_prepare_netlist_missing_file(tmp_path):
    with pytest.raises(BenchError, match="netlist missing"):
        bench.prepare_netlist(tmp_path / "none.spice", tmp_path / "dut.spice")


def test_prepare_netlist_other_ports(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace("Q CLK D VDD VSS", "CLK D Q VDD VSS"))
    with pytest.raises(BenchError, match="has ports CLK D Q VDD VSS"):
        bench.prepare_netlist(source, tmp_path / "dut.spice")


@pytest.mark.parametrize("old, new", [("dotgen_ncdff_1", "other_cell"), (".ENDS", "")])
def test_prepare_netlist_no_cell(tmp_path, old, new):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace(old, new))
    with pytest.raises(BenchError, match="no complete .subckt"):
        bench.prepare_netlist(source, tmp_path / "dut.spice")


@pytest.mark.parametrize("text, value", [
    ("300.00n", 3e-7), ("0.3u", 3e-7), ("3e-07", 3e-7), ("1.12um", 1.12e-6),
    ("2meg", 2e6), ("5f", 5e-15), ("'2'", 2.0),
])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u3", "1.2.3", "w"])
def test_spice_number_garbled(text):
    with pytest.raises(BenchError):
        bench.spice_number(text)


def test_clock_load(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace("C1 CLK VSS 1f", "C1 CLK VSS 1f\nCw2 D CLK 5e-16\nCw3 D VSS 2f"))
    area, lengths, wiring = bench.clock_load(source)
    assert area["pmos"] == pytest.approx(0.3 * 0.13)
    assert area["nmos"] == pytest.approx(0.3 * 0.13 + 2 * 1 * 1)
    assert lengths == {0.13, 1.0}
    assert wiring == pytest.approx(1.5)


def test_clock_load_without_length(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace(" l=0.13u", ""))
    with pytest.raises(BenchError, match="without w or l"):
        bench.clock_load(source)


def test_clock_load_garbled_capacitor(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace("C1 CLK VSS 1f", "C1 CLK VSS one"))
    with pytest.raises(BenchError, match="not a number"):
        bench.clock_load(source)


def test_clock_load_no_clock_gate(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL.replace(" CLK ", " CK "))
    with pytest.raises(BenchError):
        bench.clock_load(source)


# capture check
def samples(**changed):
    values = {name: rail * 1.2 for name, rail in bench.CAPTURE_EXPECTED.items()}
    values.update(changed)
    return values


def test_capture_all_right():
    assert bench.capture_failures(samples(), 1.2) == []


@pytest.mark.parametrize("name, value, wrong", [
    ("q_cycle1", 1.0801, False), ("q_cycle1", 1.0799, True),
    ("q_cycle5", 0.1199, False), ("q_cycle5", 0.1201, True),
    ("q_cycle5", -0.1201, True), ("q_cycle1", 1.3201, True),
    ("q_pulse_low_max", 0.1201, True), ("q_pulse_high_min", 1.0799, True),
])
def test_capture_limits(name, value, wrong):
    failures = bench.capture_failures(samples(**{name: value}), 1.2)
    assert bool(failures) == wrong
    if wrong:
        assert failures[0].startswith(name)


def test_capture_swapped_rails():
    values = samples(q_cycle1=0.0, q_cycle5=1.2)
    failures = bench.capture_failures(values, 1.2)
    assert [f.split()[0] for f in failures] == ["q_cycle1", "q_cycle5"]


def test_capture_missing_sample():
    values = samples()
    del values["q_cycle3"]
    assert bench.capture_failures(values, 1.2) == ["q_cycle3: not measured"]


def test_capture_nan_sample():
    assert bench.capture_failures(samples(q_cycle3=float("nan")), 1.2)


# hand checks of the power study
def test_clk_pin_hand():
    area = {"nmos": 0.039, "pmos": 0.039}
    assert bench.clk_pin_hand(area, {"nmos": 15.0, "pmos": 13.0}) == pytest.approx(1.092)
    assert bench.clk_pin_hand(area, {"nmos": 13.0, "pmos": 15.0}) == pytest.approx(1.092)
    assert bench.clk_pin_hand(area, {"nmos": 15.0, "pmos": 13.0}, 0.5, 1.2) == pytest.approx(1.692)


@pytest.mark.parametrize("measured, ok", [
    (1.3999, True), (1.4001, False), (0.6001, True), (0.5999, False),
    (2.0, False), (0.5, False), (-1.0, False), (float("nan"), False),
])
def test_agreement(measured, ok):
    if ok:
        assert bench.agreement(measured, 1.0, 0.4) == pytest.approx(measured - 1)
    else:
        with pytest.raises(BenchError):
            bench.agreement(measured, 1.0, 0.4)


@pytest.mark.parametrize("predicted", [0.0, -1.0, float("nan")])
def test_agreement_needs_prediction(predicted):
    with pytest.raises(BenchError):
        bench.agreement(1.0, predicted, 0.4)


# run folder
def test_no_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        bench.kit_root()


def test_kit_without_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="kit file missing"):
        bench.kit_root()


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    """An ngspice on PATH that prints text and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "log.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def capture_log(**changed):
    values = {name: rail * 1.2 for name, rail in bench.CAPTURE_EXPECTED.items()}
    values.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def netlist(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(CELL)
    return source


def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="ngspice is not installed"):
        bench.run("capture_hold", netlist(tmp_path), folder=tmp_path / "run")


def test_run_reads_its_log(monkeypatch, tmp_path):
    fake_ngspice(tmp_path, monkeypatch, capture_log(q_cycle3=1.19))
    values = bench.run("capture_hold", netlist(tmp_path), "fs_cold", folder=tmp_path / "run")
    print(f"  {len(values)} figures, q_cycle3 = {values['q_cycle3']}")
    assert values["q_cycle3"] == 1.19 and len(values) == len(bench.CAPTURE_EXPECTED)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert f"{ngspice.kit_root() / ngspice.MODEL_FILE} mos_fs" in deck
    assert (tmp_path / "run" / "dut.spice").is_file()
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert spiceinit == ngspice.spiceinit(ngspice.kit_root())


@pytest.mark.parametrize("text, code, message", [
    (capture_log(), 1, "ngspice exited with 1"),
    (capture_log() + "Error: no such vector q_cycle9\n", 0, "ngspice reported"),
    (capture_log().replace("q_cycle3 = 1.2\n", ""), 0, "missing figures: q_cycle3"),
    (capture_log().replace("q_cycle3 = 1.2", "q_cycle3 = 1.2x"), 0, "garbled"),
    (capture_log() + "q_cycle3 = 1.2\n", 0, "q_cycle3 printed twice"),
])
def test_run_fails(monkeypatch, tmp_path, text, code, message):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(BenchError, match=message):
        bench.run("capture_hold", netlist(tmp_path), folder=tmp_path / "run")


@pytest.mark.parametrize("name, corner", [("nothing", "typ"), ("capture_hold", "fast")])
def test_unknown_bench_or_corner(tmp_path, name, corner):
    with pytest.raises(BenchError):
        bench.run(name, tmp_path / "cell.cdl", corner, folder=tmp_path / "run")


# keeper ratio
KEEPER_OUTPUT = """
Circuit: keeper ratio of dotgen_ncdff_1 with ckgb held at half vdd

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
pullup_current = 1.745178e-05
keeper_nmos_current = 7.568977e-06
clk_nmos_current = 8.239000e-05
keeper_pmos_current = 6.134000e-06
Note: Simulation executed from .control section
"""


def keeper_circuit():
    from dotgen.circuits import ncdff
    return ncdff.build("dotgen_ncdff_1")


def keeper_values(pullup=3.0, clk=10.0):
    return {"pullup_keeper_ratio": pullup, "clk_keeper_ratio": clk}


def test_keeper_output():
    currents = bench.parse(KEEPER_OUTPUT, bench.KEEPER_CURRENTS)
    ratios = bench.keeper_ratios(currents)
    assert ratios["pullup_keeper_ratio"] == pytest.approx(1.745178e-05 / 7.568977e-06)
    assert ratios["clk_keeper_ratio"] == pytest.approx(8.239e-05 / 6.134e-06)


@pytest.mark.parametrize("line", [
    "keeper_nmos_current = 7.5x",
    "keeper_nmos_current =",
    "keeper_nmos_current = nan",
])
def test_keeper_output_garbled(line):
    text = KEEPER_OUTPUT.replace("keeper_nmos_current = 7.568977e-06", line)
    with pytest.raises(BenchError, match="garbled"):
        bench.parse(text, bench.KEEPER_CURRENTS)


def test_keeper_output_missing():
    text = KEEPER_OUTPUT.replace("keeper_pmos_current = 6.134000e-06\n", "")
    with pytest.raises(BenchError, match="missing figures: keeper_pmos_current"):
        bench.parse(text, bench.KEEPER_CURRENTS)


def test_keeper_output_ngspice_error():
    text = KEEPER_OUTPUT.replace("clk_nmos_current = 8.239000e-05",
                                 "Error: no such vector clk_nmos_current")
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.parse(text, bench.KEEPER_CURRENTS)


@pytest.mark.parametrize("name, value", [
    ("keeper_nmos_current", 0.0), ("keeper_nmos_current", -7.5e-6),
    ("pullup_current", -1.7e-5), ("keeper_pmos_current", float("nan")),
    ("clk_nmos_current", float("inf")),
])
def test_keeper_ratios_need_positive_currents(name, value):
    currents = bench.parse(KEEPER_OUTPUT, bench.KEEPER_CURRENTS)
    currents[name] = value
    with pytest.raises(BenchError, match=name):
        bench.keeper_ratios(currents)


def test_keeper_ratios_missing_current():
    currents = bench.parse(KEEPER_OUTPUT, bench.KEEPER_CURRENTS)
    del currents["clk_nmos_current"]
    with pytest.raises(BenchError, match="clk_nmos_current not measured"):
        bench.keeper_ratios(currents)


def test_worst_either_order():
    cold = bench.Point("fs", -40, 1.08)
    hot = bench.Point("ss", 125, 1.32)
    results = [(cold, keeper_values(2.3, 13.0)), (hot, keeper_values(4.1, 9.0))]
    assert bench.worst(results, "pullup_keeper_ratio") == (cold, 2.3)
    assert bench.worst(results, "clk_keeper_ratio") == (hot, 9.0)
    results.reverse()
    assert bench.worst(results, "pullup_keeper_ratio") == (cold, 2.3)
    assert bench.worst(results, "clk_keeper_ratio") == (hot, 9.0)


def test_worst_equal_takes_first():
    first, second = bench.Point("tt", -40, 1.08), bench.Point("ff", 125, 1.32)
    results = [(first, keeper_values()), (second, keeper_values())]
    assert bench.worst(results, "pullup_keeper_ratio")[0] == first


@pytest.mark.parametrize("results, message", [
    ([], "no keeper points"),
    ([(bench.Point("tt", 25, 1.2), {"clk_keeper_ratio": 9.0})], "not measured"),
    ([(bench.Point("tt", 25, 1.2), keeper_values(float("nan")))], "nan"),
])
def test_worst_cannot_judge(results, message):
    with pytest.raises(BenchError, match=message):
        bench.worst(results, "pullup_keeper_ratio")


@pytest.mark.parametrize("pullup, clk, failed", [
    (2.0, 10.0, []), (1.99, 10.0, ["pullup_keeper_ratio"]),
    (10.0, 2.0, []), (10.0, 1.99, ["clk_keeper_ratio"]),
    (1.99, 1.99, ["pullup_keeper_ratio", "clk_keeper_ratio"]),
])
def test_keeper_limit(pullup, clk, failed):
    point = bench.Point("fs", -40, 1.08)
    lines, failures = bench.keeper_report([(point, keeper_values(pullup, clk))])
    assert lines == [f"worst_pullup_keeper_ratio = {pullup:.4g} at fs -40 C 1.08 V",
                     f"worst_clk_keeper_ratio = {clk:.4g} at fs -40 C 1.08 V"]
    assert [line.split()[0] for line in failures] == failed


def test_keeper_limit_counts_points():
    results = [(bench.Point("fs", -40, 1.08), keeper_values(1.5)),
               (bench.Point("fs", -40, 1.32), keeper_values(1.9)),
               (bench.Point("fs", 125, 1.08), keeper_values(2.5))]
    lines, failures = bench.keeper_report(results)
    assert failures == ["pullup_keeper_ratio = 1.5 at fs -40 C 1.08 V, below 2 at 2 of 3 points"]


def test_keeper_check_output(capsys):
    results = [(bench.Point("sf", 125, 1.32), {
        "pullup_current": 2e-5, "keeper_nmos_current": 1e-5, "clk_nmos_current": 9e-5,
        "keeper_pmos_current": 1e-5, "pullup_keeper_ratio": 2.0, "clk_keeper_ratio": 9.0})]
    assert bench.keeper_check(results) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["sf", "125", "1.32", "20", "10", "2", "90", "10", "9"]
    assert "mismatch" in out[-2]
    assert out[-1] == "keeper_dc: pass"
    results[0][1]["pullup_keeper_ratio"] = 1.99
    assert bench.keeper_check(results) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith(
        "keeper_dc: FAIL: pullup_keeper_ratio = 1.99 at sf 125 C 1.32 V")


def test_sweep_points():
    points = bench.sweep_points()
    assert len(points) == 20 == len(set(points))
    assert {p.process for p in points} == {"tt", "ss", "ff", "sf", "fs"}
    assert {p.temp for p in points} == {-40, 125}
    assert {p.vdd for p in points} == {1.08, 1.32}
    assert bench.Point("fs", -40, 1.08) in points


@pytest.mark.parametrize("process, temp, vdd", [
    ("nokit", 25, 1.2), ("mos_tt", 25, 1.2), ("tt", float("nan"), 1.2),
    ("tt", 25, 0.0), ("tt", 25, -1.2), ("tt", 25, float("nan")),
])
def test_point_garbled(process, temp, vdd):
    with pytest.raises(BenchError):
        bench.Point(process, temp, vdd)


def test_point_names():
    point = bench.Point("fs", -40.0, 1.08)
    assert str(point) == "fs -40 C 1.08 V"
    assert point.name == "fs_-40C_1.08V"


def test_keeper_sizes():
    circuit = keeper_circuit()
    sizes = bench.keeper_sizes(circuit)
    assert len(sizes) == 2 * len(bench.KEEPER_DEVICES)
    for name in bench.KEEPER_DEVICES:
        assert float(sizes[f"w_{name}"]) == pytest.approx(circuit.device(name).w)
        assert float(sizes[f"l_{name}"]) == pytest.approx(circuit.device(name).l)


def rewired(circuit, device, **changed):
    circuit.devices = [dataclasses.replace(d, **changed) if d.name == device else d
                       for d in circuit.devices]
    return circuit


def test_keeper_sizes_follow_circuit():
    circuit = rewired(keeper_circuit(), "MN_kl", l=1.0)
    assert bench.keeper_sizes(circuit)["l_MN_kl"] == "1"


@pytest.mark.parametrize("device, changed, message", [
    ("MP_cmp", {"gate": "CLK"}, "MP_cmp is pmos"),
    ("MP_ck", {"kind": "nmos"}, "MP_ck is nmos"),
    ("MN_kl", {"source": "VDD"}, "MN_kl is nmos"),
    ("MP_ck", {"name": "MP_clock"}, "no device MP_ck"),
    ("MP_ckg", {"drain": "ckgb", "source": "VDD"}, "channels on ckgb"),
    ("MP_din", {"drain": "pu"}, "channels on pu"),
    ("MP_kl", {"w": 0.0}, "w 0.0 um"),
])
def test_keeper_sizes_other_circuit(device, changed, message):
    with pytest.raises(BenchError, match=message):
        bench.keeper_sizes(rewired(keeper_circuit(), device, **changed))


def test_keeper_deck_fills():
    template = (bench.ROOT / bench.KEEPER_DECK).read_text()
    values = {"models": "m", "section": "mos_fs", "vdd": "1.08", "temp": "-40",
              **bench.keeper_sizes(keeper_circuit())}
    text = bench.fill(template, values)
    keeper = keeper_circuit().device("MN_kl")
    assert text.splitlines()[0] and not text.startswith("*")
    assert not any(bench.PLACEHOLDER.search(line) for line in text.splitlines()
                   if not line.startswith("*"))
    assert (f"XMN_kl kn vdd 0 0 sg13_lv_nmos w={keeper.w:g}u l={keeper.l:g}u ng=1 m=1"
            in text.splitlines())
    printed = [line for line in text.splitlines() if line.startswith("print ")]
    assert printed == ["print " + " ".join(bench.KEEPER_CURRENTS)]


def test_keeper_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="ngspice is not installed"):
        bench.run_keeper(keeper_circuit(), bench.Point("tt", 25, 1.2), tmp_path / "run")


def test_keeper_run_reads_its_log(monkeypatch, tmp_path):
    fake_ngspice(tmp_path, monkeypatch, KEEPER_OUTPUT)
    values = bench.run_keeper(keeper_circuit(), bench.Point("fs", -40, 1.08), tmp_path / "run")
    print(f"  pullup_keeper_ratio = {values['pullup_keeper_ratio']:.4g}")
    assert values["pullup_keeper_ratio"] == pytest.approx(1.745178e-05 / 7.568977e-06)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert ".temp -40" in deck and "mos_fs" in deck
    assert "set rndseed=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("old, new, code, message", [
    ("", "", 1, "ngspice exited with 1"),
    ("clk_nmos_current = 8.239000e-05", "Error: no such vector clk_nmos_current", 0,
     "ngspice reported"),
    ("keeper_pmos_current = 6.134000e-06\n", "", 0, "missing figures: keeper_pmos_current"),
    ("keeper_nmos_current = 7.568977e-06", "keeper_nmos_current = 7.5x", 0, "garbled"),
    ("keeper_nmos_current = 7.568977e-06",
     "keeper_nmos_current = 7.568977e-06\nkeeper_nmos_current = 7.6e-06", 0, "printed twice"),
])
def test_keeper_run_fails(monkeypatch, tmp_path, old, new, code, message):
    fake_ngspice(tmp_path, monkeypatch, KEEPER_OUTPUT.replace(old, new) if old else KEEPER_OUTPUT,
                 code)
    with pytest.raises(BenchError, match=message):
        bench.run_keeper(keeper_circuit(), bench.Point("fs", -40, 1.08), tmp_path / "run")


# command line
@pytest.mark.parametrize("argv", [
    ["keeper_dc", "cell.spice"],
    ["keeper_dc", "--sweep", "--process", "fs"],
    ["keeper_dc", "--sweep", "--corner", "slow"],
    ["keeper_dc", "--max-step", "1p"],
    ["keeper_dc", "--process", "nokit"],
    ["keeper_dc", "--temp", "cold"],
    ["capture_hold"],
    ["capture_hold", "cell.spice", "--sweep"],
    ["idle_charge", "cell.spice"],
])
def test_command_line_refused(argv):
    with pytest.raises(SystemExit) as stop:
        bench.main(argv)
    assert stop.value.code == 2


def fake_keeper(monkeypatch, ratio=2.3):
    asked = []

    def run_keeper(circuit, point, folder):
        asked.append((point, folder))
        return {"pullup_current": ratio * 1e-5, "keeper_nmos_current": 1e-5,
                "clk_nmos_current": 9e-5, "keeper_pmos_current": 1e-5,
                "pullup_keeper_ratio": ratio, "clk_keeper_ratio": 9.0}

    monkeypatch.setattr(bench, "run_keeper", run_keeper)
    return asked


def test_command_line_point(monkeypatch, capsys, tmp_path):
    asked = fake_keeper(monkeypatch)
    argv = ["keeper_dc", "--process", "fs", "--temp", "-40", "--vdd", "1.08",
            "--folder", str(tmp_path)]
    assert bench.main(argv) == 0
    assert asked == [(bench.Point("fs", -40, 1.08), tmp_path / "fs_-40C_1.08V")]
    out = capsys.readouterr().out.splitlines()
    assert "pullup_keeper_ratio = 2.3" in out and "clk_keeper_ratio = 9" in out
    assert "pullup_current = 23 uA" in out
    assert out[-1] == "keeper_dc: pass"


def test_command_line_point_from_corner(monkeypatch, capsys):
    asked = fake_keeper(monkeypatch, 1.99)
    assert bench.main(["keeper_dc", "--corner", "slow", "--temp", "-40"]) == 1
    assert asked[0][0] == bench.Point("ss", -40, 1.08)
    assert capsys.readouterr().out.splitlines()[-1].startswith("keeper_dc: FAIL: ")


def test_command_line_sweep(monkeypatch, capsys):
    asked = fake_keeper(monkeypatch)
    assert bench.main(["keeper_dc", "--sweep"]) == 0
    assert [point for point, _ in asked] == bench.sweep_points()
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 + 20 + 2 + 2
    assert out[21] == "worst_pullup_keeper_ratio = 2.3 at tt -40 C 1.08 V"
    assert out[-1] == "keeper_dc: pass"


def test_command_line_sweep_error(monkeypatch, capsys):
    def run_keeper(circuit, point, folder):
        raise BenchError("ngspice reported: Error: no such vector")

    monkeypatch.setattr(bench, "run_keeper", run_keeper)
    assert bench.main(["keeper_dc", "--sweep"]) == 1
    assert capsys.readouterr().out.startswith("keeper_dc: FAIL: ngspice reported")
