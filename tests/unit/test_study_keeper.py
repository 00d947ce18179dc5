# Keeper ratio bench tests

import os

import pytest

from dotgen import ROOT
from dotgen import circuits
from dotgen.circuit import Circuit, cdl
from dotgen.circuits import ncdff
from dotgen.study import StudyCell, StudyError, drawn_cells, keeper
from dotgen.study.runs import Setting

CASES = ROOT / "tests" / "cases" / "study" / "keeper"
CELL = "dotgen_ncdff_1"
SAMPLES = 2
COLD = keeper.Point("fs", -40, 1.08, 17)
HOT = keeper.Point("tt", 125, 1.32, 4)


def plain():
    circuit = ncdff.build(CELL)
    return [(circuit, keeper.keeper_paths(circuit))]


def signs():
    return keeper.deck(plain(), COLD, SAMPLES, models="nokit.lib")[1]


def point_ratios(case, point):
    text = (CASES / case).read_text()
    currents = keeper.read_currents(text, signs(), case)
    return {(point, *key): value for key, value in
            keeper.ratios(plain(), currents, SAMPLES).items()}


def circuit_from_cdl(case):
    """A circuit of the devices of a small CDL case, names and nets as written."""
    lines = (CASES / case).read_text().splitlines()
    head = next(line.split() for line in lines if line.upper().startswith(".SUBCKT"))
    circuit = Circuit(head[1], head[2:], {port: "B" for port in head[2:]})
    for line in lines:
        words = line.split()
        if not words or words[0][0] != "M":
            continue
        params = dict(word.split("=") for word in words[6:])
        kind = "nmos" if words[5].endswith("nmos") else "pmos"
        circuit.add(words[0], kind, words[1], words[2], words[3],
                    keeper._number(params["w"], case) * 1e6,
                    keeper._number(params["l"], case) * 1e6)
    return circuit


def names(paths):
    return {role: [d.name for d in path] for role, path in paths.items()}


# sweep and deck
def test_twenty_points_with_seeds_of_their_own():
    points = keeper.sweep_points()
    print(f"  {len(points)} points, seeds {[p.seed for p in points]}")
    assert len(points) == 20
    assert len({(p.process, p.temp, p.vdd) for p in points}) == 20
    assert sorted(p.seed for p in points) == list(range(1, 21))


def test_deck_has_mismatch_section_seed_and_nominal_copy():
    text, labels = keeper.deck(plain(), COLD, SAMPLES, models="nokit.lib")
    lines = text.splitlines()
    print(f"  {lines[0]}; {len(labels)} currents")
    assert lines[0].startswith("Keeper ratio at fs -40 C 1.08 V")
    assert ".lib nokit.lib mos_fs_mismatch" in lines
    assert ".option seed=17" in lines and ".temp -40" in lines
    assert len(labels) == 4 * (SAMPLES + 1)
    held = [line for line in lines if line.startswith("V") and line.endswith("{vdd/2}")]
    assert len(held) == 4 * (SAMPLES + 1)

    # only sample 0 is drawn without mismatch
    devices = [line for line in lines if line.startswith("X")]
    nominal = [line for line in devices if line.endswith(" mm_ok=0")]
    assert len(devices) == 7 * (SAMPLES + 1) and len(nominal) == 7
    assert all("_s0 " in line for line in nominal)

    # the runner's .spiceinit sets the threads, so the deck does not
    assert lines[lines.index(".control") + 1] == "op"
    assert not any("num_threads" in line for line in lines)


def test_stack_copy_drawn_from_description():
    text, _ = keeper.deck(plain(), COLD, SAMPLES, models="nokit.lib")
    stack = [line for line in text.splitlines() if line.startswith("XMP_c")
             and "_s1 " in line]
    print("\n".join(f"  {line}" for line in stack))
    assert stack == [
        "XMP_cmp_pullup_ncdff_1_s1 ckgb_pullup_ncdff_1_s1 0 pu_pullup_ncdff_1_s1 vdd "
        "sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1",
        "XMP_ck_pullup_ncdff_1_s1 pu_pullup_ncdff_1_s1 0 vdd vdd "
        "sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1"]


# run logs
def test_good_log_gives_positive_currents():
    currents = keeper.read_currents((CASES / "run_good.txt").read_text(), signs())
    ratios = keeper.ratios(plain(), currents, SAMPLES)
    print(f"  nominal {ratios[(CELL, 'pullup_keeper_ratio', 0)]:.4f}, "
          f"{ratios[(CELL, 'clk_keeper_ratio', 0)]:.4f}")
    assert currents["pullup_ncdff_1_s0"] == pytest.approx(3.223934e-05)
    assert currents["keeper_nmos_ncdff_1_s0"] == pytest.approx(1.29989e-05)
    assert all(value > 0 for value in currents.values())
    # the same point of the deck without mismatch gave 2.480 and 5.566
    assert ratios[(CELL, "pullup_keeper_ratio", 0)] == pytest.approx(2.480, abs=0.001)
    assert ratios[(CELL, "clk_keeper_ratio", 0)] == pytest.approx(5.566, abs=0.001)
    keeper.check_spread(plain(), currents, SAMPLES, "run_good.txt")


@pytest.mark.parametrize("case, words", [
    ("run_missing.txt", "1 of 12 currents missing, first keeper_pmos_ncdff_1_s2"),
    ("run_wrong_sign.txt", "keeper_nmos_ncdff_1_s1 is -1.29268e-05 A, not a current"),
    ("run_garbled.txt", "garbled current"),
    ("run_twice.txt", "keeper_nmos_ncdff_1_s1 printed twice"),
    ("run_error.txt", "12 of 12 currents missing"),
])
def test_bad_log_fails(case, words):
    with pytest.raises(StudyError, match=words):
        keeper.read_currents((CASES / case).read_text(), signs(), case)


def test_samples_all_alike_fail():
    currents = keeper.read_currents((CASES / "same_samples.txt").read_text(), signs())
    with pytest.raises(StudyError, match="mismatch was not applied"):
        keeper.check_spread(plain(), currents, SAMPLES, "same_samples.txt")


def fake_ngspice(tmp_path, monkeypatch, case, code, failing=None):
    """An ngspice on PATH that prints a case log and exits with code, or
    prints run_error.txt and exits with 1 in a folder named failing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n"
                      f"case \"$PWD\" in */{failing or 'none'}) cat '{CASES / 'run_error.txt'}'; "
                      f"exit 1;; esac\n"
                      f"cat '{CASES / case}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("case, code, words", [
    ("run_error.txt", 1, "ngspice exited with 1"),
    ("run_error.txt", 0, "ngspice reported: Error: unknown subckt"),
    ("run_missing.txt", 0, "currents missing"),
    ("run_twice.txt", 0, "printed twice"),
    ("same_samples.txt", 0, "mismatch was not applied"),
])
def test_failed_run_fails(tmp_path, monkeypatch, case, code, words):
    fake_ngspice(tmp_path, monkeypatch, case, code)
    with pytest.raises(StudyError, match=words):
        keeper.sweep(plain(), tmp_path / "run", SAMPLES, [COLD])


def test_one_failed_point_fails_the_sweep(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt", 0, failing=HOT.name)
    with pytest.raises(StudyError, match="ngspice exited with 1"):
        keeper.sweep(plain(), tmp_path / "run", SAMPLES, [COLD, HOT])


def test_sweep_reads_each_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt", 0)
    results, runs = keeper.sweep(plain(), tmp_path / "run", SAMPLES, [COLD, HOT], workers=2)
    print(f"  {len(results)} ratios from {len(runs)} runs")
    assert set(runs) == {COLD, HOT} and len(results) == 2 * 2 * (SAMPLES + 1)
    assert results[(COLD, CELL, "pullup_keeper_ratio", 0)] == pytest.approx(2.480, abs=0.001)
    for point in (COLD, HOT):
        folder = tmp_path / "run" / point.name
        assert runs[point].folder == folder
        deck = (folder / "deck.sp").read_text().splitlines()
        assert deck[0].startswith(f"Keeper ratio at {point} with mismatch, seed {point.seed}")
        assert f".option seed={point.seed}" in deck
        assert f".lib {keeper.ngspice.kit_root() / keeper.ngspice.MODEL_FILE} " \
               f"mos_{point.process}_mismatch" in deck
        assert not any(line.startswith(".include") for line in deck)
        spiceinit = (folder / ".spiceinit").read_text().splitlines()
        assert "set num_threads=1" in spiceinit and "set rndseed=1" in spiceinit


# least ratios
def test_least_in_one_point_both_orders():
    first = point_ratios("ratios_a.txt", COLD)
    second = point_ratios("ratios_b.txt", COLD)
    for results, ratio, value, sample in [
            (first, "pullup_keeper_ratio", 2.1, 1), (first, "clk_keeper_ratio", 3.0, 2),
            (second, "pullup_keeper_ratio", 2.2, 2), (second, "clk_keeper_ratio", 2.05, 1)]:
        key, least = keeper.least(results, (ratio,))
        print(f"  {ratio} {least:.4g} at sample {key[3]}")
        assert least == pytest.approx(value) and key[3] == sample

    # least of both ratios, pull-up first and CLK first
    assert keeper.least(first)[0][2] == "pullup_keeper_ratio"
    assert keeper.least(second)[0][2] == "clk_keeper_ratio"


@pytest.mark.parametrize("order", ["a then b", "b then a"])
def test_least_over_points_both_orders(order):
    cases = ["ratios_a.txt", "ratios_b.txt"]
    if order == "b then a":
        cases.reverse()
    results = {**point_ratios(cases[0], COLD), **point_ratios(cases[1], HOT)}
    where_b = COLD if cases[0] == "ratios_b.txt" else HOT
    where_a = HOT if where_b == COLD else COLD
    found, words = keeper.report(results, SAMPLES, 2.0)
    print("\n".join(f"  {name} = {value:.6g}" for name, value in list(found.items())[:12]))
    assert list(found) == FIGURES
    assert found["least_ratio"] == 2.05
    assert found["least_clk_keeper_ratio"] == 2.05
    assert found["least_clk_keeper_ratio_temp_c"] == where_b.temp
    assert found["least_clk_keeper_ratio_seed"] == where_b.seed
    assert found["least_clk_keeper_ratio_sample"] == 1
    assert found["least_pullup_keeper_ratio"] == 2.1
    assert found["least_pullup_keeper_ratio_vdd_v"] == where_a.vdd
    assert found["least_pullup_keeper_ratio_sample"] == 1
    assert found["nominal_least_ratio"] == 2.4
    assert found["nominal_least_ratio_temp_c"] == where_b.temp
    assert found["samples"] == 2 and found["points"] == 2 and found["cells"] == 1
    assert all("=" not in line for line in words)


@pytest.mark.parametrize("case, below, shown", [("limit_below.txt", 1, "1.99999"),
                                                ("limit_at.txt", 0, "2")])
def test_just_past_the_limit(case, below, shown):
    results = point_ratios(case, COLD)
    found, words = keeper.report(results, SAMPLES, keeper.keeper_limit())
    print(f"  least_ratio = {found['least_ratio']:.6g}, below = {found['samples_below_limit']}")
    assert f"{found['least_ratio']:.6g}" == shown
    assert found["samples_below_limit"] == below


def test_ratio_is_cut_not_rounded_up():
    assert keeper.down(1.9999996) == "1.99999"
    assert keeper.down(2.0) == "2"
    assert keeper.down(12.34567) == "12.3456"
    with pytest.raises(StudyError):
        keeper.down(-1.0)


def test_limit_read_from_the_row():
    assert keeper.keeper_limit() == 2.0
    with pytest.raises(StudyError, match="no single row keeper_ratio"):
        keeper.keeper_limit(CASES / "limits_without_row.toml")


# topology
def test_plain_cell_paths():
    paths = names(keeper.keeper_paths(ncdff.build(CELL)))
    print(f"  {paths}")
    assert paths == {"pullup": ["MP_cmp", "MP_ck"], "keeper_nmos": ["MN_k", "MN_kl"],
                     "clk_nmos": ["MN_ck"], "keeper_pmos": ["MP_k", "MP_kl"]}
    assert names(keeper.keeper_paths(circuit_from_cdl("gating_plain.cdl"))) == paths


def test_three_device_stack_found_by_nets():
    paths = names(keeper.keeper_paths(circuit_from_cdl("gating_reset.cdl")))
    print(f"  {paths}")
    assert paths["pullup"] == ["MP_cmp", "MP_ck", "MP_rst"]
    assert paths["clk_nmos"] == ["MN_ck"] and paths["keeper_pmos"] == ["MP_k", "MP_kl"]


@pytest.mark.parametrize("case, words", [
    ("unknown_parallel_pmos.cdl", "unknown topology, MP_extra on ckgb is pmos with its gate on D"),
    ("unknown_shared_pu.cdl", "unknown topology, net pu of the pullup path has 2 more channels"),
    ("shorted_cmp.cdl", "MP_cmp has its drain and source both on ckgb"),
])
def test_unknown_topology_fails(case, words):
    with pytest.raises(StudyError, match=words):
        keeper.keeper_paths(circuit_from_cdl(case))


# extracted netlist
@pytest.mark.parametrize("case", ["extracted_good.spice", "extracted_fingers.spice"])
def test_extracted_devices_match(case):
    circuit, paths = plain()[0]
    assert keeper.check_netlist(circuit, paths, (CASES / case).read_text(), case)


@pytest.mark.parametrize("case, words", [
    ("extracted_short_keeper.spice", "nmos gate VDD between VSS and kn, l 2.5 um is missing"),
    ("extracted_narrow_clk_pmos.spice", "pmos gate CLK between VDD and pu, l 0.13 um is 0.4 um"),
    ("extracted_extra_on_kn.spice", "nmos gate CLK between VSS and kn, l 0.13 um is not in"),
])
def test_extracted_devices_differ(case, words):
    circuit, paths = plain()[0]
    with pytest.raises(StudyError, match=words):
        keeper.check_netlist(circuit, paths, (CASES / case).read_text(), case)


def test_netlist_without_the_cell_fails():
    with pytest.raises(StudyError, match="dotgen_ncdff_1 not in it"):
        keeper.check_signoff_netlist(plain(), CASES / "extracted_other_cell.spice")
    with pytest.raises(StudyError, match="SIGNOFF_NETLIST is not a file"):
        keeper.check_signoff_netlist(plain(), None)


# listed cells
def test_listed_cells_with_a_keeper():
    cells = drawn_cells()
    chosen = keeper.keeper_circuits(cells)
    print(f"  {[circuit.name for circuit, _ in chosen]} of {[cell.name for cell in cells]}")
    assert [circuit.name for circuit, _ in chosen] == [
        cell.name for cell in cells if cell.style in keeper.KEEPER_STYLES]
    assert CELL in [circuit.name for circuit, _ in chosen]


def test_no_listed_cell_with_a_keeper_fails():
    plain_cell = StudyCell("nokit_plain", "plain", False, False, ("Q", "CLK", "D", "VDD", "VSS"))
    with pytest.raises(StudyError, match="none of nokit_plain has a keeper"):
        keeper.keeper_circuits([plain_cell])


# command
FIGURES = [
    "least_ratio",
    "least_pullup_keeper_ratio", "least_pullup_keeper_ratio_temp_c",
    "least_pullup_keeper_ratio_vdd_v", "least_pullup_keeper_ratio_seed",
    "least_pullup_keeper_ratio_sample",
    "least_clk_keeper_ratio", "least_clk_keeper_ratio_temp_c", "least_clk_keeper_ratio_vdd_v",
    "least_clk_keeper_ratio_seed", "least_clk_keeper_ratio_sample",
    "nominal_least_ratio", "nominal_least_ratio_temp_c", "nominal_least_ratio_vdd_v",
    "nominal_least_pullup_keeper_ratio", "nominal_least_clk_keeper_ratio",
    "samples", "points", "cells", "samples_below_limit",
]


def setting(tmp_path, netlist):
    folder = tmp_path / "signoff"
    folder.mkdir()
    return Setting(folder, "typ", tmp_path / "header.spice", CASES / netlist)


def keeper_cells():
    return [cell for cell in drawn_cells() if cell.name == CELL]


def test_run_fails_on_netlist_before_any_run(tmp_path):
    chosen = setting(tmp_path, "extracted_narrow_clk_pmos.spice")
    with pytest.raises(StudyError, match="differs from its description"):
        keeper.run(chosen, keeper_cells())
    assert not any(chosen.folder.iterdir())


def test_run_gives_the_figures_in_order(tmp_path, monkeypatch, capsys):
    # every point prints the same log, so each least is at the first point
    fake_ngspice(tmp_path, monkeypatch, "run_good.txt", 0)
    monkeypatch.setattr(keeper, "SAMPLES", SAMPLES)
    chosen = setting(tmp_path, "extracted_good.spice")
    found = keeper.run(chosen, keeper_cells())
    out = capsys.readouterr().out
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in out.splitlines()[:6]))
    first = keeper.sweep_points()[0]
    assert list(found) == FIGURES
    assert found["nominal_least_pullup_keeper_ratio"] == pytest.approx(2.480, abs=0.001)
    assert found["least_pullup_keeper_ratio_seed"] == first.seed
    assert found["points"] == 20 and found["samples"] == SAMPLES
    assert sorted(path.name for path in chosen.folder.iterdir()) == sorted(
        point.name for point in keeper.sweep_points())
    assert "=" not in out


# the reset cell, whose internal RESET extraction writes in lower case
def reset_cell():
    circuit = circuits.build({"name": "dotgen_ncdffr_1", "style": "nc2mos", "drive": 1,
                              "reset": True, "bits": 1})
    return circuit, keeper.keeper_paths(circuit)


def test_reset_cell_stack_of_three():
    circuit, paths = reset_cell()
    assert [d.gate for d in paths["pullup"]] == ["compb", "RESET", "CLK"]


def test_extracted_net_in_lower_case_matches():
    circuit, paths = reset_cell()
    text = cdl(circuit).replace(" RESET ", " reset ")
    assert " reset " in text
    assert keeper.check_netlist(circuit, paths, text, "lower case")


def test_extracted_net_of_another_name_differs():
    circuit, paths = reset_cell()
    text = cdl(circuit).replace(" RESET ", " rst ")
    with pytest.raises(StudyError, match="nmos gate RESET between VSS and ckgb, l 0.13 um is "
                                         "missing"):
        keeper.check_netlist(circuit, paths, text, "renamed")
