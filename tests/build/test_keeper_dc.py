# Keeper ratio sweep of dotgen_ncdff_1

import dataclasses

import pytest

from dotgen import ROOT, bench, ngspice
from dotgen.bench import BenchError
from dotgen.circuits import ncdff

COLD = bench.Point("fs", -40, 1.08)


def circuit(keeper_length=None):
    built = ncdff.build("dotgen_ncdff_1")
    if keeper_length is not None:
        built.devices = [dataclasses.replace(d, l=keeper_length) if d.name == "MN_kl" else d
                         for d in built.devices]
    return built


def planted_deck(tmp_path, monkeypatch, old, new):
    template = (ROOT / bench.KEEPER_DECK).read_text()
    assert old in template
    deck = tmp_path / "keeper_dc.sp"
    deck.write_text(template.replace(old, new))
    monkeypatch.setattr(bench, "KEEPER_DECK", str(deck))


def test_sweep_passes(tmp_path, capsys):
    code = bench.main(["keeper_dc", "--sweep", "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + out)
    lines = out.splitlines()
    assert code == 0 and lines[-1] == "keeper_dc: pass"
    assert len([line for line in lines if line.startswith(("tt ", "ss ", "ff ", "sf ", "fs "))]) == 20
    assert any(line.startswith("worst_pullup_keeper_ratio = ") for line in lines)
    assert any(line.startswith("worst_clk_keeper_ratio = ") for line in lines)


def test_one_point_matches_sweep(tmp_path, capsys):
    code = bench.main(["keeper_dc", "--process", "fs", "--temp", "-40", "--vdd", "1.08",
                       "--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0 and lines[-1] == "keeper_dc: pass"
    ratio = float(next(line for line in lines if line.startswith("pullup_keeper_ratio = "))
                  .split()[2])
    values = bench.run_keeper(circuit(), COLD, tmp_path / "again")
    assert ratio == pytest.approx(values["pullup_keeper_ratio"], rel=1e-3)
    spiceinit = (tmp_path / "again" / ".spiceinit").read_text()
    assert spiceinit == ngspice.spiceinit(ngspice.kit_root())


def test_short_keeper_fails(tmp_path):
    # plant a 1 um keeper NMOS in a copy of the circuit
    results = bench.keeper_sweep(circuit(keeper_length=1.0), tmp_path)
    lines, failures = bench.keeper_report(results)
    print("short keeper:", lines, failures)
    cold = dict(results)[COLD]
    assert cold["pullup_keeper_ratio"] < bench.KEEPER_LIMIT
    assert any(line.startswith("pullup_keeper_ratio = ") and f" at {COLD}," in line
               for line in failures)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    planted_deck(tmp_path, monkeypatch, "XMN_ck ckgb_clk_nmos vdd 0 0 sg13_lv_nmos",
                 "XMN_ck ckgb_clk_nmos vdd 0 0 nokit_nmos")
    with pytest.raises(BenchError, match="ngspice (exited|reported)"):
        bench.run_keeper(circuit(), COLD, tmp_path / "run")


def test_missing_figure_fails(tmp_path, monkeypatch):
    planted_deck(tmp_path, monkeypatch, "clk_nmos_current keeper_pmos_current\n",
                 "clk_nmos_current\n")
    with pytest.raises(BenchError, match="missing figures: keeper_pmos_current"):
        bench.run_keeper(circuit(), COLD, tmp_path / "run")


def test_wrong_direction_fails(tmp_path, monkeypatch):
    planted_deck(tmp_path, monkeypatch, "let keeper_nmos_current = -i(vkeeper_nmos)",
                 "let keeper_nmos_current = i(vkeeper_nmos)")
    with pytest.raises(BenchError, match="keeper_nmos_current = -"):
        bench.run_keeper(circuit(), COLD, tmp_path / "run")
