# Circuit descriptions by style

from dotgen.circuit import CircuitError
from dotgen.circuits import gdl, ncdff

STYLES = {"nc2mos": ncdff.build, "latch_high": gdl.build}


def build(cell, rules=None):
    """Return the circuit of one cells.toml entry."""
    if cell["style"] not in STYLES:
        raise CircuitError(f"{cell['name']}: style {cell['style']} has no circuit description yet")
    return STYLES[cell["style"]](cell["name"], cell["drive"], cell["reset"], cell["bits"], rules)
