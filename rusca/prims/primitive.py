"""A primitive: its laygo2 design, its circuit and the templates that the design places."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..export import write_views

# one name for the GDS cell, the subcircuit, the LEF macro and the file names
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def check_name(name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"cell name {name!r} must start with a letter and hold only letters, digits and '_'")
    return name


def variant_name(base, values, defaults):
    """`base` with a tag for each value that differs from its default, so that variants never share a name.

    `defaults` maps an argument to (tag, default); diff_pair_4f with pattern "ABAB" and 2 um fingers
    becomes diff_pair_4f_abab_w2.
    """
    parts = [base]
    for key, (tag, default) in defaults.items():
        value = values[key]
        if value != default:
            text = value.lower() if isinstance(value, str) else f"{value:g}"
            parts.append(tag + text.replace(".", "p").replace("-", "m"))
    return "_".join(parts)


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


class Drawn(Primitive):
    """A primitive whose layout is drawn by `drawing` when it is first asked for, for blocks whose
    drawing takes most of a minute while their circuit is wanted far more often."""

    drawing = None

    @property
    def design(self):
        if self._design is None and self.drawing is not None:
            self._design, geometry = self.drawing()
            self.extra.update(geometry)
        return self._design

    @design.setter
    def design(self, value):
        self._design = value
