"""SG13G2 grids and templates for laygo2, with every number read from the kit."""

import json
import math
from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import kit, pcell
from .kit import KitError

# laygo2 integers are nanometres
DBU_UM = 0.001

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}
LIBRARY = "rusca_sg13g2"

# PCell templates, relative to the folder a build runs in
TEMPLATES = Path("build/templates")


def nm(value_um):
    return int(round(value_um / DBU_UM))


def snap(value_um, kit_name="sg13g2"):
    """Round up to the kit's manufacturing grid, in nm."""
    step = nm(kit.rule(kit_name, "grid"))
    value = nm(value_um)
    return -(-value // step) * step


def metal_rules(name, metal):
    """Minimum width and space of a metal, in nm."""
    if metal == "Metal1":
        width, space = kit.rule(name, "M1_a"), kit.rule(name, "M1_b")
    elif metal in METALS[1:5]:
        width, space = kit.rule(name, "Mn_a"), kit.rule(name, "Mn_b")
    elif metal == "TopMetal1":
        width, space = kit.rule(name, "TM1_a"), kit.rule(name, "TM1_b")
    elif metal == "TopMetal2":
        width, space = kit.rule(name, "TM2_a"), kit.rule(name, "TM2_b")
    else:
        raise KitError(f"no rules for metal {metal}")
    return nm(width), nm(space)


def via_rules(name, lower, upper):
    """Cut size and the end-cap enclosure by each metal, in nm."""
    cut = VIAS[(lower, upper)]
    if cut in ("TopVia1", "TopVia2"):
        prefix = "TV1" if cut == "TopVia1" else "TV2"
        return tuple(nm(kit.rule(name, f"{prefix}_{key}")) for key in ("a", "c", "d"))
    first = cut == "Via1"
    size = nm(kit.rule(name, "V1_a" if first else "Vn_a"))
    lower_enclosure = nm(kit.rule(name, "V1_c1" if first else "Vn_c1"))
    return size, lower_enclosure, nm(kit.rule(name, "Mn_c1"))


def via_cell_name(lower, upper):
    return f"via_{VIAS[(lower, upper)]}"


def via_shapes(name, lower, upper):
    """Shapes of our via cell, centred on the origin: (layer name, box in nm)."""
    size, lower_enclosure, upper_enclosure = via_rules(name, lower, upper)
    half = size // 2
    low = max(half + lower_enclosure, metal_rules(name, lower)[0] // 2)
    up = max(half + upper_enclosure, metal_rules(name, upper)[0] // 2)
    return [(f"{VIAS[(lower, upper)]}.drawing", (-half, -half, half, half)),
            (f"{lower}.drawing", (-low, -low, low, low)),
            (f"{upper}.drawing", (-up, -up, up, up))]


def via_template(name, lower, upper):
    return NativeInstanceTemplate(libname=LIBRARY, cellname=via_cell_name(lower, upper),
                                  bbox=np.array([[0, 0], [0, 0]]))


def _uniform(name, pitch, offset=0):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset])


def routing_grid(name, kit_name, vlayer, hlayer, vgrid, hgrid, vwidth=None, hwidth=None):
    """A laygo2 routing grid between two adjacent metals, vias at every crossing."""
    lower, upper = (vlayer, hlayer) if METALS.index(vlayer) < METALS.index(hlayer) else (hlayer, vlayer)
    vmin, _ = metal_rules(kit_name, vlayer)
    hmin, _ = metal_rules(kit_name, hlayer)
    vwidth = [max(vmin, w) for w in (vwidth or [vmin] * len(vgrid.elements))]
    hwidth = [max(hmin, w) for w in (hwidth or [hmin] * len(hgrid.elements))]
    nv, nh = len(vgrid.elements), len(hgrid.elements)
    via = via_template(kit_name, lower, upper)
    viamap = CircularMappingArray(elements=np.array([[via] * nh] * nv), dtype=object)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping(np.array(vwidth)), hwidth=CircularMapping(np.array(hwidth)),
        vextension=CircularMapping(np.array([w // 2 for w in hwidth][:1] * nv)),
        hextension=CircularMapping(np.array([w // 2 for w in vwidth][:1] * nh)),
        vlayer=CircularMapping(np.array([[vlayer, "drawing"]] * nv), dtype=object),
        hlayer=CircularMapping(np.array([[hlayer, "drawing"]] * nh), dtype=object),
        pin_vlayer=CircularMapping(np.array([[vlayer, "pin"]] * nv), dtype=object),
        pin_hlayer=CircularMapping(np.array([[hlayer, "pin"]] * nh), dtype=object),
        viamap=viamap, primary_grid="vertical",
        vextension0=CircularMapping(np.array([w // 2 for w in vwidth])),
        hextension0=CircularMapping(np.array([w // 2 for w in hwidth])))


def grids(name="sg13g2"):
    """Placement grid on the manufacturing grid and routing grids from Metal1 to TopMetal1.

    Metal2, Metal4 and TopMetal1 run vertically, Metal1, Metal3 and Metal5 horizontally.
    """
    kit.kit_name(name)
    step = nm(kit.rule(name, "grid"))
    result = {"placement": PlacementGrid(name="placement", vgrid=_uniform("x", step), hgrid=_uniform("y", step))}
    for lower, upper in zip(METALS[:-1], METALS[1:]):
        vertical, horizontal = (upper, lower) if METALS.index(upper) % 2 == 1 else (lower, upper)
        vwidth, vspace = metal_rules(name, vertical)
        hwidth, hspace = metal_rules(name, horizontal)

        # tracks far enough apart for via pads side by side
        pad = 2 * max(box[2] for _, box in via_shapes(name, lower, upper)[1:])
        vpitch = max(vwidth, pad) + vspace
        hpitch = max(hwidth, pad) + hspace
        key = f"routing_{METALS.index(lower) + 1}{METALS.index(upper) + 1}"
        result[key] = routing_grid(key, name, vertical, horizontal,
                                   _uniform(f"{key}_x", snap(vpitch * DBU_UM, name)),
                                   _uniform(f"{key}_y", snap(hpitch * DBU_UM, name)))
    return result


def pcell_template(record, pins):
    """A native template from a PCell record of the runner; `pins` maps a pin to its drawn layer."""
    numbers = kit.layers("sg13g2")
    found = {}
    for pin, label in pins.items():
        boxes = [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == numbers[label]]
        if len(boxes) != 1:
            raise KitError(f"{record['cell']} has {len(boxes)} shapes on {label} for pin {pin}, not one")
        x1, y1, x2, y2 = boxes[0]
        found[pin] = Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=[label.split(".")[0], "pin"], netname=pin)
    width, height = record["size"]
    return NativeInstanceTemplate(libname=kit.rule("sg13g2", "libName"), cellname=record["cell"],
                                  bbox=np.array([[0, 0], [width, height]]), pins=found)


def _record(folder, request):
    """The runner's record of a variant that `pcell.make` has made in `folder`."""
    pcell_name, params, *rest = request
    cell = pcell.variant_name(pcell_name, dict(params), *rest)
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise pcell.PCellError(f"the {pcell_name} variant {cell} was not made in {folder}")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise pcell.PCellError(f"{path} is not a readable PCell record: {error}") from error
    return record


def cmim_template(side_um, folder, name="sg13g2"):
    """The kit's cmim as a square template; the PCell must have been made in `folder`."""
    record = _record(folder, cmim_request(side_um))
    return pcell_template(record, {"PLUS": "TopMetal1.drawing", "MINUS": "Metal5.drawing"}), record


def cmim_request(side_um):
    return ("cmim", (("l", f"{side_um:g}u"), ("w", f"{side_um:g}u")))


def unit_grid(pitch):
    """Placement grid of an array of units at `pitch` nm both ways."""
    return PlacementGrid(name=f"units_{pitch}", vgrid=_uniform("x", pitch), hgrid=_uniform("y", pitch))


# kit PCells of the transistor primitives, and the models that their netlists name
MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAPS = ["ptap1", "ntap1"]


def um_value(text):
    """A PCell default such as '0.13u', in um."""
    if not isinstance(text, str) or not text.endswith("u"):
        raise KitError(f"the kit's rule table gives {text!r} where a length in um belongs")
    return float(text[:-1])


def _length(value_um, what, least_um, most_um):
    """A drawn length in um, on 10 nm and within the PCell's range; the PCells draw broken devices otherwise."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"{what} must be a number of um, not {value_um!r}")
    value = nm(value_um)
    if not nm(least_um) <= value <= nm(most_um) or value % 10 or abs(value - value_um * 1000) > 1e-6:
        raise ValueError(f"{what} {value_um} um must be a multiple of 10 nm from {least_um:g} to {most_um:g} um")
    return value


def gate_contact(name="sg13g2"):
    """What the runner draws above each gate: contact size, poly enclosure, Metal1 pad and space, in nm."""
    numbers = kit.layers(name)
    half_x = max(via_shapes(name, "Metal1", "Metal2")[1][1][2], nm(kit.rule(name, "Cnt_a")) // 2 + nm(kit.rule(name, "M1_c1")))
    half_y = max(half_x, -(-area_side(name, "Metal1", 2 * half_x) // 10) * 5)
    return {"cont": nm(kit.rule(name, "Cnt_a")), "poly_enclosure": nm(kit.rule(name, "Cnt_d")),
            "metal_half": [half_x, half_y], "metal_space": nm(kit.rule(name, "M1_b")),
            "layers": {label: list(numbers[f"{label}.drawing"]) for label in ("Activ", "GatPoly", "Cont", "Metal1")}}


def area_side(name, metal, width):
    """Length in nm, on the 5 nm grid, that a `width` nm wide island of `metal` needs for the minimum area."""
    area = kit.rule(name, "M1_d" if metal == "Metal1" else "Mn_d")
    return -(-int(round(area * 1e6)) // width // 5) * 5 if width else 0


def mos_request(kind, w_um, l_um, name="sg13g2"):
    """One finger of sg13_lv_nmos or sg13_lv_pmos with our gate contact."""
    if kind not in MOS_MODELS:
        raise ValueError(f"unknown transistor kind {kind!r}; rusca knows {', '.join(MOS_MODELS)}")
    _length(w_um, "finger width", 0.3, um_value(kit.rule(name, f"{kind}_maxW")))
    _length(l_um, "gate length", um_value(kit.rule(name, f"{kind}_minL")), um_value(kit.rule(name, f"{kind}_maxL")))
    return (kind, (("l", f"{l_um:g}u"), ("ng", "1"), ("w", f"{w_um:g}u")), gate_contact(name))


def tap_request(kind, w_um, l_um):
    if kind not in TAPS:
        raise ValueError(f"unknown tap {kind!r}; rusca knows {', '.join(TAPS)}")
    return (kind, (("l", f"{l_um:g}u"), ("w", f"{w_um:g}u")))


def mos_template(request, folder, name="sg13g2"):
    """A finger as a template with pins S (left strip), D (right strip) and G (gate pad), all Metal1."""
    record = _record(folder, request)
    metal = kit.layer(name, "Metal1.drawing")
    activ = [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == kit.layer(name, "Activ.drawing")]
    low = min(box[1] for box in activ)
    high = max(box[3] for box in activ)
    strips = sorted({tuple(shape["box"]) for shape in record["shapes"]
                     if tuple(shape["layer"]) == metal and shape["box"][1] <= low and shape["box"][3] >= high})
    gates = record.get("gates") or []
    if len(strips) != 2 or len(gates) != 1:
        raise KitError(f"{record['cell']} has {len(strips)} source and drain strips and {len(gates)} gate pads, "
                       "not 2 and 1")
    found = {}
    for pin, box in zip(("S", "D", "G"), [*strips, gates[0]]):
        x1, y1, x2, y2 = box
        found[pin] = Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=["Metal1", "pin"], netname=pin)
    width, height = record["size"]
    template = NativeInstanceTemplate(libname=kit.rule(name, "libName"), cellname=record["cell"],
                                      bbox=np.array([[0, 0], [width, height]]), pins=found)
    return template, record


def tap_template(request, folder, name="sg13g2"):
    """A tap strip as a template; its one pin is the Activ box, which the ring lines up."""
    record = _record(folder, request)
    boxes = [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == kit.layer(name, "Activ.drawing")]
    if len(boxes) != 1:
        raise KitError(f"{record['cell']} has {len(boxes)} Activ shapes, not one")
    x1, y1, x2, y2 = boxes[0]
    width, height = record["size"]
    pins = {"TAP": Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=["Activ", "pin"], netname="TAP")}
    template = NativeInstanceTemplate(libname=kit.rule(name, "libName"), cellname=record["cell"],
                                      bbox=np.array([[0, 0], [width, height]]), pins=pins)
    return template, record


# the kit's poly resistor, drawn straight
UNITS_UM = {"n": 1e-3, "u": 1.0, "m": 1e3}


def limit_um(text):
    """A PCell limit such as '0.50u' or '1m', in um."""
    if not isinstance(text, str) or text[-1:] not in UNITS_UM:
        raise KitError(f"the kit's rule table gives {text!r} where a length belongs")
    try:
        return float(text[:-1]) * UNITS_UM[text[-1]]
    except ValueError:
        raise KitError(f"the kit's rule table gives {text!r} where a length belongs") from None


def res_range(name="sg13g2"):
    """Least and most width, then least and most length of an rppd segment, in um."""
    return tuple(limit_um(kit.rule(name, f"rppd_{key}")) for key in ("minW", "maxW", "minL", "maxL"))


def res_request(w_um, l_um, name="sg13g2"):
    """One straight rppd segment (b = 0); the PCell's other parameters keep their defaults."""
    least_w, most_w, least_l, most_l = res_range(name)
    _length(w_um, "rppd width", least_w, most_w)
    _length(l_um, "rppd length", least_l, most_l)
    return ("rppd", (("b", "0"), ("l", f"{l_um:g}u"), ("w", f"{w_um:g}u")))


def res_template(request, folder, name="sg13g2"):
    """A segment as a template with pins PLUS (lower head) and MINUS (upper head), both Metal1."""
    record = _record(folder, request)
    metal = kit.layer(name, "Metal1.drawing")
    heads = sorted((shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == metal),
                   key=lambda box: box[1])
    if len(heads) != 2:
        raise KitError(f"{record['cell']} has {len(heads)} Metal1 shapes, not the two contact heads")
    found = {}
    for pin, (x1, y1, x2, y2) in zip(("PLUS", "MINUS"), heads):
        found[pin] = Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=["Metal1", "pin"], netname=pin)
    width, height = record["size"]
    template = NativeInstanceTemplate(libname=kit.rule(name, "libName"), cellname=record["cell"],
                                      bbox=np.array([[0, 0], [width, height]]), pins=found)
    return template, record
