"""Layout primitives, each a laygo2 design with its circuit: prims.cap_array(g, bits=10, ...)."""

from .cap_array import cap_array
from .current_mirror import current_mirror
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .primitive import Primitive
from .res_pair import res_pair
from .tg_switch import tg_switch

__all__ = ["Primitive", "cap_array", "current_mirror", "diff_pair", "guard_ring", "res_pair", "tg_switch"]
