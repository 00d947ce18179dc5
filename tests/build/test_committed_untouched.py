# Committed views untouched by the build

from dotgen.snapshot import SNAPSHOT, differences, read, snapshot


def test_build_leaves_committed_folders():
    # make hashed the committed folders before it built, in this same tree
    before = read(SNAPSHOT)
    found = differences(before, snapshot())
    print(f"{len(before)} entries hashed before the build; {len(found)} differ")
    assert found == []
