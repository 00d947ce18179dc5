# Study benches

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dotgen import ROOT
from dotgen.liberty import FILE_NAMES

STUDY_BENCHES = ["capture", "glitch", "power", "paper_setup_hold", "keeper"]

# VDD of each locked corner, which a deck sees as its only corner parameter
CORNER_VDD = {"typ": 1.20, "slow": 1.08}

KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBS = {"typ": f"{KIT_LIB}/sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": f"{KIT_LIB}/sg13g2_stdcell_slow_1p08V_125C.lib"}
OWN_LIBS = {corner: f"build/lib/{name}.lib" for corner, name in FILE_NAMES.items()}

# port order of the kit cells that the benches use
KIT_PORTS = {
    "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_buf_2": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class StudyCell:
    name: str
    style: str
    reset: bool
    gated: bool
    ports: tuple

    @property
    def function(self):
        """Pins and function of the style; a kit flop's is an ungated flop on a
        rising CLK."""
        from dotgen.circuits.function import FUNCTIONS, KIT_FLOP

        if self.style == "kit":
            return KIT_FLOP.with_reset(self.reset)
        if self.style not in FUNCTIONS:
            raise StudyError(f"{self.name}: style {self.style} has no pin and function description")
        return FUNCTIONS[self.style].with_reset(self.reset)

    @property
    def short(self):
        """The name without the library prefix, for net and figure names."""
        return self.name.removeprefix("dotgen_").removeprefix("sg13g2_")


def drawn_cells(cells_toml=None):
    """The drawn cells of cells.toml, in library order, with their ports."""
    from dotgen import circuits
    from dotgen.circuits import function

    path = Path(cells_toml or ROOT / "cells.toml")
    try:
        entries = tomllib.loads(path.read_text())["cell"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: no cell list ({error})") from error
    cells = []
    for entry in entries:
        if not entry.get("drawn"):
            continue
        circuit = circuits.build(entry)
        cells.append(StudyCell(entry["name"], entry["style"], bool(entry["reset"]),
                               function.of(entry).gated, tuple(circuit.ports)))
    if not cells:
        raise StudyError(f"{path}: no cell is drawn")
    return cells


def kit_cell(name):
    return StudyCell(name, "kit", "RESET_B" in KIT_PORTS[name], False, tuple(KIT_PORTS[name]))


def instance(label, cell, nets):
    """An X line of cell with each port on nets[port]; RESET_B is tied to
    VDD and Q_N left on a net of its own unless nets names them."""
    ports = cell.ports if isinstance(cell, StudyCell) else KIT_PORTS[cell]
    name = cell.name if isinstance(cell, StudyCell) else cell
    wired = []
    for port in ports:
        if port in nets:
            wired.append(nets[port])
        elif port == "RESET_B":
            wired.append(nets["VDD"])
        elif port == "Q_N":
            wired.append(f"qn_{label}")
        else:
            raise StudyError(f"{name}: port {port} of instance {label} has no net")
    return f"X{label} {' '.join(wired)} {name}"


def corner_param(name, values):
    """A .param line that picks a value by the corner's VDD, the one corner
    figure that a deck sees; any other VDD gives -1, which no time may be."""
    choice = "-1"
    for corner in sorted(values, key=lambda c: CORNER_VDD[c]):
        choice = f"abs(vdd-{CORNER_VDD[corner]:.2f}) < 0.005 ? {values[corner]:.6g} : ({choice})"
    return f".param {name} = '{choice}'"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise StudyError("SIGNOFF_DIR is not set to a run folder")
    return Path(folder)


def run_corner():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CORNER_VDD:
        raise StudyError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNER_VDD)}")
    return corner


def read_figures(path):
    """Every 'name = value' line of a run log, as {name: value}; StudyError
    for a missing file, a name printed twice, or a value that is not a finite
    number."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"run log missing: {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {name} is not finite: {text}")
        if name in figures:
            raise StudyError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def need(figures, name, where):
    if name not in figures:
        raise StudyError(f"{where}: {name} is missing")
    return figures[name]


def expand_pdk(path):
    root = os.environ.get("PDK_ROOT")
    if "$PDK_ROOT" in path and not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(path.replace("$PDK_ROOT", root or ""))
