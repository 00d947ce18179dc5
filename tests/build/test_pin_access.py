# Pin access of every drawn cell on the platform's Metal2 tracks

import pytest

from dotgen import ROOT, circuits
from dotgen.access import MINIMUM, RAILS, check, failures
from dotgen.cli import drawn
from dotgen.rules import load

GDS = ROOT / "build" / "gds"


def test_some_cell_is_drawn():
    assert drawn(), "cells.toml lists no drawn cell, so no pin access is checked"


@pytest.mark.parametrize("cell", drawn(), ids=lambda cell: cell["name"])
def test_pin_access(cell):
    name = cell["name"]
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds} missing: run make first"
    rules = load()
    ports = [p for p in circuits.build(cell, rules).ports if p not in RAILS]
    print(f"{name}: signal ports {' '.join(ports)}")
    results = check(gds, name, rules, ports)
    for result in results.values():
        print(" ", result.line())
    assert sorted(results) == sorted(ports)
    assert failures(results) == [], f"{name}: fewer than {MINIMUM} landings"
