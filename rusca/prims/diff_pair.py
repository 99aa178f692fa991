"""Interdigitated NMOS differential pair with dummy fingers at both ends."""

from pathlib import Path

from .. import tech
from . import mos_row
from .primitive import check_name, variant_name

PORTS = ["INP", "INN", "DP", "DN", "TAIL", "VSS"]
SIDES = {"A": ("INP", "DP"), "B": ("INN", "DN")}

# Buses from the row outwards. TAIL between the row and the drains, and VSS beyond them, give DP
# and DN about the same wiring capacitance.
BUSES = ["TAIL", "DP", "DN", "INP", "INN", "VSS"]


# arguments that name a variant, with their tags and defaults
NAMED = {"pattern": ("", "ABBA"), "dummies": ("d", 2), "finger_w_um": ("w", 4.0), "l_um": ("l", 0.26)}


def centroid_offset(roles):
    """Distance from the centroid of A to that of B, in finger pitches; zero for a common centroid."""
    where = {side: [index for index, role in enumerate(roles) if role == side] for side in SIDES}
    return sum(where["B"]) / len(where["B"]) - sum(where["A"]) / len(where["A"])


def sequence(fingers, dummies, pattern):
    """Roles of the fingers from left to right: the pattern repeated, with dummies at both ends."""
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(SIDES):
        raise ValueError(f"pattern {pattern!r} must be a string of A and B, such as 'ABBA' or 'ABAB'")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"pattern {pattern!r} gives A and B unequal fingers")
    # the dummies carry the VSS bus that a guard ring straps
    for value, what, least in ((fingers, "fingers", 1), (dummies, "dummies", 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{what} must be a whole number of at least {least}, not {value!r}")
    per_pattern = len(pattern) // 2
    if fingers % per_pattern:
        raise ValueError(f"pattern {pattern!r} holds {per_pattern} fingers of each side, "
                         f"which does not divide {fingers}")
    return "D" * dummies + pattern * (fingers // per_pattern) + "D" * dummies


def row(fingers=4, dummies=2, pattern="ABBA", finger_w_um=4.0, l_um=0.26):
    roles = sequence(fingers, dummies, pattern)
    cells = []
    for role in roles:
        if role == "D":
            cells.append(mos_row.Finger("D", "VSS", "VSS", "VSS"))
        else:
            gate, drain = SIDES[role]
            cells.append(mos_row.Finger(role, gate, "TAIL", drain))
    return mos_row.Row("nmos", finger_w_um, l_um, tuple(cells), "VSS")


def diff_pair(g, fingers=4, dummies=2, pattern="ABBA", finger_w_um=4.0, l_um=0.26, templates=None, name=None,
              kit_name="sg13g2"):
    """The pair: `fingers` fingers a side in `pattern`, and `dummies` dummy fingers at each end.

    A is the device on INP with its drain on DP, B the one on INN with its drain on DN. The
    sources are joined on TAIL, and the dummies have gate, source and drain on VSS. A pattern
    that is not common-centroid, such as "ABAB", is drawn as asked, and extra["centroid_offset"]
    gives how far apart the two centroids lie.
    """
    layout_row = row(fingers, dummies, pattern, finger_w_um, l_um)
    if name is None:
        values = {"pattern": pattern, "dummies": dummies, "finger_w_um": finger_w_um, "l_um": l_um}
        name = variant_name(f"diff_pair_{fingers}f", values, NAMED)
    name = check_name(name)
    templates = Path(templates or tech.TEMPLATES).resolve()
    offset = centroid_offset([finger.role for finger in layout_row.fingers])
    return mos_row.primitive(layout_row, name, PORTS, g, templates, kit_name, order=BUSES, centroid_offset=offset)
