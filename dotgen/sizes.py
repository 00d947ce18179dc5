# Device sizes of a netlist against the circuit description

from pathlib import Path

from dotgen.bench import BenchError, SUBCIRCUIT_MODELS, _subcircuit, spice_number

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def key(kind, drain, gate, source, length):
    """Devices in parallel share a key: kind, gate, channel nets and length."""
    return (kind, gate, tuple(sorted((drain, source))), round(length, 4))


def described(circuit):
    """Total width in um of each key of the circuit description."""
    totals = {}
    for d in circuit.devices:
        k = key(d.kind, d.drain, d.gate, d.source, d.l)
        totals[k] = round(totals.get(k, 0.0) + d.w, 4)
    return totals


def extracted(path, cell):
    """Total width in um of each key of a cell in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist missing: {path}")
    found = _subcircuit(path.read_text(), cell)
    if found is None:
        raise BenchError(f"{path}: no complete .subckt {cell}")
    totals = {}
    for statement in found[1]:
        words = statement.split()
        if words[0][0] not in "MmXx":
            continue
        if len(words) < 6 or words[5].lower() not in SUBCIRCUIT_MODELS:
            raise BenchError(f"{path}: not a kit transistor: {statement}")
        params = dict(word.lower().partition("=")[::2] for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise BenchError(f"{path}: device without w or l: {statement}")
        width = spice_number(params["w"]) * 1e6 * spice_number(params.get("m", "1"))
        length = spice_number(params["l"]) * 1e6
        k = key(KINDS[words[5].lower()], words[1], words[2], words[3], length)
        totals[k] = round(totals.get(k, 0.0) + width, 4)
    if not totals:
        raise BenchError(f"{path}: {cell} holds no transistor")
    return totals


def differences(drawn, wanted, tolerance=0.01):
    """Lines for each key whose total width differs by more than tolerance."""
    lines = []
    for k in sorted(set(drawn) | set(wanted), key=str):
        have, want = drawn.get(k, 0.0), wanted.get(k, 0.0)
        if not want or abs(have - want) > tolerance * want:
            kind, gate, channel, length = k
            lines.append(f"{kind} gate {gate} between {' and '.join(channel)}, L {length} um: "
                         f"{have:g} um drawn, {want:g} um described")
    return lines
