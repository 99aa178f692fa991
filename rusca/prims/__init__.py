"""Layout primitives, each a laygo2 design with its circuit: prims.cap_array(g, bits=10, ...)."""

from .cap_array import cap_array
from .primitive import Primitive

__all__ = ["Primitive", "cap_array"]
