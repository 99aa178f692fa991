"""The SAR ADC's analog core: the CDAC and the comparator drawn as one cell, blocks.sar_core(g, cdac=array)."""

import numpy as np
import laygo2.object.database as database
from laygo2.object.physical import Instance, Rect

from .. import tech
from ..netlist import Circuit
from ..prims.drawing import Drawing
from ..prims.primitive import Drawn, check_name
from .cdac import cdac as cdac_block
from .cdac_layout import bounds
from .comparator import comparator as comparator_block

# comparator kinds that the core knows, each a function of the grids and the templates folder
COMPARATORS = {"preamp_latch": comparator_block}
BITS = 10

PORTS = (["VDD", "VSS", "VREFP", "VREFN", "VCM", "VINP", "VINN", "IBIAS", "SAMPLE", "SAMPLE_TOP", "CLK_COMP"]
         + [f"D{bit}" for bit in range(BITS - 1, -1, -1)] + ["COMP", "COMPB"])

# direction and use of each port in the LEF (Ports of sar_core)
PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
        **{net: ("INPUT", "ANALOG") for net in ("VREFP", "VREFN", "VCM", "VINP", "VINN", "IBIAS")},
        **{net: ("INPUT", "SIGNAL") for net in ["SAMPLE", "SAMPLE_TOP", "CLK_COMP"] + PORTS[11:21]},
        "COMP": ("OUTPUT", "SIGNAL"), "COMPB": ("OUTPUT", "SIGNAL")}

# The comparator's positive input takes the N array's top plate (Switching sequence).
COMPARATOR_NETS = {"INP": "TOPN", "INN": "TOPP"}
# comparator ports that the core brings out to the field below the cells, nearest the comparator first
BROUGHT_OUT = ["VSS", "VDD", "CLK_COMP", "IBIAS", "COMP", "COMPB"]

# room between the comparator's rings and the CDAC's, for wells of different nets (NW.b1)
CELL_GAP_UM = 3.0
# TopMetal2 tracks of the top-plate routes over the arrays; 8 um between them keeps their coupling to
# each other small
TM2_PITCH_UM = 10.0
# where the N route comes down over the comparator, right of its rows, from its left edge; the P route
# comes down left of it
DESCENT_UM = 40.0
# room between the CDAC's highest shape and the inner TopMetal2 track
TOP_CLEARANCE_UM = 2.0
# Where the routes swap tracks, as a share of the way from the exits to the descents. The inner track
# passes 2 um over the P array's edge and picks up more capacitance to VSS than the outer one, so the
# share is set by extraction (benches/study/routes.py) and not at the middle.
TWIST_SHARE = 0.65
# half the length of the N route's TopMetal1 crossing under the P route's jog
CROSS_HALF_UM = 5.0


def circuit(cdac, comp, name="sar_core"):
    """The core's netlist: the CDAC's devices as they stand, and the comparator as an instance of its cell."""
    result = Circuit(name, PORTS)
    for device in cdac.circuit.devices:
        result.add(device.name, device.model, device.nets, **device.params)
    result.add("COMP", comp.name, [COMPARATOR_NETS.get(port, port) for port in comp.circuit.ports])
    return result


def sar_core(g, cdac, comp="preamp_latch", name="sar_core", templates=None, kit_name="sg13g2"):
    """The analog core on the 10-bit `cdac` array (a `prims.cap_array`) with the `comp` comparator.

    The CDAC block is built on the array, and the comparator cell is placed whole beside the P array,
    mirrored so that its inputs face the top-plate routes. Ports (Ports of sar_core): VDD, VSS, VREFP,
    VREFN, VCM, VINP, VINN, IBIAS, SAMPLE, SAMPLE_TOP, CLK_COMP, D9 ... D0, COMP, COMPB.
    """
    if comp not in COMPARATORS:
        raise ValueError(f"unknown comparator {comp!r}; the core knows {', '.join(COMPARATORS)}")
    plan = getattr(cdac, "plan", None)
    if plan is None:
        raise ValueError("cdac must be a prims.cap_array")
    if plan.bits != BITS:
        raise ValueError(f"the SAR core needs a {BITS}-bit array, not one of {plan.bits} bits")
    name = check_name(name)
    dac = cdac_block(g, array=cdac, kit_name=kit_name)
    comparator = COMPARATORS[comp](g, templates=templates or cdac.templates, kit_name=kit_name)
    if comparator.templates != dac.templates:
        raise ValueError("the comparator and the CDAC must come from one templates folder")
    core = Core(name, None, circuit(dac, comparator, name), dac.templates, kit=kit_name,
                extra={"kind": "sar_core", "pins": PINS, "parts": {"cdac": dac, "comparator": comparator}})
    core.drawing = lambda: draw(name, dac, comparator, g, kit_name)
    return core


class Core(Drawn):
    """The core; its layout is drawn when first asked for, from the CDAC's and the comparator's."""

    @property
    def subcells(self):
        """Designs of the cells that the core places whole."""
        return [self.extra["parts"]["comparator"].design]


def _stub(design, net, reach):
    """The y of each Metal3 stub of `net` that starts at x = `reach`, in the comparator's own frame."""
    found = []
    for _, obj in design.items():
        if isinstance(obj, Rect) and obj.layer[0] == "Metal3" and obj.netname == net:
            box = np.sort(np.asarray(obj.xy), axis=0)
            if int(box[0][0]) == reach:
                found.append(int(box[0][1] + box[1][1]) // 2)
    if not found:
        raise ValueError(f"the comparator has no Metal3 stub of {net} at its track")
    return found


def draw(name, dac, comparator, grids, kit_name="sg13g2"):
    """The core's design and geometry: the CDAC's shapes, the comparator's cell, the field and the routes."""
    track = int(grids["routing_34"].vgrid.range[1])
    wire = int(grids["routing_34"].vwidth[0])
    bus_pitch = int(grids["routing_23"].hgrid.range[1])
    tm2 = tech.metal_rules(kit_name, "TopMetal2")[0]
    m5 = tech.metal_rules(kit_name, "Metal5")[0]
    um = tech.nm

    dac_design = dac.design
    geometry = dac.extra
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw_ = Drawing(design, prefix="core_")
    draw_.copy(dac_design, (0, 0), "cdac_", pins=False)
    dx1, dy1, dx2, dy2 = geometry["box"]

    # The comparator, mirrored about the x axis (MX), its highest shape level with the CDAC's rows'
    # lowest and its right edge CELL_GAP_UM left of the CDAC.
    comp_design = comparator.design
    cx1, cy1, cx2, cy2 = bounds(comp_design)
    x0 = dx1 - um(CELL_GAP_UM) - cx2
    y0 = cy2

    def placed(x, y):
        return x0 + x, y0 - y

    design.append(Instance(xy=np.array([x0, y0]), libname=tech.LIBRARY, cellname=comparator.name,
                           name="core_comparator", transform="MX"))
    comp_box = (x0 + cx1, y0 - cy2, x0 + cx2, y0 - cy1)

    # comparator ports out to tracks left of it, and down to lines of the field below both cells
    tracks = comparator.extra["tracks"]
    reach = dict(tracks)
    for first, second in (("COMP", "COMPB"),):
        reach[first] = reach[second] = min(tracks[first], tracks[second])
    lines = dict(geometry["lines"])
    lowest = min(lines.values())
    fresh = [net for net in BROUGHT_OUT if net not in lines]
    for index, net in enumerate(fresh):
        lines[net] = lowest - (index + 1) * bus_pitch
    margin = {net: comp_box[0] - (index + 1) * track for index, net in enumerate(BROUGHT_OUT)}
    left = min(margin.values()) - 2 * track
    for net in BROUGHT_OUT:
        x, y = placed(reach[net], max(_stub(comp_design, net, reach[net])))
        x_m = margin[net]
        draw_.wire("Metal3", (x_m, y), (x, y), wire, net)
        draw_.via("Metal3", "Metal4", (x_m, y))
        draw_.wire("Metal4", (x_m, y), (x_m, lines[net]), wire, net)
        draw_.via("Metal3", "Metal4", (x_m, lines[net]))

    # every port's line or strap runs on from the CDAC's left end, or from the margin, to the core's left edge
    for net, (y, strap) in geometry["straps"].items():
        draw_.wire("TopMetal1", (left, y), (geometry["left"], y), strap, net)
        draw_.pin("TopMetal1", (left, y - strap // 2, left + strap, y + strap // 2), net)
    for net in PORTS:
        if net in geometry["straps"]:
            continue
        y = lines[net]
        end = margin[net] if net in fresh else geometry["left"]
        draw_.wire("Metal3", (left, y), (end, y), wire, net)
        draw_.pin("Metal3", (left, y - wire // 2, left + 2 * track, y + wire // 2), net)

    # The top-plate routes: up from the exits on TopMetal2, over the P array, down over the comparator's
    # right part, and on Metal5 over its input pair to the tops of its input tracks. The routes swap
    # tracks partway along the top, the N route passing under the P route's jog on TopMetal1, so each
    # has a share of both tracks' surroundings. The P route dips onto TopMetal1 for as long on the outer
    # track, so both take the same layers in the same order.
    exits = geometry["exits"]
    pins = {net: placed(tracks[port], 0)[0] for port, net in COMPARATOR_NETS.items()}
    # Both input tracks span the same heights; in the core the N route lands near their lower end
    # and the P route near their upper end, so that neither Metal5 line passes over the other's via.
    low, high = comparator.extra["spans"]["INP"]
    if comparator.extra["spans"]["INN"] != (low, high):
        raise ValueError("the comparator's input tracks must span the same heights")
    land = {"TOPN": y0 - (high - 3 * track // 5), "TOPP": y0 - (low + 3 * track // 5)}
    (p_x, exit_y), (n_x, _) = exits["TOPP"], exits["TOPN"]
    inner = dy2 + um(TOP_CLEARANCE_UM) + tm2 // 2
    outer = inner + um(TM2_PITCH_UM)
    middle = (inner + outer) // 2

    # The N route comes down from the inner track and the P route from the outer one. The P route's
    # rise is a pitch shorter and its descent a pitch longer, so this spacing of the descents leaves
    # both routes equally long on TopMetal2 with no detour there.
    down_x = {"TOPN": x0 + um(DESCENT_UM)}
    down_x["TOPP"] = down_x["TOPN"] - (n_x - p_x) - (land["TOPP"] - land["TOPN"])
    cross = um(CROSS_HALF_UM)
    jog = p_x - int(TWIST_SHARE * (p_x - down_x["TOPN"] - cross)) // 10 * 10
    dip_start = jog - cross - um(4.0)
    dip_end = dip_start - um(TM2_PITCH_UM) - 2 * cross
    legs = {
        "TOPP": [("TopMetal2", [(p_x, exit_y), (p_x, inner), (jog, inner), (jog, outer), (dip_start, outer)]),
                 ("TopMetal1", [(dip_start, outer), (dip_end, outer)]),
                 ("TopMetal2", [(dip_end, outer), (down_x["TOPP"], outer), (down_x["TOPP"], land["TOPP"])])],
        "TOPN": [("TopMetal2", [(n_x, exit_y), (n_x, outer), (jog + cross, outer)]),
                 ("TopMetal1", [(jog + cross, outer), (jog + cross, middle), (jog - cross, middle),
                                (jog - cross, inner)]),
                 ("TopMetal2", [(jog - cross, inner), (down_x["TOPN"], inner), (down_x["TOPN"], land["TOPN"])])],
    }
    level = {net: down_x[net] - pins[net] for net in legs}
    extra_m5 = {net: max(level.values()) - level[net] for net in legs}

    lengths = {}
    for net, net_legs in legs.items():
        spent = {"TopMetal2": 0, "TopMetal1": 0, "Metal5": 0}
        for index, (layer, points) in enumerate(net_legs):
            if index:
                draw_.via("TopMetal1", "TopMetal2", points[0])
            for start, end in zip(points, points[1:]):
                draw_.wire(layer, _extend(start, end, tm2), _extend(end, start, tm2), tm2, net)
                spent[layer] += abs(end[0] - start[0]) + abs(end[1] - start[1])
        x, y = down_x[net], land[net]
        for lower, upper in (("TopMetal1", "TopMetal2"), ("Metal5", "TopMetal1")):
            draw_.via(lower, upper, (x, y))

        # Metal5 on to the comparator's input track, with a detour on the shorter line away from the other
        step = extra_m5[net] // 2
        path = [(x, y)]
        if step:
            first = x - um(6.0)
            away = step if y > min(land.values()) else -step
            path += [(first, y), (first, y + away), (first - um(2.0), y + away), (first - um(2.0), y)]
        path += [(pins[net], y)]
        for start, end in zip(path, path[1:]):
            if start != end:
                draw_.wire("Metal5", _extend(start, end, m5), _extend(end, start, m5), m5, net)
                spent["Metal5"] += abs(end[0] - start[0]) + abs(end[1] - start[1])
        draw_.via("Metal4", "Metal5", (pins[net], y))
        lengths[net] = (spent["TopMetal2"], spent["TopMetal1"], spent["Metal5"])

    box = bounds(design)
    box = (min(box[0], comp_box[0]), min(box[1], comp_box[1]), max(box[2], comp_box[2]), max(box[3], comp_box[3]))
    return design, {"box": box, "cdac_box": geometry["box"], "comparator_box": comp_box,
                    "comparator_at": (x0, y0), "landings": {net: (pins[net], land[net]) for net in pins},
                    "route_um": {net: tuple(value / 1000 for value in spent) for net, spent in lengths.items()}}


def _extend(point, other, width):
    """`point` moved half a width away from `other` along their line, so that wires meet square at corners."""
    (x, y), (ox, oy) = point, other
    half = width // 2
    if x == ox:
        return (x, y + (half if y > oy else -half))
    return (x + (half if x > ox else -half), y)
