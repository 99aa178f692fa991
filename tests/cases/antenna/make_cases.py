"""Writes the antenna cases as NAME.gds: `.venv/bin/python tests/cases/antenna/make_cases.py FOLDER`.

The tests call draw(name, folder) into their own temporary folder, so no .gds file is committed.
Every gate is 1.0 um wide and 0.2 um long (0.2 um2), and its wire is 0.2 um of Metal1 over its
whole length, so a wire of L um carries 0.2 L um2 of Metal1 and a ratio of L to the gate.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from rusca.tech import kit

GATE_WIDTH = 1.0
GATE_LENGTH = 0.2
WIRE_WIDTH = 0.2
CONTACT = 0.16
MIM_SIDE = 1.15

LONG_UM = 400.0
SHORT_UM = 10.0
PAST_UM = 202.0
UNDER_UM = 198.0


class Sketch:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*kit.layer("sg13g2", f"{layer}.drawing"))
        (cell or self.cell).shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def gate(self, x, y, wire_um, diode=False, cell=None):
        """An NMOS at (x, y) whose gate contact starts a Metal1 wire of `wire_um` to the right."""
        self.box("Activ", x, y, x + 1.0, y + GATE_WIDTH, cell)
        self.box("GatPoly", x + 0.4, y - 0.2, x + 0.4 + GATE_LENGTH, y + GATE_WIDTH + 0.5, cell)

        # poly pad above the channel for the gate contact
        pad_y = y + GATE_WIDTH + 0.5
        self.box("GatPoly", x + 0.3, pad_y, x + 0.7, pad_y + 0.4, cell)
        contact_x = x + 0.42
        contact_y = pad_y + 0.12
        self.box("Cont", contact_x, contact_y, contact_x + CONTACT, contact_y + CONTACT, cell)

        wire_x = contact_x - 0.02
        wire_y = contact_y - 0.02
        self.box("Metal1", wire_x, wire_y, wire_x + wire_um, wire_y + WIRE_WIDTH, cell)

        # n+ diffusion in the substrate under the wire's far end, 1 um2
        if diode:
            end = wire_x + wire_um
            self.box("Activ", end - 1.0, wire_y - 0.4, end, wire_y + 0.6, cell)
            self.box("Cont", end - 0.18, wire_y + 0.02, end - 0.02, wire_y + 0.18, cell)

    def mim(self, x, y, cell=None):
        self.box("MIM", x, y, x + MIM_SIDE, y + MIM_SIDE, cell)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


# Cases

def long_wire(sketch):
    sketch.gate(0, 0, LONG_UM)


def long_wire_diode(sketch):
    sketch.gate(0, 0, LONG_UM, diode=True)


def short_wire(sketch):
    sketch.gate(0, 0, SHORT_UM)


def past_limit(sketch):
    sketch.gate(0, 0, PAST_UM)


def under_limit(sketch):
    sketch.gate(0, 0, UNDER_UM)


def two_gates_two_mims(sketch):
    sketch.gate(0, 0, SHORT_UM)
    sketch.gate(0, 5, SHORT_UM)
    sketch.mim(15, 0)
    sketch.mim(18, 0)


def arrayed_long_wire(sketch):
    # one cell with a long wire, placed three times
    unit = sketch.layout.create_cell("long_wire_unit")
    sketch.gate(0, 0, LONG_UM, cell=unit)
    step = kdb.Vector(0, round(5 / sketch.layout.dbu))
    sketch.cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(), step, 1, 3))


def two_tops(sketch):
    short_wire(sketch)
    other = sketch.layout.create_cell("other_top")
    sketch.gate(0, 0, LONG_UM, cell=other)


CASES = {function.__name__: function for function in (
    long_wire, long_wire_diode, short_wire, past_limit, under_limit, two_gates_two_mims, arrayed_long_wire,
    two_tops)}


def draw(name, folder):
    sketch = Sketch(name)
    CASES[name](sketch)
    return sketch.write(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(draw(name, folder))
