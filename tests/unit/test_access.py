# Pin access check tests

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dotgen import ROOT
from dotgen import access
from dotgen.access import AccessError, check, failures, worst
from dotgen.rules import load

TABLE = ROOT / "rules" / "sg13g2.toml"
NAME = "access_one_1"
WIDTH = 2.88
LAYERS = {"boundary": (189, 4), "metal": (8, 0), "pin": (8, 2), "text": (8, 25),
          "activ": (1, 0), "poly": (5, 0), "cont": (6, 0)}
RAILS = [(0, -0.22, WIDTH, 0.22), (0, 3.56, WIDTH, 4.00)]
RAIL_LABELS = [("VSS", 1.44, 0.0), ("VDD", 1.44, 3.78)]

# A D pin strip whose cut centres span 168 grid columns, exactly two Metal2
# pitches of 84 columns, so it has two landings at every offset. One column
# more gives three at some offsets.
STRIP = (1.00, 1.80, 1.835, 1.96)
LONGER = (1.00, 1.80, 1.84, 1.96)


@pytest.fixture(scope="module")
def rules():
    return load()


def cell(pins=(), metal=(), text=None, **layers):
    """A 6-site cell with rails; pins are (name, box) drawn on Metal1 and its pin layer."""
    spec = {"boundary": [(0, 0, WIDTH, 3.78)],
            "metal": RAILS + [box for _, box in pins] + list(metal),
            "pin": RAILS + [box for _, box in pins],
            "text": RAIL_LABELS + [(name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for name, box in pins]}
    if text is not None:
        spec["text"] = RAIL_LABELS + list(text)
    for key, boxes in layers.items():
        spec[key] = list(boxes)
    return spec


def draw(path, spec, name=NAME):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for key, boxes in spec.items():
        if key == "text":
            continue
        shapes = top.shapes(layout.layer(*LAYERS[key]))
        for box in boxes:
            shapes.insert(db.DBox(*box))
    texts = top.shapes(layout.layer(*LAYERS["text"]))
    for string, x, y in spec["text"]:
        texts.insert(db.DText(string, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def run(tmp_path, spec, rules, ports=None):
    results = check(draw(tmp_path / "cell.gds", spec), NAME, rules, ports)
    for result in results.values():
        print(" ", result.line())
    return results


def landings(tmp_path, spec, rules, pin="D"):
    return run(tmp_path, spec, rules)[pin].landings


# rule values

def test_pads_from_rules(rules):
    print("the Via1 pads are the cut with V1_c1 on two sides and V1_c on the other two")
    assert [tuple(round(v, 6) for v in pad) for pad in access.pads(rules)] == [(0.29, 0.21), (0.21, 0.29)]


def variant(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, f"{old!r} must occur exactly once in {TABLE}"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return load(path)


@pytest.mark.parametrize("old,new", [("value = 0.29\n", "value = 0.295\n"), ("value = 0.21\n", "value = 0.205\n")])
def test_pad_disagreeing_with_rules(tmp_path, old, new):
    print(f"a Via1 pad of {new.split()[-1]} um that V1_a, V1_c and V1_c1 do not give is refused")
    with pytest.raises(AccessError, match=r"is not the pad"):
        access.pads(variant(tmp_path, old, new))


def platform_file(relative):
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / relative


def test_metal2_pitch_matches_platform(rules):
    text = platform_file("make_tracks.tcl").read_text()
    found = re.search(r"^make_tracks\s+Metal2\s+.*-x_pitch\s+([\d.]+)", text, re.M)
    assert found, "make_tracks.tcl has no Metal2 x pitch"
    print(f"make_tracks.tcl Metal2 x pitch {found.group(1)}, table {rules.row('metal2_pitch')}")
    assert abs(float(found.group(1)) - rules.row("metal2_pitch")) < 1e-9


@pytest.mark.parametrize("via,size", [("Via1_XX", ("via1_pad_length", "via1_pad_width")),
                                      ("Via1_YY", ("via1_pad_width", "via1_pad_length"))])
def test_pad_matches_platform(rules, via, size):
    text = platform_file("lef/sg13g2_tech.lef").read_text()
    block = re.search(rf"^Via\s+{via}\s+DEFAULT(.*?)^\s*END\s+{via}\b", text, re.S | re.M)
    assert block, f"sg13g2_tech.lef has no {via}"
    rect = re.search(r"LAYER\s+Metal1\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", block.group(1))
    assert rect, f"{via} has no Metal1 rectangle"
    left, bottom, right, top = (float(v) for v in rect.groups())
    print(f"{via} Metal1 pad {right - left:.3f} x {top - bottom:.3f}")
    assert abs((right - left) - rules.row(size[0])) < 1e-9
    assert abs((top - bottom) - rules.row(size[1])) < 1e-9


@pytest.mark.parametrize("gap_x,need", [(0, 180), (108, 144), (179, 19), (180, 0), (200, 0)])
def test_gap_needed(gap_x, need):
    print(f"a pad {gap_x} nm to the side of a shape needs {need} nm above it")
    assert access._gap_needed(gap_x, 180) == need


# landings on one pin

@pytest.mark.parametrize("right,expected", [(1.835, 2), (1.83, 1)])
def test_pin_length(tmp_path, rules, right, expected):
    print(f"a free D strip to x {right}: {expected} landings at worst")
    results = run(tmp_path, cell([("D", (1.00, 1.80, right, 1.96))]), rules)
    assert results["D"].landings == expected
    if expected == 2:
        assert set(results["D"].counts.values()) == {2}
    assert failures(results) == ([] if expected >= 2 else
                                 [f"D has 1 landings (offset {results['D'].offset:.3f} um, "
                                  f"orientation {results['D'].orientation})"])


def test_worst_offset_is_reported(tmp_path, rules):
    print("the reported offset and orientation give the reported count, and other offsets give more")
    result = run(tmp_path, cell([("D", LONGER)]), rules)["D"]
    assert result.counts[(result.orientation, result.offset)] == result.landings == 2
    assert max(result.counts.values()) == 3
    assert len(result.counts) == 2 * 84


def test_mirrored_counts(tmp_path, rules):
    print("FN counts are the N counts of the mirrored offsets, and differ from N at some offsets")
    result = run(tmp_path, cell([("D", LONGER)]), rules)["D"]
    width, pitch, grid = 576, 84, 0.005
    for (orientation, offset), count in result.counts.items():
        if orientation == "FN":
            mirrored = (width - round(offset / grid)) % pitch
            assert count == result.counts[("N", round(mirrored * grid, 6))]
    assert result.counts[("N", 0.16)] == 3 and result.counts[("FN", 0.16)] == 2


@pytest.mark.parametrize("bottom,expected", [(2.085, 2), (2.08, 0)])
def test_neighbour_above(tmp_path, rules, bottom, expected):
    print(f"another net's wire at y {bottom} above the D strip: {expected} landings")
    spec = cell([("D", STRIP)], metal=[(0.50, bottom, 2.40, bottom + 0.16)])
    assert landings(tmp_path, spec, rules) == expected


@pytest.mark.parametrize("left,expected", [(2.12, 2), (2.115, 1)])
def test_neighbour_beside(tmp_path, rules, left, expected):
    print(f"another net's wire at x {left} right of the D strip: {expected} landings")
    spec = cell([("D", (1.00, 1.80, 1.935, 1.96))], metal=[(left, 1.00, left + 0.16, 2.80)])
    assert landings(tmp_path, spec, rules) == expected


@pytest.mark.parametrize("corner_y,expected", [(2.049, 2), (2.048, 1)])
def test_neighbour_diagonal(tmp_path, rules, corner_y, expected):
    # Only the Via1_XX pad at y 1.80 fits at x 1.835. Its corner is 0.108 left
    # of and 0.144 below the box at 2.049, exactly M1_b in Euclidean measure.
    print(f"a box diagonally at (2.088, {corner_y}): {expected} landings")
    spec = cell([("D", STRIP)], metal=[(0.50, 1.355, 2.40, 1.515), (2.088, corner_y, 2.60, 2.80)])
    assert landings(tmp_path, spec, rules) == expected


def test_squeezed_pin_has_no_landing(tmp_path, rules):
    print("a 0.16 um strip with other metal 0.195 above and below has no landing")
    spec = cell([("D", STRIP)], metal=[(0.50, 1.445, 2.40, 1.605), (0.50, 2.155, 2.40, 2.315)])
    results = run(tmp_path, spec, rules)
    assert results["D"].landings == 0
    assert failures(results)[0].startswith("D has 0 landings")


@pytest.mark.parametrize("left,expected", [(1.94, 2), (1.945, 1)])
def test_boundary(tmp_path, rules, left, expected):
    # the Via1_YY pad reaches 0.105 past its centre, so 2.775 is the last centre
    print(f"a D strip from {left} to the right edge: {expected} landings")
    assert landings(tmp_path, cell([("D", (left, 1.80, WIDTH, 1.96))]), rules) == expected


# nets

# a second piece of metal, free of neighbours, at the top left of the cell
PIECE = (0.40, 2.70, 1.24, 2.86)
SQUEEZE = [(0.50, 1.445, 2.40, 1.605), (0.50, 2.155, 2.40, 2.315)]


def test_landing_on_net_joined_through_poly(tmp_path, rules):
    print("a squeezed D strip joined through Cont, GatPoly and Cont to a free piece has its landings")
    spec = cell([("D", STRIP)], metal=SQUEEZE + [PIECE],
                poly=[(1.60, 1.73, 1.90, 2.95), (0.97, 2.63, 1.90, 2.93)],
                cont=[(1.67, 1.80, 1.83, 1.96), (1.04, 2.70, 1.20, 2.86)])
    assert landings(tmp_path, spec, rules) == 2


@pytest.mark.parametrize("gate,expected", [(False, 2), (True, 0)])
def test_diffusion_joins_until_a_gate(tmp_path, rules, gate, expected):
    print(f"D joined through Activ {'across a gate' if gate else 'alone'}: {expected} landings")
    spec = cell([("D", STRIP)], metal=SQUEEZE + [PIECE],
                activ=[(1.60, 1.75, 1.90, 2.95), (1.00, 2.65, 1.90, 2.95)],
                cont=[(1.67, 1.80, 1.83, 1.96), (1.04, 2.70, 1.20, 2.86)],
                poly=[(1.40, 2.45, 2.10, 2.58)] if gate else [])
    assert landings(tmp_path, spec, rules) == expected


@pytest.mark.parametrize("left,expected", [(2.12, 2), (2.115, 1)])
def test_same_net_piece_keeps_space(tmp_path, rules, left, expected):
    # The kit's M1_b check does not know nets, so a pad must keep its space
    # from same-net metal that it does not touch. An island of the D net at
    # x left, joined through poly, has another net's bar 0.18 to its right,
    # which leaves it no landing of its own.
    print(f"an island of the D net at x {left}, not touched by the pad: {expected} landings")
    island = (left, 1.80, left + 0.16, 1.96)
    spec = cell([("D", (1.00, 1.80, 1.935, 1.96))], metal=[island, (left + 0.34, 1.00, left + 0.50, 2.80)],
                poly=[(0.93, 1.73, 1.23, 2.40), (0.93, 2.10, left + 0.23, 2.40), (left - 0.07, 1.73, left + 0.23, 2.40)],
                cont=[(1.00, 1.80, 1.16, 1.96), island])
    assert landings(tmp_path, spec, rules) == expected


# the worst pin

@pytest.mark.parametrize("d_right,q_right,least", [
    (1.66, 1.24, "Q"), (1.24, 1.66, "D"),     # 3 and 2 landings, both pass
    (1.66, 0.82, "Q"), (0.82, 1.66, "D"),     # 3 and 1 landings, one fails
])
def test_worst_of_two_pins(tmp_path, rules, d_right, q_right, least):
    spec = cell([("D", (0.40, 1.00, d_right, 1.16)), ("Q", (0.40, 2.40, q_right, 2.56))])
    results = run(tmp_path, spec, rules)
    counts = {pin: result.landings for pin, result in results.items()}
    print(f"D strip to {d_right}, Q strip to {q_right}: {counts}, worst {least}")
    assert worst(results).pin == least
    assert sorted(counts.values())[1] == 3
    failed = failures(results)
    if counts[least] < 2:
        assert len(failed) == 1 and failed[0].startswith(f"{least} has 1 landings")
    else:
        assert failed == []


def test_worst_of_nothing():
    with pytest.raises(AccessError, match="no pins"):
        worst({})


# faulty inputs

def test_missing_file(tmp_path, rules):
    print("a missing layout fails")
    with pytest.raises(AccessError, match=r"access_one_1: layout .*absent.gds is missing"):
        check(tmp_path / "absent.gds", NAME, rules)


def test_garbled_file(tmp_path, rules):
    print("a layout that is not GDS fails")
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    with pytest.raises(AccessError, match=r"cannot be read"):
        check(gds, NAME, rules)


def test_missing_cell(tmp_path, rules):
    print("a layout without the named cell fails")
    gds = draw(tmp_path / "cell.gds", cell([("D", STRIP)]), name="other_1")
    with pytest.raises(AccessError, match=r"access_one_1: layout .* has no cell named access_one_1"):
        check(gds, NAME, rules)


def test_missing_boundary(tmp_path, rules):
    spec = cell([("D", STRIP)])
    spec["boundary"] = []
    with pytest.raises(AccessError, match=r"the boundary .* is not one rectangle"):
        run(tmp_path, spec, rules)


ERRORS = [
    ("pin shape without label", cell([("D", STRIP)], text=[]),
     None, r"access_one_1: the pin shape at \(1, 1.8\) has no label"),
    ("port without pin", cell([("D", STRIP)]),
     ["D", "CLK"], r"access_one_1: port CLK has no labelled pin"),
    ("label of no port", cell([("D", STRIP)]),
     ["CLK"], r"access_one_1: label D names no port of the cell"),
    ("label outside every pin shape", cell([("D", STRIP)], text=[("D", 1.42, 2.20)]),
     None, r"access_one_1: label D at \(1.42, 2.2\) lies outside every pin shape"),
    ("no signal pin", cell(),
     None, r"access_one_1: no signal pin is labelled"),
    ("two labels on one pin shape", cell([("D", STRIP)], text=[("D", 1.2, 1.88), ("Q", 1.6, 1.88)]),
     None, r"access_one_1: the pin shape at \(.*\) carries the labels D and Q"),
]


@pytest.mark.parametrize("spec,ports,message", [e[1:] for e in ERRORS], ids=[e[0] for e in ERRORS])
def test_label_errors(tmp_path, rules, spec, ports, message):
    print(f"refused: {message}")
    with pytest.raises(AccessError, match=message):
        run(tmp_path, spec, rules, ports)


def test_pin_with_no_net(tmp_path, rules):
    print("a pin shape with no Metal1 under it has no net and fails")
    spec = cell([("D", STRIP)])
    spec["metal"].remove(STRIP)
    with pytest.raises(AccessError, match=r"access_one_1: pin D has no Metal1 under it, so it has no net"):
        run(tmp_path, spec, rules)


def test_pin_partly_off_metal(tmp_path, rules):
    spec = cell([("D", STRIP)])
    spec["metal"][spec["metal"].index(STRIP)] = (1.00, 1.80, 1.50, 1.96)
    with pytest.raises(AccessError, match=r"access_one_1: the pin shape of D is not all drawn on Metal1"):
        run(tmp_path, spec, rules)


def test_pin_on_two_nets(tmp_path, rules):
    spec = cell([("D", STRIP), ("D", (0.40, 2.70, 1.24, 2.86))])
    with pytest.raises(AccessError, match=r"access_one_1: the pin shapes of D lie on more than one net"):
        run(tmp_path, spec, rules)


# command line

def test_command_line_pass(tmp_path, capsys):
    gds = draw(tmp_path / f"{NAME}.gds", cell([("D", STRIP), ("Q", (0.40, 2.70, 1.66, 2.86))]))
    assert access.main([str(gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-3:] == ["access D = 2 landings at worst (offset 0.000 um, orientation N)",
                          "access Q = 3 landings at worst (offset 0.000 um, orientation N)",
                          "access: pass"]


def test_command_line_fail(tmp_path, capsys):
    gds = draw(tmp_path / "cell.gds", cell([("D", (1.00, 1.80, 1.83, 1.96))]))
    assert access.main([str(gds), NAME]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-2].startswith("access D = 1 landings at worst")
    assert lines[-1].startswith("access: FAIL: D has 1 landings") and lines[-1].endswith("at least 2 needed")


def test_command_line_missing_file(tmp_path):
    print("python3 -m dotgen.access on a missing file exits non-zero")
    done = subprocess.run([sys.executable, "-m", "dotgen.access", str(tmp_path / "absent.gds")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(done.stdout)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith("access: FAIL: absent: layout")
