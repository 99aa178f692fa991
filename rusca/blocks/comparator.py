"""Comparator: NMOS preamplifier with rppd loads, a clocked latch and a NAND SR latch."""

from dataclasses import asdict, dataclass, fields
from pathlib import Path

from .. import prims, tech
from ..prims import mos_row
from ..prims.guard_ring import side_requests
from ..prims.primitive import variant_name
from ..tech import pcell
from .stack import Part, stack

PORTS = ["VDD", "VSS", "IBIAS", "INP", "INN", "CLK_COMP", "COMP", "COMPB"]


@dataclass(frozen=True)
class Sizes:
    """Finger counts and sizes; a count is a number of fingers of one device or, for a pair, of each side."""
    pair_fingers: int = 4
    load_ohm: float = 6000.0
    tail_ratio: int = 10
    cap_fingers: int = 2
    cap_w_um: float = 2.0
    cap_l_um: float = 1.0
    latch_w_um: float = 1.0
    latch_l_um: float = 0.13
    latch_input: int = 4
    latch_cross_n: int = 2
    latch_cross_p: int = 2
    latch_reset: int = 1
    latch_tail: int = 4
    latch_tail_w_um: float = 1.0
    sr_fingers: int = 1


# tags of the sizes in a variant's name
TAGS = {"pair_fingers": "pf", "load_ohm": "r", "tail_ratio": "t", "cap_fingers": "cf", "cap_w_um": "cw",
        "cap_l_um": "cl", "latch_w_um": "lw", "latch_l_um": "ll", "latch_input": "li", "latch_cross_n": "xn",
        "latch_cross_p": "xp", "latch_reset": "rs", "latch_tail": "lt", "latch_tail_w_um": "tw",
        "sr_fingers": "sr"}


def interleave(first, second, count):
    """`count` fingers of each, as AB BA AB ..., so that both share a centroid when count is even."""
    return [finger for index in range(count) for finger in ((first, second) if index % 2 == 0 else (second, first))]


def _check(sizes):
    for item in fields(sizes):
        value = getattr(sizes, item.name)
        if item.type is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise ValueError(f"{item.name} must be a whole number of at least 1, not {value!r}")
        if item.type is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0):
            raise ValueError(f"{item.name} must be a positive number, not {value!r}")


# rows of our own: (role, gate, source, drain) from left to right, dummies at both ends

def latch_nmos(sizes):
    """Input pair, cross-coupled NMOS and the SR latch's NMOS stacks.

    LP and LN are the latch outputs, high in reset. When DP is the higher preamplifier output, which is
    when INN is above INP, X1 discharges first and LP falls, so COMPB goes high.
    """
    left = [("SA", "LN", "SRP", "COMP"), ("SB", "COMPB", "VSS", "SRP")] * sizes.sr_fingers
    right = [("SD", "COMP", "VSS", "SRN"), ("SC", "LP", "SRN", "COMPB")] * sizes.sr_fingers
    cross = interleave(("XP", "LN", "X1", "LP"), ("XN", "LP", "X2", "LN"), sizes.latch_cross_n)
    inputs = interleave(("IP", "DP", "LT", "X1"), ("IN", "DN", "LT", "X2"), sizes.latch_input)
    half = len(cross) // 2
    return left + cross[:half] + inputs + cross[half:] + right


def latch_pmos(sizes):
    """Cross-coupled PMOS, reset devices on every latch node and the SR latch's PMOS."""
    reset = sizes.latch_reset
    left = [("PA", "LN", "VDD", "COMP"), ("PB", "COMPB", "VDD", "COMP")] * sizes.sr_fingers
    right = [("PD", "COMP", "VDD", "COMPB"), ("PC", "LP", "VDD", "COMPB")] * sizes.sr_fingers
    cross = interleave(("YP", "LN", "VDD", "LP"), ("YN", "LP", "VDD", "LN"), sizes.latch_cross_p)
    half = len(cross) // 2
    return (left + [("RA", "CLK_COMP", "VDD", "X1")] * reset + [("RP", "CLK_COMP", "VDD", "LP")] * reset
            + cross[:half] + cross[half:] + [("RN", "CLK_COMP", "VDD", "LN")] * reset
            + [("RB", "CLK_COMP", "VDD", "X2")] * reset + right)


def latch_tail(sizes):
    return [("T", "CLK_COMP", "VSS", "LT")] * sizes.latch_tail


def load_caps(sizes):
    """MOS capacitors from each preamplifier output to VSS."""
    return interleave(("CP", "DP", "VSS", "VSS"), ("CN", "DN", "VSS", "VSS"), sizes.cap_fingers)


def row(kind, fingers, width_um, length_um, dummies=2):
    body = "VSS" if kind == "nmos" else "VDD"
    dummy = mos_row.Finger("D", body, body, body)
    cells = [dummy] * dummies + [mos_row.Finger(*finger) for finger in fingers] + [dummy] * dummies
    return mos_row.Row(kind, width_um, length_um, tuple(cells), body)


def own_rows(sizes):
    """Name, row and ring of each row of our own, bottom to top."""
    return [("tail", row("nmos", latch_tail(sizes), sizes.latch_tail_w_um, sizes.latch_l_um), "ptap"),
            ("latn", row("nmos", latch_nmos(sizes), sizes.latch_w_um, sizes.latch_l_um), "ptap"),
            ("latp", row("pmos", latch_pmos(sizes), sizes.latch_w_um, sizes.latch_l_um), "ntap"),
            ("caps", row("nmos", load_caps(sizes), sizes.cap_w_um, sizes.cap_l_um), "ptap")]


def _ports(layout_row):
    nets = []
    for finger in layout_row.fingers:
        for net in (finger.gate, finger.source, finger.drain):
            if net not in nets:
                nets.append(net)
    return nets


def comparator(g, sizes=None, templates=None, name=None, kit_name="sg13g2", **changes):
    """The comparator: COMP goes high at the rising edge of CLK_COMP when INP is above INN.

    The preamplifier is `prims.diff_pair` with `prims.res_pair` loads to VDD and a MOS capacitor on
    each output, fed from IBIAS by a 1 to `tail_ratio` `prims.current_mirror`. The latch has an NMOS
    input pair on the preamplifier outputs, a tail on CLK_COMP, cross-coupled inverters and PMOS
    devices that reset every node to VDD while CLK_COMP is low. A NAND SR latch holds the decision.
    Every row sits in a ring of its kind, and the rows are stacked and joined by `stack`.
    """
    sizes = sizes or Sizes()
    if changes:
        sizes = Sizes(**{**asdict(sizes), **changes})
    _check(sizes)
    if name is None:
        values = asdict(sizes)
        name = variant_name("comparator", values, {key: (TAGS[key], value) for key, value in asdict(Sizes()).items()})
    templates = Path(templates or tech.TEMPLATES).resolve()

    # Every finger in one klayout run, then every ring side in another.
    rows = own_rows(sizes)
    pcell.make([mos_row.request(layout_row, kit_name) for _, layout_row, _ in rows], templates, kit_name)
    bare = {label: mos_row.primitive(layout_row, f"{name}_{label}", _ports(layout_row), g, templates, kit_name)
            for label, layout_row, _ in rows}
    bare["pair"] = prims.diff_pair(g, fingers=sizes.pair_fingers, templates=templates, kit_name=kit_name)
    bare["tailmirror"] = prims.current_mirror(g, ratio=sizes.tail_ratio, kind="nmos", templates=templates,
                                              kit_name=kit_name)
    bare["loads"] = prims.res_pair(g, value=sizes.load_ohm, templates=templates, kit_name=kit_name)
    rings = {label: ring for label, _, ring in rows}
    rings.update(pair="ptap", tailmirror="ptap", loads="ptap")
    pcell.make([request for label, prim in bare.items() for request in side_requests(prim, rings[label])],
               templates, kit_name)
    ringed = {label: prims.guard_ring(prim, kind=rings[label]) for label, prim in bare.items()}

    same = {net: net for net in ("VDD", "VSS", "INP", "INN", "DP", "DN", "TAIL", "CLK_COMP", "COMP", "COMPB",
                                 "LP", "LN", "X1", "X2", "LT")}
    parts = [Part("mirror", ringed["tailmirror"], {"IN": "IBIAS", "OUT": "TAIL", "VSS": "VSS"}),
             Part("pair", ringed["pair"], same),
             Part("caps", ringed["caps"], same),
             Part("loads", ringed["loads"], {"A1": "VDD", "B1": "VDD", "A2": "DP", "B2": "DN", "VSS": "VSS"}),
             Part("tail", ringed["tail"], same),
             Part("latn", ringed["latn"], same),
             Part("latp", ringed["latp"], same)]
    return stack(name, PORTS, parts, g, kit_name, kind="comparator", sizes=sizes)
