# Circuit copies for planted cases

from dotgen.circuit import Circuit


def copy_with(circuit, name=None, **changes):
    """Build a new Circuit by hand, with one device's fields changed."""
    copied = Circuit(circuit.name, list(circuit.ports), dict(circuit.directions))
    for d in circuit.devices:
        fields = dict(kind=d.kind, drain=d.drain, gate=d.gate, source=d.source, w=d.w, l=d.l)
        if d.name == name:
            fields.update(changes)
        copied.add(d.name, fields["kind"], fields["drain"], fields["gate"], fields["source"],
                   fields["w"], fields["l"])
    return copied
