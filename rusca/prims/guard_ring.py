"""Closed ptap or ntap ring around a transistor primitive, with its body bus strapped to the ring."""

import laygo2.object.database as database

from .. import tech
from ..netlist import Circuit
from ..tech import kit, pcell
from .drawing import Drawing
from .primitive import Primitive, check_name, variant_name

# the device kinds that each ring guards, and the PCell of its sides
KINDS = {"ptap": (("nmos", "rppd"), "ptap1"), "ntap": (("pmos",), "ntap1")}

# The kit's ntap1 draws nBuLay, which fails NBL.a and NBL.b on taps narrower than 1 um.
NTAP_WIDTH_UM = 1.0


def _down(value, step=10):
    return value // step * step


def _up(value, step=10):
    return -(-value // step) * step


def _sides(box, side_pcell, width_um, clearance_um):
    """Inner and outer edges of the ring's diffusion, and the tap requests of its upright and lying sides."""
    width = tech.nm(width_um)
    clearance = tech.nm(clearance_um)
    x1, y1, x2, y2 = box
    inner = (_down(x1 - clearance), _down(y1 - clearance), _up(x2 + clearance), _up(y2 + clearance))
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    requests = (tech.tap_request(side_pcell, width_um, (inner[3] - inner[1]) / 1000),
                tech.tap_request(side_pcell, width_um, (inner[2] - inner[0]) / 1000))
    return inner, outer, requests


def side_requests(prim, kind, width_um=1.0, clearance_um=0.5):
    """The tap PCells that guard_ring(prim, kind) will place, so that a caller can make several rings' at once."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}; rusca draws {', '.join(KINDS)} rings")
    return list(_sides(prim.extra["box"], KINDS[kind][1], width_um, clearance_um)[2])


def guard_ring(prim, kind="ptap", width_um=1.0, clearance_um=0.5, name=None, kit_name=None):
    """`prim` inside a closed ring of `kind`; a new primitive with the same ports.

    The sides are the kit's ptap1 or ntap1, the corners our own Activ, implant and well. The
    body net's pin moves onto the ring's Metal1, and the body bus inside is strapped to the ring,
    so the net holds together even without the ring's diffusion. A primitive whose devices reach
    the body only through their bulk, such as a transmission gate's row, has no body bus, and the
    ring alone carries the net. An ntap ring lies in an n-well that covers everything inside it.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}; rusca draws {', '.join(KINDS)} rings")
    guarded, side_pcell = KINDS[kind]
    if not isinstance(prim, Primitive) or prim.extra.get("kind") is None:
        raise ValueError("a guard ring goes around a transistor or resistor primitive, such as prims.diff_pair(...)")
    if prim.extra["kind"] not in guarded:
        raise ValueError(f"a {kind} ring guards {' and '.join(guarded)} devices, "
                         f"and {prim.name} holds {prim.extra['kind']}")
    if "ring" in prim.extra:
        raise ValueError(f"{prim.name} is already in a {prim.extra['ring']} ring")
    least_width = tech.um_value(kit.rule(kit_name or prim.kit, f"{side_pcell}_minLW"))
    if kind == "ntap":
        least_width = max(least_width, NTAP_WIDTH_UM)
    for value, what, least in ((width_um, "ring width", least_width), (clearance_um, "ring clearance", 0)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= least \
                or abs(value * 100 - round(value * 100)) > 1e-6:
            raise ValueError(f"{what} {value!r} um must be a multiple of 10 nm and at least {least:g} um")
    kit_name = kit_name or prim.kit
    if name is None:
        defaults = {"width_um": ("w", 1.0), "clearance_um": ("c", 0.5)}
        name = variant_name(f"{prim.name}_{kind}", {"width_um": width_um, "clearance_um": clearance_um}, defaults)
    name = check_name(name)
    body = prim.extra["body"]
    width = tech.nm(width_um)

    inner, outer, (vertical, horizontal) = _sides(prim.extra["box"], side_pcell, width_um, clearance_um)
    across = inner[2] - inner[0]

    # sides from the kit's tap PCell
    pcell.make([vertical, horizontal], prim.templates, kit_name)
    upright, record = tech.tap_template(vertical, prim.templates, kit_name)
    lying, _ = tech.tap_template(horizontal, prim.templates, kit_name)
    offset_x, offset_y = (int(value) for value in upright.pins()["TAP"].xy[0])

    design = database.Design(name=name, libname=tech.LIBRARY)
    for _, obj in prim.design.items():
        if not (getattr(obj, "netname", None) == body and type(obj).__name__ == "Pin"):
            design.append(obj)
    draw = Drawing(design, prefix="ring_")
    draw.place(upright, (outer[0] - offset_x, inner[1] - offset_y), name="ring_left")
    draw.place(upright, (inner[2] - offset_x, inner[1] - offset_y), name="ring_right")
    draw.place(lying, (inner[0] + offset_y + across, outer[1] - offset_x), "R90", name="ring_bottom")
    draw.place(lying, (inner[0] + offset_y + across, inner[3] - offset_x), "R90", name="ring_top")

    # corners, implant, well and Metal1 all the way round
    def frame(layer, grow):
        left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
        hole = (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
        for box in ((left, bottom, hole[0], top), (hole[2], bottom, right, top),
                    (hole[0], bottom, hole[2], hole[1]), (hole[0], hole[3], hole[2], top)):
            draw.rect(layer, box, body)

    def drawn(layer):
        number = kit.layer(kit_name, f"{layer}.drawing")
        return [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == number]

    for corner_x in (outer[0], inner[2]):
        for corner_y in (outer[1], inner[3]):
            draw.rect("Activ", (corner_x, corner_y, corner_x + width, corner_y + width), body)

    # each layer grows past the Activ as far as it does in the kit's tap
    for layer in ("pSD", "nBuLay", "Substrate"):
        boxes = drawn(layer)
        if boxes:
            frame(layer, offset_x - min(box[0] for box in boxes))
    inset = max(box[0] for box in drawn("Metal1")) - offset_x
    frame("Metal1", -inset)
    well = drawn("NWell")
    if well:
        margin = offset_x - min(box[0] for box in well)
        draw.rect("NWell", (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin), body)

    # strap from the body bus to the ring, and the body pin on the ring
    if body in prim.extra["buses"]:
        _, bus_y = prim.extra["buses"][body]
        strap_x = outer[0] + width // 2
        draw.wire("Metal3", (strap_x, bus_y), (prim.extra["left"], bus_y), prim.extra["wire"], body)
        draw.via("Metal2", "Metal3", (strap_x, bus_y))
        draw.via("Metal1", "Metal2", (strap_x, bus_y))
        pad = max(box[2] for _, box in tech.via_shapes(kit_name, "Metal1", "Metal2")[1:])
        reach = tech.area_side(kit_name, "Metal2", 2 * pad) // 2
        draw.rect("Metal2", (strap_x - pad, bus_y - reach, strap_x + pad, bus_y + reach), body)
    draw.pin("Metal1", (outer[0] + inset, inner[1], inner[0] - inset, inner[3]), body)

    ports = list(prim.circuit.ports) + ([body] if body not in prim.circuit.ports else [])
    circuit = Circuit(name, ports, list(prim.circuit.devices))
    extra = {**prim.extra, "box": outer, "ring": kind}
    return Primitive(name, design, circuit, prim.templates, kit=kit_name, extra=extra)
