# NC2MOS-gated D flip-flop

from dotgen import rules as rule_table
from dotgen.circuit import Circuit, CircuitError


def build(name, drive=1, reset=False, bits=1, rules=None):
    if reset or bits != 1:
        raise CircuitError(f"{name}: only the plain one-bit NC2MOS DFF is described so far")
    rules = rules or rule_table.load()
    w = rules.drawing("device_width")
    keeper_n = rules.drawing("keeper_length_n")
    keeper_p = rules.drawing("keeper_length_p")
    c = Circuit(name, ["Q", "CLK", "D", "VDD", "VSS"],
                {"Q": "O", "CLK": "I", "D": "I", "VDD": "B", "VSS": "B"})

    # input inverter
    c.add("MP_din", "pmos", "db", "D", "VDD", w)
    c.add("MN_din", "nmos", "db", "D", "VSS", w)

    # comparator, compb = XOR(db, Q): a transmission-gate selector that passes
    # db while Q is low and its inverse dbb while Q is high
    c.add("MP_dbb", "pmos", "dbb", "db", "VDD", w)
    c.add("MN_dbb", "nmos", "dbb", "db", "VSS", w)
    c.add("MP_xa", "pmos", "compb", "Q", "db", w)
    c.add("MN_xa", "nmos", "compb", "s2", "db", w)
    c.add("MP_xb", "pmos", "compb", "s2", "dbb", w)
    c.add("MN_xb", "nmos", "compb", "Q", "dbb", w)

    # gating stage: CLK PMOS at VDD, compb PMOS at ckgb
    c.add("MN_ck", "nmos", "ckgb", "CLK", "VSS", w)
    c.add("MP_ck", "pmos", "pu", "CLK", "VDD", w)
    c.add("MP_cmp", "pmos", "ckgb", "compb", "pu", w)

    # gated clock inverter
    c.add("MP_ckg", "pmos", "ckg", "ckgb", "VDD", w)
    c.add("MN_ckg", "nmos", "ckg", "ckgb", "VSS", w)

    # keeper I1, each side a minimum device in series with an always-on long one
    c.add("MP_kl", "pmos", "kp", "VSS", "VDD", w, keeper_p)
    c.add("MP_k", "pmos", "ckgb", "ckg", "kp", w)
    c.add("MN_k", "nmos", "ckgb", "ckg", "kn", w)
    c.add("MN_kl", "nmos", "kn", "VDD", "VSS", w, keeper_n)

    # master latch, open while ckg is low
    c.add("MN_tgm", "nmos", "m1", "ckgb", "db", w)
    c.add("MP_tgm", "pmos", "m1", "ckg", "db", w)
    c.add("MP_mi", "pmos", "m2", "m1", "VDD", w)
    c.add("MN_mi", "nmos", "m2", "m1", "VSS", w)
    c.add("MP_mfa", "pmos", "mfp", "m2", "VDD", w)
    c.add("MP_mfb", "pmos", "m1", "ckgb", "mfp", w)
    c.add("MN_mfb", "nmos", "m1", "ckg", "mfn", w)
    c.add("MN_mfa", "nmos", "mfn", "m2", "VSS", w)

    # slave latch, open while ckg is high
    c.add("MN_tgs", "nmos", "s1", "ckg", "m2", w)
    c.add("MP_tgs", "pmos", "s1", "ckgb", "m2", w)
    c.add("MP_si", "pmos", "s2", "s1", "VDD", w)
    c.add("MN_si", "nmos", "s2", "s1", "VSS", w)
    c.add("MP_sfa", "pmos", "sfp", "s2", "VDD", w)
    c.add("MP_sfb", "pmos", "s1", "ckg", "sfp", w)
    c.add("MN_sfb", "nmos", "s1", "ckgb", "sfn", w)
    c.add("MN_sfa", "nmos", "sfn", "s2", "VSS", w)

    # output inverter, two fingers a drive step
    for k in range(2 * drive):
        c.add(f"MP_q{k}", "pmos", "Q", "s2", "VDD", w)
        c.add(f"MN_q{k}", "nmos", "Q", "s2", "VSS", w)

    c.check()
    return c
