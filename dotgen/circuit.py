# Circuit descriptions and CDL

from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float = 0.13

    @property
    def bulk(self):
        return "VDD" if self.kind == "pmos" else "VSS"

    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass
class Circuit:
    name: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)

    def add(self, name, kind, drain, gate, source, w, l=0.13):
        if kind not in MODELS:
            raise CircuitError(f"{self.name}: device {name} has unknown kind {kind}")
        if any(d.name == name for d in self.devices):
            raise CircuitError(f"{self.name}: device {name} is named twice")
        self.devices.append(Device(name, kind, drain, gate, source, w, l))

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise CircuitError(f"{self.name}: no device {name}")

    def nets(self):
        seen = []
        for d in self.devices:
            for n in d.nets() + (d.bulk,):
                if n not in seen:
                    seen.append(n)
        return seen

    def check(self):
        used = set(self.nets())
        for port in self.ports:
            if port not in used:
                raise CircuitError(f"{self.name}: port {port} reaches no device")

        # a gate must be driven by some source or drain, or be a port
        driven = set(self.ports)
        for d in self.devices:
            driven.update((d.drain, d.source))
        for d in self.devices:
            if d.gate not in driven:
                raise CircuitError(f"{self.name}: gate of {d.name} on {d.gate} floats")


def _nano(value):
    return f"{value * 1000:.2f}n"


def cdl(circuit):
    """Return the CDL text of one circuit, in the kit's form."""
    circuit.check()
    pininfo = " ".join(f"{p}:{circuit.directions[p]}" for p in circuit.ports)
    lines = [f".SUBCKT {circuit.name} {' '.join(circuit.ports)}",
             f"*.PININFO {pininfo}"]
    for d in circuit.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {MODELS[d.kind]} "
                     f"m=1 w={_nano(d.w)} l={_nano(d.l)} ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
