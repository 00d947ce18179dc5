# Patched circuit description, rebuilt

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from dotgen import ROOT
from dotgen.rules import load

CELL = "dotgen_ncdff_1"
PATCH = ROOT / "tests" / "cases" / "faults" / "join_cmp_source_drain.patch"
TOOLS = ("git", "patch", "make")
LAYERS = ("Metal1", "Cont")

# the tests share one patched copy, so they keep to one worker
pytestmark = pytest.mark.xdist_group("patched_description")


def run(args, cwd):
    print(f"  $ {' '.join(str(a) for a in args)}")
    done = subprocess.run([str(a) for a in args], cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    for line in output.splitlines()[-8:]:
        print(f"    {line}")
    return done.returncode, output


def must(args, cwd):
    code, output = run(args, cwd)
    assert code == 0, f"{' '.join(str(a) for a in args)} exited {code}:\n{output}"
    return output


def copy_project(dest):
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, check=True, stdin=subprocess.DEVNULL)
    names = sorted({n for n in listed.stdout.decode().split("\0") if n})
    copied = 0
    for name in names:
        source = ROOT / name
        if not source.is_file():
            continue
        target = dest / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
        copied += 1
    return copied


def build_cell(copy):
    must(["make", "cell", f"CELL={CELL}", f"PYTHON={sys.executable}"], copy)
    cdl = (copy / "build" / "cdl" / f"{CELL}.cdl").read_text()
    gds = (copy / "build" / "gds" / f"{CELL}.gds").read_bytes()
    return cdl, gds


def device_line(cdl, name):
    lines = [line.split() for line in cdl.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} is listed {len(lines)} times"
    return lines[0]


def regions(gds_bytes, folder, label):
    path = folder / f"{label}.gds"
    path.write_bytes(gds_bytes)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    assert top is not None, f"{label} GDS has no cell {CELL}"
    table = load()
    found = {}
    for name in LAYERS:
        number, datatype = table.layer(name)
        index = layout.find_layer(number, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        found[name].merge()
    return found


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"
    assert PATCH.is_file(), f"{PATCH} is missing"
    copy = tmp_path_factory.mktemp("project")
    print(f"\ncopied {copy_project(copy)} files to {copy}")

    # build the unpatched cell
    print("unpatched build")
    before_cdl, before_gds = build_cell(copy)

    # plant the joined source and drain
    print(f"applying {PATCH.name}")
    output = must(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", PATCH], copy)
    assert not re.search(r"fuzz|offset|reject", output, re.IGNORECASE), output

    # build the patched cell
    print("patched build")
    after_cdl, after_gds = build_cell(copy)
    return {"copy": copy, "cdl": (before_cdl, after_cdl), "gds": (before_gds, after_gds),
            "folder": tmp_path_factory.mktemp("gds")}


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert first.lower().startswith("deliberate test bug")


def test_cdl_changed(results):
    before, after = results["cdl"]
    old, new = device_line(before, "MP_cmp"), device_line(after, "MP_cmp")
    print(f"MP_cmp before: {' '.join(old[:5])}")
    print(f"MP_cmp after:  {' '.join(new[:5])}")
    assert old[1:4] == ["ckgb", "compb", "pu"]
    assert new[1:4] == ["ckgb", "compb", "ckgb"]
    assert device_line(after, "MP_ck")[1] == "ckgb"
    assert " pu " not in after


def test_gds_changed(results):
    before, after = results["gds"]
    old = regions(before, results["folder"], "before")
    new = regions(after, results["folder"], "after")
    changed = []
    for name in LAYERS:
        difference = old[name] ^ new[name]
        print(f"{name}: {old[name].count()} shapes before, {new[name].count()} after, "
              f"{difference.area() / 1e6:.4f} um2 differ")
        assert not old[name].is_empty(), f"no {name} shapes before the patch"
        if not difference.is_empty():
            changed.append(name)
    assert changed, "the patch left Metal1 and Cont unchanged"
