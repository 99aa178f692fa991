"""Layouts of the guard-ring cases, drawn with klayout.db in um; draw(name, folder) writes NAME.gds."""

from pathlib import Path

import klayout.db as kdb

from rusca.tech import kit

BAND = 0.3
GRID = 0.005


class Sketch:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*kit.layer("sg13g2", f"{layer}.drawing"))
        (cell or self.cell).shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width, cell=None):
        shape = kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        shape -= kdb.Region(kdb.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(self.layout.dbu))
        index = self.layout.layer(*kit.layer("sg13g2", f"{layer}.drawing"))
        (cell or self.cell).shapes(index).insert(shape)

    def transistor(self, x, y, pmos=False, cell=None):
        """A 1 um by 0.5 um channel region with a 0.2 um gate across it; a PMOS brings its own pSD."""
        self.box("Activ", x, y, x + 1.0, y + 0.5, cell)
        self.box("GatPoly", x + 0.4, y - 0.2, x + 0.6, y + 0.7, cell)
        if pmos:
            self.box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 0.6, cell)

    def ring(self, x1, y1, x2, y2, kind, gap=0.0, cell=None, contacts=True):
        # The top side is drawn in two pieces, which touch when the gap is zero.
        middle = round((x1 + x2) / 2 / GRID) * GRID
        for layer in ("Activ", "Metal1"):
            self.box(layer, x1, y1, x2, y1 + BAND, cell)
            self.box(layer, x1, y1, x1 + BAND, y2, cell)
            self.box(layer, x2 - BAND, y1, x2, y2, cell)
            self.box(layer, x1, y2 - BAND, middle, y2, cell)
            self.box(layer, middle + gap, y2 - BAND, x2, y2, cell)
        contact = x1 + 0.07
        while contacts and contact + 0.16 <= x2 - 0.07:
            self.box("Cont", contact, y1 + 0.07, contact + 0.16, y1 + 0.23, cell)
            contact += 0.36
        if kind == "ptap":
            self.frame("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, BAND + 0.2, cell)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


# Cases

def closed_ptap(sketch, gap=0.0):
    sketch.ring(0, 0, 4, 3, "ptap", gap)
    sketch.transistor(1.5, 1.25)


def gap_ptap(sketch):
    closed_ptap(sketch, GRID)


def uncontacted_ptap(sketch):
    # closed diffusion that nothing ties to the ring's metal
    sketch.ring(0, 0, 4, 3, "ptap", contacts=False)
    sketch.transistor(1.5, 1.25)


def poly_across_ring(sketch):
    # GatPoly over the ring's diffusion cuts it and is a device of its own
    closed_ptap(sketch)
    sketch.box("GatPoly", 3.0, -0.2, 3.2, 0.5)


def nmos_touching_nwell(sketch):
    # NWell meets the gate along its top edge only
    closed_ptap(sketch)
    sketch.box("NWell", 1.9, 1.75, 2.1, 2.2)


def ntap_around_nmos(sketch):
    # NWell under the ring only, so that the transistor stays an NMOS
    sketch.ring(0, 0, 4, 3, "ntap")
    sketch.frame("NWell", -0.3, -0.3, 4.3, 3.3, 0.9)
    sketch.transistor(1.5, 1.25)


def ptap_around_pmos(sketch):
    sketch.ring(0, 0, 4, 3, "ptap")
    sketch.box("NWell", 1.1, 0.8, 2.9, 2.2)
    sketch.transistor(1.5, 1.25, pmos=True)


def p_ring_in_nwell_band(sketch):
    # p+ in NWell is no substrate tap
    sketch.ring(0, 0, 4, 3, "ptap")
    sketch.frame("NWell", -0.3, -0.3, 4.3, 3.3, 0.9)
    sketch.transistor(1.5, 1.25)


def p_ring_in_nwell(sketch):
    sketch.ring(0, 0, 4, 3, "ptap")
    sketch.box("NWell", -0.3, -0.3, 4.3, 3.3)
    sketch.transistor(1.5, 1.25, pmos=True)


def n_ring_outside_nwell(sketch):
    # NWell fills the hole exactly, so the n+ ring sits in the substrate
    sketch.ring(0, 0, 4, 3, "ntap")
    sketch.box("NWell", BAND, BAND, 4 - BAND, 3 - BAND)
    sketch.transistor(1.5, 1.25, pmos=True)


def closed_ntap_pmos(sketch):
    sketch.ring(0, 0, 4, 3, "ntap")
    sketch.box("NWell", -0.3, -0.3, 4.3, 3.3)
    sketch.transistor(1.5, 1.25, pmos=True)


def ntap_hole_slot(sketch):
    # a one-grid slot of substrate across the ring's hole
    sketch.ring(0, 0, 4, 3, "ntap")
    well = kdb.Region(kdb.DBox(-0.3, -0.3, 4.3, 3.3).to_itype(sketch.layout.dbu))
    well -= kdb.Region(kdb.DBox(0.8, BAND, 0.8 + GRID, 3 - BAND).to_itype(sketch.layout.dbu))
    sketch.cell.shapes(sketch.layout.layer(*kit.layer("sg13g2", "NWell.drawing"))).insert(well)
    sketch.transistor(1.5, 1.25, pmos=True)


def two_nmos_enclosed_first(sketch):
    sketch.ring(0, 0, 4, 3, "ptap")
    sketch.transistor(1.5, 1.25)
    sketch.transistor(6.0, 1.25)


def two_nmos_enclosed_second(sketch):
    sketch.transistor(1.5, 1.25)
    sketch.ring(4.5, 0, 8.5, 3, "ptap")
    sketch.transistor(6.0, 1.25)


def encl_probe(sketch):
    # two NMOS and one PMOS, as in the extracted netlist of tests/fixtures/enclosure
    sketch.ring(0, 0, 5, 3, "ptap")
    sketch.transistor(1.0, 1.25)
    sketch.transistor(3.0, 1.25)
    sketch.ring(6, 0, 10, 3, "ntap")
    sketch.box("NWell", 5.7, -0.3, 10.3, 3.3)
    sketch.transistor(7.5, 1.25, pmos=True)


def arrayed(sketch):
    unit = sketch.layout.create_cell("guarded_nmos")
    sketch.ring(0, 0, 4, 3, "ptap", cell=unit)
    sketch.transistor(1.5, 1.25, cell=unit)
    step = kdb.Vector(round(5 / sketch.layout.dbu), 0)
    sketch.cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), step, kdb.Vector(), 2, 1))


def ring_only(sketch):
    sketch.ring(0, 0, 4, 3, "ptap")


def two_tops(sketch):
    closed_ptap(sketch)
    other = sketch.layout.create_cell("other_top")
    sketch.transistor(1.5, 1.25, cell=other)


CASES = {function.__name__: function for function in (
    closed_ptap, gap_ptap, uncontacted_ptap, poly_across_ring, nmos_touching_nwell, ntap_around_nmos, ptap_around_pmos, p_ring_in_nwell_band, p_ring_in_nwell,
    n_ring_outside_nwell, closed_ntap_pmos, ntap_hole_slot,
    two_nmos_enclosed_first, two_nmos_enclosed_second, encl_probe, arrayed, ring_only, two_tops)}


def draw(name, folder):
    sketch = Sketch(name)
    CASES[name](sketch)
    return sketch.write(folder)
