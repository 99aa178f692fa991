"""Transmission gate: an NMOS row in a ptap ring below a PMOS row in an ntap ring."""

from pathlib import Path

import laygo2.object.database as database

from .. import tech
from ..netlist import Circuit
from ..tech import kit, pcell
from . import mos_row
from .drawing import Drawing, extent
from .guard_ring import guard_ring, side_requests
from .primitive import Primitive, check_name, variant_name

PORTS = ["A", "B", "EN", "ENB", "VDD", "VSS"]

# device, gate, body and ring of each half, bottom first
HALVES = (("nmos", "EN", "VSS", "ptap"), ("pmos", "ENB", "VDD", "ntap"))

NAMED = {"width": ("w", 1.0), "length": ("l", 0.13), "fingers": ("f", 1)}


def finger_width(width, fingers):
    """Width of one finger in um; every finger of both devices is the same."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
        raise ValueError(f"width must be a positive number of um, not {width!r}")
    value = tech.nm(width)
    if value % (10 * fingers) or abs(value - width * 1000) > 1e-6:
        raise ValueError(f"width {width} um does not split into {fingers} fingers on the 10 nm grid")
    return value // fingers / 1000


def row(kind, gate, body, width_um, length_um, fingers):
    role = kind[0].upper()
    return mos_row.Row(kind, width_um, length_um, tuple(mos_row.Finger(role, gate, "A", "B") for _ in range(fingers)),
                       body)


def tg_switch(g, width=1.0, length=0.13, fingers=1, templates=None, name=None, kit_name="sg13g2"):
    """A switch between A and B that conducts while EN is high and ENB low.

    The NMOS and the PMOS each have `width` um of gate in `fingers` fingers of `length`, sources on A
    and drains on B. Each half sits in its own ring, the PMOS one in an n-well above the NMOS one,
    and A and B are joined across on Metal4.
    """
    each = finger_width(width, fingers)
    if name is None:
        name = variant_name("tg_switch", {"width": width, "length": length, "fingers": fingers}, NAMED)
    name = check_name(name)
    templates = Path(templates or tech.TEMPLATES).resolve()

    # Both fingers, and then all four ring sides, each in one klayout run.
    rows = [row(kind, gate, body, each, length, fingers) for kind, gate, body, _ in HALVES]
    pcell.make([mos_row.request(layout_row, kit_name) for layout_row in rows], templates, kit_name)
    bare = []
    for layout_row, (kind, gate, body, ring) in zip(rows, HALVES):
        finger, record = mos_row.template(layout_row, templates, kit_name)
        ports = ["A", "B", gate]
        design, geometry = mos_row.layout(layout_row, f"{name}_{kind}", finger, record, ports, g, kit_name)
        bare.append(Primitive(f"{name}_{kind}", design, mos_row.circuit(layout_row, f"{name}_{kind}", ports + [body]),
                              templates, kit=kit_name, extra={**geometry, "body": body, "kind": kind}))
    sides = [request for prim, half in zip(bare, HALVES) for request in side_requests(prim, half[3])]
    pcell.make(sides, templates, kit_name)
    halves = [(guard_ring(prim, kind=half[3]), prim.extra) for prim, half in zip(bare, HALVES)]

    # The PMOS ring's n-well keeps the tie space from the NMOS ring's diffusion.
    (lower, lower_geometry), (upper, upper_geometry) = halves
    well_space = tech.nm(kit.rule(kit_name, "NW_e1"))
    _, lower_top = extent(lower.design)
    upper_bottom, _ = extent(upper.design)
    lift = -(-(lower_top + well_space - upper_bottom) // 10) * 10

    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design, prefix="tg_")
    draw.copy(lower.design, (0, 0), "n_")
    draw.copy(upper.design, (0, lift), "p_")

    # A and B across both rings on Metal4, at the left end of their buses
    r34 = g["routing_34"]
    wire = int(r34.vwidth[0])
    track = int(r34.vgrid.range[1])
    start = lower_geometry["left"] + track // 2
    for index, net in enumerate(("A", "B")):
        x = start + index * track
        bottom = lower_geometry["buses"][net][1]
        top = upper_geometry["buses"][net][1] + lift
        draw.via("Metal3", "Metal4", (x, bottom))
        draw.via("Metal3", "Metal4", (x, top))
        draw.wire("Metal4", (x, bottom), (x, top), wire, net)

    circuit = Circuit(name, PORTS, list(lower.circuit.devices) + list(upper.circuit.devices))
    x1, y1, x2, _ = lower.extra["box"]
    _, _, ux2, uy2 = upper.extra["box"]
    return Primitive(name, design, circuit, templates, kit=kit_name,
                     extra={"box": (x1, y1, max(x2, ux2), uy2 + lift), "kind": "tg", "finger_width_um": each,
                            "lift": lift, "rows": tuple(rows)})
