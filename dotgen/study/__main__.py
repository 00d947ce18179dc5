# Study benches: the cell list, and each bench as a signoff command

import argparse
import importlib
import sys

from dotgen import ngspice
from dotgen.study import STUDY_BENCHES, StudyError
from dotgen.study.runs import listed_cells, signoff_setting, write_cell_list


def bench_module(name):
    return importlib.import_module(f"dotgen.study.{name}")


def run(name):
    """Run one bench at signoff's corner on the listed cells and print its figures."""
    setting = signoff_setting()
    cells = listed_cells()
    ngspice.say(f"{name}: {' '.join(cell.name for cell in cells)} at {setting.corner}")
    figures = bench_module(name).run(setting, cells)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.study")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("cells", help="write build/study/cells, the cells that the "
                                                "benches run (default every drawn cell)")
    listing.add_argument("names", nargs="*", metavar="CELL")
    bench = commands.add_parser("run", help="one bench, as signoff runs it, from SIGNOFF_DIR, "
                                            "SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    bench.add_argument("bench", choices=STUDY_BENCHES)
    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            path = write_cell_list(args.names)
            print(f"wrote {path} for {' '.join(path.read_text().split())}")
        else:
            run(args.bench)
    except StudyError as error:
        print(f"dotgen study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
