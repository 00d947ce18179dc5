# NC2MOS-gated D flip-flop

from dotgen.circuit import Circuit, CircuitError
from dotgen.circuits.function import FUNCTIONS

# Device sizes in um, as (width, length). A width over the row's finger limit
# is drawn as fingers. The always-on keeper devices are long on purpose.
SIZES = {
    # input inverter
    "MP_din": (0.75, 0.13), "MN_din": (0.60, 0.13),
    # comparator
    "MP_dbb": (0.30, 0.13), "MN_dbb": (0.60, 0.13),
    "MP_xa": (0.30, 0.13), "MN_xa": (0.45, 0.13),
    "MP_xb": (0.30, 0.13), "MN_xb": (0.60, 0.13),
    # gating stage
    "MN_ck": (0.30, 0.13), "MP_ck": (0.45, 0.13), "MP_cmp": (0.75, 0.13),
    # gated clock inverter
    "MP_ckg": (0.60, 0.13), "MN_ckg": (0.60, 0.13),
    # keeper
    "MP_kl": (0.30, 0.20), "MP_k": (0.30, 0.13),
    "MN_k": (0.30, 0.13), "MN_kl": (0.30, 2.50),
    # master latch
    "MN_tgm": (0.30, 0.13), "MP_tgm": (0.60, 0.13),
    "MP_mi": (0.50, 0.13), "MN_mi": (0.40, 0.13),
    "MP_mfa": (0.30, 0.13), "MP_mfb": (0.30, 0.13),
    "MN_mfb": (0.30, 0.13), "MN_mfa": (0.30, 0.13),
    # slave latch
    "MN_tgs": (0.45, 0.13), "MP_tgs": (0.45, 0.13),
    "MP_si": (0.60, 0.13), "MN_si": (0.45, 0.13),
    "MP_sfa": (0.30, 0.13), "MP_sfb": (0.30, 0.13),
    "MN_sfb": (0.30, 0.13), "MN_sfa": (0.30, 0.13),
    # output inverter, per drive step
    "MP_q": (0.75, 0.13), "MN_q": (0.60, 0.13),
}

# Devices of the reset cell only. The reset PMOS makes the pull-up stack
# three devices tall, so it is as wide as one finger allows and the keeper
# NMOS is longer than the plain cell's, for the same margin over the keeper.
RESET_SIZES = {
    # reset inverter
    "MP_rin": (0.42, 0.13), "MN_rin": (0.42, 0.13),
    # pull-downs of the master and slave storage nodes
    "MN_rm": (0.42, 0.13), "MN_rs": (0.42, 0.13),
    # reset of the gating stage
    "MN_rck": (0.30, 0.13), "MP_rck": (0.75, 0.13),
    # keeper NMOS, longer against the weaker stack
    "MN_kl": (0.30, 3.50),
}


def build(name, drive=1, reset=False, bits=1, rules=None, sizes=None):
    if bits != 1:
        raise CircuitError(f"{name}: only the one-bit NC2MOS DFF is described so far")
    sizes = {**SIZES, **(RESET_SIZES if reset else {}), **(sizes or {})}
    pins = FUNCTIONS["nc2mos"].with_reset(reset)
    c = Circuit(name, pins.ports, pins.directions)

    def add(device, kind, drain, gate, source, scale=1):
        w, l = sizes[device]
        c.add(device, kind, drain, gate, source, round(w * scale, 3), l)

    # reset inverter, RESET high while RESET_B is low
    if reset:
        add("MP_rin", "pmos", "RESET", "RESET_B", "VDD")
        add("MN_rin", "nmos", "RESET", "RESET_B", "VSS")

    # input inverter
    add("MP_din", "pmos", "db", "D", "VDD")
    add("MN_din", "nmos", "db", "D", "VSS")

    # comparator, compb = XOR(db, Q): a transmission-gate selector that passes
    # db while Q is low and its inverse dbb while Q is high
    add("MP_dbb", "pmos", "dbb", "db", "VDD")
    add("MN_dbb", "nmos", "dbb", "db", "VSS")
    add("MP_xa", "pmos", "compb", "Q", "db")
    add("MN_xa", "nmos", "compb", "s2", "db")
    add("MP_xb", "pmos", "compb", "s2", "dbb")
    add("MN_xb", "nmos", "compb", "Q", "dbb")

    # gating stage: CLK PMOS at VDD, compb PMOS at ckgb
    add("MN_ck", "nmos", "ckgb", "CLK", "VSS")
    add("MP_ck", "pmos", "pu", "CLK", "VDD")
    if reset:
        # RESET holds ckgb low beside the CLK NMOS and cuts the pull-up
        # stack between its CLK and compb devices, so that the master holds
        # and the slave passes while RESET_B is low. The compb PMOS stays
        # next to ckgb, so a node of the cut stack reaches ckgb only when
        # the stage is meant to pull up.
        add("MN_rck", "nmos", "ckgb", "RESET", "VSS")
        add("MP_rck", "pmos", "pr", "RESET", "pu")
        add("MP_cmp", "pmos", "ckgb", "compb", "pr")
    else:
        add("MP_cmp", "pmos", "ckgb", "compb", "pu")

    # gated clock inverter
    add("MP_ckg", "pmos", "ckg", "ckgb", "VDD")
    add("MN_ckg", "nmos", "ckg", "ckgb", "VSS")

    # keeper I1, each side a minimum device in series with an always-on long one
    add("MP_kl", "pmos", "kp", "VSS", "VDD")
    add("MP_k", "pmos", "ckgb", "ckg", "kp")
    add("MN_k", "nmos", "ckgb", "ckg", "kn")
    add("MN_kl", "nmos", "kn", "VDD", "VSS")

    # master latch, open while ckg is low
    add("MN_tgm", "nmos", "m1", "ckgb", "db")
    add("MP_tgm", "pmos", "m1", "ckg", "db")
    add("MP_mi", "pmos", "m2", "m1", "VDD")
    add("MN_mi", "nmos", "m2", "m1", "VSS")
    add("MP_mfa", "pmos", "mfp", "m2", "VDD")
    add("MP_mfb", "pmos", "m1", "ckgb", "mfp")
    add("MN_mfb", "nmos", "m1", "ckg", "mfn")
    add("MN_mfa", "nmos", "mfn", "m2", "VSS")

    # slave latch, open while ckg is high
    add("MN_tgs", "nmos", "s1", "ckg", "m2")
    add("MP_tgs", "pmos", "s1", "ckgb", "m2")
    add("MP_si", "pmos", "s2", "s1", "VDD")
    add("MN_si", "nmos", "s2", "s1", "VSS")
    add("MP_sfa", "pmos", "sfp", "s2", "VDD")
    add("MP_sfb", "pmos", "s1", "ckg", "sfp")
    add("MN_sfb", "nmos", "s1", "ckgb", "sfn")
    add("MN_sfa", "nmos", "sfn", "s2", "VSS")

    # Reset pulls m2 and s1 low, the state of Q = 0. The slave passes m2 to
    # s1 under reset, so the two pull-downs agree; until the master's
    # feedback has flipped m1 they fight its inverter for a moment.
    if reset:
        add("MN_rm", "nmos", "m2", "RESET", "VSS")
        add("MN_rs", "nmos", "s1", "RESET", "VSS")

    # output inverter, one device a side, scaled by drive
    add("MP_q", "pmos", "Q", "s2", "VDD", drive)
    add("MN_q", "nmos", "Q", "s2", "VSS", drive)

    c.check()
    return c
