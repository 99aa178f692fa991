"""Two matched rppd resistors in a row of straight segments, with dummy segments at both ends."""

import math
from dataclasses import dataclass
from pathlib import Path

import laygo2.object.database as database

from .. import tech
from ..netlist import Circuit
from ..tech import kit, pcell
from .drawing import Drawing
from .primitive import Primitive, check_name, variant_name

PORTS = ["A1", "A2", "B1", "B2", "VSS"]
MODEL = "rppd"

# The side where each resistor starts. B runs the other way up, so that B's buses above the row
# mirror A's below it and both resistors see the same wiring.
STARTS = {"A": "bottom", "B": "top"}

# arguments that name a variant, with their tags and defaults
NAMED = {"value": ("r", "6000"), "pattern": ("", "ABBA"), "dummies": ("d", 2), "width_um": ("w", 1.0)}

# layer pairs that limit the segment pitch, with the rule of their space
SPACES = [("SalBlock", "SalBlock", "Sal_b"), ("SalBlock", "GatPoly", "Sal_d"), ("pSD", "pSD", "pSD_b"),
          ("EXTBlock", "EXTBlock", "EXTB_b"), ("EXTBlock", "pSD", "EXTB_c"), ("GatPoly", "GatPoly", "Gat_b"),
          ("Metal1", "Metal1", "M1_b")]


@dataclass(frozen=True)
class Segment:
    role: str
    entry: str
    exit: str
    entry_low: bool

    @property
    def bottom(self):
        return self.entry if self.entry_low else self.exit

    @property
    def top(self):
        return self.exit if self.entry_low else self.entry


# resistance

def _model(kit_name):
    """Sheet resistance (ohm), width delta (um) and head resistance times width (ohm m) of rppd."""
    try:
        return (float(kit.rule(kit_name, "rppdG2_rspec")), tech.limit_um(kit.rule(kit_name, "rppdG2_lwd")),
                float(kit.rule(kit_name, "rppd_rzspec")))
    except ValueError as error:
        raise tech.KitError(f"the kit's rppd values can't be read: {error}") from error


def segment_ohm(w_um, l_um, kit_name="sg13g2"):
    """Typical resistance of one straight rppd segment at 27 C.

    The body is rsh l / weff and each contact head adds rzspec / w. The width delta counts twice,
    because the kit's subcircuit widens w by it and the r3_cmc card's xw widens it again; ngspice
    agrees to within 1 ppm.
    """
    rsh, delta, rzspec = _model(kit_name)
    return rsh * l_um / (w_um + 2 * delta) + 2 * rzspec / (w_um * 1e-6)


def segment_length_um(ohm, w_um, kit_name="sg13g2"):
    """Length of a segment of `ohm`, on 10 nm."""
    rsh, delta, rzspec = _model(kit_name)
    return round((ohm - 2 * rzspec / (w_um * 1e-6)) * (w_um + 2 * delta) / rsh * 100) / 100


# segments and their nets

def sequence(pattern, dummies):
    """Roles of the segments from left to right: the pattern, with dummies at both ends."""
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(STARTS):
        raise ValueError(f"pattern {pattern!r} must be a string of A and B, such as 'ABBA' or 'ABBAABBA'")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"pattern {pattern!r} gives A and B unequal segments")
    # the dummies carry the VSS buses, which a guard ring straps
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ValueError(f"dummies must be a whole number of at least 1, not {dummies!r}")
    return "D" * dummies + pattern + "D" * dummies


def segments(roles):
    """Each segment with the nets of its lower and upper head.

    A resistor enters its first segment at its start side, and every joint to the next segment
    lies at the far end of the one before, so the joints alternate between the two sides.
    """
    result = []
    count = {side: roles.count(side) for side in STARTS}
    seen = dict.fromkeys(STARTS, 0)
    for role in roles:
        if role == "D":
            result.append(Segment("D", "VSS", "VSS", True))
            continue
        index = seen[role]
        seen[role] += 1
        entry = f"{role}1" if index == 0 else f"{role}_J{index}"
        outlet = f"{role}2" if index == count[role] - 1 else f"{role}_J{index + 1}"
        result.append(Segment(role, entry, outlet, (STARTS[role] == "bottom") == (index % 2 == 0)))
    return tuple(result)


def bus_order(nets, side):
    """Buses of one side from the row outwards: ends, then joints in turn, VSS last.

    At each rank the resistor that starts on this side comes first, so the order below the row for A
    is the order above it for B.
    """
    def key(net):
        if net == "VSS":
            return (math.inf, 0, net)
        role, tag = net[0], net[1:]
        rank = 0 if tag == "1" else 1 if tag == "2" else 1 + int(tag[2:])
        return (rank, STARTS[role] != side, net)
    return sorted(nets, key=key)


# circuit

def circuit(cells, w_um, l_um, name):
    """One kit rppd a segment, dummies included, named by place and role."""
    result = Circuit(name, list(PORTS))
    for index, cell in enumerate(cells):
        result.add(f"S{index}_{cell.role}", MODEL, [cell.entry, cell.exit, "VSS"], w=f"{w_um:g}u", l=f"{l_um:g}u",
                   b=0)
    return result


# layout

def segment_pitch(record, kit_name="sg13g2"):
    """Least pitch, on 10 nm, at which neighbouring segments keep the kit's spaces."""
    def extent(layer):
        number = kit.layer(kit_name, f"{layer}.drawing")
        boxes = [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == number]
        if not boxes:
            raise tech.KitError(f"{record['cell']} draws no {layer}")
        return min(box[0] for box in boxes), max(box[2] for box in boxes)

    pitch = 0
    for left_layer, right_layer, rule in SPACES:
        for first, second in ((left_layer, right_layer), (right_layer, left_layer)):
            pitch = max(pitch, extent(first)[1] - extent(second)[0] + tech.nm(kit.rule(kit_name, rule)))
    return -(-pitch // 10) * 10


def layout(cells, name, template, record, grids, kit_name="sg13g2"):
    """laygo2 design of the row; returns the design and its geometry in nm.

    Every head has a Via1 and a Metal2 drop to its net's Metal3 bus, below the row for lower heads
    and above it for upper ones. Every bus runs the whole row, with its pin at the left end. A dummy's
    drop runs over its body from the VSS bus below to the one above, which joins the two.
    """
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design)
    pins = template.pins()
    width, height = (int(value) for value in template.size())
    plus, minus = pins["PLUS"].xy, pins["MINUS"].xy
    centre = int(plus[0][0] + plus[1][0]) // 2
    low = int(plus[0][1] + plus[1][1]) // 2
    high = int(minus[0][1] + minus[1][1]) // 2

    r23 = grids["routing_23"]
    wire = int(r23.vwidth[0])
    bus_pitch = int(r23.hgrid.range[1])
    pitch = segment_pitch(record, kit_name)

    below = bus_order({cell.bottom for cell in cells}, "bottom")
    above = bus_order({cell.top for cell in cells}, "top")
    below = {net: -(index + 1) * bus_pitch for index, net in enumerate(below)}
    above = {net: height + (index + 1) * bus_pitch for index, net in enumerate(above)}

    # segments, and drops from their heads
    for index, cell in enumerate(cells):
        x = index * pitch + centre
        draw.place(template, (index * pitch, 0), name=f"S{index}")
        draw.via("Metal1", "Metal2", (x, low))
        draw.via("Metal1", "Metal2", (x, high))
        if cell.role == "D":
            draw.wire("Metal2", (x, below["VSS"]), (x, above["VSS"]), wire, "VSS")
        else:
            draw.wire("Metal2", (x, low), (x, below[cell.bottom]), wire, cell.bottom)
            draw.wire("Metal2", (x, high), (x, above[cell.top]), wire, cell.top)
        draw.via("Metal2", "Metal3", (x, below[cell.bottom]))
        draw.via("Metal2", "Metal3", (x, above[cell.top]))

    # buses over the whole row, and pins at their left ends
    left = -2 * bus_pitch
    end = (len(cells) - 1) * pitch + centre
    for net, y in [*below.items(), *above.items()]:
        draw.wire("Metal3", (left, y), (end, y), wire, net)
    for net in PORTS:
        y = below.get(net, above.get(net))
        draw.pin("Metal3", (left, y - wire // 2, left + 2 * bus_pitch, y + wire // 2), net)

    box = (left - bus_pitch // 2, min(below.values()) - bus_pitch // 2, (len(cells) - 1) * pitch + width,
           max(above.values()) + bus_pitch // 2)
    buses = {net: ("below", y) for net, y in below.items()}
    buses.update({net: ("above", y) for net, y in above.items() if net not in buses})
    return design, {"box": box, "buses": buses, "left": left, "wire": wire, "pitch": pitch}


def _value_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"value must be a positive number of ohms, not {value!r}")
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def res_pair(g, value=6000.0, pattern="ABBA", dummies=2, width_um=1.0, templates=None, name=None,
             kit_name="sg13g2"):
    """Resistors A (A1 to A2) and B (B1 to B2) of `value` ohms each, typical at 27 C.

    Each letter of `pattern` is one straight segment of its resistor, in series in pattern order,
    and `dummies` dummy segments with both heads on VSS stand at each end. The substrate terminal of
    every segment is VSS. extra["value_ohm"] is the value drawn, after the segment length is
    rounded to 10 nm, and extra["segments"] the roles from left to right (D for a dummy).
    """
    text = _value_text(value)
    roles = sequence(pattern, dummies)
    least_w, most_w, least_l, most_l = tech.res_range(kit_name)
    tech._length(width_um, "width_um", least_w, most_w)
    count = pattern.count("A")
    length_um = segment_length_um(value / count, width_um, kit_name)
    if not least_l <= length_um <= most_l:
        raise ValueError(f"value {value:g} ohm needs {count} segments of {length_um:g} um at width_um {width_um:g}, "
                         f"and the kit draws {least_l:g} to {most_l:g} um")
    if name is None:
        values = {"value": text, "pattern": pattern, "dummies": dummies, "width_um": width_um}
        name = variant_name("res_pair", values, NAMED)
    name = check_name(name)

    cells = segments(roles)
    templates = Path(templates or tech.TEMPLATES).resolve()
    request = tech.res_request(width_um, length_um, kit_name)
    pcell.make([request], templates, kit_name)
    template, record = tech.res_template(request, templates, kit_name)
    design, geometry = layout(cells, name, template, record, g, kit_name)
    drawn = count * segment_ohm(width_um, length_um, kit_name)
    return Primitive(name, design, circuit(cells, width_um, length_um, name), templates, kit=kit_name,
                     extra={**geometry, "body": "VSS", "kind": "rppd", "value_ohm": drawn, "segments": roles,
                            "length_um": length_um})
