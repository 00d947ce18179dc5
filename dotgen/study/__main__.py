# Study decks and their post scripts

import argparse
import importlib
import sys
from pathlib import Path

from dotgen import ROOT
from dotgen.study import STUDY_BENCHES, StudyError, drawn_cells


def bench_module(name):
    return importlib.import_module(f"dotgen.study.{name}")


def write_decks(out, benches):
    cells = drawn_cells()
    out.mkdir(parents=True, exist_ok=True)
    for name in benches:
        path = out / f"{name}.sp"
        path.write_text(bench_module(name).deck(cells))
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
              f"for {' '.join(c.name for c in cells)}")


def post(name):
    figures = bench_module(name).post()
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dotgen.study")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write every study deck")
    decks.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    decks.add_argument("--bench", action="append", choices=STUDY_BENCHES,
                       help="only this bench's deck (repeatable)")
    after = commands.add_parser("post", help="figures of one bench's run, from SIGNOFF_DIR")
    after.add_argument("bench", choices=STUDY_BENCHES)
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            write_decks(args.out, args.bench or STUDY_BENCHES)
        else:
            post(args.bench)
    except StudyError as error:
        print(f"dotgen study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
