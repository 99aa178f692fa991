"""A column of ringed primitives, joined by a channel of Metal4 tracks on their left."""

from dataclasses import dataclass, field

import laygo2.object.database as database

from .. import tech
from ..netlist import Circuit
from ..prims.drawing import Drawing, extent
from ..prims.primitive import Primitive, check_name
from ..tech import kit


@dataclass
class Part:
    """A ringed primitive in the column; `nets` maps its ports to the block's nets."""
    prefix: str
    prim: Primitive
    nets: dict = field(default_factory=dict)

    def net(self, port):
        """The block's net of a port or inner net; nets the map leaves out stay inside the part."""
        return self.nets.get(port, f"{self.prefix}_{port}")


def circuit(name, ports, parts):
    """The block's flat netlist: every device of every part, named after its part, on the block's nets."""
    result = Circuit(name, list(ports))
    for part in parts:
        for device in part.prim.circuit.devices:
            result.add(f"{part.prefix}_{device.name}", device.model, [part.net(net) for net in device.nets],
                       **device.params)
    return result


def channel_nets(ports, parts, order=()):
    """Nets that need a track: the block's ports and every net that joins two parts, those in `order`
    first and in its order."""
    count = {}
    for part in parts:
        for port in part.prim.circuit.ports:
            if port in part.nets:
                count[part.nets[port]] = count.get(part.nets[port], 0) + 1
    missing = [port for port in ports if port not in count]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} reach no part")
    nets = list(ports) + sorted(net for net, number in count.items() if number > 1 and net not in ports)
    unknown = [net for net in order if net not in nets]
    if unknown:
        raise ValueError(f"the channel order names {', '.join(unknown)}, which need no track")
    return list(order) + [net for net in nets if net not in order]


def layout(name, ports, parts, grids, kit_name="sg13g2", order=(), pairs=()):
    """Parts stacked bottom to top with their ring boxes' left edges lined up, and a Metal4 track for each
    channel net left of them, the nets of `order` nearest the parts. The two nets of each of `pairs` get
    tracks of the same height and stubs of the same length, so that both see the same wiring.

    Each part's bus of a channel net runs on as a Metal3 stub past the ring to its net's track, with a
    Via3 there. The parts' own pins are dropped, and each port gets a Metal4 pin at the foot of its track.
    Returns the design and the box that holds every shape, in nm.
    """
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design, prefix="stack_")
    r34 = grids["routing_34"]
    wire = int(r34.vwidth[0])
    track = int(r34.vgrid.range[1])
    # room between the parts for implant, well, buried layer and tie spaces
    rules = [tech.nm(kit.rule(kit_name, rule)) for rule in ("NW_e1", "NW_b", "NBL_b")]
    gap = -(-max(*rules, tech.nm(1.0)) // 10) * 10

    # placement
    offsets = []
    top = 0
    right = 0
    for part in parts:
        low, high = extent(part.prim.design)
        x1, y1, x2, y2 = part.prim.extra["box"]
        low, high = min(low, y1), max(high, y2)
        offset = (-x1, top - low + (gap if offsets else 0))
        offsets.append(offset)
        top = offset[1] + high
        right = max(right, x2 - x1)
        draw.copy(part.prim.design, offset, f"{part.prefix}_", pins=False)

    # channel
    nets = channel_nets(ports, parts, order)
    left_edge = -tech.nm(1.0)
    xs = {net: left_edge - (index + 1) * track for index, net in enumerate(nets)}
    # The stubs of a pair reach the further of its two tracks, so both sides have the same stub length.
    reach = dict(xs)
    for first, second in pairs:
        reach[first] = reach[second] = min(xs[first], xs[second])
    stubs = {net: [] for net in nets}
    for part, (dx, dy) in zip(parts, offsets):
        buses = part.prim.extra["buses"]
        for port in part.prim.circuit.ports:
            net = part.nets.get(port)
            if net not in xs:
                continue
            if port not in buses:
                raise ValueError(f"{part.prefix} has no bus for {port}")
            y = buses[port][1] + dy
            start = part.prim.extra["left"] + dx
            draw.wire("Metal3", (reach[net], y), (start, y), part.prim.extra["wire"], net)
            draw.via("Metal3", "Metal4", (xs[net], y))
            stubs[net].append(y)

    # tracks, with the pins at their feet
    pin_length = 4 * track
    spans = {net: (min(stubs[net]), max(max(stubs[net]), min(stubs[net]) + pin_length)) for net in nets}
    for first, second in pairs:
        both = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
        spans[first] = spans[second] = both
    for net in nets:
        x = xs[net]
        low, high = spans[net]
        draw.wire("Metal4", (x, low), (x, high), wire, net)
        if net in ports:
            draw.pin("Metal4", (x - wire // 2, low, x + wire // 2, low + pin_length), net)

    box = (min(xs.values()) - track // 2, 0, right, top)
    return design, {"box": box, "offsets": offsets, "tracks": xs, "spans": spans}


def stack(name, ports, parts, grids, kit_name="sg13g2", order=(), pairs=(), **extra):
    """The parts as one block cell with its flat circuit; `order` ranks the channel's tracks from the parts outwards."""
    name = check_name(name)
    folders = {part.prim.templates for part in parts}
    if len(folders) != 1:
        raise ValueError(f"the parts of {name} come from {len(folders)} template folders, not one")
    design, geometry = layout(name, ports, parts, grids, kit_name, order, pairs)
    return Primitive(name, design, circuit(name, ports, parts), folders.pop(), kit=kit_name,
                     extra={**geometry, **extra})
