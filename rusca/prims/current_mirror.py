"""Ratioed current mirror: one input unit beside `ratio` output units, dummies at both ends."""

from pathlib import Path

from .. import tech
from . import mos_row
from .primitive import check_name, variant_name

BODY = {"nmos": "VSS", "pmos": "VDD"}

# fingers a unit, finger width and length in um, from the sizing study ("Transistor primitives", Mirror units)
UNITS = {"nmos": (1, 10.0, 2.0), "pmos": (4, 4.0, 2.0)}


def sequence(ratio, unit_fingers, dummies):
    """Roles from left to right: outputs split about the input unit, the odd finger on the right."""
    for value, what, least in ((ratio, "ratio", 1), (unit_fingers, "unit_fingers", 1), (dummies, "dummies", 0)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{what} must be a whole number of at least {least}, not {value!r}")
    outputs = ratio * unit_fingers
    return "D" * dummies + "O" * (outputs // 2) + "I" * unit_fingers + "O" * (outputs - outputs // 2) + "D" * dummies


def row(kind, ratio, unit_fingers, dummies, finger_w_um, l_um):
    if kind not in BODY:
        raise ValueError(f"unknown mirror kind {kind!r}; rusca draws {', '.join(BODY)} mirrors")
    body = BODY[kind]
    nets = {"D": (body, body, body), "I": ("IN", body, "IN"), "O": ("IN", body, "OUT")}
    cells = [mos_row.Finger(role, *nets[role]) for role in sequence(ratio, unit_fingers, dummies)]
    return mos_row.Row(kind, finger_w_um, l_um, tuple(cells), body)


def current_mirror(g, ratio=10, kind="nmos", unit_fingers=None, dummies=2, finger_w_um=None, l_um=None,
                   templates=None, name=None, kit_name="sg13g2"):
    """A mirror whose OUT carries `ratio` times the current into the diode-connected IN.

    A unit is `unit_fingers` fingers of `finger_w_um` by `l_um`; the input is one unit and the
    output `ratio` units. The sources and the body are on VSS for an NMOS mirror and VDD for a PMOS one.
    Sizes not given are the kind's own unit (UNITS).
    """
    if kind not in UNITS:
        raise ValueError(f"unknown mirror kind {kind!r}; rusca draws {', '.join(UNITS)} mirrors")
    unit = UNITS[kind]
    unit_fingers = unit[0] if unit_fingers is None else unit_fingers
    finger_w_um = unit[1] if finger_w_um is None else finger_w_um
    l_um = unit[2] if l_um is None else l_um
    layout_row = row(kind, ratio, unit_fingers, dummies, finger_w_um, l_um)
    ports = ["IN", "OUT", BODY[kind]]
    if name is None:
        values = {"unit_fingers": unit_fingers, "dummies": dummies, "finger_w_um": finger_w_um, "l_um": l_um}
        defaults = {"unit_fingers": ("u", unit[0]), "dummies": ("d", 2), "finger_w_um": ("w", unit[1]),
                    "l_um": ("l", unit[2])}
        name = variant_name(f"{kind}_mirror_{ratio}", values, defaults)
    name = check_name(name)
    templates = Path(templates or tech.TEMPLATES).resolve()
    return mos_row.primitive(layout_row, name, ports, g, templates, kit_name)
