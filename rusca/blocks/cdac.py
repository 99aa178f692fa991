"""Capacitor DAC: both arrays with their input gates, drivers, top-plate switches and control logic."""

import math
from dataclasses import asdict, dataclass, fields

from pathlib import Path

from .. import tech
from ..netlist import Circuit
from ..prims.cap_array import RING_NET, TOP_NET
from ..prims.primitive import Drawn, check_name
from . import cdac_layout

NMOS, PMOS = tech.MOS_MODELS["nmos"], tech.MOS_MODELS["pmos"]
TOP_SWITCHES = ("boosted", "stacked", "tg")

# finger widths that the transistor rows draw (Transmission gate and load resistors, Transmission gate)
FINGER_MIN_UM = 0.33
FINGER_MAX_UM = 10.0

# units of the MSB group in the 10-bit plan, to which the input gate and driver widths are scaled
MSB_UNITS = 512


@dataclass(frozen=True)
class Sizes:
    """Widths in um of each device kind; widths of a group's gate and driver scale with its units.

    top_switch picks the top-plate switch to VCM: "boosted" is an NMOS whose gate the bootstrap
    capacitor lifts toward VCM + VDD while SAMPLE_TOP is high, "stacked" is two such NMOS in series, and
    "tg" is a transmission gate on SAMPLE_TOP, the baseline of the sampling study. The defaults are the
    study's choice, resized on the extracted cell ("Capacitor DAC", Sizes after extraction).
    """
    top_switch: str = "boosted"
    vcm_w_um: float = 8.0
    vcm_l_um: float = 0.13
    input_msb_um: float = 80.0
    input_floors: str = "2:1 8:2 16:4 32:6"
    input_l_um: float = 0.13
    driver_p_msb_um: float = 34.0
    driver_n_msb_um: float = 14.0
    driver_p_floors: str = "32:3"
    driver_n_floors: str = "32:1.2"
    boost_cap_um: float = 16.0
    anchor_cap_um: float = 8.0
    boost_w_um: float = 2.0
    keeper_l_um: float = 0.5
    cascode_w_um: float = 2.0
    logic_n_um: float = 1.0
    logic_p_um: float = 2.0
    gating_n_um: float = 2.0
    gating_p_um: float = 4.0
    buffer_n_um: float = 8.0
    buffer_p_um: float = 16.0
    soft_w_um: float = 4.0
    soft_l_um: float = 0.13


def floors(text, what="input_floors"):
    """Least widths, "units:um" pairs by rising units: "2:1 8:2" gives 1 um to groups of up to two units
    and 2 um to groups of up to eight."""
    pairs = []
    try:
        for item in text.split():
            units, width = item.split(":")
            pairs.append((int(units), float(width)))
    except ValueError:
        raise ValueError(f"{what} must be 'units:um' pairs, not {text!r}") from None
    if [units for units, _ in pairs] != sorted({units for units, _ in pairs}) or any(w <= 0 for _, w in pairs):
        raise ValueError(f"{what} must rise in units and give positive widths, not {text!r}")
    return pairs


def _floored(width, units, text, what):
    for most, least in floors(text, what):
        if units <= most:
            return max(width, least)
    return width


def _check(sizes):
    for name in ("input_floors", "driver_p_floors", "driver_n_floors"):
        floors(getattr(sizes, name), name)
    if sizes.top_switch not in TOP_SWITCHES:
        raise ValueError(f"unknown top switch {sizes.top_switch!r}; the CDAC knows {', '.join(TOP_SWITCHES)}")
    for item in fields(sizes):
        value = getattr(sizes, item.name)
        if item.type is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0):
            raise ValueError(f"{item.name} must be a positive number of um, not {value!r}")


def split(width_um, what):
    """Fingers of at most 10 um, each a multiple of 10 nm and at least 0.33 um: (fingers, finger width)."""
    fingers = max(1, math.ceil(round(width_um / FINGER_MAX_UM, 9)))
    each = round(width_um / fingers, 2)
    if each < FINGER_MIN_UM:
        raise ValueError(f"{what}: {width_um:g} um is narrower than the {FINGER_MIN_UM} um finger")
    return fingers, each


def input_width_um(units, sizes):
    """Input gate of a group: proportional to its units, at least the small groups' width."""
    return _floored(sizes.input_msb_um * units / MSB_UNITS, units, sizes.input_floors, "input_floors")


def driver_widths_um(units, sizes):
    """(PMOS, NMOS) of a group's drivers: proportional to its units, at least the small groups' widths,
    whose plates carry more wiring than units."""
    p_um = _floored(sizes.driver_p_msb_um * units / MSB_UNITS, units, sizes.driver_p_floors, "driver_p_floors")
    n_um = _floored(sizes.driver_n_msb_um * units / MSB_UNITS, units, sizes.driver_n_floors, "driver_n_floors")
    return max(FINGER_MIN_UM, p_um), max(FINGER_MIN_UM, n_um)


def group_units(array):
    plan = array.plan
    return {group: plan.count(group) for group in plan.groups()}


class _Writer:
    """Adds devices to the circuit, one kit transistor a finger."""

    def __init__(self, circuit, sizes):
        self.circuit = circuit
        self.sizes = sizes

    def mos(self, name, model, drain, gate, source, body, width_um, length_um=0.13):
        fingers, each = split(width_um, name)
        for index in range(fingers):
            self.circuit.add(f"{name}_F{index}", model, [drain, gate, source, body], w=f"{each:g}u",
                             l=f"{length_um:g}u", ng=1, m=1)

    def inverter(self, name, a, y, n_um, p_um):
        self.mos(f"{name}_N", NMOS, y, a, "VSS", "VSS", n_um)
        self.mos(f"{name}_P", PMOS, y, a, "VDD", "VDD", p_um)

    # In both gates the inner node of the stack is held at the rail while the input beside the rail
    # keeps the stack off, so it never floats and no edge can push it beyond the rails.
    def nand(self, name, a, b, y):
        n, p = self.sizes.gating_n_um, self.sizes.gating_p_um
        self.mos(f"{name}_PA", PMOS, y, a, "VDD", "VDD", p)
        self.mos(f"{name}_PB", PMOS, y, b, "VDD", "VDD", p)
        self.mos(f"{name}_NA", NMOS, y, a, f"{y}_M", "VSS", n)
        self.mos(f"{name}_NB", NMOS, f"{y}_M", b, "VSS", "VSS", n)
        self.mos(f"{name}_PM", PMOS, f"{y}_M", b, "VDD", "VDD", FINGER_MIN_UM)

    def nor(self, name, a, b, y):
        n, p = self.sizes.gating_n_um, self.sizes.gating_p_um
        self.mos(f"{name}_PA", PMOS, f"{y}_M", a, "VDD", "VDD", p)
        self.mos(f"{name}_PB", PMOS, y, b, f"{y}_M", "VDD", p)
        self.mos(f"{name}_NA", NMOS, y, a, "VSS", "VSS", n)
        self.mos(f"{name}_NB", NMOS, y, b, "VSS", "VSS", n)
        self.mos(f"{name}_NM", NMOS, f"{y}_M", a, "VSS", "VSS", FINGER_MIN_UM)


def bottom_net(side, group):
    """Bottom-plate net of a group: BP9 ... BP0 and BPD on the P side, BN9 ... BND on the N side."""
    return f"B{side}{group[1:]}"


# LEF direction and use of the ports other than the D bits
PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VREFP": ("INPUT", "ANALOG"),
        "VREFN": ("INPUT", "ANALOG"), "VCM": ("INPUT", "ANALOG"), "VINP": ("INPUT", "ANALOG"),
        "VINN": ("INPUT", "ANALOG"), "SAMPLE": ("INPUT", "SIGNAL"), "SAMPLE_TOP": ("INPUT", "SIGNAL"),
        "TOPP": ("OUTPUT", "ANALOG"), "TOPN": ("OUTPUT", "ANALOG")}


def ports(bits):
    return (["VDD", "VSS", "VREFP", "VREFN", "VCM", "VINP", "VINN", "SAMPLE", "SAMPLE_TOP"]
            + [f"D{bit}" for bit in range(bits - 1, -1, -1)] + ["TOPP", "TOPN"])


def circuit(array, sizes, name="cdac"):
    """The CDAC's netlist from the array's circuit and plan and the sizes."""
    bits = array.plan.bits
    units = group_units(array)
    result = Circuit(name, ports(bits))
    put = _Writer(result, sizes)

    # both arrays, from the array's own circuit, on each side's top plate and bottom-plate nets
    for side, top in (("P", "TOPP"), ("N", "TOPN")):
        nets = {TOP_NET: top, RING_NET: "VSS"}
        nets.update({group: bottom_net(side, group) for group in array.plan.groups()})
        for device in array.circuit.devices:
            result.add(f"{side}{device.name}", device.model, [nets[net] for net in device.nets], **device.params)

    _controls(put, sizes)

    for group in array.plan.groups():
        count = units[group]
        gate = input_width_um(count, sizes)
        p_um, n_um = driver_widths_um(count, sizes)
        tag = group[1:]
        if group != "BD":
            put.inverter(f"IDB{tag}", f"D{tag}", f"DB{tag}", sizes.gating_n_um, sizes.gating_p_um)
        for side, source in (("P", "VINP"), ("N", "VINN")):
            plate = bottom_net(side, group)
            put.mos(f"G{side}{tag}_N", NMOS, plate, "SS", source, "VSS", gate, sizes.input_l_um)
            put.mos(f"G{side}{tag}_P", PMOS, plate, "SB", source, "VDD", gate, sizes.input_l_um)
            up, down = f"U{side}{tag}", f"W{side}{tag}"
            if group == "BD":
                # the dummy sits at VREFN on the P side and at VREFP on the N side once SAMPLE falls
                up, down = ("VDD", "SB") if side == "P" else ("SS", "VSS")
            else:
                # D = 1 puts the P group at VREFP and the N group at VREFN. The drivers follow the input
                # gates' own controls, so they never drive a plate that an input gate still holds.
                level = f"D{tag}" if side == "P" else f"DB{tag}"
                put.nand(f"L{side}{tag}_U", level, "SB", up)
                put.nor(f"L{side}{tag}_W", "SS", level, down)
            put.mos(f"R{side}{tag}_P", PMOS, plate, up, "VREFP", "VREFP", p_um)
            put.mos(f"R{side}{tag}_N", NMOS, plate, down, "VREFN", "VSS", n_um)

    _top_switches(put, sizes)
    return result


def _controls(put, sizes):
    """SB and SS, the input gates' controls, and STB, SAMPLE_TOP's complement."""
    put.inverter("ISBF", "SAMPLE", "SBF", sizes.logic_n_um, sizes.logic_p_um)
    put.inverter("ISTB", "SAMPLE_TOP", "STB", sizes.logic_n_um, sizes.logic_p_um)

    # The input gates turn on slowly and off fast. A full-scale step through gates at full strength
    # moves the bottom plates faster than the VCM switch can follow, and the top plates then swing by
    # most of the step, which puts more than VDD across the VCM switch's gate and drain.
    put.mos("ISB_N", NMOS, "SB", "SAMPLE", "VSS", "VSS", sizes.soft_w_um, sizes.soft_l_um)
    put.mos("ISB_P", PMOS, "SB", "SAMPLE", "VDD", "VDD", sizes.buffer_p_um)
    put.mos("ISS_N", NMOS, "SS", "SBF", "VSS", "VSS", sizes.buffer_n_um)
    put.mos("ISS_P", PMOS, "SS", "SBF", "VDD", "VDD", sizes.soft_w_um, sizes.soft_l_um)


def _top_switches(put, sizes):
    w, l = sizes.vcm_w_um, sizes.vcm_l_um
    if sizes.top_switch == "tg":
        for side in "PN":
            put.mos(f"T{side}_N", NMOS, f"TOP{side}", "SAMPLE_TOP", "VCM", "VSS", w, l)
            put.mos(f"T{side}_P", PMOS, f"TOP{side}", "STB", "VCM", "VDD", w, l)
        return
    for side in "PN":
        if sizes.top_switch == "stacked":
            put.mos(f"T{side}_A", NMOS, f"TOP{side}", "BG", f"TM{side}", "VSS", w, l)
            put.mos(f"T{side}_B", NMOS, f"TM{side}", "BG", "VCM", "VSS", w, l)
        else:
            put.mos(f"T{side}", NMOS, f"TOP{side}", "BG", "VCM", "VSS", w, l)

    # Bootstrap of the shared gate BG. While SAMPLE_TOP is low, BG sits at VSS through a cascode whose
    # upper gate is on VDD, and the capacitor charges to VDD between BT and BB. While it is high, the
    # capacitor's bottom plate BB goes to VCM and its top plate BT drives BG, so BG settles near
    # VCM + 0.8 VDD with no two terminals of any device more than VDD apart.
    b = sizes.boost_w_um
    put.circuit.add("CBOOST", "cap_cmim", ["BT", "BB"], w=f"{sizes.boost_cap_um:g}u", l=f"{sizes.boost_cap_um:g}u",
                    m=1)
    # BB floats for a moment as SAMPLE_TOP rises, and BT's first charge to BG would pull both plates
    # below VSS; a capacitor from BB to VSS holds BB up until BBV takes it to VCM
    put.circuit.add("CANCHOR", "cap_cmim", ["BB", "VSS"], w=f"{sizes.anchor_cap_um:g}u",
                    l=f"{sizes.anchor_cap_um:g}u", m=1)
    put.mos("BCHG", PMOS, "BT", "BG", "VDD", "BT", b)        # charges BT to VDD while BG is low
    put.mos("BPASS", PMOS, "BG", "BY", "BT", "BT", b)        # BT onto BG while BY is low
    put.mos("BYUP", PMOS, "BY", "BG", "BT", "BT", b, sizes.keeper_l_um)    # holds BPASS off while BG is low
    put.mos("BYDN", NMOS, "BY", "SAMPLE_TOP", "BB", "VSS", b)
    put.mos("BBV", NMOS, "BB", "BG", "VCM", "VSS", b)       # BB to VCM once BG rises
    put.mos("BBS", NMOS, "BB", "STB", "VSS", "VSS", b)
    put.mos("BOFF_C", NMOS, "BG", "VDD", "BX", "VSS", sizes.cascode_w_um)  # keeps BG's pull-down within VDD
    put.mos("BOFF", NMOS, "BX", "STB", "VSS", "VSS", b)


def cdac(g, array, sizes=None, name="cdac", kit_name="sg13g2", **changes):
    """The CDAC of the SAR core on the plan of `array`, a `prims.cap_array`, drawn around two copies of it.

    Ports: VDD, VSS, VREFP, VREFN, VCM, VINP, VINN, SAMPLE, SAMPLE_TOP, D[bits-1] ... D0, TOPP, TOPN.
    Sizes are changed by name: `blocks.cdac(g, array=cdac_array, vcm_w_um=6)`.
    """
    if "routing_34" not in g:
        raise ValueError("the grids have no routing_34")
    if getattr(array, "plan", None) is None or not isinstance(array.circuit, Circuit):
        raise ValueError("array must be a prims.cap_array")
    sizes = sizes or Sizes()
    if changes:
        sizes = Sizes(**{**asdict(sizes), **changes})
    _check(sizes)
    name = check_name(name)
    bare = circuit(array, sizes, name)
    pins = {**PINS, **{f"D{bit}": ("INPUT", "SIGNAL") for bit in range(array.plan.bits)}}
    block = Cdac(name, None, cdac_layout.with_dummies(bare), array.templates, plan=array.plan, kit=kit_name,
                 extra={"sizes": sizes, "array": array.name, "kind": "cdac", "pins": pins})
    block.drawing = lambda: cdac_layout.draw(name, bare, array, g, Path(array.templates), kit_name)
    return block


class Cdac(Drawn):
    """The CDAC, drawn when it is first asked for: the 10-bit block takes most of a minute."""
