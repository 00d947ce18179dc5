# Plan of the gated positive latch

from dotgen.circuit import CircuitError

# Gate columns from left to right, each a (PMOS, NMOS) pair of device names
# from the circuit description, and "spare" for a column without devices
# that gives the router room. The latch stands at the left with its feedback
# stack outermost, so that m2 stays inside it. The transmission gate, the ckg
# inverter and the input inverter follow, so that ckg, ckgb and db reach the
# latch within a few columns. The gating gate comes next with its GATE device
# at the right, and the output inverter last, beside GATE, so that Q is
# short to the comparator's Q input.


def columns(drive=1):
    latch = [("MP_mi", "MN_mi"), ("MP_mfa", "MN_mfa"), ("MP_mfb", "MN_mfb"),
             ("MP_tg", "MN_tg")]
    clock = [("MP_ckg", "MN_ckg")]
    data = [("MP_din", "MN_din")]
    gating = [("MP_xdb", "MN_xdb"), ("MP_xd", "MN_xd"), ("MP_xm", "MN_xm"),
              ("MP_xq", "MN_xq"), ("MP_gt", "MN_gt")]
    output = [("MP_q", "MN_q")]
    order = latch + clock + data + gating + output

    # A spare column gives the router room. These seven are the fewest with
    # which it joins every net in this order: one on each side of the
    # transmission gate, whose P and N gates cross over with those of the
    # feedback stack, one on each side of the input inverter, where m1, ckg,
    # ckgb and db pass at once, one on each side of the Q input, where the
    # inner nodes of the two stacks cross over, and one after the D input of
    # the XOR, without which its 0.6 um PMOS leave db, m1, xb and xn crossing.
    result = []
    for column in order:
        result.append(column)
        if any(name in SPARE_AFTER for name in column if name):
            result.append("spare")
    return result


SPARE_AFTER = {"MP_mfb", "MP_tg", "MP_ckg", "MP_din", "MP_xd", "MP_xm", "MP_xq"}

# Pins are Metal1 bars on a channel track, centred on a device's column.
# The GATE and Q bars overlap along the row, so they stand two tracks apart.
PINS = {
    "D": (2, "MP_din"),
    "GATE": (1, "MP_gt"),
    "Q": (3, "MP_q"),
}


def plan(drive=1, reset=False, bits=1):
    if reset or bits != 1:
        raise CircuitError("only the plain one-bit gated latch has a plan so far")
    return {"columns": columns(drive), "pins": PINS}
