# Snapshot of the committed views

import pytest

from dotgen.snapshot import differences, read, snapshot, write


def tree(root):
    (root / "cdl").mkdir(parents=True)
    (root / "cdl" / "a.cdl").write_text("* a\n")
    (root / "doc" / "datasheets").mkdir(parents=True)
    (root / "doc" / "datasheets" / "a.md").write_text("# a\n")
    (root / "other.txt").write_text("not watched\n")


def test_unchanged_tree(tmp_path):
    tree(tmp_path)
    before = snapshot(tmp_path)
    (tmp_path / "other.txt").write_text("changed outside the folders\n")
    assert differences(before, snapshot(tmp_path)) == []


def test_changes_seen(tmp_path):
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


def test_written_and_read(tmp_path):
    tree(tmp_path)
    path = tmp_path / "build" / "snapshot.json"
    assert write(path, tmp_path) == 5
    assert read(path) == snapshot(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("{not json", "not a snapshot"),
    ("{}", "not a snapshot of paths"),
    ('{"cdl/a.cdl": 3}', "not a snapshot of paths"),
    ('["cdl/a.cdl"]', "not a snapshot of paths"),
])
def test_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "snapshot.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read(path)
