# Drawn cell size against the kit's site and width target

import re

import klayout.db as db
import pytest

from dotgen import ROOT, rules as rule_table
from dotgen.cli import drawn
from dotgen.ngspice import kit_root

CELLS = [cell["name"] for cell in drawn()]

# kit counterpart of each drawn cell, whose width times 1.25 is the target
COUNTERPARTS = {"dotgen_ncdff_1": "sg13g2_dfrbp_1", "dotgen_ncdffr_1": "sg13g2_dfrbpq_1",
                "dotgen_gdlhq_1": "sg13g2_dlhq_1"}
WIDTH_TARGET = 1.25

WIDTH_MISSES = {"dotgen_ncdff_1": pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "48 sites drawn against the target of 36 (1.25 times sg13g2_dfrbp_1's 29); "
    "on the pending list as plan:layout:width:dotgen_ncdff_1")),
    "dotgen_gdlhq_1": pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "32 sites drawn against the target of 21 (1.25 times sg13g2_dlhq_1's 17); "
        "on the pending list as plan:layout:width:dotgen_gdlhq_1")),
    "dotgen_ncdffr_1": pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "66 sites drawn against the target of 33 (1.25 times sg13g2_dfrbpq_1's 27); "
        "on the pending list as plan:layout:width:dotgen_ncdffr_1"))}


def kit_lef():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    assert path.is_file(), f"{path} missing"
    return path.read_text()


def lef_size(text, kind, name):
    """SIZE of a SITE or MACRO in a LEF text, in um."""
    block = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    assert block, f"the kit's LEF has no {kind} {name}"
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.MULTILINE)
    assert size, f"{kind} {name} of the kit's LEF has no SIZE"
    return float(size.group(1)), float(size.group(2))


def boundary(name):
    """Width and height in um of the drawn prBoundary."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} missing: run make first"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    region = db.Region(cell.begin_shapes_rec(layout.layer(*rule_table.load().layer("prBoundary"))))
    assert not region.is_empty(), f"{name} has no prBoundary"
    box = region.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def width_miss(name, sites, kit_sites):
    """The miss of a cell of sites against 1.25 times its counterpart's kit_sites, or None."""
    target = int(WIDTH_TARGET * kit_sites + 1e-9)
    if sites > target:
        return f"{name} is {sites} sites wide against the target of {target}"
    return None


@pytest.fixture(scope="module")
def site():
    return lef_size(kit_lef(), "SITE", "CoreSite")


@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_on_the_kit_site(name, site):
    width, height = boundary(name)
    sites = width / site[0]
    print(f"{name}: {width:.3f} x {height:.3f} um drawn, {sites:.3f} sites of {site[0]} um")
    assert height == pytest.approx(site[1], abs=1e-4)
    assert sites == pytest.approx(round(sites), abs=1e-4)


@pytest.mark.parametrize("name", [pytest.param(n, marks=WIDTH_MISSES[n]) if n in WIDTH_MISSES
                                  else n for n in CELLS])
def test_width_target(name, site):
    assert name in COUNTERPARTS, f"{name} has no kit counterpart in COUNTERPARTS"
    counterpart = COUNTERPARTS[name]
    kit_sites = round(lef_size(kit_lef(), "MACRO", counterpart)[0] / site[0])
    sites = round(boundary(name)[0] / site[0])
    print(f"{name}: {sites} sites against {WIDTH_TARGET} times {counterpart}'s {kit_sites}")
    miss = width_miss(name, sites, kit_sites)
    assert miss is None, miss


# the check's own steps
@pytest.mark.parametrize("sites, kit_sites, missed", [
    (36, 29, False), (37, 29, True), (35, 28, False), (36, 28, True)])
def test_width_miss_limit(sites, kit_sites, missed):
    assert (width_miss("cell", sites, kit_sites) is not None) == missed


LEF = """SITE  CoreSite
    SIZE        0.48 BY 3.78 ;
END  CoreSite
MACRO cell_a
  SIZE 13.92 BY 3.78 ;
END cell_a
MACRO cell_b
  SIZE thirteen BY 3.78 ;
END cell_b
"""


def test_lef_size():
    assert lef_size(LEF, "SITE", "CoreSite") == (0.48, 3.78)
    assert lef_size(LEF, "MACRO", "cell_a") == (13.92, 3.78)


@pytest.mark.parametrize("name", ["cell_b", "cell_c", "cell"])
def test_lef_size_garbled_or_missing(name):
    with pytest.raises(AssertionError):
        lef_size(LEF, "MACRO", name)
