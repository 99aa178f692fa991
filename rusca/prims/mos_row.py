"""A row of single-finger transistors with Metal3 buses above and below, the base of the pair and the mirrors."""

from dataclasses import dataclass

import laygo2.object.database as database

from .. import tech
from ..netlist import Circuit
from ..tech import kit, pcell
from .drawing import Drawing
from .primitive import Primitive


@dataclass(frozen=True)
class Finger:
    """One transistor of a row; its width and length are the row's unless given."""
    role: str
    gate: str
    source: str
    drain: str
    width_um: float = None
    length_um: float = None


@dataclass(frozen=True)
class Row:
    kind: str
    width_um: float
    length_um: float
    fingers: tuple
    body: str


def nets(row):
    """The nets of the row's gates, sources and drains, each once, in the order the fingers meet them."""
    found = []
    for finger in row.fingers:
        for net in (finger.gate, finger.source, finger.drain):
            if net not in found:
                found.append(net)
    return found


def size(row, finger):
    """Width and length of a finger in um."""
    width = row.width_um if finger.width_um is None else finger.width_um
    length = row.length_um if finger.length_um is None else finger.length_um
    return width, length


def sizes(row):
    """Every width and length of the row's fingers, each once, in the order they first appear."""
    return list(dict.fromkeys(size(row, finger) for finger in row.fingers))


def circuit(row, name, ports):
    """One kit transistor a finger, in the order of the row, named by place and role."""
    model = tech.MOS_MODELS[row.kind]
    result = Circuit(name, ports)
    for index, finger in enumerate(row.fingers):
        width, length = size(row, finger)
        result.add(f"F{index}_{finger.role}", model, [finger.drain, finger.gate, finger.source, row.body],
                   w=f"{width:g}u", l=f"{length:g}u", ng=1, m=1)
    return result


def least_width_um(kit_name="sg13g2"):
    """Narrowest finger that the row's routing keeps clean.

    The Via1 pad at the foot of each strip must make up the strip's Metal1 area (M1.d), and its
    Metal2 pad must keep Mn.b from the gate's pad above the finger.
    """
    via_half = max(box[2] for _, box in tech.via_shapes(kit_name, "Metal1", "Metal2")[1:])
    pad = 2 * via_half
    strip = tech.nm(kit.rule(kit_name, "Cnt_a"))
    area = pad + -(-(tech.nm(1) * tech.nm(1) * kit.rule(kit_name, "M1_d") - pad * pad) // strip)
    contact = tech.gate_contact(kit_name)
    space = tech.metal_rules(kit_name, "Metal2")[1] + 3 * via_half - contact["metal_space"] - contact["metal_half"][1]
    least = max(tech.nm(0.3), int(area), space)
    return -(-least // 10) * 10 / 1000


def _request(kind, width_um, length_um, kit_name):
    least = least_width_um(kit_name)
    if isinstance(width_um, (int, float)) and not isinstance(width_um, bool) and width_um < least:
        raise ValueError(f"finger width {width_um} um is below the {least:g} um that the strips' Metal1 area "
                         "and the Metal2 pads of the row need")
    return tech.mos_request(kind, width_um, length_um, kit_name)


def request(row, kit_name="sg13g2"):
    """The PCell request of the row's finger, refused before klayout runs if the row can't route it."""
    return _request(row.kind, row.width_um, row.length_um, kit_name)


def requests(row, kit_name="sg13g2"):
    """The PCell requests of every finger size in the row."""
    return [_request(row.kind, width, length, kit_name) for width, length in sizes(row)]


def template(row, templates, kit_name="sg13g2"):
    finger = request(row, kit_name)
    pcell.make([finger], templates, kit_name)
    return tech.mos_template(finger, templates, kit_name)


def finger_templates(row, templates, kit_name="sg13g2"):
    """{(width, length): (template, record)} for every finger size of the row."""
    found = {}
    for (width, length), finger in zip(sizes(row), requests(row, kit_name)):
        pcell.make([finger], templates, kit_name)
        found[(width, length)] = tech.mos_template(finger, templates, kit_name)
    return found


def _order(nets, preferred):
    return sorted(nets, key=lambda net: (preferred.index(net) if net in preferred else len(preferred), net))


def place_fingers(draw, row, made, name, kit_name="sg13g2"):
    """Every finger of the row with a Via1 on its strips and gate pad, at one pitch.

    Returns the pitch, the height of the tallest finger, the width of the last one, and the Via1
    points {net: [(x, y)]} of the sources and drains and of the gates.
    """
    missing = [item for item in sizes(row) if item not in made]
    if missing:
        raise ValueError(f"{name} has no finger template for {missing[0][0]:g} um / {missing[0][1]:g} um")
    via_half = max(box[2] for _, box in tech.via_shapes(kit_name, "Metal1", "Metal2")[1:])
    metal_space = tech.metal_rules(kit_name, "Metal2")[1]
    activ_layer = kit.layer(kit_name, "Activ.drawing")

    # finger pitch from diffusion space and the Metal2 pads of neighbouring strips, the widest size's
    shapes = {}
    pitch = 0
    for key, (template_here, record_here) in made.items():
        pins = template_here.pins()
        source, drain, gate = (pins[pin].xy for pin in ("S", "D", "G"))
        activ = [shape["box"] for shape in record_here["shapes"] if tuple(shape["layer"]) == activ_layer]
        activ_width = max(box[2] for box in activ) - min(box[0] for box in activ)
        pitch = max(pitch, activ_width + tech.nm(kit.rule(kit_name, "Act_b")),
                    int(drain[0][0] + drain[1][0] - source[0][0] - source[1][0]) // 2 + 2 * via_half + metal_space)
        shapes[key] = (template_here, source, drain, gate, [int(value) for value in template_here.size()])
    pitch = -(-pitch // 10) * 10
    height = max(item[4][1] for item in shapes.values())

    # fingers, and Via1 on each strip and gate pad
    down, up = {}, {}
    for index, finger in enumerate(row.fingers):
        template_here, source, drain, gate, (width, _) = shapes[size(row, finger)]
        x0 = index * pitch
        strip_y = int(source[0][1]) + via_half
        draw.place(template_here, (x0, 0), name=f"F{index}")
        for box, net in ((source, finger.source), (drain, finger.drain)):
            x = x0 + int(box[0][0] + box[1][0]) // 2
            draw.via("Metal1", "Metal2", (x, strip_y))
            down.setdefault(net, []).append((x, strip_y))
        x = x0 + int(gate[0][0] + gate[1][0]) // 2
        gate_y = int(gate[0][1] + gate[1][1]) // 2
        draw.via("Metal1", "Metal2", (x, gate_y))
        up.setdefault(finger.gate, []).append((x, gate_y))

    # Fingers of different lengths leave notches in the implant between them, so a row of several
    # sizes gets one implant box over all its fingers.
    if len(made) > 1:
        for layer in ("pSD", "nSD"):
            number = kit.layer(kit_name, f"{layer}.drawing")
            boxes = [(index * pitch + box[0], box[1], index * pitch + box[2], box[3])
                     for index, finger in enumerate(row.fingers)
                     for shape in made[size(row, finger)][1]["shapes"] if tuple(shape["layer"]) == number
                     for box in [shape["box"]]]
            if boxes:
                draw.rect(layer, (min(box[0] for box in boxes), min(box[1] for box in boxes),
                                  max(box[2] for box in boxes), max(box[3] for box in boxes)))

    return pitch, height, width, down, up


def layout(row, name, finger_template, record, ports, grids, kit_name="sg13g2", order=None, above_order=None):
    """laygo2 design of the row; returns the design and the box that holds every shape, in nm.

    Each finger is its own device, so no diffusion is shared and every finger sees the same
    surroundings. Sources and drains go down on Metal2 to Metal3 buses below the row, gates up to
    buses above it; a net with buses on both sides is joined by a Metal2 link right of the row.
    Every bus starts at the same left edge, where its pin is, so that a ring can strap the body bus.
    `finger_template` is the template of the row's one finger size with its `record`, or, for a row
    of several sizes, the map that `finger_templates` gives, with `record` None.
    """
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design)
    if isinstance(finger_template, dict):
        made = finger_template
    else:
        made = {size(row, finger): (finger_template, record) for finger in row.fingers}
    pitch, height, width, down, up = place_fingers(draw, row, made, name, kit_name)
    r12 = grids["routing_12"]
    r23 = grids["routing_23"]
    wire = int(r23.vwidth[0])
    bus_pitch = int(r23.hgrid.range[1])
    track = int(r12.vgrid.range[1])

    # buses, in the order of the ports unless the caller orders them, from the row outwards
    order = order or ports
    below = {net: -(index + 1) * bus_pitch for index, net in enumerate(_order(down, order))}
    above = {net: height + (index + 1) * bus_pitch for index, net in enumerate(_order(up, above_order or order))}
    right = (len(row.fingers) - 1) * pitch + width
    links = {net: right + (index + 1) * track for index, net in enumerate(_order(set(below) & set(above), ports))}
    left = -2 * bus_pitch

    for buses, starts in ((below, down), (above, up)):
        for net, y in buses.items():
            for x, reach in starts[net]:
                draw.wire("Metal2", (x, reach), (x, y), wire, net)
                draw.via("Metal2", "Metal3", (x, y))
            end = max([x for x, _ in starts[net]] + ([links[net]] if net in links else []))
            draw.wire("Metal3", (left, y), (end, y), wire, net)
    for net, x in links.items():
        draw.via("Metal2", "Metal3", (x, below[net]))
        draw.via("Metal2", "Metal3", (x, above[net]))
        draw.wire("Metal2", (x, below[net]), (x, above[net]), wire, net)

    # pins at the left end of each net's lower bus, or its upper one
    for net in ports:
        y = below.get(net, above.get(net))
        if y is None:
            raise ValueError(f"port {net} reaches no finger of {name}")
        draw.pin("Metal3", (left, y - wire // 2, left + 2 * bus_pitch, y + wire // 2), net)

    box = (left - bus_pitch // 2, min(below.values(), default=0) - bus_pitch // 2,
           max(right, max(links.values(), default=right) + bus_pitch // 2),
           max(above.values(), default=height) + bus_pitch // 2)
    buses = {net: ("below", y) for net, y in below.items()}
    buses.update({net: ("above", y) for net, y in above.items() if net not in buses})
    return design, {"box": box, "buses": buses, "left": left, "wire": wire, "pitch": pitch}


def primitive(row, name, ports, grids, templates, kit_name="sg13g2", order=None, above_order=None, **extra):
    """The row as a primitive whose extra holds its geometry, body and kind, for a guard ring to read.

    `order` ranks the buses below the row and `above_order`, where given, those above it.
    """
    design, geometry = layout(row, name, finger_templates(row, templates, kit_name), None, ports, grids, kit_name,
                              order=order, above_order=above_order)
    return Primitive(name, design, circuit(row, name, ports), templates, kit=kit_name,
                     extra={**geometry, "body": row.body, "kind": row.kind, "row": row, **extra})


def spine_layout(row, name, made, grids, spines, kit_name="sg13g2"):
    """laygo2 design of the row for a column whose nets run across its rows on Metal4 spines.

    Each bus spans its net's terminals and the net's spine, and buses that don't overlap share a
    track. `spines` maps a net to its spine's x, where the row puts a Via3 on each of the net's
    buses; a net without a spine keeps to its bus. Returns the design and the geometry that a guard
    ring and the column read.
    """
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design)
    pitch, height, width, down, up = place_fingers(draw, row, made, name, kit_name)
    r23 = grids["routing_23"]
    bus_pitch = int(r23.hgrid.range[1])
    space = tech.metal_rules(kit_name, "Metal3")[1]
    pad = max(box[2] for _, box in tech.via_shapes(kit_name, "Metal2", "Metal3")[1:])
    # A spine's Via3 can stand close to a terminal's Via2 on one bus, so buses are as wide as the
    # vias' pads and no notch forms between them.
    wire = 2 * pad
    least = tech.area_side(kit_name, "Metal3", wire)

    def pack(points):
        """{net: (track, first x, last x)}, tracks counted from the row outwards."""
        spans = {}
        for net, terminals in points.items():
            xs = [x for x, _ in terminals] + ([spines[net]] if net in spines else [])
            first, last = min(xs), max(xs)
            spans[net] = (first, max(last, first + least))
        ends, placed = [], {}
        for net in sorted(spans, key=lambda item: (spans[item][0], item)):
            first, last = spans[net]
            for index, end in enumerate(ends):
                if first - end >= 2 * pad + 2 * space:
                    ends[index] = last
                    placed[net] = (index, first, last)
                    break
            else:
                ends.append(last)
                placed[net] = (len(ends) - 1, first, last)
        return placed

    below = {net: (-(index + 1) * bus_pitch, first, last) for net, (index, first, last) in pack(down).items()}
    above = {net: (height + (index + 1) * bus_pitch, first, last) for net, (index, first, last) in pack(up).items()}
    for buses, starts in ((below, down), (above, up)):
        for net, (y, first, last) in buses.items():
            for x, reach in starts[net]:
                draw.wire("Metal2", (x, reach), (x, y), wire, net)
                draw.via("Metal2", "Metal3", (x, y))
            draw.wire("Metal3", (first, y), (last, y), wire, net)
            if net in spines:
                draw.via("Metal3", "Metal4", (spines[net], y))

    right = (len(row.fingers) - 1) * pitch + width
    xs = [value for buses in (below, above) for _, first, last in buses.values() for value in (first, last)]
    box = (min(xs + [0]) - bus_pitch // 2, min([y for y, _, _ in below.values()] + [0]) - bus_pitch // 2,
           max(xs + [right]) + bus_pitch // 2, max([y for y, _, _ in above.values()] + [height]) + bus_pitch // 2)
    buses = {net: ("below", y) for net, (y, _, _) in below.items()}
    buses.update({net: ("above", y) for net, (y, _, _) in above.items() if net not in buses})
    places = {}
    for group in (below, above):
        for net, (y, _, _) in group.items():
            places.setdefault(net, []).append(y)
    body = below.get(row.body) or above.get(row.body)
    left = body[1] if body else 0
    return design, {"box": box, "buses": buses, "places": places, "left": left, "wire": wire, "pitch": pitch,
                    "body": row.body, "kind": row.kind, "row": row}


def terminals(row, made, name, kit_name="sg13g2"):
    """{net: [x]} of every Via1 of the row, drawn on a scratch design."""
    scratch = Drawing(database.Design(name=f"{name}_scratch", libname=tech.LIBRARY))
    _, _, _, down, up = place_fingers(scratch, row, made, name, kit_name)
    found = {}
    for points in (down, up):
        for net, items in points.items():
            found.setdefault(net, []).extend(x for x, _ in items)
    return found
