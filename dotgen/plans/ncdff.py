# Plan of the NC2MOS-gated DFF

from dotgen.circuit import CircuitError

# Gate columns from left to right, each a (PMOS, NMOS) pair of device names
# from the circuit description, None where a side has no device, and "spare"
# for a column without devices that gives the router room. "cut" marks an
# empty side that no diffusion may pass, so that the always-on keeper gates
# reach their rails in straight poly. The gating stage sits after the slave,
# turned so that its clock input faces the comparator and compb stays short.
# The output stands at the right end, because the Q pin and the wide output
# devices leave too few free rows for other nets to pass. A device wider than
# its row's finger limit takes one column a finger.
# Pins are Metal1 bars on a channel track, centred on a device's column.


def columns(drive=1, reset=False):
    data = [("MP_din", "MN_din")]
    master = [("MP_tgm", "MN_tgm"), ("MP_mfb", "MN_mfb"), ("MP_mfa", "MN_mfa"),
              ("MP_mi", "MN_mi")]
    gating = [("MP_ckg", "MN_ckg"), ("MP_kl", "cut"), ("MP_k", "cut"), ("cut", "MN_kl"),
              ("MP_cmp", "MN_k"), ("MP_ck", "MN_ck")]
    slave = [("MP_tgs", "MN_tgs"), ("MP_sfb", "MN_sfb"), ("MP_sfa", "MN_sfa"),
             ("MP_si", "MN_si")]
    comparator = [("MP_xa", "MN_xa"), ("MP_xb", "MN_xb"), ("MP_dbb", "MN_dbb")]
    output = [("MP_q", "MN_q")]
    spare_after = SPARE_AFTER
    leading = []
    if reset:
        # reset inverter at the left end, behind a spare column
        leading = ["spare", ("MP_rin", "MN_rin")]
        # storage node pull-downs between master and slave
        slave = [(None, "MN_rm"), (None, "MN_rs")] + slave
        # reset PMOS between the compb and CLK devices of the stack
        gating = gating[:-1] + [("MP_rck", "MN_rck")] + gating[-1:]
        spare_after = (SPARE_AFTER - RESET_SPARE_DROPPED) | RESET_SPARE_AFTER
    order = leading + data + master + slave + gating + comparator + output

    # A spare column gives the router room inside the two feedback stacks,
    # whose gates stand only a Gat_b apart, beside the transmission gates, at
    # the keeper and inside the comparator, whose gates cross over.
    columns = []
    for column in order:
        columns.append(column)
        if column != "spare" and any(name in spare_after for name in column if name):
            columns.append("spare")
    return columns


SPARE_AFTER = {"MP_din", "MP_mfb", "MP_tgs", "MP_sfb", "MP_k", "MP_xa"}

# RESET crosses the master and the slave to the stack, one net more on
# every track there, so the reset cell needs a spare column after the master
# pass gate, around its pull-downs, after each slave inverter and on each
# side of the CLK device. The spare after the pull-downs stands beside the
# slave's pass gate, which then needs none of its own. The RESET output of
# the reset inverter faces the cell edge and leaves round its pin through
# the leading spare column.
RESET_SPARE_AFTER = {"MP_tgm", "MN_rm", "MN_rs", "MP_sfa", "MP_si", "MP_rck", "MP_ck"}
RESET_SPARE_DROPPED = {"MP_tgs"}


PINS = {
    "D": (2, "MP_din"),
    "CLK": (2, "MP_ck"),
    "Q": (2, "MP_q"),
}

# The reset cell's pins stand on other tracks than the plain cell's, where
# the router closes round the RESET wire.
RESET_PINS = {"D": (0, "MP_din"), "CLK": (2, "MP_ck"), "Q": (1, "MP_q"), "RESET_B": (4, "MP_rin")}


def plan(drive=1, reset=False, bits=1):
    if bits != 1:
        raise CircuitError("only the one-bit NC2MOS DFF has a plan so far")
    return {"columns": columns(drive, reset), "pins": RESET_PINS if reset else PINS}
