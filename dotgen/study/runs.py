# Runs of a study bench under signoff

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT, ngspice
from dotgen.study import StudyError, drawn_cells, run_corner, run_folder

# cells that the benches run, one name a line: every drawn cell after
# `make`, the one patched cell after `make cell`
CELL_LIST = ROOT / "build" / "study" / "cells"


def write_cell_list(names, path=CELL_LIST, cells_toml=None):
    """Write the cells that the benches run; every drawn cell when names is empty."""
    drawn = [cell.name for cell in drawn_cells(cells_toml)]
    names = list(names) or drawn
    unknown = [name for name in names if name not in drawn]
    if unknown:
        raise StudyError(f"not a drawn cell: {' '.join(unknown)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name}\n" for name in names))
    return path


def listed_cells(path=CELL_LIST, cells_toml=None):
    """The drawn cells named in the cell list, in its order; StudyError for a
    missing or empty list, a name listed twice or a cell that is not drawn."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"cell list missing: {path} (run make)")
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not names:
        raise StudyError(f"{path}: no cell listed")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StudyError(f"{path}: listed twice: {' '.join(twice)}")
    drawn = {cell.name: cell for cell in drawn_cells(cells_toml)}
    unknown = [name for name in names if name not in drawn]
    if unknown:
        raise StudyError(f"{path}: not a drawn cell: {' '.join(unknown)}")
    return [drawn[name] for name in names]


@dataclass(frozen=True)
class Setting:
    """What signoff gives a command: its run folder and corner, the header
    of models, temperature, VDD and seed, and the extracted cells."""
    folder: Path
    corner: str
    header: Path
    netlist: Path


def signoff_setting():
    header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST"))
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise StudyError(f"{name} is not set to a file")
    return Setting(run_folder(), run_corner(), Path(header), Path(netlist))


@dataclass(frozen=True)
class Job:
    """One ngspice run of a bench: its folder name and its deck, whose first
    line is the title."""
    name: str
    deck: str


def with_includes(deck, setting):
    """The deck with signoff's header and cells included after its title."""
    title, _, body = deck.partition("\n")
    return (f"{title}\n\n* models, corner and extracted cells from signoff\n"
            f'.include "{setting.header}"\n.include "{setting.netlist}"\n\n{body}')


def run_jobs(bench, setting, jobs, workers=None, include=True):
    """Run every job in a folder of its own under the run folder, in
    parallel, and return {job name: ngspice.Run}; StudyError on the first
    failure, after the runs already started have finished. A deck that
    sets its own models and conditions is run without signoff's files."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names) or not jobs:
        raise StudyError(f"{bench}: the runs need names of their own: {' '.join(names)}")
    workers = workers or len(os.sched_getaffinity(0))
    kit = ngspice.kit_root()
    start = time.monotonic()
    ngspice.say(f"{bench}: {len(jobs)} runs at {setting.corner} on {min(workers, len(jobs))} "
                f"workers")

    def one(job):
        deck = with_includes(job.deck, setting) if include else job.deck
        return ngspice.run(setting.folder / job.name, deck, f"{bench} {job.name}", kit)

    results = {}
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = {job.name: pool.submit(one, job) for job in jobs}
        try:
            for name, future in futures.items():
                results[name] = future.result()
        except ngspice.BenchError as error:
            for future in futures.values():
                future.cancel()
            raise StudyError(str(error)) from None
    cpu = sum(run.cpu for run in results.values())
    ngspice.say(f"{bench}: {len(jobs)} runs at {setting.corner}, wall "
                f"{time.monotonic() - start:.1f} s, CPU {cpu:.1f} s")
    for name, run in results.items():
        print(f"run {name}: CPU {run.cpu:.1f} s, wall {run.wall:.1f} s")
    return results
