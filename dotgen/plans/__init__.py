# Plans by style

from dotgen.circuit import CircuitError
from dotgen.plans import gdl, ncdff

STYLES = {"nc2mos": ncdff.plan, "latch_high": gdl.plan}


def build(cell):
    """Return the plan of one cells.toml entry."""
    if cell["style"] not in STYLES:
        raise CircuitError(f"{cell['name']}: style {cell['style']} has no plan yet")
    return STYLES[cell["style"]](cell["drive"], cell["reset"], cell["bits"])
