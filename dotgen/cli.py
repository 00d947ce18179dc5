# dotgen command line

import argparse
import shutil
import sys
import time
import tomllib
from pathlib import Path

from dotgen import ROOT, circuits, plans, rules as rule_table
from dotgen.circuit import cdl
from dotgen.draw import draw
from dotgen.lef import write_lef
from dotgen.verilog import write_verilog
from dotgen import signoff_config


def library(path=None):
    with open(path or ROOT / "cells.toml", "rb") as handle:
        return tomllib.load(handle)["cell"]


def drawn(path=None):
    return [cell for cell in library(path) if cell["drawn"]]


def build(names, out):
    rules = rule_table.load()
    cells = drawn()
    if names:
        known = {cell["name"] for cell in cells}
        unknown = [n for n in names if n not in known]
        if unknown:
            raise SystemExit(f"dotgen build: not a drawn cell: {', '.join(unknown)}")
        cells = [cell for cell in cells if cell["name"] in names]
    for folder in ("gds", "cdl", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    # draw each cell and write its views
    built = []
    for cell in cells:
        start = time.time()
        circuit = circuits.build(cell, rules)
        layout, placed = draw(circuit, plans.build(cell), rules)
        gds = out / "gds" / f"{cell['name']}.gds"
        layout.write(str(gds))
        (out / "cdl" / f"{cell['name']}.cdl").write_text(cdl(circuit))
        write_verilog(circuit, out / "verilog" / f"{cell['name']}.v")
        sites = round(placed.width / rules.row("site"))
        print(f"built {cell['name']}: {len(circuit.devices)} devices, {sites} sites, "
              f"{placed.width:.2f} x {rules.row('height'):.2f} um, "
              f"{time.time() - start:.1f} s")
        built.append((circuit, gds))

    # one LEF for every drawn cell, in library order
    if not names:
        write_lef(built, out / "lef" / "dotgen.lef", rules)
        print(f"wrote {out / 'lef' / 'dotgen.lef'}")


def views(out):
    copied = 0
    for folder, pattern in (("cdl", "*.cdl"), ("lef", "*.lef"), ("verilog", "*.v")):
        for built in sorted((out / folder).glob(pattern)):
            target = ROOT / folder / built.name
            target.parent.mkdir(exist_ok=True)
            shutil.copyfile(built, target)
            copied += 1
            print(f"copied {built} to {target.relative_to(ROOT)}")
    if copied == 0:
        raise SystemExit("dotgen views: nothing built; run make first")
    signoff_config.write()
    print("wrote signoff/dotgen.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dotgen")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw the drawn cells and write their views into build/")
    make.add_argument("--cell", action="append", default=[], help="one cell only (layout and schematic)")
    make.add_argument("--out", default=str(ROOT / "build"))
    copy = commands.add_parser("views", help="copy the built views over the committed ones")
    copy.add_argument("--out", default=str(ROOT / "build"))
    commands.add_parser("config", help="write signoff/dotgen.toml from cells.toml")
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.cell, Path(args.out))
    elif args.command == "views":
        views(Path(args.out))
    else:
        signoff_config.write()
        print("wrote signoff/dotgen.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
