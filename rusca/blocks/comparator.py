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

# LEF direction and use of the ports
PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IBIAS": ("INPUT", "ANALOG"),
        "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "CLK_COMP": ("INPUT", "SIGNAL"),
        "COMP": ("OUTPUT", "SIGNAL"), "COMPB": ("OUTPUT", "SIGNAL")}


@dataclass(frozen=True)
class Sizes:
    """Finger counts and sizes; a count is the fingers of one device, or of each side of a pair.

    The defaults come from the decision-time and noise runs on the extracted cell ("Comparator",
    Sizing). The load capacitance is small on purpose: the preamplifier must recover from a full-scale
    decision within half a cycle.
    """
    pair_fingers: int = 4
    pair_w_um: float = 4.0
    pair_l_um: float = 0.26
    load_ohm: float = 6000.0
    tail_ratio: int = 10
    cap_fingers: int = 1
    cap_w_um: float = 1.0
    cap_l_um: float = 0.5
    latch_w_um: float = 1.0
    latch_l_um: float = 0.13
    latch_input: int = 8
    latch_cross_n: int = 4
    latch_cross_p: int = 4
    latch_reset: int = 4
    latch_tail: int = 2
    latch_tail_w_um: float = 1.0
    buffer_fingers: int = 2
    sr_fingers: int = 2
    sr_w_um: float = 1.0


# tags of the sizes in a variant's name
TAGS = {"pair_fingers": "pf", "pair_w_um": "pw", "pair_l_um": "pl", "load_ohm": "r", "tail_ratio": "t", "cap_fingers": "cf", "cap_w_um": "cw",
        "cap_l_um": "cl", "latch_w_um": "lw", "latch_l_um": "ll", "latch_input": "li", "latch_cross_n": "xn",
        "latch_cross_p": "xp", "latch_reset": "rs", "latch_tail": "lt", "latch_tail_w_um": "tw",
        "buffer_fingers": "bf", "sr_fingers": "sr", "sr_w_um": "sw"}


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

# The latch is drawn as half rows. Each N half is its P half with these names swapped, and its buses
# lie in the same order, so the two sides of the latch see the same wiring.
SWAP = {"DP": "DN", "X1": "X2", "LP": "LN", "LPI": "LNI", "LPD": "LND", "COMP": "COMPB", "SRP": "SRN", "IP": "IN",
        "XP": "XN", "RA": "RB", "RP": "RN", "YP": "YN", "BA": "BC", "BB": "BD", "QA": "QC", "QB": "QD", "SA": "SC",
        "SB": "SD", "PA": "PC", "PB": "PD"}
SWAP.update({value: key for key, value in SWAP.items()})


def swapped(names):
    return [tuple(SWAP.get(name, name) for name in item) if isinstance(item, tuple) else SWAP.get(item, item)
            for item in names]


def latch_nmos(sizes):
    """P half of the latch's NMOS: input device on DP and the cross-coupled device on LP.

    LP and LN are the latch outputs, high in reset. When DP is the higher preamplifier output, which is
    when INN is above INP, X1 discharges first and LP falls, so COMPB goes high.
    """
    return [("IP", "DP", "LT", "X1")] * sizes.latch_input + [("XP", "LN", "X1", "LP")] * sizes.latch_cross_n


def latch_pmos(sizes):
    """P half of the latch's PMOS: the cross-coupled device on LP and the resets of X1 and LP."""
    return ([("RA", "CLK_COMP", "VDD", "X1")] * sizes.latch_reset + [("RP", "CLK_COMP", "VDD", "LP")] * sizes.latch_reset
            + [("YP", "LN", "VDD", "LP")] * sizes.latch_cross_p)


def sr_nmos(sizes):
    """P half of the SR latch's NMOS: two inverters that buffer LN, then the stack of COMP = NAND(LND, COMPB).

    The buffers keep the NAND gates off the latch outputs. A NAND's input capacitance follows the state
    that the last decision left it in, and on LP and LN that asymmetry favours repeating that decision.
    """
    return ([("BA", "LN", "VSS", "LNI"), ("BB", "LNI", "VSS", "LND")] * sizes.buffer_fingers
            + [("SA", "LND", "SRP", "COMP"), ("SB", "COMPB", "VSS", "SRP")] * sizes.sr_fingers)


def sr_pmos(sizes):
    """P half of the SR latch's PMOS: the buffers' pull-ups and those of COMP."""
    return ([("QA", "LN", "VDD", "LNI"), ("QB", "LNI", "VDD", "LND")] * sizes.buffer_fingers
            + [("PA", "LND", "VDD", "COMP"), ("PB", "COMPB", "VDD", "COMP")] * sizes.sr_fingers)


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


# Bus orders below and above the P half rows, from the row outwards, and the channel's tracks from
# the rows outwards. In the channel every net beside DP has its partner beside DN, and likewise for
# LP and X1, so that the latch's common-mode swing kicks both preamplifier outputs alike.
ORDERS = {"latn": (["LT", "X1", "LP", "VSS"], ["DP", "LN", "VSS"]),
          "latp": (["X1", "LP", "VDD"], ["CLK_COMP", "LN", "VDD"]),
          "srp": (["LNI", "LND", "COMP", "VDD"], ["LN", "LNI", "LND", "COMPB", "VDD"]),
          "srn": (["LNI", "LND", "COMP", "SRP", "VSS"], ["LN", "LNI", "LND", "COMPB", "VSS"])}
CHANNEL = ["VSS", "X1", "LP", "DP", "INP", "IBIAS", "INN", "DN", "LN", "X2", "VDD", "LT", "TAIL", "CLK_COMP",
           "LPI", "LPD", "COMP", "COMPB", "LND", "LNI"]
PAIRS = [("DP", "DN"), ("LP", "LN"), ("X1", "X2"), ("INP", "INN"), ("COMP", "COMPB"), ("LPI", "LNI"), ("LPD", "LND")]


def own_rows(sizes):
    """Label, row, ring and bus orders of each row of our own, bottom to top."""
    latch = sizes.latch_w_um, sizes.latch_l_um
    sr = sizes.sr_w_um, sizes.latch_l_um
    rows = [("tail", row("nmos", latch_tail(sizes), sizes.latch_tail_w_um, sizes.latch_l_um), "ptap", (None, None))]
    for label, kind, fingers, size, ring in (("latn", "nmos", latch_nmos(sizes), latch, "ptap"),
                                             ("latp", "pmos", latch_pmos(sizes), latch, "ntap"),
                                             ("srp", "pmos", sr_pmos(sizes), sr, "ntap"),
                                             ("srn", "nmos", sr_nmos(sizes), sr, "ptap")):
        below, above = ORDERS[label]
        rows.append((f"{label}_p", row(kind, fingers, *size), ring, (below, above)))
        rows.append((f"{label}_n", row(kind, swapped(fingers), *size), ring, (swapped(below), swapped(above))))
    rows.append(("caps", row("nmos", load_caps(sizes), sizes.cap_w_um, sizes.cap_l_um), "ptap", (None, None)))
    return rows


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
    pcell.make([mos_row.request(layout_row, kit_name) for _, layout_row, _, _ in rows], templates, kit_name)
    bare = {}
    for label, layout_row, _, (below, above) in rows:
        bare[label] = mos_row.primitive(layout_row, f"{name}_{label}", mos_row.nets(layout_row), g, templates, kit_name,
                                        order=below, above_order=above)
    bare["pair"] = prims.diff_pair(g, fingers=sizes.pair_fingers, finger_w_um=sizes.pair_w_um, l_um=sizes.pair_l_um,
                                   templates=templates, kit_name=kit_name)
    bare["tailmirror"] = prims.current_mirror(g, ratio=sizes.tail_ratio, kind="nmos", templates=templates,
                                              kit_name=kit_name)
    bare["loads"] = prims.res_pair(g, value=sizes.load_ohm, templates=templates, kit_name=kit_name)
    rings = {label: ring for label, _, ring, _ in rows}
    rings.update(pair="ptap", tailmirror="ptap", loads="ptap")
    pcell.make([request for label, prim in bare.items() for request in side_requests(prim, rings[label])],
               templates, kit_name)
    ringed = {label: prims.guard_ring(prim, kind=rings[label]) for label, prim in bare.items()}

    same = {net: net for net in ("VDD", "VSS", "INP", "INN", "DP", "DN", "TAIL", "CLK_COMP", "COMP", "COMPB",
                                 "LP", "LN", "X1", "X2", "LT", "LPI", "LNI", "LPD", "LND")}
    parts = [Part("mirror", ringed["tailmirror"], {"IN": "IBIAS", "OUT": "TAIL", "VSS": "VSS"}),
             Part("pair", ringed["pair"], same),
             Part("caps", ringed["caps"], same),
             Part("loads", ringed["loads"], {"A1": "VDD", "B1": "VDD", "A2": "DP", "B2": "DN", "VSS": "VSS"})]
    parts += [Part(label, ringed[label], same) for label, *_ in rows if label != "caps"]
    return stack(name, PORTS, parts, g, kit_name, order=CHANNEL, pairs=PAIRS, kind="comparator", sizes=sizes,
                 pins=PINS)
