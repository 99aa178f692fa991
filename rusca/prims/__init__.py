"""Layout primitives: each gives a laygo2 design and its circuit."""

from dataclasses import dataclass, field


@dataclass
class Primitive:
    name: str
    design: object
    circuit: object
    extra: dict = field(default_factory=dict)
