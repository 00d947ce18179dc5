# Gated positive latch, AND/XOR

from dotgen.circuit import Circuit, CircuitError
from dotgen.circuits.function import FUNCTIONS

# Device sizes in um, as (width, length). A width over the row's finger limit
# is drawn as fingers.
SIZES = {
    # input inverter
    "MP_din": (0.75, 0.13), "MN_din": (0.60, 0.13),
    # gating gate, GATE AND (D XOR Q) merged into one stage
    "MP_gt": (0.45, 0.13), "MN_gt": (0.60, 0.13),
    "MP_xd": (0.60, 0.13), "MN_xd": (0.60, 0.13),
    "MP_xm": (0.30, 0.13), "MN_xm": (0.60, 0.13),
    "MP_xdb": (0.30, 0.13), "MN_xdb": (0.60, 0.13),
    "MP_xq": (0.60, 0.13), "MN_xq": (0.60, 0.13),
    # gated clock inverter
    "MP_ckg": (0.60, 0.13), "MN_ckg": (0.45, 0.13),
    # latch
    "MN_tg": (0.45, 0.13), "MP_tg": (0.60, 0.13),
    "MP_mi": (0.50, 0.13), "MN_mi": (0.40, 0.13),
    "MP_mfa": (0.30, 0.13), "MP_mfb": (0.30, 0.13),
    "MN_mfb": (0.30, 0.13), "MN_mfa": (0.30, 0.13),
    # output inverter, per drive step
    "MP_q": (0.75, 0.13), "MN_q": (0.60, 0.13),
}


def build(name, drive=1, reset=False, bits=1, rules=None, sizes=None):
    if reset or bits != 1:
        raise CircuitError(f"{name}: only the plain one-bit gated latch is described so far")
    sizes = {**SIZES, **(sizes or {})}
    pins = FUNCTIONS["latch_high"]
    c = Circuit(name, pins.ports, pins.directions)

    def add(device, kind, drain, gate, source, scale=1):
        w, l = sizes[device]
        c.add(device, kind, drain, gate, source, round(w * scale, 3), l)

    # input inverter
    add("MP_din", "pmos", "db", "D", "VDD")
    add("MN_din", "nmos", "db", "D", "VSS")

    # Gating gate, ckgb = NOT(GATE AND (D XOR Q)), with the storage node m1
    # as the complement of Q. The GATE NMOS sits at VSS, so a rising GATE
    # never shares the charge of the inner nodes with ckgb while D equals Q.
    # The branch of the XOR pull-up that m1 drives is two small PMOS in series,
    # so the self-closing edge after a rise of D is slow and the storage node
    # has swung fully before ckg falls. The branch that Q drives closes the
    # latch after a fall of D; Q follows m1 through its own inverter, so that
    # branch is wider, to close the latch within a change of D 1.25 ns before
    # GATE falls at the slow corner.
    add("MN_xd", "nmos", "ckgb", "D", "xa")
    add("MN_xm", "nmos", "xa", "m1", "xn")
    add("MN_xdb", "nmos", "ckgb", "db", "xb")
    add("MN_xq", "nmos", "xb", "Q", "xn")
    add("MN_gt", "nmos", "xn", "GATE", "VSS")
    add("MP_gt", "pmos", "ckgb", "GATE", "VDD")
    add("MP_xd", "pmos", "xp", "D", "VDD")
    add("MP_xm", "pmos", "xp", "m1", "VDD")
    add("MP_xdb", "pmos", "ckgb", "db", "xp")
    add("MP_xq", "pmos", "ckgb", "Q", "xp")

    # gated clock inverter
    add("MP_ckg", "pmos", "ckg", "ckgb", "VDD")
    add("MN_ckg", "nmos", "ckg", "ckgb", "VSS")

    # latch, open while ckg is high
    add("MN_tg", "nmos", "m1", "ckg", "db")
    add("MP_tg", "pmos", "m1", "ckgb", "db")
    add("MP_mi", "pmos", "m2", "m1", "VDD")
    add("MN_mi", "nmos", "m2", "m1", "VSS")
    add("MP_mfa", "pmos", "mfp", "m2", "VDD")
    add("MP_mfb", "pmos", "m1", "ckg", "mfp")
    add("MN_mfb", "nmos", "m1", "ckgb", "mfn")
    add("MN_mfa", "nmos", "mfn", "m2", "VSS")

    # output inverter, one device a side, scaled by drive
    add("MP_q", "pmos", "Q", "m1", "VDD", drive)
    add("MN_q", "nmos", "Q", "m1", "VSS", drive)

    c.check()
    return c
