"""A primitive: its laygo2 design, its circuit and the templates that the design places."""

from dataclasses import dataclass, field
from pathlib import Path

from ..export import write_views


@dataclass
class Primitive:
    name: str
    design: object
    circuit: object
    templates: Path
    plan: object = None
    kit: str = "sg13g2"
    extra: dict = field(default_factory=dict)

    def write(self, folder):
        """GDS, SPICE, LEF and plan under `folder`, in gds/, spice/, lef/ and plans/; returns their paths."""
        return write_views(self, folder)
