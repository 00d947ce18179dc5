# Plan of the NC2MOS-gated DFF

# Gate columns from left to right, each a (PMOS, NMOS) pair of device names
# from the circuit description, None where a side has no device, "break"
# where both diffusions are cut, and "spare" for a column without devices
# that gives the router room where the comparator and output crowd it. The transmission gates of the latches take
# a column for each side, so that each gate reaches its own clock.
# Tracks are channel rows counted from the NMOS side (0); the router prefers
# a net's row for its horizontal runs. Pins are Metal1 runs on a track
# between two gate columns.


def columns(drive=1):
    gating = [("MP_ck", "MN_ck"), ("MP_cmp", None), ("MP_k", "MN_k"),
              ("MP_kl", None), (None, "MN_kl"), ("MP_ckg", "MN_ckg")]
    master = [("MP_tgm", None), (None, "MN_tgm"), ("MP_mfb", None), (None, "MN_mfb"),
              ("MP_mfa", "MN_mfa"), ("MP_mi", "MN_mi")]
    slave = [("MP_tgs", None), (None, "MN_tgs"), ("MP_sfb", None), (None, "MN_sfb"),
             ("MP_sfa", "MN_sfa"), ("MP_si", "MN_si")]
    comparator = [("MP_din", "MN_din"), ("MP_xa", "MN_xa"), "spare", ("MP_xb", "MN_xb"),
                  ("MP_dbb", "MN_dbb")]
    output = []
    for k in range(2 * drive):
        if k % 2:
            output.append("spare")
        output.append((f"MP_q{k}", f"MN_q{k}"))
    return comparator + output + ["break"] + gating + ["break"] + master + slave


TRACKS = {}

PINS = {
    "D": (2, "MP_din", "MP_xa"),
    "Q": (3, "MP_q0", "MP_q1"),
    "CLK": (1, "MP_ck", "MP_cmp"),
}


def plan(drive=1):
    return {"columns": columns(drive), "tracks": TRACKS, "pins": PINS}
