"""Capacitor weights of the CDAC's two top plates, read from an extracted netlist.

Both top plates float once sampling ends and every other net is driven, so a step on a driven net moves
each top plate by a fixed gain. The gains follow from the capacitors alone: the cap_cmim units, each
scaled by the kit's mismatch drawn from a seed, and the extracted wiring capacitors. Wiring between a
bit's bottom-plate net and a top plate adds to that bit's weight exactly as a unit does.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..sizing import SizingError, area_sigma_pct, si_value, subcircuit_lines

TOPS = {"P": "TOPP", "N": "TOPN"}
UNIT_MODEL = "cap_cmim"
CORNER_LIBRARY = "cornerCAP.lib"
MISMATCH_CARD = "capacitors_mod_mismatch.lib"


class WeightsError(ValueError):
    """The netlist, the kit's cards or the seed cannot give weights."""


def group_names(bits):
    return [f"B{bit}" for bit in range(bits - 1, -1, -1)] + ["BD"]


def group_net(side, group):
    """BP9 ... BPD on the P side, BN9 ... BND on the N side, as the cdac names them."""
    return f"B{side}{group[1:]}"


@dataclass(frozen=True)
class Unit:
    name: str
    plus: str
    minus: str
    width_um: float
    length_um: float
    multiplier: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    farads: float


@dataclass(frozen=True)
class Netlist:
    units: tuple
    capacitors: tuple


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise WeightsError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _params(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise WeightsError(f"unparsed capacitor line: {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def read_netlist(text, cell="cdac"):
    """The units and wiring capacitors of subcircuit `cell`, with net names in upper case."""
    joined = "\n".join(_logical_lines(text))
    try:
        body = subcircuit_lines(joined, cell.lower())
    except SizingError as error:
        raise WeightsError(str(error)) from None
    if body is None:
        raise WeightsError(f"the netlist has no subcircuit {cell}")
    defined = {line.split()[1].lower() for line in joined.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}

    units, capacitors = [], []
    for line in body:
        words = line.replace(" = ", "=").split()
        kind = words[0][0].lower()
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            model = names[-1].lower() if names else ""
            if model in defined:
                raise WeightsError(f"instance {words[0]} of subcircuit {model}: the solver reads flat netlists only")
            if model != UNIT_MODEL:
                continue
            if len(names) != 3:
                raise WeightsError(f"unparsed capacitor line: {line!r}")
            params = _params(words[1 + len(names):], line)
            try:
                width = si_value(params["w"]) * 1e6
                length = si_value(params["l"]) * 1e6
                multiplier = float(params.get("m", "1"))
            except (KeyError, SizingError, ValueError):
                raise WeightsError(f"unparsed capacitor line: {line!r}") from None
            if not (width > 0 and length > 0 and multiplier >= 1 and multiplier == int(multiplier)):
                raise WeightsError(f"unparsed capacitor line: {line!r}")
            units.append(Unit(words[0], names[0].upper(), names[1].upper(), width, length, int(multiplier)))
        elif kind == "c":
            if len(words) < 4:
                raise WeightsError(f"unparsed capacitor line: {line!r}")
            try:
                farads = si_value(words[3])
            except SizingError:
                raise WeightsError(f"unparsed capacitor line: {line!r}") from None
            params = _params(words[4:], line)
            if set(params) - {"m"} or not math.isfinite(farads) or farads < 0:
                raise WeightsError(f"unparsed capacitor line: {line!r}")
            farads *= float(params.get("m", "1"))
            capacitors.append(Capacitor(words[0], words[1].upper(), words[2].upper(), farads))
        elif kind == "r":
            # An RC extraction splits a top plate into pieces joined by resistors, and a piece read as a
            # driven net would bend the weights without a word, so such a netlist is refused.
            raise WeightsError(f"resistor {words[0]} in the netlist: the solver reads a capacitance-only extraction")
    if not units and not capacitors:
        raise WeightsError(f"subcircuit {cell} has no capacitors")
    return Netlist(tuple(units), tuple(capacitors))


@dataclass(frozen=True)
class Model:
    """The kit's cap_cmim at one corner: F/um^2, F/um and the relative sigma of 1 um^2 in percent."""
    area_farads: float
    perimeter_farads: float
    sigma_area_pct: float | None

    def farads(self, width_um, length_um):
        return self.area_farads * width_um * length_um + self.perimeter_farads * 2 * (width_um + length_um)

    def sigma(self, width_um, length_um):
        if self.sigma_area_pct is None:
            return 0.0
        return self.sigma_area_pct / 100 / math.sqrt(width_um * length_um)


def _product(text):
    try:
        return math.prod(si_value(part) for part in text.split("*"))
    except SizingError:
        raise WeightsError(f"cannot read {text!r} as a product of numbers") from None


def read_model(header):
    """The cap_cmim corner that a signoff header includes, read from the kit's own cards."""
    path = Path(header)
    try:
        text = path.read_text()
    except OSError as error:
        raise WeightsError(f"cannot read the header {path}: {error}") from None
    found = [line.split() for line in text.splitlines()
             if line.lower().startswith(".lib") and len(line.split()) == 3 and Path(line.split()[1]).name == CORNER_LIBRARY]
    if len(found) != 1:
        raise WeightsError(f"{path} has {len(found)} .lib lines of {CORNER_LIBRARY}, expected one")
    library, section = Path(found[0][1]), found[0][2].lower()

    # corner section
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise WeightsError(f"cannot read {library}: {error}") from None
    body, inside = [], False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            break
        elif inside:
            body.append(line.strip())
    if not body:
        raise WeightsError(f"{library} has no section {section}")
    area = [re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", line, re.IGNORECASE) for line in body]
    area = [match.group(1) for match in area if match]
    cards = [line.split()[1] for line in body if line.lower().startswith(".include")]
    if len(area) != 1 or len(cards) != 1:
        raise WeightsError(f"section {section} of {library} sets cap_carea {len(area)} times and includes {len(cards)} cards")
    card = library.parent / cards[0].strip("'\"")

    # perimeter term and mismatch
    try:
        card_text = card.read_text()
    except OSError as error:
        raise WeightsError(f"cannot read {card}: {error}") from None
    models = re.findall(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", card_text, re.IGNORECASE | re.MULTILINE)
    perimeter = re.findall(r"\bCJSW\s*=\s*(\S+)", models[0], re.IGNORECASE) if len(models) == 1 else []
    if len(perimeter) != 1:
        raise WeightsError(f"{card} has no single cmim_core model with CJSW")
    sigma = None
    if card.name == MISMATCH_CARD:
        try:
            sigma = area_sigma_pct(card)
        except SizingError as error:
            raise WeightsError(str(error)) from None
    return Model(_product(area[0]), _product(perimeter[0]), sigma)


def seed_value(text):
    """The sample's seed as a whole number that numpy's legacy generator takes."""
    if not re.fullmatch(r"\s*[0-9]+\s*", str(text), re.ASCII):
        raise WeightsError(f"seed {text!r} is not a whole number")
    seed = int(str(text))
    if not 0 <= seed < 2**32:
        raise WeightsError(f"seed {seed} is outside 0 to 2**32 - 1")
    return seed


def draw(netlist, model, seed):
    """Scale of every unit, one a multiplier, in netlist order.

    numpy's RandomState stream is frozen across versions and machines, so a seed gives the same
    weights everywhere.
    """
    counts = [unit.multiplier for unit in netlist.units]
    normal = np.random.RandomState(seed_value(seed)).standard_normal(sum(counts))
    sigmas = np.repeat([model.sigma(unit.width_um, unit.length_um) for unit in netlist.units], counts)
    return 1 + sigmas * normal


@dataclass
class Weights:
    """Capacitances onto each top plate and the gains of the top plates for a step on each driven net."""
    bits: int
    groups: dict = field(default_factory=dict)     # (side, group) -> farads between the group's net and its top
    units: dict = field(default_factory=dict)      # (side, group) -> unit count
    unit_farads: dict = field(default_factory=dict)  # (side, group) -> farads of its units alone
    fixed: dict = field(default_factory=dict)      # side -> farads to every other net but the other top
    between: float = 0.0                           # farads between the two top plates
    gains: dict = field(default_factory=dict)      # (side, net) -> volts on the side's top a volt on net

    def total(self, side):
        return sum(value for (where, _), value in self.groups.items() if where == side) + self.fixed[side] + self.between

    def gain(self, side, net):
        return self.gains.get((side, net.upper()), 0.0)


def solve(netlist, model, bits=10, seed=None):
    """Charge sharing onto TOPP and TOPN, with the units scaled by the draw of `seed` (None: nominal)."""
    scales = draw(netlist, model, seed) if seed is not None else np.ones(sum(u.multiplier for u in netlist.units))
    tops = set(TOPS.values())
    coupling = {}
    per_group = {}

    def add(plus, minus, farads):
        if plus == minus:
            return
        key = tuple(sorted((plus, minus)))
        coupling[key] = coupling.get(key, 0.0) + farads

    start = 0
    for unit in netlist.units:
        stop = start + unit.multiplier
        farads = model.farads(unit.width_um, unit.length_um) * float(np.sum(scales[start:stop]))
        start = stop
        add(unit.plus, unit.minus, farads)
        for side, top in TOPS.items():
            if top in (unit.plus, unit.minus):
                other = unit.minus if unit.plus == top else unit.plus
                counted = per_group.setdefault((side, other), [0, 0.0])
                counted[0] += unit.multiplier
                counted[1] += farads
    for capacitor in netlist.capacitors:
        add(capacitor.plus, capacitor.minus, capacitor.farads)

    result = Weights(bits)
    nets = {side: {group: group_net(side, group) for group in group_names(bits)} for side in TOPS}
    missing = [net for side in TOPS for net in nets[side].values()
               if (TOPS[side], net) not in coupling and (net, TOPS[side]) not in coupling]
    missing += [top for top in tops if not any(top in key for key in coupling)]
    if missing:
        raise WeightsError(f"no capacitance between a top plate and {', '.join(missing)}")

    for side, top in TOPS.items():
        own = set(nets[side].values())
        result.fixed[side] = 0.0
        for (first, second), farads in coupling.items():
            if top not in (first, second):
                continue
            other = second if first == top else first
            if other in own:
                group = next(name for name, net in nets[side].items() if net == other)
                result.groups[(side, group)] = farads
                result.units[(side, group)], result.unit_farads[(side, group)] = per_group.get((side, other), (0, 0.0))
            elif other not in tops:
                result.fixed[side] += farads
    result.between = coupling.get(tuple(sorted(tops)), 0.0)

    # Both plates float, so the gains solve M dV_top = C_driven dV_driven, where M holds each plate's
    # total capacitance on its diagonal and minus the plate-to-plate capacitance off it.
    order = list(TOPS)
    matrix = np.array([[result.total(side) if side == other else -result.between for other in order] for side in order])
    driven = sorted({net for key in coupling for net in key if net not in tops and any(top in key for top in tops)})
    right = np.array([[coupling.get(tuple(sorted((TOPS[side], net))), 0.0) for net in driven] for side in order])
    if not all(result.total(side) > 0 for side in order) or abs(np.linalg.det(matrix)) <= 0:
        raise WeightsError("a top plate has no capacitance, so its voltage is undefined")
    gains = np.linalg.solve(matrix, right)
    for row, side in enumerate(order):
        for column, net in enumerate(driven):
            result.gains[(side, net)] = float(gains[row, column])
    return result


def weights(path, header, seed=None, bits=10, cell="cdac"):
    """Weights of the netlist at `path` for the corner that `header` names, drawn from `seed`."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WeightsError(f"cannot read the netlist {path}: {error}") from None
    return solve(read_netlist(text, cell), read_model(header), bits, seed)
