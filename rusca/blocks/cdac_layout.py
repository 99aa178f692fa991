"""Floorplan and wiring of the CDAC: each array over the rows of its own side, the shared rows between them."""

import copy
from dataclasses import dataclass

import laygo2.object.database as database
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from .. import tech
from ..netlist import Circuit
from ..prims import mos_row
from ..prims.drawing import Drawing, extent
from ..prims.guard_ring import guard_ring, side_requests
from ..prims.primitive import Primitive
from ..tech import kit, pcell

RINGS = {"nmos": "ptap", "pmos": "ntap"}
KINDS = {model: kind for kind, model in tech.MOS_MODELS.items()}

# laygo2 transforms after a mirror about a vertical line
MIRRORED = {"R0": "MY", "MY": "R0", "R90": "MXY", "MXY": "R90"}

# Rows of a side from the bottom up, each group's input gate, driver and gating side by side. Rings
# of different n-well nets never stand next to each other, because the p-well between them must be
# wider than the column's gap (NW.b1).
SIDE_ROWS = [("pmos", "VREFP", "front"), ("nmos", "VSS", "front"), ("pmos", "VDD", "front")]
# The top-plate switches get a row of their own at the top of the shared column, below the exits,
# so that no control net runs beside the top plates.
SHARED_ROWS = [("pmos", "BT", "front"), ("nmos", "VSS", "front"), ("pmos", "VDD", "front"), ("pmos", "VDD", "top"),
               ("nmos", "VSS", "top")]

# dummies between the P and N top-plate switches, which keep the two plates' spines apart
TOP_SPACERS = 4

# The inputs and references feed the switches through TopMetal1 straps under the field and a Metal5
# riser over each of their spines, stitched to the spine at every bus (Core assembly, the feeds).
FEEDS = ("VREFP", "VREFN", "VINP", "VINN", "VCM")
FEED_STRAP_UM = 4.0
FEED_RISER_UM = 2.0
# Via4 along a riser, at most this far apart, besides the one at each bus
STITCH_UM = 2.0
# Metal5 over each top plate's spine; its edges keep well clear of the spines three tracks away
PLATE_RISER_UM = 1.3


def region(name):
    """P or N for a device of one side's groups (input gates, drivers and their gating), S for the rest."""
    if name[0] in "GRL" and name[1] in "PN":
        return name[1]
    return "S"


def _rank(name):
    """Fingers of the MSB group first, the dummy group last."""
    tag = name[2:].split("_")[0]
    return (0, -int(tag)) if tag.isdigit() else (1, 0)


def rows(devices):
    """{(region, kind, body, category): [device, ...]} for every transistor, in drawing order."""
    found = {}
    for device in devices:
        if device.model not in KINDS:
            continue
        where = region(device.name)
        category = "front"
        if where == "S" and device.name[0] == "T":
            category = "top"
        key = (where, KINDS[device.model], device.nets[3], category)
        found.setdefault(key, []).append(device)
    for key, members in found.items():
        if key[0] != "S":
            members.sort(key=lambda device: (_rank(device.name), device.name))
    return found


def _um(text):
    return float(str(text).rstrip("u"))


def layout_row(kind, body, members, category="front"):
    """A transistor row of the devices, one finger each, with a dummy on the body at each end.

    In the top-plate switches' row the N side's devices follow the P side's after a few dummies,
    with source and drain swapped, so that the row is a mirror image about its middle.
    """
    fingers = [mos_row.Finger("M", device.nets[1], device.nets[2], device.nets[0], _um(device.params["w"]),
                              _um(device.params["l"])) for device in members]
    width = max(min(finger.width_um for finger in fingers), mos_row.least_width_um())
    length = fingers[0].length_um
    dummy = mos_row.Finger("D", body, body, body, width, length)
    if category == "top":
        first = [finger for finger, device in zip(fingers, members) if device.name[1] == "P"]
        second = [mos_row.Finger("M", finger.gate, finger.drain, finger.source, finger.width_um, finger.length_um)
                  for finger, device in zip(fingers, members) if device.name[1] != "P"]
        fingers = first + [dummy] * TOP_SPACERS + second[::-1]
    return mos_row.Row(kind, width, length, tuple([dummy] + fingers + [dummy]), body)


@dataclass
class Cap:
    """A cap_cmim of the block drawn on its own, with its plates brought out on Metal3."""
    name: str
    top: str
    bottom: str
    side_um: float


def cap_points(cap, templates, kit_name="sg13g2"):
    """Where the capacitor's plates come down to Metal3, beside its plate: {net: (x, y)}, and its side in nm."""
    pcell.make([tech.cmim_request(cap.side_um)], templates, kit_name)
    template, _ = tech.cmim_template(cap.side_um, templates, kit_name)
    tv1 = tech.via_shapes(kit_name, "Metal5", "TopMetal1")
    m5_half = tech.via_shapes(kit_name, "Metal4", "Metal5")[1][1][2]
    space = tech.nm(kit.rule(kit_name, "Mn_e"))
    top_box = template.pins()["PLUS"].xy
    points = {cap.bottom: (-space - 2 * tv1[1][1][2], m5_half),
              cap.top: (-space - tv1[1][1][2], int(top_box[1][1]) - tv1[2][1][2])}
    return points, int(template.size()[0]), template


def cap_part(cap, grids, templates, spines, kit_name="sg13g2"):
    """The capacitor as a part of a column: the bottom plate out through a Metal5 tab, the top plate
    through a TopMetal1 tab and a TopVia1 beside the plate, each down to a Metal3 bus that runs to
    its net's spine."""
    points, width, template = cap_points(cap, templates, kit_name)
    design = database.Design(name=f"cap_{cap.name}", libname=tech.LIBRARY)
    draw = Drawing(design)
    draw.place(template, (0, 0), name=cap.name)
    top_box = template.pins()["PLUS"].xy
    m5_half = tech.via_shapes(kit_name, "Metal4", "Metal5")[1][1][2]
    tv1_tm1 = tech.via_shapes(kit_name, "Metal5", "TopMetal1")[2][1][2]
    pad = max(box[2] for _, box in tech.via_shapes(kit_name, "Metal2", "Metal3")[1:])
    least = tech.area_side(kit_name, "Metal3", 2 * pad)

    bottom_x, bottom_y = points[cap.bottom]
    draw.rect("Metal5", (bottom_x - m5_half, 0, 0, 2 * m5_half), cap.bottom)
    draw.via("Metal4", "Metal5", (bottom_x, bottom_y))
    top_x, top_y = points[cap.top]
    draw.rect("TopMetal1", (top_x - tv1_tm1, top_y - tv1_tm1, int(top_box[0][0]) + tv1_tm1, top_y + tv1_tm1), cap.top)
    draw.via("Metal5", "TopMetal1", (top_x, top_y))
    draw.via("Metal4", "Metal5", (top_x, top_y))

    # Metal4 between the stacked vias, long enough for its least area, and the buses to the spines
    places, xs = {}, [0, width]
    for net, (x, y) in points.items():
        draw.via("Metal3", "Metal4", (x, y))
        draw.rect("Metal4", (x - m5_half, y - m5_half, x + m5_half,
                             y - m5_half + tech.area_side(kit_name, "Metal4", 2 * m5_half)))
        spine = spines.get(net, x)
        first, last = min(x, spine), max(x, spine)
        last = max(last, first + least)
        draw.wire("Metal3", (first, y), (last, y), 2 * pad, net)
        if spine != x:
            draw.via("Metal3", "Metal4", (spine, y))
        places[net] = [y]
        xs += [first - pad, last + pad]
    circuit = Circuit(f"cap_{cap.name}", [cap.top, cap.bottom])
    circuit.add(cap.name, "cap_cmim", [cap.top, cap.bottom], w=f"{cap.side_um:g}u", l=f"{cap.side_um:g}u", m=1)
    box = (min(xs) - pad, 0, max(xs) + pad, width)
    return Primitive(f"cap_{cap.name}", design, circuit, templates, kit=kit_name,
                     extra={"box": box, "places": places})


def mirrored(obj, axis):
    """A copy of a laygo2 object mirrored about the vertical line x = axis."""
    moved = copy.deepcopy(obj)
    xy = np.asarray(obj.xy)
    if isinstance(obj, Instance):
        moved.xy = np.array([2 * axis - xy[0], xy[1]])
        if obj.transform not in MIRRORED:
            raise ValueError(f"{obj.name} has transform {obj.transform}, which the CDAC can't mirror")
        moved.transform = MIRRORED[obj.transform]
    else:
        moved.xy = np.array([[2 * axis - xy[1][0], xy[0][1]], [2 * axis - xy[0][0], xy[1][1]]])
    return moved


def bounds(design):
    """Lower left and upper right of every rectangle and pin, in nm."""
    boxes = [np.sort(np.asarray(obj.xy), axis=0) for _, obj in design.items() if isinstance(obj, (Rect, Pin))]
    return (min(int(box[0][0]) for box in boxes), min(int(box[0][1]) for box in boxes),
            max(int(box[1][0]) for box in boxes), max(int(box[1][1]) for box in boxes))


class Sheet:
    """The block's design, with objects added by offset and, for the P side, mirrored."""

    def __init__(self, name):
        self.design = database.Design(name=name, libname=tech.LIBRARY)
        self.draw = Drawing(self.design, prefix="cdac_")

    def add(self, design, offset, prefix, mirror=False):
        for name, obj in design.items():
            if isinstance(obj, Pin):
                continue
            moved = mirrored(obj, 0) if mirror else copy.deepcopy(obj)
            moved.xy = np.asarray(moved.xy) + np.array(offset)
            moved.name = f"{prefix}{name}"
            self.design.append(moved)


def column(name, keys, found, grids, templates, kit_name, ports, fixed, forbidden, caps=(), isolated=()):
    """Capacitors, then ringed rows, stacked bottom to top, each net that leaves a row on a Metal4
    spine across them.

    `fixed` gives some nets their spine's x; the others get the free track nearest the middle of
    their terminals, never within a track of an x in `forbidden`. No other spine comes within two
    tracks of the spine of a net in `isolated`. Returns (design, geometry).
    """
    track = int(grids["routing_34"].vgrid.range[1])
    wire = int(grids["routing_34"].vwidth[0])
    made = []
    for key in keys:
        members = found.get(key)
        if members:
            made.append((f"{key[0]}_{key[1]}_{key[2]}_{key[3]}".lower(), layout_row(key[1], key[2], members, key[3])))
    pcell.make([request for _, row in made for request in mos_row.requests(row, kit_name)], templates, kit_name)
    sizes = {label: mos_row.finger_templates(row, templates, kit_name) for label, row in made}

    # where each net's terminals are, and how many buses it has
    where, places = {}, {}
    for label, row in made:
        for net, xs in mos_row.terminals(row, sizes[label], label, kit_name).items():
            where.setdefault(net, []).extend(xs)
        for nets in ({finger.source for finger in row.fingers} | {finger.drain for finger in row.fingers},
                     {finger.gate for finger in row.fingers}):
            for net in nets:
                places[net] = places.get(net, 0) + 1
    for cap in caps:
        for net, (x, _) in cap_points(cap, templates, kit_name)[0].items():
            where.setdefault(net, []).append(x)
            places[net] = places.get(net, 0) + 1
    spined = sorted(net for net in where if places[net] > 1 or net in ports or net in fixed)

    # spines, nearest free track to the middle of each net's terminals
    spines = dict(fixed)
    taken = set(spines.values())
    lowest = max(spines.values(), default=-track) + track
    middle = {net: sorted(where[net])[len(where[net]) // 2] for net in spined}
    for net in sorted((net for net in spined if net not in spines),
                      key=lambda item: (item not in isolated, middle[item])):
        target = max(lowest, middle[net] // track * track)

        def clear(x):
            if x < lowest or x in taken or any(abs(x - other) <= track for other in forbidden):
                return False
            return all(abs(x - other) >= 3 * track for item, other in spines.items()
                       if item in isolated or net in isolated)

        x = next(x for step in range(10000) for x in [target + (step + 1) // 2 * track * (1 if step % 2 else -1)]
                 if clear(x))
        spines[net] = x
        taken.add(x)

    # rows in their rings, bottom to top
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design, prefix="column_")
    rules = [tech.nm(kit.rule(kit_name, rule)) for rule in ("NW_e1", "NW_b", "NBL_b")]
    gap = -(-max(*rules, tech.nm(1.0)) // 10) * 10
    top, parts, ys = 0, [], {}
    for cap in caps:
        part = cap_part(cap, grids, templates, spines, kit_name)
        dy = top + (gap if parts else 0)
        draw.copy(part.design, (0, dy), f"{cap.name.lower()}_", pins=False)
        for net, values in part.extra["places"].items():
            ys.setdefault(net, []).extend(value + dy for value in values)
        parts.append((cap.name.lower(), part))
        top = dy + part.extra["box"][3]
    for label, row in made:
        nets = mos_row.nets(row)
        body, geometry = mos_row.spine_layout(row, f"{name}_{label}", sizes[label], grids,
                                              {net: spines[net] for net in nets if net in spines}, kit_name)
        bare = Primitive(f"{name}_{label}", body, mos_row.circuit(row, f"{name}_{label}", nets), templates,
                         kit=kit_name, extra=geometry)
        pcell.make(side_requests(bare, RINGS[row.kind]), templates, kit_name)
        ringed = guard_ring(bare, kind=RINGS[row.kind])
        low = min(extent(ringed.design)[0], ringed.extra["box"][1])
        high = max(extent(ringed.design)[1], ringed.extra["box"][3])
        dy = top - low + (gap if parts else 0)
        draw.copy(ringed.design, (0, dy), f"{label}_", pins=False)
        for net, values in geometry["places"].items():
            ys.setdefault(net, []).extend(value + dy for value in values)
        parts.append((label, ringed))
        top = dy + high

    spans = {}
    for net, x in spines.items():
        low, high = min(ys[net]), max(ys[net])
        if high > low:
            draw.wire("Metal4", (x, low), (x, high), wire, net)
        spans[net] = (low, high)
    boxes = [ringed.extra["box"] for _, ringed in parts]
    box = (min([box[0] for box in boxes] + [x - track for x in spines.values()]), 0,
           max([box[2] for box in boxes] + [x + track for x in spines.values()]), top)
    return design, {"tracks": spines, "spans": spans, "box": box, "parts": parts, "places": ys}


def half(name, side, array, found, grids, templates, kit_name, outside, base=None):
    """The array of one side over the rows of its groups, drawn for the N side; the P side is its
    mirror image. The plates' spines stand left of the rows, under the array's bus pins. The array's
    lowest shape stands at `base`, or 2 um over the rows. Returns (design, geometry)."""
    track = int(grids["routing_34"].vgrid.range[1])
    wire = int(grids["routing_34"].vwidth[0])
    keys = [(side, *key) for key in SIDE_ROWS]
    nets = {net for key in keys for device in found.get(key, []) for net in device.nets}
    ports = nets & outside
    plates = [f"B{side}{group[1:]}" for group in array.plan.groups()]
    fixed = {net: -(index + 2) * track for index, net in enumerate(plates)}

    # the array over the rows, its bus pins just right of the plates' spines
    pins = {obj.netname: np.sort(np.asarray(obj.xy), axis=0) for _, obj in array.design.items()
            if isinstance(obj, Pin)}
    x1, y1, x2, y2 = bounds(array.design)
    dx = max(fixed.values()) + 2 * track - int(pins[array.plan.groups()[0]][0][0])
    foot = _ring_foot(array.design)[0] + dx
    body, geometry = column(f"{name}_{side.lower()}", keys, found, grids, templates, kit_name, ports, fixed, [foot])
    tracks, spans = geometry["tracks"], geometry["spans"]

    design = database.Design(name=f"{name}_{side.lower()}_half", libname=tech.LIBRARY)
    draw = Drawing(design, prefix="half_")
    draw.copy(body, (0, 0), "rows_", pins=False)
    least = geometry["box"][3] + tech.nm(2.0)
    if base is not None and base < least:
        raise ValueError(f"the array of side {side} can't stand at {base} nm, below its rows' {least} nm")
    dy = (least if base is None else base) - y1
    draw.copy(array.design, (dx, dy), "array_", pins=False)

    # plates from their spines up to the array's buses
    for net in plates:
        box = pins[f"B{net[2:]}"]
        y = int(box[0][1] + box[1][1]) // 2 + dy
        x = tracks[net]
        draw.wire("Metal4", (x, spans[net][1]), (x, y), wire, net)
        draw.via("Metal3", "Metal4", (x, y))
        draw.wire("Metal3", (x, y), (int(box[1][0]) + dx, y), wire, net)

    column_box = geometry["box"]
    return design, {"tracks": tracks, "spans": spans, "places": geometry["places"],
                    "ports": sorted(net for net in ports if net not in plates),
                    "array": (x1 + dx, y1 + dy, x2 + dx, y2 + dy), "array_offset": (dx, dy),
                    "box": (min(column_box[0], x1 + dx), column_box[1], max(column_box[2], x2 + dx), y2 + dy),
                    "parts": geometry["parts"], "base": least}


def _users(circuit):
    """{net: regions that use it}; the arrays' capacitors are regions AP and AN."""
    found = {}
    for device in circuit.devices:
        if device.model in KINDS:
            where = region(device.name)
        elif device.name[0] in "PN":
            where = f"A{device.name[0]}"
        else:
            where = "S"
        for net in device.nets:
            found.setdefault(net, set()).add(where)
    return found


def _sheet_rect(design):
    """The live top-plate sheet of an array: its largest TopMetal1 rectangle on TOP."""
    boxes = [np.sort(np.asarray(obj.xy), axis=0) for _, obj in design.items()
             if isinstance(obj, Rect) and obj.layer[0] == "TopMetal1" and obj.netname == "TOP"]
    return max(boxes, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))


def _ring_foot(design):
    """A point on the ring's lower Metal5 side, between the last column and the corner, for the VSS drop."""
    frames = [np.sort(np.asarray(obj.xy), axis=0) for _, obj in design.items()
              if isinstance(obj, Rect) and obj.layer[0] == "Metal5" and obj.netname == "VSS"]
    lowest = min(frames, key=lambda box: (box[0][1], -(box[1][0] - box[0][0])))
    return int(lowest[1][0]) - tech.nm(0.5), int(lowest[0][1]) + tech.nm(0.3)


def _feeds(draw_, drops, risers, top, left, track, wire, kit_name):
    """The feeds' TopMetal1 straps, one under another from `top` down, each from `left` to its last riser,
    with a Metal5 riser from the strap up each of the net's spines. Returns {net: (y, width)} in nm.

    A riser that would meet another net's Metal5 or a MIM capacitor on its way up leaves its strap
    beside the obstacle and steps over to the spine above it. At each bus the riser comes down to the
    bus through Via4 and Via3 on the spine and, where the neighbouring tracks are free, beside it too.
    """
    strap = tech.nm(FEED_STRAP_UM)
    space = tech.metal_rules(kit_name, "TopMetal1")[1]
    cut, m5_pad, tm1_pad = (box[2] for _, box in tech.via_shapes(kit_name, "Metal5", "TopMetal1"))
    # cuts a cut's width apart (TV1.b), as many as the strap holds with their pads inside it
    pitch = 4 * cut
    cuts = max(1, (strap // 2 - tm1_pad) // pitch * 2 + 1)
    m5_space = tech.metal_rules(kit_name, "Metal5")[1]
    stitch = tech.nm(STITCH_UM)
    m5 = _shapes(draw_.design, "Metal5")
    m4 = _shapes(draw_.design, "Metal4")
    m3 = _shapes(draw_.design, "Metal3")

    xs = sorted(x for points in risers.values() for x, _ in points)
    straps = {}
    for index, net in enumerate(FEEDS):
        if net not in drops:
            continue
        y = top - strap // 2 - index * (strap + space)
        bottom = y - strap // 2
        ends = []
        for (x, low), (rx, places) in zip(drops[net], risers[net]):
            if rx != x:
                raise ValueError(f"the riser of {net} is not on its drop")
            # as wide as the plan asks, less where another feed's riser stands near
            near = min([abs(x - other) for other in xs if other != x] + [10 * tech.nm(FEED_RISER_UM)])
            half = min(tech.nm(FEED_RISER_UM) // 2, (near - m5_space) // 2 - 5) // 5 * 5
            if half < m5_pad:
                raise ValueError(f"the riser of {net} at {x} nm has no room beside another feed's")
            high = max(places)
            draw_.wire("Metal4", (x, y), (x, low), wire, net)
            margin = m5_space + m5_pad
            pieces = _free(m5, net, (x - half, bottom, x + half, high + half), margin)
            foot = x
            if pieces[0][0] > bottom or pieces[0][1] < min(places):
                # step round the obstacles: up beside them, then over to the spine just above the last one
                # below the first bus
                above = next(first for first, last in pieces if last >= min(places))
                jog = above + half
                foot = _beside(m5, net, x, half, (bottom, jog + half), margin, track)
                pieces = [piece for piece in pieces if piece[0] >= above]
                draw_.rect("Metal5", (foot - half, bottom, foot + half, jog + half), net)
                draw_.rect("Metal5", (min(foot, x) - half, jog - half, max(foot, x) + half, jog + half), net)
            for first, last in pieces:
                draw_.rect("Metal5", (x - half, first, x + half, last), net)
            for offset in range(-(cuts // 2), cuts // 2 + 1):
                draw_.via("Metal5", "TopMetal1", (foot, y + offset * pitch))
            ends.append(foot)

            _stitch(draw_, net, x, half, pieces, sorted(set(places) | {low}), places,
                    range(y + strap // 2 + stitch // 2, low, stitch), (m3, m4), track, kit_name)
        draw_.wire("TopMetal1", (left, y), (max(ends), y), strap, net)
        draw_.pin("TopMetal1", (left, bottom, left + strap, y + strap // 2), net)
        straps[net] = (y, strap)
    return straps


def _stitch(draw_, net, x, half, pieces, stops, places, more, shapes, track, kit_name):
    """Via4 from a riser down to its spine at every one of `stops`, at least every STITCH_UM between
    them and at each site of `more`, wherever the riser's `pieces` stand over it, so that the riser and
    the spine carry the current side by side. At each of the net's bus `places` a second Via3 and Via4
    come down beside the spine, on a free track under the riser over which the bus runs on."""
    m3, m4 = shapes
    m4_space = tech.metal_rules(kit_name, "Metal4")[1]
    m5_pad = tech.via_shapes(kit_name, "Metal4", "Metal5")[2][1][2]
    pad = tech.via_shapes(kit_name, "Metal3", "Metal4")[1][1][2]
    # half the length of a Metal4 pad that has the layer's least area
    reach = -(-tech.area_side(kit_name, "Metal4", 2 * pad) // 2 // 5) * 5
    stitch = tech.nm(STITCH_UM)

    def under(site):
        return any(first + m5_pad <= site <= last - m5_pad for first, last in pieces)

    sites = set(stops) | set(more)
    for first, second in zip(stops, stops[1:]):
        steps = -(-(second - first) // stitch)
        sites.update((first + (second - first) * step // steps) // 10 * 10 for step in range(1, steps))
    for site in sorted(sites):
        if under(site):
            draw_.via("Metal4", "Metal5", (x, site))
    for place in places:
        if not under(place):
            continue
        for dx in (-track, track):
            if abs(dx) + pad > half:
                continue
            box = (x + dx - pad, place - reach, x + dx + pad, place + reach)
            if not _covered(m3, net, box) or _free(m4, net, box, m4_space) != [(box[1], box[3])]:
                continue
            draw_.via("Metal3", "Metal4", (x + dx, place))
            draw_.via("Metal4", "Metal5", (x + dx, place))
            draw_.rect("Metal4", box, net)
            m4.append((net, box))


def _plate_risers(draw_, exits, places, track, kit_name):
    """A Metal5 riser over each top plate's spine, from its exit down to its lowest bus in the switches'
    row, stitched to the spine, and a second TopVia1 under the exit, so that the plate reaches its VCM
    switch through more than one cut at each layer."""
    half = tech.nm(PLATE_RISER_UM) // 2
    m5_space = tech.metal_rules(kit_name, "Metal5")[1]
    cut, m5_pad, _ = (box[2] for _, box in tech.via_shapes(kit_name, "Metal5", "TopMetal1"))
    m5, m4, m3 = (_shapes(draw_.design, layer) for layer in ("Metal5", "Metal4", "Metal3"))
    for net, (x, y) in exits.items():
        low = min(places[net])
        # the exit's own via stack stands on the riser's axis
        others = [(other, box) for other, box in m5 if other is not None or (box[0] + box[2]) // 2 != x]
        pieces = _free(others, net, (x - half, low - half, x + half, y + m5_pad), m5_space + m5_pad)
        if pieces != [(low - half, y + m5_pad)]:
            raise ValueError(f"the riser of {net} meets another net's Metal5")
        draw_.rect("Metal5", (x - half, low - half, x + half, y + m5_pad), net)
        draw_.via("Metal5", "TopMetal1", (x, y - 4 * cut))
        _stitch(draw_, net, x, half, pieces, sorted(set(places[net]) | {y - 8 * cut}), places[net], (), (m3, m4),
                track, kit_name)


def _shapes(design, layer):
    """(net, box) of every rectangle on `layer`, with the pads of the vias to it (net None) and, on
    Metal5, every MIM capacitor, whose bottom plate is Metal5 under the whole of its cell."""
    found = []
    vias = {tech.via_cell_name(lower, upper): (lower, upper) for lower, upper in tech.VIAS}
    for _, obj in design.items():
        if isinstance(obj, Rect) and obj.layer[0] == layer:
            box = np.sort(np.asarray(obj.xy), axis=0)
            found.append((obj.netname, (int(box[0][0]), int(box[0][1]), int(box[1][0]), int(box[1][1]))))
        elif isinstance(obj, Instance) and obj.cellname in vias and layer in vias[obj.cellname]:
            for label, (x1, y1, x2, y2) in tech.via_shapes("sg13g2", *vias[obj.cellname]):
                if label.split(".")[0] == layer:
                    x, y = (int(value) for value in obj.xy)
                    found.append((None, (x + x1, y + y1, x + x2, y + y2)))
        elif layer == "Metal5" and isinstance(obj, Instance) and obj.cellname.startswith("cmim"):
            box = np.sort(np.asarray(obj.bbox), axis=0)
            found.append(("", (int(box[0][0]), int(box[0][1]), int(box[1][0]), int(box[1][1]))))
    return found


def _free(shapes, net, box, margin):
    """The stretches of `box` (along y) that keep `margin` from every shape of another net; a via pad
    (net None) counts as another net's."""
    x1, y1, x2, y2 = box
    blocked = []
    for other, (a1, b1, a2, b2) in shapes:
        if other == net:
            continue
        if a1 < x2 + margin and a2 > x1 - margin and b1 < y2 + margin and b2 > y1 - margin:
            blocked.append((b1 - margin, b2 + margin))
    pieces, start = [], y1
    for first, last in sorted(blocked):
        if last <= start or first >= y2:
            continue
        if first > start:
            pieces.append((start, first))
        start = max(start, last)
    if start < y2:
        pieces.append((start, y2))
    return pieces


def _covered(shapes, net, box):
    """Whether a rectangle of `net` holds the centre of `box`."""
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    return any(other == net and a1 <= x <= a2 and b1 <= y <= b2 for other, (a1, b1, a2, b2) in shapes)


def _beside(shapes, net, x, half, span, margin, track):
    """The x nearest `x`, a track apart, where a riser `half` wide each side is free over `span`."""
    for step in range(1, 400):
        for sign in (1, -1):
            at = x + sign * step * track
            box = (at - half, span[0], at + half, span[1])
            if _free(shapes, net, box, margin) == [(span[0], span[1])]:
                return at
    raise ValueError(f"no room for the riser of {net} beside {x} nm")


def with_dummies(circuit):
    """The circuit with the dummy finger at each end of every transistor row, as the layout draws them."""
    result = Circuit(circuit.name, list(circuit.ports), list(circuit.devices))
    for (where, kind, body, category), members in rows(circuit.devices).items():
        row = layout_row(kind, body, members, category)
        label = f"{where}_{kind}_{body}_{category}".upper()
        dummies = [finger for finger in row.fingers if finger.role == "D"]
        for index, finger in enumerate(dummies):
            result.add(f"{label}_D{index}", tech.MOS_MODELS[kind], [finger.drain, finger.gate, finger.source, body],
                       w=f"{finger.width_um:g}u", l=f"{finger.length_um:g}u", ng=1, m=1)
    return result


def draw(name, circuit, array, grids, templates, kit_name="sg13g2"):
    """The CDAC's design and its geometry; the P side mirrors the N side."""
    found = rows(circuit.devices)
    users = _users(circuit)
    ports = list(circuit.ports)

    def outside(where):
        return set(ports) | {net for net, places in users.items() if places - {where}}

    drawn = {(side, *key) for side in "PN" for key in SIDE_ROWS} | {("S", *key) for key in SHARED_ROWS}
    stray = sorted(set(found) - drawn)
    if stray:
        raise ValueError(f"the CDAC's layout has no row for the {stray[0][1]} devices on {stray[0][2]} of region "
                         f"{stray[0][0]}")

    track = int(grids["routing_34"].vgrid.range[1])
    wire = int(grids["routing_34"].vwidth[0])
    bus_pitch = int(grids["routing_23"].hgrid.range[1])
    # Both arrays stand at one height, so that the two halves are mirror images.
    halves = {side: half(name, side, array, found, grids, templates, kit_name, outside(side)) for side in "PN"}
    base = max(geometry["base"] for _, geometry in halves.values())
    for side, (_, geometry) in list(halves.items()):
        if geometry["base"] != base:
            halves[side] = half(name, side, array, found, grids, templates, kit_name, outside(side), base)

    # The shared column holds the bootstrap capacitors, the controls and the bootstrap, and at its
    # top the top-plate switches, whose spines stand symmetric about the gap's centre.
    caps = [Cap(device.name, device.nets[0], device.nets[1], _um(device.params["w"])) for device in circuit.devices
            if device.model == "cap_cmim" and region(device.name) == "S" and device.name[0] not in "PN"]
    keys = [("S", *key) for key in SHARED_ROWS]
    nets = {net for key in keys for device in found.get(key, []) for net in device.nets}
    nets |= {net for cap in caps for net in (cap.top, cap.bottom)}
    middle_ports = nets & outside("S")
    body, middle = column(f"{name}_s", keys, found, grids, templates, kit_name, middle_ports, {}, [], caps,
                          isolated=("TOPP", "TOPN"))
    spans, tracks = middle["spans"], middle["tracks"]
    if tracks["TOPP"] >= tracks["TOPN"]:
        raise ValueError("the P top plate's spine must stand left of the N one's")
    middle_dx = -(tracks["TOPP"] + tracks["TOPN"]) // 2
    mx1, my1, mx2, my2 = middle["box"]
    clear = tech.nm(3.0)
    gap = 2 * (max(mx2 + middle_dx, -(mx1 + middle_dx)) + clear)
    gap = -(-gap // 20) * 20
    sheet = Sheet(name)

    # The halves stand high enough that the top plates' exits pass over the shared column.
    box = _sheet_rect(array.design)
    centre = int(box[0][1] + box[1][1]) // 2
    lowest = min(centre + geometry["array_offset"][1] for _, geometry in halves.values())
    lift = -(-max(0, my2 + tech.nm(5.0) - lowest) // 10) * 10
    frames = {}
    for side, (design, geometry) in halves.items():
        x1 = geometry["box"][0]
        if side == "N":
            offset = gap // 2 - x1
            sheet.add(design, (offset, lift), "n_")
            frames[side] = (lambda x, offset=offset: x + offset)
        else:
            offset = x1 - gap // 2
            sheet.add(design, (offset, lift), "p_", mirror=True)
            frames[side] = (lambda x, offset=offset: -x + offset)
    sheet.add(body, (middle_dx, 0), "s_")
    draw_ = sheet.draw

    # top plates out over each ring on TopMetal2, down their spines to the switches
    tm2 = tech.metal_rules(kit_name, "TopMetal2")[0]
    exits = {}
    for side, net in (("P", "TOPP"), ("N", "TOPN")):
        design, geometry = halves[side]
        dx, dy = geometry["array_offset"]
        y = centre + dy + lift
        start = frames[side](int(box[0][0]) + dx + tech.nm(1.0))
        end = tracks[net] + middle_dx
        draw_.via("TopMetal1", "TopMetal2", (start, y))
        draw_.wire("TopMetal2", (start, y), (end, y), tm2, net)
        for lower, upper in (("TopMetal1", "TopMetal2"), ("Metal5", "TopMetal1"), ("Metal4", "Metal5")):
            draw_.via(lower, upper, (end, y))
        draw_.wire("Metal4", (end, spans[net][1]), (end, y), wire, net)
        exits[net] = (end, y)

    # every track that leaves its stack, and each array ring's VSS, down to a line of the field below
    drops, risers = {}, {}
    for side, (design, geometry) in halves.items():
        for net in geometry["ports"]:
            x = frames[side](geometry["tracks"][net])
            drops.setdefault(net, []).append((x, geometry["spans"][net][0] + lift))
            risers.setdefault(net, []).append((x, [y + lift for y in geometry["places"][net]]))
        dx, dy = geometry["array_offset"]
        foot_x, foot_y = _ring_foot(array.design)
        x = frames[side](foot_x + dx)
        draw_.via("Metal4", "Metal5", (x, foot_y + dy + lift))
        drops.setdefault("VSS", []).append((x, foot_y + dy + lift))
    for net in sorted(middle_ports):
        if net not in ("TOPP", "TOPN"):
            drops.setdefault(net, []).append((tracks[net] + middle_dx, spans[net][0]))
            risers.setdefault(net, []).append((tracks[net] + middle_dx, middle["places"][net]))
    field = [net for net in ports if net in drops and net not in FEEDS]
    field += sorted(net for net in drops if net not in ports)
    missing = [net for net in ports if net not in drops and net not in exits]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} reach no track of the CDAC")
    xs = [x for points in drops.values() for x, _ in points]
    if len(set(xs)) != len(xs):
        raise ValueError("two drops of the CDAC's field share a track")
    left = min(min(xs), min(bounds(sheet.design)[0], 0)) - 2 * track
    top = -tech.nm(2.0)
    lines = {net: top - index * bus_pitch for index, net in enumerate(field)}
    feeds = {net: drops.pop(net) for net in FEEDS if net in drops}
    for net, points in drops.items():
        y = lines[net]
        for x, low in points:
            draw_.wire("Metal4", (x, y), (x, low), wire, net)
            draw_.via("Metal3", "Metal4", (x, y))
        start = left if net in ports else min(x for x, _ in points)
        draw_.wire("Metal3", (start, y), (max(x for x, _ in points), y), wire, net)
        if net in ports:
            draw_.pin("Metal3", (left, y - wire // 2, left + 2 * track, y + wire // 2), net)
    # the feeds last, so that their extra vias see every other net's metal
    straps = _feeds(draw_, feeds, {net: risers[net] for net in feeds}, top, left, track, wire, kit_name)
    _plate_risers(draw_, exits, {net: middle["places"][net] for net in exits}, track, kit_name)
    for net, (x, y) in exits.items():
        draw_.pin("TopMetal2", (x - tm2 // 2, y - tm2 // 2, x + tm2 // 2, y + tm2 // 2), net)

    return sheet.design, {"box": bounds(sheet.design), "gap": gap, "exits": exits, "lines": lines, "left": left,
                          "straps": straps,
                                  "halves": {side: geometry["box"] for side, (_, geometry) in halves.items()},
                                  "middle": (mx1 + middle_dx, my1, mx2 + middle_dx, my2), "lift": lift}
