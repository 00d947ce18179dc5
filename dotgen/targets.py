# Targets of dotgen_ncdff_1 beside sg13g2_dfrbp_1

import argparse
import math
import re
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT

NAME = "targets"
DUT_CELL = "dotgen_ncdff_1"
KIT_CELL = "sg13g2_dfrbp_1"

# short names of the two cells in figure names, the cell under test first
CELLS = {"ncdff_1": DUT_CELL, "dfrbp_1": KIT_CELL}
CORNERS = ("typ", "slow")

# signoff output folders: the last `signoff run`, and the folder that
# `signoff sim signoff/dotgen.toml BENCH` writes
SIGNOFF = ROOT / "build" / "signoff"
LAST_RUN = SIGNOFF / "dotgen"
BENCHES = ("paper_setup_hold", "power")


def sim_folder(bench):
    return SIGNOFF / f"dotgen.sim.{bench}"


def log_path(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner / "command.log"


@dataclass(frozen=True)
class Target:
    name: str
    unit: str
    limit: float
    ratio: bool  # limit on dotgen_ncdff_1 over sg13g2_dfrbp_1, else on the figure itself
    bench: str
    figures: tuple  # figure names with {cell}; the target is the greatest of them
    positive: bool  # a figure at or below 0 is garbled


# The clock-to-Q is flop 2's at the long period of the setup search, with
# sg13g2_buf_2 on CLK and an sg13g2_inv_1 on Q. The toggling flop of the
# power bench has D changing every cycle.
TARGETS = [
    Target("setup_d_rise", "ps", 2.0, True, "paper_setup_hold",
           ("setup_d_rise_{cell}",), False),
    Target("setup_d_fall", "ps", 2.0, True, "paper_setup_hold",
           ("setup_d_fall_{cell}",), False),
    Target("clock_to_q_rise", "ps", 1.5, True, "paper_setup_hold",
           ("clock_to_q_setup_d_rise_{cell}",), True),
    Target("clock_to_q_fall", "ps", 1.5, True, "paper_setup_hold",
           ("clock_to_q_setup_d_fall_{cell}",), True),
    Target("idle_vdd_charge", "fC", 2.0, False, "power",
           ("vdd_charge_{cell}_idle0", "vdd_charge_{cell}_idle1"), True),
    Target("idle_vdd_clk_charge", "fC", 0.1, True, "power",
           ("charge_fc_{cell}_idle0", "charge_fc_{cell}_idle1"), True),
    Target("toggle_vdd_charge", "fC", 1.0, True, "power",
           ("vdd_charge_{cell}_full",), True),
]

NOTE = ("clock-to-Q is flop 2's in paper_setup_hold, through an sg13g2_buf_2 on CLK into an "
        "sg13g2_inv_1 on Q, no longer into 10 fF")


class TargetError(RuntimeError):
    """A log or figure that is missing or cannot be read."""


def figure_names(target, cell):
    return [name.format(cell=cell) for name in target.figures]


def needed(bench, targets=TARGETS):
    """Every figure that the targets read from one bench's log."""
    return [name for target in targets if target.bench == bench
            for cell in CELLS for name in figure_names(target, cell)]


# reading the logs
def read_figures(text, names, where="log"):
    """{name: value} of each name from its single `name = value` line;
    TargetError if a name is missing, printed twice or not a finite number."""
    figures = {}
    for name in names:
        line = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
        found = [match.group(1).strip() for match in map(line.match, text.splitlines())
                 if match]
        if not found:
            raise TargetError(f"{where}: {name} missing")
        if len(found) > 1:
            raise TargetError(f"{where}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise TargetError(f"{where}: {name} garbled: '{found[0]}'") from None
        if not math.isfinite(value):
            raise TargetError(f"{where}: {name} garbled: '{found[0]}'")
        figures[name] = value
    return figures


def read_logs(logs, targets=TARGETS):
    """Every figure of the targets from {bench: command.log path}."""
    figures = {}
    for bench in dict.fromkeys(target.bench for target in targets):
        path = Path(logs[bench])
        if not path.is_file():
            raise TargetError(f"{bench}: {path} missing; run `signoff run signoff/dotgen.toml` "
                              f"or `signoff sim signoff/dotgen.toml {bench} --corner "
                              f"{path.parent.name}`")
        text = path.read_text(errors="replace")
        figures.update(read_figures(text, needed(bench, targets), str(path)))
    return figures


# judgement
@dataclass(frozen=True)
class Row:
    target: Target
    dut: float
    kit: float
    ratio: float
    met: bool


def worst(target, cell, figures):
    """The greatest figure of the target for one cell."""
    values = []
    for name in figure_names(target, cell):
        if name not in figures:
            raise TargetError(f"{name} missing")
        value = figures[name]
        if not math.isfinite(value):
            raise TargetError(f"{name} = {value}")
        if target.positive and not value > 0:
            raise TargetError(f"{name} = {value:g} {target.unit}, not positive")
        values.append(value)
    return max(values)


def judge(figures, targets=TARGETS):
    """A Row for each target; TargetError on a missing or unusable figure."""
    rows = []
    for target in targets:
        dut, kit = (worst(target, cell, figures) for cell in CELLS)
        if not kit > 0:
            raise TargetError(f"{KIT_CELL} {target.name} = {kit:g} {target.unit}, not positive")
        ratio = dut / kit
        met = ratio <= target.limit if target.ratio else dut <= target.limit
        rows.append(Row(target, dut, kit, ratio, met))
    return rows


def limit_text(target):
    if target.ratio:
        return f"<= {target.limit:g} x"
    return f"<= {target.limit:g} {target.unit}"


def table(rows):
    columns = [("target", 26), ("bench", 18), (DUT_CELL, 16), (KIT_CELL, 16), ("ratio", 10),
               ("limit", 11), ("result", 6)]
    lines = ["".join(f"{title:<{width}}" for title, width in columns).rstrip()]
    for row in rows:
        cells = [f"{row.target.name} ({row.target.unit})", row.target.bench, f"{row.dut:.4g}",
                 f"{row.kit:.4g}", f"{row.ratio:.3g}", limit_text(row.target),
                 "met" if row.met else "missed"]
        lines.append("".join(f"{cell:<{width}}" for cell, (_, width) in zip(cells, columns))
                     .rstrip())
    return lines


def verdict(rows):
    """The last line and the exit code."""
    missed = [row.target.name for row in rows if not row.met]
    if missed:
        return f"{NAME}: missed: " + ", ".join(missed), 1
    return f"{NAME}: pass", 0


def report(logs, corner, targets=TARGETS):
    """Print the figures, the table and the verdict; return the exit code."""
    print(f"{NAME}: {DUT_CELL} against {KIT_CELL} at {corner}")
    for bench, path in logs.items():
        written = time.strftime("%Y-%m-%d %H:%M", time.localtime(Path(path).stat().st_mtime)) \
            if Path(path).is_file() else "missing"
        print(f"{bench}: {path} ({written})")
    figures = read_logs(logs, targets)
    rows = judge(figures, targets)
    for target in targets:
        for cell in CELLS:
            for name in figure_names(target, cell):
                print(f"{name} = {figures[name]:.6g} {target.unit} ({target.bench})")
    for line in table(rows):
        print(line)
    print(f"note: {NOTE}")
    line, code = verdict(rows)
    print(line)
    return code


# command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dotgen.targets",
        description="Judge the targets of dotgen_ncdff_1 from the figures that the "
                    "paper_setup_hold and power benches printed in a signoff run.")
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    parser.add_argument("--sim", action="store_true",
                        help="read each bench from its `signoff sim` folder, "
                             "build/signoff/dotgen.sim.BENCH")
    for bench in BENCHES:
        parser.add_argument(f"--{bench.replace('_', '-')}", dest=bench, metavar="FOLDER",
                            help=f"signoff output folder of the {bench} bench "
                                 f"(default build/signoff/dotgen, the last signoff run)")
    args = parser.parse_args(argv)

    folders = {bench: getattr(args, bench) or (sim_folder(bench) if args.sim else LAST_RUN)
               for bench in BENCHES}
    logs = {bench: log_path(folder, bench, args.corner) for bench, folder in folders.items()}
    try:
        return report(logs, args.corner)
    except TargetError as error:
        print(f"{NAME}: FAIL: {error}")
        return 2
    except Exception as error:
        # a crash must not exit 1, which means a missed target
        traceback.print_exc()
        print(f"{NAME}: FAIL: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
