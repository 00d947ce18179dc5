"""Committed views untouched by make."""

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ("cdl", "lef", "lib", "verilog", "doc")


def snapshot(root, folders=COMMITTED):
    """Hash every entry under the folders, keyed by its path from root."""
    entries = {}
    for name in folders:
        top = Path(root) / name
        if not (top.exists() or top.is_symlink()):
            continue
        for path in [top, *sorted(top.rglob("*"))]:
            key = path.relative_to(root).as_posix()
            if path.is_symlink():
                entries[key] = "link " + os.readlink(path)
            elif path.is_dir():
                entries[key + "/"] = "folder"
            else:
                entries[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return entries


def differences(before, after):
    """List what was added, changed or removed between two snapshots."""
    found = []
    for key in sorted(before.keys() | after.keys()):
        if key not in before:
            found.append(f"added {key}")
        elif key not in after:
            found.append(f"removed {key}")
        elif before[key] != after[key]:
            found.append(f"changed {key}")
    return found


def project_files():
    """Tracked files, and the untracked ones git does not ignore."""
    listed = subprocess.run(
        ["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
        cwd=ROOT, capture_output=True, check=True, stdin=subprocess.DEVNULL,
    ).stdout.decode()
    names = sorted({name for name in listed.split("\0") if name})
    return [name for name in names if (ROOT / name).is_file()]


def copy_project(dest):
    for name in project_files():
        target = dest / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target, follow_symlinks=False)


# Snapshot helper

def tree(root):
    (root / "cdl").mkdir(parents=True)
    (root / "cdl" / "a.cdl").write_text("* a\n")
    (root / "doc" / "datasheets").mkdir(parents=True)
    (root / "doc" / "datasheets" / "a.md").write_text("# a\n")
    (root / "other.txt").write_text("not watched\n")


def test_snapshot_unchanged_tree(tmp_path):
    tree(tmp_path)
    before = snapshot(tmp_path)
    (tmp_path / "other.txt").write_text("changed outside the folders\n")
    assert differences(before, snapshot(tmp_path)) == []


def test_snapshot_sees_changes(tmp_path):
    tree(tmp_path)
    before = snapshot(tmp_path)
    (tmp_path / "cdl" / "a.cdl").write_text("* a, rewritten\n")
    (tmp_path / "doc" / "datasheets" / "a.md").unlink()
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "dotgen.lef").write_text("VERSION 5.8 ;\n")
    assert differences(before, snapshot(tmp_path)) == [
        "changed cdl/a.cdl",
        "removed doc/datasheets/a.md",
        "added lef/",
        "added lef/dotgen.lef",
    ]


# Whole build in a copy

def test_make_leaves_committed_folders(tmp_path):
    copy = tmp_path / "dotgen"
    copy.mkdir()
    copy_project(copy)
    assert (copy / "Makefile").is_file()
    assert not (copy / "build").exists()
    before = snapshot(copy)

    # A make of our own, not the caller's
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    result = subprocess.run(
        ["make", f"PYTHON={sys.executable}"],
        cwd=copy, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    assert result.returncode == 0, "make failed:\n" + result.stdout[-4000:]

    assert differences(before, snapshot(copy)) == []
    assert (copy / "build").is_dir()
