"""Rectangles, vias and pins added to a laygo2 design by coordinates in nm."""

import copy

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from .. import tech


def extent(design):
    """Lower and upper y of every rectangle and pin of a design, in nm."""
    ys = [y for _, obj in design.items() if isinstance(obj, (Rect, Pin)) for y in (obj.xy[0][1], obj.xy[1][1])]
    return int(min(ys)), int(max(ys))


class Drawing:
    def __init__(self, design, prefix=""):
        self.design = design
        self.prefix = prefix
        self.count = 0

    def rect(self, layer, box, net=None, purpose="drawing"):
        x1, y1, x2, y2 = box
        self.count += 1
        self.design.append(Rect(xy=np.array([[x1, y1], [x2, y2]]), layer=[layer, purpose],
                                name=f"{self.prefix}R{self.count}", netname=net))

    def wire(self, layer, start, end, width, net=None):
        (x1, y1), (x2, y2) = start, end
        half = width // 2
        if x1 == x2:
            self.rect(layer, (x1 - half, min(y1, y2), x1 + half, max(y1, y2)), net)
        else:
            self.rect(layer, (min(x1, x2), y1 - half, max(x1, x2), y1 + half), net)

    def via(self, lower, upper, xy):
        self.count += 1
        self.design.append(Instance(xy=np.array(xy), libname=tech.LIBRARY,
                                    cellname=tech.via_cell_name(lower, upper), name=f"{self.prefix}V{self.count}"))

    def pin(self, layer, box, net):
        x1, y1, x2, y2 = box
        self.design.append(Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=[layer, "pin"], netname=net,
                               name=f"{self.prefix}P{net}"))

    def place(self, template, xy, transform="R0", name=None):
        self.count += 1
        instance = template.generate(name=name or f"{self.prefix}I{self.count}", transform=transform)
        instance.xy = np.array(xy)
        self.design.append(instance)
        return instance

    def copy(self, design, offset, prefix, pins=True):
        """Every object of `design`, moved by `offset` and renamed with `prefix`; without its pins if `pins` is false."""
        for name, obj in design.items():
            if not pins and isinstance(obj, Pin):
                continue
            moved = copy.deepcopy(obj)
            moved.xy = np.asarray(obj.xy) + np.array(offset)
            moved.name = f"{prefix}{name}"
            self.design.append(moved)
