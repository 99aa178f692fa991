"""Wiring resistance of the core's feeds, worked from the drawn widths and the kit's sheet resistances."""

import argparse
import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from . import tech
from .tech import kit
from .tech.kit import KitError

FEEDS = ["VINP", "VINN", "VCM", "VREFP", "VREFN"]
LAYERS = tech.METALS + ["TopMetal2"]

# Sheet and via resistances come from the kit's Magic extraction rules, the "extract" section of
# libs.tech/magic/ihp-sg13g2-extract.tech (included by ihp-sg13g2.tech), where they are given in
# milliohms a square and milliohms a cut for each variant of the ngspice style.
EXTRACT_FILE = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
PLANES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
          "TopMetal1": "metal6", "TopMetal2": "metal7"}
CUTS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}
# Magic's variants of each corner; "" is the typical one, written "()" in the file
CORNERS = {"typical": "", "high": "hrhc", "low": "lrhc"}

VIA_CELLS = {tech.via_cell_name(lower, upper): (lower, upper, cut) for (lower, upper), cut in tech.VIAS.items()}


class FeedError(ValueError):
    pass


def extract_path(kit_name="sg13g2"):
    return kit.kit_path(kit_name, *EXTRACT_FILE)


def _variants(text):
    names = set()
    for item in text.split(","):
        item = item.strip()
        if item == "*":
            return None
        names.add(item.strip("()"))
    return names


def resistances(path=None, corner="typical", kit_name="sg13g2"):
    """Ohms a square of each metal and ohms a cut of each via, {layer: ohms}, at a corner of CORNERS."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the kit's extraction has {', '.join(CORNERS)}")
    variant = CORNERS[corner]
    path = Path(path) if path is not None else extract_path(kit_name)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the kit's extraction rules {path}: {error}") from error

    # only the first style of the extract section, and only lines of our variant or of every variant
    sheet, cut = {}, {}
    inside, style, active = False, None, True
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if style is not None:
                break
            style, active = words[1], True
        elif words[0] == "variants":
            names = _variants(" ".join(words[1:]))
            active = names is None or variant in names
        elif active and words[0] == "resist" and len(words) >= 3 and "/" in words[1]:
            sheet[words[1].rsplit("/", 1)[1]] = words[2]
        elif active and words[0] == "contact" and len(words) >= 3:
            cut[words[1]] = words[2]
    if not inside:
        raise KitError(f"{path} has no extract section")

    values = {}
    for table, names, what in ((sheet, PLANES, "resist"), (cut, CUTS, "contact")):
        for layer, name in names.items():
            if name not in table:
                raise KitError(f"{path} gives no {what} value for {name} ({layer}) in the {corner} extraction")
            try:
                values[layer] = float(table[name]) / 1000
            except ValueError:
                raise KitError(f"{path} gives {table[name]!r} as the {what} value of {name}") from None
    return values


@dataclass
class Piece:
    layer: str
    length_um: float
    width_um: float
    ohms: float

    @property
    def via(self):
        return self.layer in CUTS


@dataclass
class Feed:
    net: str
    largest: float
    nearest: float
    # from the pin to where the paths to the contacts part
    shared: float
    # from the pin to every contact tied together, over every parallel path
    joined: float
    unreached: int
    farthest: tuple
    path: list = field(default_factory=list)
    # {(x, y) of each Via1 in nm: ohms}
    reached: dict = field(default_factory=dict)

    @property
    def contacts(self):
        return len(self.reached)


def _box(obj):
    xy = np.sort(np.asarray(obj.xy), axis=0)
    dx = int(getattr(obj, "hextension", 0) or 0)
    dy = int(getattr(obj, "vextension", 0) or 0)
    return (int(xy[0][0]) - dx, int(xy[0][1]) - dy, int(xy[1][0]) + dx, int(xy[1][1]) + dy)


def _sites(instance):
    """Centres of a via instance, or of every element of a via array."""
    if getattr(instance, "shape", None) is None:
        return [tuple(int(value) for value in np.asarray(instance.xy))]
    return [tuple(int(value) for value in np.asarray(instance[index].xy))
            for index in np.ndindex(tuple(np.asarray(instance.shape).tolist()))]


class Graph:
    """Points on the axes of a net's wires, joined by the metal between them and by vias."""

    def __init__(self, values):
        self.values = values
        self.edges = []
        self.where = []
        self.wires = []
        self.points = []

    def node(self, xy, layer):
        self.where.append((xy, layer))
        self.edges.append([])
        return len(self.where) - 1

    def join(self, first, second, ohms, piece=None):
        self.edges[first].append((second, ohms, piece))
        self.edges[second].append((first, ohms, piece))

    def wire(self, layer, box):
        self.wires.append((layer, box))
        self.points.append([])

    def axis(self, index):
        """Whether the wire runs along x, its width, and the ends of its axis, in nm."""
        _, (x1, y1, x2, y2) = self.wires[index]
        if x2 - x1 >= y2 - y1:
            return True, y2 - y1, x1, x2
        return False, x2 - x1, y1, y2

    def on(self, index, xy):
        """A new node on the wire's axis, level with `xy`."""
        layer, (x1, y1, x2, y2) = self.wires[index]
        along, _, low, high = self.axis(index)
        position = int(min(max(xy[0] if along else xy[1], low), high))
        point = (position, (y1 + y2) // 2) if along else ((x1 + x2) // 2, position)
        node = self.node(point, layer)
        self.points[index].append((position, node))
        return node

    def chain(self):
        """Joins the points of each wire in order along it, with its two ends among them."""
        for index in range(len(self.wires)):
            layer, _ = self.wires[index]
            _, width, low, high = self.axis(index)
            self.on(index, (low, low))
            self.on(index, (high, high))
            ordered = sorted(self.points[index])
            for (start, node), (end, other) in zip(ordered, ordered[1:]):
                self.join(node, other, (end - start) / width * self.values[layer], (index, end - start))

    def shortest(self, source):
        distance = [float("inf")] * len(self.edges)
        before = [None] * len(self.edges)
        distance[source] = 0.0
        queue = [(0.0, source)]
        while queue:
            here, node = heapq.heappop(queue)
            if here > distance[node]:
                continue
            for other, ohms, piece in self.edges[node]:
                if here + ohms < distance[other]:
                    distance[other] = here + ohms
                    before[other] = (node, ohms, piece)
                    heapq.heappush(queue, (here + ohms, other))
        return distance, before


def _inside(boxes, sites):
    """[site, box] true where the site lies in the closed box."""
    if not len(boxes) or not len(sites):
        return np.zeros((len(sites), len(boxes)), dtype=bool)
    b = np.asarray(boxes)
    s = np.asarray(sites)
    return ((s[:, None, 0] >= b[None, :, 0]) & (s[:, None, 0] <= b[None, :, 2])
            & (s[:, None, 1] >= b[None, :, 1]) & (s[:, None, 1] <= b[None, :, 3]))


def feed(design, net, values):
    """Path resistances of `net` from its pin to every Via1 that it reaches, as a Feed.

    Each path is the least resistance over single paths, so parallel metal is ignored and every
    figure is an upper bound of the wiring's own resistance.
    """
    graph = Graph(values)
    by_layer = {layer: [] for layer in LAYERS}
    pins, vias = [], []
    for _, obj in design.items():
        if isinstance(obj, Pin):
            if obj.netname == net:
                pins.append(obj)
        elif isinstance(obj, Rect):
            if obj.netname == net and obj.layer[0] in by_layer and obj.layer[1] == "drawing":
                box = _box(obj)
                if box[2] > box[0] and box[3] > box[1]:
                    by_layer[obj.layer[0]].append(box)
        elif isinstance(obj, Instance) and obj.cellname in VIA_CELLS:
            vias.extend((VIA_CELLS[obj.cellname], site) for site in _sites(obj))
    if len(pins) != 1:
        raise FeedError(f"net {net} has {len(pins)} pins, not one")

    first = {}
    for layer, boxes in by_layer.items():
        first[layer] = len(graph.wires)
        for box in boxes:
            graph.wire(layer, box)

    def wires(layer):
        return range(first[layer], first[layer] + len(by_layer[layer]))

    # pin, onto every wire of its layer that it overlaps
    pin = pins[0]
    layer = pin.layer[0]
    if layer not in by_layer:
        raise FeedError(f"the pin of {net} is on {layer}, not on a metal")
    px1, py1, px2, py2 = _box(pin)
    centre = ((px1 + px2) // 2, (py1 + py2) // 2)
    source = graph.node(centre, layer)
    for index in wires(layer):
        x1, y1, x2, y2 = graph.wires[index][1]
        if x1 <= px2 and px1 <= x2 and y1 <= py2 and py1 <= y2:
            graph.join(source, graph.on(index, centre), 0.0)

    # Same-layer joints at the middle of each overlap. Edges that only touch at a corner don't join.
    for layer, boxes in by_layer.items():
        if len(boxes) < 2:
            continue
        b = np.asarray(boxes)
        width = np.minimum(b[:, None, 2], b[None, :, 2]) - np.maximum(b[:, None, 0], b[None, :, 0])
        height = np.minimum(b[:, None, 3], b[None, :, 3]) - np.maximum(b[:, None, 1], b[None, :, 1])
        touch = (width >= 0) & (height >= 0) & ((width > 0) | (height > 0))
        for one, other in zip(*np.nonzero(np.triu(touch, 1))):
            x = (max(b[one][0], b[other][0]) + min(b[one][2], b[other][2])) // 2
            y = (max(b[one][1], b[other][1]) + min(b[one][3], b[other][3])) // 2
            graph.join(graph.on(first[layer] + int(one), (x, y)), graph.on(first[layer] + int(other), (x, y)), 0.0)

    # Vias whose centre lies in the net's metal on both sides. A Via1 needs only the Metal2 side,
    # because below it is the device's own strip, and its lower node is a contact.
    contacts = []
    kinds = {}
    for (lower, upper, cut), site in vias:
        kinds.setdefault((lower, upper, cut), []).append(site)
    for (lower, upper, cut), sites in kinds.items():
        above = _inside(by_layer[upper], sites)
        below = _inside(by_layer[lower], sites)
        for row, site in enumerate(sites):
            if not above[row].any() or (cut != "Via1" and not below[row].any()):
                continue
            top = graph.node(site, upper)
            bottom = graph.node(site, lower)
            graph.join(top, bottom, values[cut], cut)
            for column in np.nonzero(above[row])[0]:
                graph.join(top, graph.on(first[upper] + int(column), site), 0.0)
            for column in np.nonzero(below[row])[0]:
                graph.join(bottom, graph.on(first[lower] + int(column), site), 0.0)
            if cut == "Via1":
                contacts.append(bottom)

    graph.chain()
    distance, before = graph.shortest(source)
    reached = [node for node in contacts if distance[node] < float("inf")]
    if not reached:
        raise FeedError(f"no Via1 of {net} is connected to its pin by the net's own metal"
                        if contacts else f"net {net} has no Via1 under its metal")
    farthest = max(reached, key=lambda node: distance[node])
    nearest = min(distance[node] for node in reached)

    # shared part: the deepest node on the paths to every contact
    def route(node):
        nodes = [node]
        while before[nodes[-1]] is not None:
            nodes.append(before[nodes[-1]][0])
        return nodes[::-1]

    common = route(farthest)
    for node in reached:
        other = route(node)
        length = 0
        while length < min(len(common), len(other)) and common[length] == other[length]:
            length += 1
        common = common[:length]

    return Feed(net, distance[farthest], nearest, distance[common[-1]], joined(graph, source, reached),
                len(contacts) - len(reached),
                graph.where[farthest][0], _pieces(graph, route(farthest), before),
                {graph.where[node][0]: distance[node] for node in reached})


def joined(graph, source, contacts):
    """Resistance in Ohm from `source` to `contacts` all tied together, with every parallel path: a node
    analysis of the graph, in which the zero-ohm joints are merged first."""
    parent = list(range(len(graph.edges)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node, edges in enumerate(graph.edges):
        for other, ohms, _ in edges:
            if ohms == 0:
                parent[find(node)] = find(other)
    for node in contacts[1:]:
        parent[find(node)] = find(contacts[0])
    ground, start = find(contacts[0]), find(source)
    if start == ground:
        return 0.0
    links = {}
    for node, edges in enumerate(graph.edges):
        for other, ohms, _ in edges:
            first, second = find(node), find(other)
            if ohms > 0 and first != second and node < other:
                key = (min(first, second), max(first, second))
                links[key] = links.get(key, 0.0) + 1.0 / ohms
    # the part of the net that the pin reaches
    near = {}
    for (first, second), _ in links.items():
        near.setdefault(first, []).append(second)
        near.setdefault(second, []).append(first)
    seen, queue = {start}, [start]
    while queue:
        for other in near.get(queue.pop(), []):
            if other not in seen:
                seen.add(other)
                queue.append(other)
    if ground not in seen:
        raise FeedError("the contacts are not connected to the pin")
    index = {node: position for position, node in enumerate(sorted(seen - {ground}))}
    matrix = np.zeros((len(index), len(index)))
    for (first, second), conductance in links.items():
        if first not in seen:
            continue
        for one, other in ((first, second), (second, first)):
            if one != ground:
                matrix[index[one], index[one]] += conductance
                if other != ground:
                    matrix[index[one], index[other]] -= conductance
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[start]])


def _pieces(graph, nodes, before):
    """The path as wires and vias, consecutive stretches of one wire merged."""
    pieces, last = [], None
    for node in nodes[1:]:
        _, ohms, piece = before[node]
        if piece is None:
            continue
        if isinstance(piece, str):
            pieces.append(Piece(piece, 0.0, 0.0, ohms))
            last = None
            continue
        index, length = piece
        if index == last:
            pieces[-1].length_um += length * tech.DBU_UM
            pieces[-1].ohms += ohms
            continue
        layer, _ = graph.wires[index]
        pieces.append(Piece(layer, length * tech.DBU_UM, graph.axis(index)[1] * tech.DBU_UM, ohms))
        last = index
    return [piece for piece in pieces if piece.via or piece.length_um > 0]


def feeds(design, nets=FEEDS, values=None, kit_name="sg13g2"):
    values = values or resistances(kit_name=kit_name)
    return [feed(design, net, values) for net in nets]


def table(results, values, corner):
    lines = [f"{'feed':6} {'largest':>9} {'nearest':>9} {'shared':>9} {'joined':>9} {'contacts':>9}"]
    for item in results:
        reach = f"{item.contacts}" + (f" ({item.unreached} not reached)" if item.unreached else "")
        lines.append(f"{item.net:6} {item.largest:9.2f} {item.nearest:9.2f} {item.shared:9.2f} {item.joined:9.2f} "
                     f"{reach:>9}")
    lines.append("")
    lines.append(f"Ohm at the {corner} corner of the kit's extraction rules. Largest, nearest and shared are the "
                 "resistance of one path with parallel metal ignored, an upper bound; joined is the resistance from "
                 "the pin to all contacts tied together, over every parallel path.")
    sheet = ", ".join(f"{layer} {values[layer]:g}" for layer in LAYERS)
    cuts = ", ".join(f"{cut} {values[cut]:g}" for cut in CUTS)
    lines.append(f"Ohm a square: {sheet}. Ohm a cut: {cuts}.")
    for item in results:
        x, y = (value * tech.DBU_UM for value in item.farthest)
        lines.append("")
        lines.append(f"{item.net}, pin to the farthest Via1 at ({x:.2f}, {y:.2f}) um")
        lines.append(f"  {'layer':10} {'length um':>10} {'width um':>9} {'Ohm':>8}")
        for piece in item.path:
            if piece.via:
                lines.append(f"  {piece.layer:10} {'':>10} {'':>9} {piece.ohms:8.3f}")
            else:
                lines.append(f"  {piece.layer:10} {piece.length_um:10.3f} {piece.width_um:9.3f} {piece.ohms:8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.feeds",
                                     description="Path resistance of each feed of the SAR core, from its drawing.")
    parser.add_argument("--templates", default="build/templates", help="folder of the PCell templates")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    args = parser.parse_args(argv)

    from .blocks.sar_core import sar_core
    from .prims import cap_array

    try:
        values = resistances(corner=args.corner)
        grids = tech.grids("sg13g2")
        array = cap_array(grids, bits=10, templates=args.templates)
        core = sar_core(grids, cdac=array)
        results = feeds(core.design, values=values)
    except (KitError, FeedError) as error:
        print(f"feeds: {error}", file=sys.stderr)
        return 1
    print(table(results, values, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
