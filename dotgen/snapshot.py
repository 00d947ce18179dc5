# Snapshot of the committed views

import argparse
import hashlib
import json
import os
import sys
from pathlib import Path

from dotgen import ROOT

COMMITTED = ("cdl", "lef", "lib", "verilog", "doc")
SNAPSHOT = ROOT / "build" / "committed_views.json"


def snapshot(root=ROOT, folders=COMMITTED):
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
    """What was added, changed or removed between two snapshots."""
    found = []
    for key in sorted(before.keys() | after.keys()):
        if key not in before:
            found.append(f"added {key}")
        elif key not in after:
            found.append(f"removed {key}")
        elif before[key] != after[key]:
            found.append(f"changed {key}")
    return found


def write(path=SNAPSHOT, root=ROOT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    entries = snapshot(root)
    path.write_text(json.dumps(entries, indent=0, sort_keys=True) + "\n")
    return len(entries)


def read(path=SNAPSHOT):
    """A written snapshot; ValueError for a missing or garbled file."""
    path = Path(path)
    try:
        entries = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror}); run make") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a snapshot ({error})") from None
    if not isinstance(entries, dict) or not entries or not all(
            isinstance(k, str) and isinstance(v, str) for k, v in entries.items()):
        raise ValueError(f"{path}: not a snapshot of paths and hashes")
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.snapshot",
                                     description="hash the committed views before a build")
    parser.add_argument("path", nargs="?", default=str(SNAPSHOT))
    args = parser.parse_args(argv)
    count = write(args.path)
    print(f"wrote {args.path}: {count} entries of {', '.join(COMMITTED)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
