# Rule table tests

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from dotgen import ROOT
from dotgen.rules import REQUIRED, RuleError, compare_with_kit, load

TABLE = ROOT / "rules" / "sg13g2.toml"
CASES = ROOT / "tests" / "cases" / "rules"
CELL = "sg13g2_inv_1"
TOLERANCE = 1e-9


def kit_file(relative):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def variant(tmp_path, old, new, name="variant.toml"):
    text = TABLE.read_text()
    assert text.count(old) == 1, f"{old!r} must occur exactly once in {TABLE}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def expect_error(path, *words, pdk_root=None):
    with pytest.raises(RuleError) as caught:
        load(path, pdk_root=pdk_root)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# load the table

def test_table_loads():
    rules = load()
    print(f"loaded {TABLE.name}: kit {rules.kit}, grid {rules.grid}")
    assert rules.kit == "ihp-sg13g2"
    assert rules.grid == 0.005
    assert rules.rule("Gat_a") == 0.13
    assert rules.layer("prBoundary") == (189, 4)
    assert rules.row("height") == 3.78
    assert rules.row("pin") == (8, 2)
    assert rules.drawing("nmos_finger_max") == 0.61
    assert rules.drawing("pmos_row_width") == 0.30
    for name in REQUIRED["rules"]:
        assert isinstance(rules.rule(name), float)
    with pytest.raises(RuleError):
        rules.rule("Gat_z")


# rules against the kit's DRC deck

def test_rules_equal_kit_deck():
    rules = load()
    mismatches = compare_with_kit(rules)
    print(f"compared {len(rules.rule_names())} rules with the kit's DRC rule file: {len(mismatches)} differ")
    assert mismatches == []


@pytest.mark.parametrize("value", ["0.125", "0.135"])
def test_compare_catches_wrong_rule(tmp_path, value):
    path = variant(tmp_path, "Gat_a = 0.13 ", f"Gat_a = {value} ")
    mismatches = compare_with_kit(load(path))
    print(f"Gat_a = {value}: {mismatches}")
    assert mismatches == [("Gat_a", float(value), 0.13)]


def test_compare_catches_rule_missing_from_kit(tmp_path):
    path = variant(tmp_path, "pSD_d1 = 0.03 ", "pSD_d1 = 0.03\nGat_z = 0.13 ")
    mismatches = compare_with_kit(load(path))
    print(f"rule unknown to the kit: {mismatches}")
    assert mismatches == [("Gat_z", 0.13, None)]


def test_compare_fails_without_deck(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    rules = load(TABLE, pdk_root=tmp_path)
    with pytest.raises(RuleError, match="missing"):
        compare_with_kit(rules)
    print("missing DRC rule file refused")


def test_compare_fails_on_garbled_deck(tmp_path):
    deck = tmp_path / "ihp-sg13g2" / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    deck.parent.mkdir(parents=True)
    deck.write_text('{"drc_rules": {"Gat_a": 0.13,')
    rules = load(TABLE, pdk_root=tmp_path)
    with pytest.raises(RuleError, match="cannot read"):
        compare_with_kit(rules)
    deck.write_text('{"other": {}}')
    with pytest.raises(RuleError, match="no drc_rules"):
        compare_with_kit(rules)
    print("garbled DRC rule file refused")


# row values measured again from the kit

def dbu_box(box):
    return box.left, box.bottom, box.right, box.top


def lef_size(text, start, end):
    block = re.search(rf"^\s*{start}\b(.*?)^\s*END\s+{end}\b", text, re.S | re.M)
    assert block, f"{start} not found in the LEF"
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1))
    assert size, f"{start} has no SIZE in the LEF"
    return float(size.group(1)), float(size.group(2))


@pytest.fixture(scope="module")
def measured():
    layout = db.Layout()
    layout.read(str(kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")))
    cell = layout.cell(CELL)
    assert cell is not None, f"{CELL} not in the kit's GDS"
    dbu = layout.dbu
    rules = load()

    def region(name):
        layer, datatype = rules.layer(name)
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"{CELL} has no {name} {layer}/{datatype}"
        shapes = db.Region(cell.begin_shapes_rec(index))
        assert not shapes.is_empty(), f"{CELL} has no {name} shapes"
        return shapes.merged()

    def um(value):
        return round(value * dbu, 6)

    # boundary and width
    boundary = list(region("prBoundary").each())
    assert len(boundary) == 1, f"{CELL} must have one prBoundary shape"
    left, bottom, right, top = dbu_box(boundary[0].bbox())
    assert (left, bottom) == (0, 0)
    width, height = right, top
    values = {"height": um(height), "width": um(width)}

    # rails, the Metal1 that spans the cell
    metal = region("Metal1")
    rails = metal.sized(-(width // 2 - 1), 0, 2)
    rail_boxes = sorted(dbu_box(p.bbox()) for p in rails.each())
    assert len(rail_boxes) == 2, f"{CELL} must have two Metal1 rails, found {rail_boxes}"
    for _, low, _, high in rail_boxes:
        assert (low + high) in (0, 2 * height), "rails must be centred on the row edges"
    values["rail_width"] = um(rail_boxes[0][3] - rail_boxes[0][1])
    assert rail_boxes[1][3] - rail_boxes[1][1] == rail_boxes[0][3] - rail_boxes[0][1]

    # well taps, the Activ that spans the cell
    taps = sorted(dbu_box(p.bbox()) for p in region("Activ").each()
                  if dbu_box(p.bbox())[0] <= 0 and dbu_box(p.bbox())[2] >= width)
    assert len(taps) == 2, f"{CELL} must have two tap Activ strips, found {taps}"
    halves = [(high - low) / 2 for _, low, _, high in taps]
    assert (taps[0][1] + taps[0][3], taps[1][1] + taps[1][3]) == (0, 2 * height)
    assert halves[0] == halves[1]
    values["tap_activ_half"] = um(halves[0])

    # tap contacts under VSS
    lower_tap = db.Region(db.Box(*taps[0]))
    contacts = region("Cont") & lower_tap
    centres = sorted({p.bbox().center().x for p in contacts.each()})
    assert len(centres) >= 2, f"{CELL} must have at least two tap contacts, found {centres}"
    pitches = {b - a for a, b in zip(centres, centres[1:])}
    assert len(pitches) == 1, f"tap contacts must be evenly spaced, found {centres}"
    values["tap_pitch"] = um(pitches.pop())
    values["tap_first"] = um(centres[0])

    # NWell
    nwell = region("NWell").bbox()
    assert -nwell.left == nwell.right - width, "NWell must reach equally past both sides"
    values["nwell_outside"] = um(-nwell.left)
    values["nwell_top"] = um(nwell.top)

    # pSD, the ptap strip and the upper device area
    psd = sorted(dbu_box(p.bbox()) for p in region("pSD").each())
    assert len(psd) == 2, f"{CELL} must have two pSD shapes, found {psd}"
    outside = {-b[0] for b in psd} | {b[2] - width for b in psd}
    assert len(outside) == 1, f"pSD must reach equally past both sides, found {psd}"
    values["psd_outside"] = um(outside.pop())
    tap_psd, device_psd = psd
    assert tap_psd[1] == -tap_psd[3], "pSD over the ptap must be centred on y = 0"
    values["psd_tap_half"] = um(tap_psd[3])
    values["psd_top"] = um(device_psd[3])

    # pins and labels
    pin_index = layout.find_layer(*rules.row("pin"))
    text_index = layout.find_layer(*rules.layer("Metal1_text"))
    assert pin_index is not None and text_index is not None, f"{CELL} has no pin or label layer"
    values["pin_shapes"] = cell.shapes(pin_index).size()
    values["labels"] = sorted(s.text_string for s in cell.shapes(text_index).each() if s.is_text())

    print(f"measured {CELL}: " + ", ".join(f"{k} {v}" for k, v in values.items()))
    return values


ROW_MEASURED = ("height", "rail_width", "tap_activ_half", "tap_pitch", "tap_first",
                "nwell_outside", "nwell_top", "psd_outside", "psd_tap_half", "psd_top")


def row_mismatches(rules, measured):
    return [(name, rules.row(name), measured[name]) for name in ROW_MEASURED
            if abs(rules.row(name) - measured[name]) > TOLERANCE]


def test_row_values_match_kit(measured):
    rules = load()
    for name in ROW_MEASURED:
        print(f"  {name}: table {rules.row(name)}, kit {measured[name]}")
    assert row_mismatches(rules, measured) == []


@pytest.mark.parametrize("value", ["0.435", "0.445"])
def test_row_comparison_catches_wrong_value(tmp_path, measured, value):
    rules = load(variant(tmp_path, "value = 0.44\n", f"value = {value}\n"))
    mismatches = row_mismatches(rules, measured)
    print(f"rail_width = {value}: {mismatches}")
    assert mismatches == [("rail_width", float(value), 0.44)]


def test_site_and_cell_size_match_lef(measured):
    rules = load()
    cells = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    site_width, site_height = lef_size(cells, r"SITE\s+CoreSite", "CoreSite")
    cell_width, cell_height = lef_size(cells, rf"MACRO\s+{CELL}", CELL)
    print(f"CoreSite {site_width} x {site_height}, {CELL} {cell_width} x {cell_height}")
    assert abs(rules.row("site") - site_width) < TOLERANCE
    assert abs(rules.row("height") - site_height) < TOLERANCE
    assert abs(rules.row("height") - cell_height) < TOLERANCE
    assert abs(measured["width"] - cell_width) < TOLERANCE
    sites = cell_width / site_width
    assert abs(sites - round(sites)) < TOLERANCE


def test_grid_matches_tech_lef():
    tech = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+([\d.]+)\s*;", tech, re.M)
    assert grid, "sg13g2_tech.lef has no MANUFACTURINGGRID"
    print(f"manufacturing grid {grid.group(1)}")
    assert abs(load().grid - float(grid.group(1))) < TOLERANCE


def test_pins_and_boundary_layers(measured):
    rules = load()
    print(f"pin layer {rules.row('pin')}: {measured['pin_shapes']} shapes, labels {measured['labels']}")
    assert rules.row("boundary") == rules.layer("prBoundary")
    assert rules.row("pin") == rules.layer("Metal1_pin")
    assert measured["pin_shapes"] > 0
    assert {"VDD", "VSS"} <= set(measured["labels"])


# errors

def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.toml", "not found")


def test_garbled_toml():
    expect_error(CASES / "garbled.toml", "not valid TOML")


def test_missing_section():
    expect_error(CASES / "no_sections.toml", "[rules]", "missing")


@pytest.mark.parametrize("old, new, words", [
    ("Cnt_f = 0.11 ", "", ("[rules] Cnt_f", "missing")),
    ("prBoundary = [189, 4]\n", "", ("[layers] prBoundary", "missing")),
    ("nmos_finger_max = 0.61 ", "", ("[drawing] nmos_finger_max", "missing")),
    ("[row.psd_top]\nvalue = 3.60\n", "[row.psd_top]\n", ("[row.psd_top] value", "missing")),
])
def test_missing_value(tmp_path, old, new, words):
    expect_error(variant(tmp_path, old, new), *words)


def test_missing_row(tmp_path):
    old = '[row.psd_top]\nvalue = 3.60\nsource = "sg13g2_inv_1: pSD 14/0 top edge of the upper device area"\n'
    expect_error(variant(tmp_path, old, ""), "[row] psd_top", "missing")


@pytest.mark.parametrize("old, new, words", [
    ("Gat_a = 0.13 ", 'Gat_a = "0.13" ', ("[rules] Gat_a", "number")),
    ("Gat_b = 0.18 ", "Gat_b = -0.18 ", ("[rules] Gat_b", "negative")),
    ("nmos_row_width = 0.30 ", "nmos_row_width = true ", ("[drawing] nmos_row_width", "number")),
    ("value = 3.78\n", "value = -3.78\n", ("[row.height] value", "negative")),
    ("Cont = [6, 0]", 'Cont = ["6", 0]', ("[layers] Cont", "pair")),
    ("Activ = [1, 0]", "Activ = [1]", ("[layers] Activ", "pair")),
    ("value = [8, 2]", "value = 8.2", ("[row.pin] value", "pair")),
])
def test_wrong_type(tmp_path, old, new, words):
    expect_error(variant(tmp_path, old, new), *words)


@pytest.mark.parametrize("old, new, words", [
    ("Gat_a = 0.13 ", "Gat_a = 0.132 ", ("[rules] Gat_a", "grid")),
    ("pmos_top = 3.30 ", "pmos_top = 3.301 ", ("[drawing] pmos_top", "grid")),
    ("value = 0.44\n", "value = 0.442\n", ("[row.rail_width] value", "grid")),
])
def test_off_grid(tmp_path, old, new, words):
    expect_error(variant(tmp_path, old, new), *words)


def test_area_not_held_to_grid():
    rules = load()
    print(f"Act_d {rules.rule('Act_d')} um2 accepted off the length grid")
    assert rules.rule("Act_d") == 0.122


def test_row_without_source(tmp_path):
    old = 'source = "sg13g2_inv_1: NWell 31/0 top edge"\n'
    expect_error(variant(tmp_path, old, ""), "[row.nwell_top] source", "missing")


def test_unknown_kit(tmp_path):
    path = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    expect_error(path, "'nokit'", "PDK_ROOT")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    expect_error(TABLE, "PDK_ROOT", "not set")
