"""SPICE subcircuits from a circuit description, written apart from the layout code."""

from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, name, model, nets, **params):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name} has two devices named {name}")
        self.devices.append(Device(name, model, list(nets), params))

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets} | set(self.ports))


def _value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def to_spice(circuit, generator="rusca.netlist"):
    # kit devices are subcircuits, so every instance starts with X
    lines = [f"* {circuit.name}, written by {generator}", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        params = " ".join(f"{key}={_value(value)}" for key, value in device.params.items())
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {params}".rstrip())
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def write_spice(circuit, path, generator="rusca.netlist"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(to_spice(circuit, generator))
    return path
