# ngspice runner

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELL_FILE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT_FILE = "libs.tech/ngspice/.spiceinit"

# files a run writes, removed before it starts
RUN_FILES = (".spiceinit", "deck.sp", "run.log")

ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|\bfailed!|timestep too small|could not find|"
    r"no simulations run|simulation interrupted|unknown subckt|"
    r"unknown (model|parameter)|singular matrix|no such vector",
    re.IGNORECASE)
ROWS_LINE = re.compile(r"^\s*rows\s*=\s*(\S*)\s*$")


class BenchError(RuntimeError):
    """A run that failed, or output that cannot be read."""


def say(text):
    # one write a line, so that the lines of parallel runs never interleave
    sys.stderr.write(text + "\n")
    sys.stderr.flush()


def kit_root():
    """The kit's folder, with the files that every run reads."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    for part in (MODEL_FILE, STDCELL_FILE, SPICEINIT_FILE):
        if not (root / part).is_file():
            raise BenchError(f"kit file missing: {root / part}")
    return root


def spiceinit(kit):
    """The kit's start-up file with one thread and a fixed seed."""
    return (kit / SPICEINIT_FILE).read_text() + "\nset num_threads=1\nset rndseed=1\n"


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def rows(text, where="run log"):
    """The row count of a wrdata file, from the deck's single 'rows = N' line."""
    found = [match.group(1) for match in map(ROWS_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{where}: no single line 'rows = N'")
    try:
        count = float(found[0])
    except ValueError:
        raise BenchError(f"{where}: garbled line 'rows = {found[0]}'") from None
    if not count >= 1 or count != int(count):
        raise BenchError(f"{where}: 'rows = {found[0]}' is not a count of rows")
    return int(count)


@dataclass(frozen=True)
class Run:
    folder: Path
    log: str
    cpu: float  # s, of ngspice alone
    wall: float  # s

    def rows(self):
        return rows(self.log, str(self.folder / "run.log"))


def run(folder, deck, label, kit=None, files=()):
    """Run deck in folder with one thread; return the Run. BenchError when
    ngspice is missing, exits with an error or prints an error line."""
    kit = kit or kit_root()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in RUN_FILES + tuple(files):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)

    # ngspice reads .spiceinit from the run folder only, in and out of signoff
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    env.update(OMP_NUM_THREADS="1", PDK=KIT, PDK_ROOT=str(kit.parent))
    say(f"{label}: ngspice in {folder}")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    say(f"{label}: ngspice done, wall {wall:.1f} s, CPU {cpu:.1f} s")
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {process.returncode}, "
                         f"see {folder / 'run.log'}")
    found = errors(text)
    if found:
        raise BenchError(f"{label}: ngspice reported: " + " | ".join(found[:5])
                         + f" ({folder / 'run.log'})")
    return Run(folder, text, cpu, wall)
