# dotgen command line

import argparse
import shutil
import sys
import time
import tomllib
from pathlib import Path

from dotgen import ROOT, circuits, libread, plans, rules as rule_table
from dotgen.circuit import cdl
from dotgen.circuits import function
from dotgen.datasheet import DatasheetError, write_pages
from dotgen.draw import draw
from dotgen.lef import write_lef
from dotgen.liberty import FILE_NAMES
from dotgen.verilog import VerilogError, model
from dotgen import signoff_config

TYPICAL = f"{FILE_NAMES['typ']}.lib"
SLOW = f"{FILE_NAMES['slow']}.lib"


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
    for folder in ("gds", "cdl", "lef"):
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
        sites = round(placed.width / rules.row("site"))
        print(f"built {cell['name']}: {len(circuit.devices)} devices, {sites} sites, "
              f"{placed.width:.2f} x {rules.row('height'):.2f} um, "
              f"{time.time() - start:.1f} s")
        built.append((circuit, gds))

    # one LEF for every drawn cell, in library order
    if not names:
        write_lef(built, out / "lef" / "dotgen.lef", rules)
        print(f"wrote {out / 'lef' / 'dotgen.lef'}")


def verilog(lib, out):
    # read the typical Liberty
    try:
        library = libread.read(lib)
    except libread.LibertyReadError as error:
        raise SystemExit(f"dotgen verilog: {error}") from None
    if library.name != FILE_NAMES["typ"]:
        raise SystemExit(f"dotgen verilog: {lib}: library {library.name} is not the typical "
                         f"library {FILE_NAMES['typ']}")

    # every drawn cell's model, before any is written
    rules = rule_table.load()
    texts = {}
    for cell in drawn():
        circuit = circuits.build(cell, rules)
        try:
            texts[cell["name"]] = model(circuit, libread.cell(library, cell["name"]),
                                        function.of(cell))
        except (libread.LibertyReadError, VerilogError) as error:
            raise SystemExit(f"dotgen verilog: {error}") from None

    # write them
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
        print(f"wrote {out / f'{name}.v'}")


def datasheets(typ, slow, signoff, out):
    rules = rule_table.load()
    cells = drawn()
    built = [circuits.build(cell, rules) for cell in cells]
    try:
        written = write_pages(cells, built, rules, typ, slow, signoff, out)
    except DatasheetError as error:
        raise SystemExit(f"dotgen datasheets: {error}") from None
    for path in written:
        print(f"wrote {path}")


def views(out):
    copied = 0
    for folder, pattern in (("cdl", "*.cdl"), ("lef", "*.lef"), ("lib", "*.lib"),
                            ("verilog", "*.v")):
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


def arguments():
    parser = argparse.ArgumentParser(prog="dotgen")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw the drawn cells and write their layout, CDL and LEF into build/")
    make.add_argument("--cell", action="append", default=[], help="one cell only (layout and schematic)")
    make.add_argument("--out", default=str(ROOT / "build"))
    copy = commands.add_parser("views", help="copy the built views over the committed ones")
    copy.add_argument("--out", default=str(ROOT / "build"))
    commands.add_parser("config", help="write signoff/dotgen.toml from cells.toml")
    models = commands.add_parser("verilog", help="write the Verilog model of each drawn cell, "
                                                 "with delays and limits from the typical Liberty")
    models.add_argument("--lib", default=str(ROOT / "build" / "lib" / TYPICAL))
    models.add_argument("--out", default=str(ROOT / "build" / "verilog"),
                        help="folder of the models (default build/verilog)")
    sheets = commands.add_parser("datasheets", help="write a Markdown datasheet of each drawn cell")
    sheets.add_argument("--typ", default=str(ROOT / "lib" / TYPICAL))
    sheets.add_argument("--slow", default=str(ROOT / "lib" / SLOW))
    sheets.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "dotgen"),
                        help="folder of the signoff run, which holds its report.json")
    sheets.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    return parser


def main(argv=None):
    args = arguments().parse_args(argv)
    if args.command == "build":
        build(args.cell, Path(args.out))
    elif args.command == "views":
        views(Path(args.out))
    elif args.command == "verilog":
        verilog(Path(args.lib), Path(args.out))
    elif args.command == "datasheets":
        datasheets(Path(args.typ), Path(args.slow), Path(args.signoff), Path(args.out))
    else:
        signoff_config.write()
        print("wrote signoff/dotgen.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
