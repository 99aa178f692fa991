"""Binary-weighted cap_cmim array with a dummy ring, the CDAC of one side."""

from dataclasses import dataclass
from pathlib import Path

import laygo2.object.database as database
import numpy as np

from .. import tech
from ..netlist import Circuit
from ..sizing import unit_capacitor
from ..tech import kit, pcell
from .drawing import Drawing
from .primitive import Primitive, check_name

DUMMY = ""
RING_NET = "VSS"
TOP_NET = "TOP"
PLACEMENTS = ["common_centroid"]

# At 11 bits the centre columns hold more bottom-plate runs than Metal4 tracks fit under a unit.
BITS = range(2, 11)


class PlanError(ValueError):
    pass


def group_names(bits):
    return [f"B{bit}" for bit in range(bits - 1, -1, -1)] + ["BD"]


def _ruler(distance):
    """Power of two that divides `distance`, as an exponent."""
    power = 0
    while distance % 2 == 0:
        distance //= 2
        power += 1
    return power


@dataclass(frozen=True)
class Plan:
    """Planned sites of one array: sites[(column, row)] is a group name, or DUMMY."""

    bits: int
    columns: int
    rows: int
    sites: dict

    def count(self, group):
        return sum(1 for name in self.sites.values() if name == group)

    def groups(self):
        return group_names(self.bits)

    def table(self):
        lines = ["column,row,group"]
        for (column, row), group in sorted(self.sites.items()):
            lines.append(f"{column},{row},{group or 'dummy'}")
        return "\n".join(lines) + "\n"


def plan(bits=10, counts=None):
    """Common-centroid plan of 2**bits units; `counts` gives a group fewer units than its 2**k.

    Bits that fill at least two columns take whole columns, in pairs mirrored about the centre
    line. The rest share the two centre columns, split above and below the centre row with B1, B0 and
    the dummy at the columns' ends, and the right centre column is the left one turned about the
    array's centre.
    """
    if bits < 2:
        raise PlanError("a CDAC plan needs at least 2 bits")
    rows = 2 ** ((bits + 1) // 2)
    columns = 2**bits // rows
    if columns < 2:
        raise PlanError(f"{bits} bits give fewer than two columns")
    sites = {}

    # whole columns
    whole = [bit for bit in range(bits - 1, -1, -1) if 2**bit >= 2 * rows]
    for distance in range(1, columns // 2):
        bit = whole[0] - _ruler(distance)
        for column in (columns // 2 - 1 - distance, columns // 2 + distance):
            for row in range(rows):
                sites[(column, row)] = f"B{bit}"

    # centre columns
    top_bit = rows.bit_length() - 1
    lower = []
    for bit in range(top_bit, 1, -1):
        lower += [f"B{bit}"] * 2 ** (bit - 2)
    # Every bottom-plate track that crosses a gap between two runs couples to the top plate there. With the
    # single units at the column's ends, the crossings fall on the larger groups and there are fewer of them.
    left = ["B1"] + lower[::-1] + lower + ["B0"]
    for row, group in enumerate(left):
        sites[(columns // 2 - 1, row)] = group
        sites[(columns // 2, rows - 1 - row)] = "BD" if group == "B0" else group

    result = Plan(bits, columns, rows, sites)
    for group in result.groups():
        expected = 1 if group in ("B0", "BD") else 2 ** int(group[1:])
        if result.count(group) != expected:
            raise PlanError(f"plan places {result.count(group)} units of {group}, not {expected}")
    return thin(result, counts or {})


def thin(base, counts):
    """Leave planned sites without a unit where `counts` asks for fewer; they become dummies."""
    sites = dict(base.sites)
    for group, count in counts.items():
        if group not in base.groups():
            raise PlanError(f"unknown group {group!r}; the plan has {', '.join(base.groups())}")
        planned = sorted(site for site, name in sites.items() if name == group)
        if not isinstance(count, int) or isinstance(count, bool):
            raise PlanError(f"{group} takes a whole number of units, not {count!r}")
        if not 0 <= count <= len(planned):
            raise PlanError(f"{group} has {len(planned)} planned sites, cannot hold {count} units")
        for site in planned[count:]:
            sites[site] = DUMMY
    return Plan(base.bits, base.columns, base.rows, sites)


def check(table):
    """Check a plan read from elsewhere: known groups and a full rectangle of sites."""
    groups = set(group_names(table.bits)) | {DUMMY}
    for site, group in table.sites.items():
        if group not in groups:
            raise PlanError(f"site {site} names unknown group {group!r}")
    expected = {(column, row) for column in range(table.columns) for row in range(table.rows)}
    if set(table.sites) != expected:
        raise PlanError("the plan does not fill its rectangle of sites")
    return table


def circuit(table, name, unit_um, ring=True):
    """Schematic from the plan: one multiplied cap_cmim a group, dummies and the ring on VSS."""
    check(table)
    size = f"{unit_um:g}u"
    ports = [TOP_NET] + table.groups() + ([RING_NET] if ring or table.count(DUMMY) else [])
    result = Circuit(name, ports)
    for group in table.groups():
        if table.count(group):
            result.add(f"C{group}", "cap_cmim", [TOP_NET, group], w=size, l=size, m=table.count(group))
    dummies = table.count(DUMMY)
    if dummies:
        result.add("CDUMMY", "cap_cmim", [TOP_NET, RING_NET], w=size, l=size, m=dummies)
    if ring:
        units = 2 * (table.columns + table.rows) + 4
        result.add("CRING", "cap_cmim", [RING_NET, RING_NET], w=size, l=size, m=units)
    return result


@dataclass
class Geometry:
    pitch: int
    ring_gap: int
    unit: int
    slots: list
    track_pitch: int
    wire: int
    bus_pitch: int
    margin: int


def geometry(unit_template, pitch_um, ring_gap_um, grids=None, kit_name="sg13g2"):
    """Pitches and offsets in nm; a pitch or ring gap below what the rules need is refused."""
    r34 = (grids or tech.grids(kit_name))["routing_34"]
    unit = int(unit_template.size()[0])
    pitch = tech.nm(pitch_um)
    ring_gap = tech.nm(ring_gap_um)

    # Metal5 of two nets, each enclosing its MIM by MIM.c, needs the wide-metal space
    least_pitch = unit + tech.nm(kit.rule(kit_name, "Mn_e"))
    if pitch < least_pitch:
        raise ValueError(f"pitch {pitch_um} um is below the {least_pitch / 1000:g} um that Metal5 spacing needs")

    # the ring's TopMetal1 keeps TM1.b from the live sheet
    plus = unit_template.pins()["PLUS"].xy
    sheet_gap = pitch + ring_gap - int(plus[1][0]) + int(plus[0][0])
    if sheet_gap < tech.metal_rules(kit_name, "TopMetal1")[1]:
        raise ValueError(f"ring gap {ring_gap_um} um leaves {sheet_gap / 1000:g} um between the top-plate sheets")

    # Metal4 slots under a unit's Metal5, each wide enough for a via pad
    track_pitch = int(r34.vgrid.range[1])
    via_half = tech.via_shapes(kit_name, "Metal4", "Metal5")[1][1][2]
    count = (unit - 2 * via_half) // track_pitch + 1
    first = (unit - (count - 1) * track_pitch) // 2
    slots = [first + index * track_pitch for index in range(count)]
    return Geometry(pitch=pitch, ring_gap=ring_gap, unit=unit, slots=slots, track_pitch=track_pitch,
                    wire=int(r34.vwidth[0]), bus_pitch=int(r34.hgrid.range[1]), margin=2 * track_pitch)


def _segments(table):
    """Runs of one net down each column: (column, first row, last row, net)."""
    runs = []
    for column in range(table.columns):
        start = 0
        for row in range(1, table.rows + 1):
            here = table.sites[(column, start)] or RING_NET
            if row == table.rows or (table.sites[(column, row)] or RING_NET) != here:
                runs.append((column, start, row - 1, here))
                start = row
    return runs


def ring_sites(columns, rows, pitch, gap):
    """Lower left corners of the ring units, in nm, corners included."""
    low = -pitch - gap
    high_x = columns * pitch + gap
    high_y = rows * pitch + gap
    sites = [(low, row * pitch) for row in range(rows)] + [(high_x, row * pitch) for row in range(rows)]
    sites += [(column * pitch, low) for column in range(columns)]
    sites += [(column * pitch, high_y) for column in range(columns)]
    return sites + [(low, low), (low, high_y), (high_x, low), (high_x, high_y)]


def layout(table, name, unit_template, pitch_um=2.6, ring_gap_um=1.75, ring=True, grids=None, kit_name="sg13g2"):
    """laygo2 design of the array: live units, ring, bottom-plate routing and ports."""
    check(table)
    geo = geometry(unit_template, pitch_um, ring_gap_um, grids, kit_name)
    pitch, unit, gap = geo.pitch, geo.unit, geo.ring_gap
    columns, rows = table.columns, table.rows
    design = database.Design(name=name, libname=tech.LIBRARY)
    draw = Drawing(design)
    plus = unit_template.pins()["PLUS"].xy
    sheet_width = tech.metal_rules(kit_name, "TopMetal1")[0]

    # live units
    grid = tech.unit_grid(pitch)
    for (column, row) in sorted(table.sites):
        unit_instance = unit_template.generate(name=f"U{column}_{row}")
        design.place(inst=unit_instance, grid=grid, mn=[column, row])

    low = -pitch - gap
    high_x = columns * pitch + gap
    high_y = rows * pitch + gap
    near = int(plus[1][0])
    far = int(plus[0][0])
    left_band = (low + near - sheet_width, low + near)
    right_band = (high_x + far, high_x + far + sheet_width)
    bottom_band = (low + near - sheet_width, low + near)
    top_band = (high_y + far, high_y + far + sheet_width)
    if ring:
        _ring(draw, design, unit_template, columns, rows, pitch, gap, unit, (left_band, right_band, bottom_band, top_band))

    # top-plate sheet
    # With a ring, the sheet runs out to TM1.b from the ring's bands, over the ring's Metal5, so the outer
    # units see the same TopMetal1 and Metal5 around them as the inner ones and keep their weight.
    sheet = [far, far, (columns - 1) * pitch + near, (rows - 1) * pitch + near]
    if ring:
        space = tech.metal_rules(kit_name, "TopMetal1")[1]
        sheet = [min(far, left_band[1] + space), min(far, bottom_band[1] + space),
                 max(sheet[2], right_band[0] - space), max(sheet[3], top_band[0] - space)]
    draw.rect("TopMetal1", tuple(sheet), TOP_NET)

    # bottom plates, one Metal5 strip a run
    runs = _segments(table)
    for column, first, last, net in runs:
        draw.rect("Metal5", (column * pitch, first * pitch, column * pitch + unit, last * pitch + unit), net)

    # Metal4 tracks from each run to its bus or to the ring
    groups = table.groups() + ([RING_NET] if not ring and table.count(DUMMY) else [])
    bottom_edge = low if ring else 0
    top_edge = high_y + unit if ring else (rows - 1) * pitch + unit
    bus_bottom = {net: bottom_edge - geo.margin - index * geo.bus_pitch for index, net in enumerate(groups)}
    up_nets = sorted({net for column, first, last, net in runs
                      if (net != RING_NET or not ring) and first + last > rows - 1}, key=groups.index)
    bus_top = {net: top_edge + geo.margin + index * geo.bus_pitch for index, net in enumerate(up_nets)}
    reach = {net: [] for net in groups}
    reach_top = {net: [] for net in up_nets}
    for column in range(columns):
        mine = [run for run in runs if run[0] == column]
        for going_up in (False, True):
            chosen = [run for run in mine if (run[1] + run[2] > rows - 1) == going_up]
            if len(chosen) > len(geo.slots):
                raise ValueError(f"column {column} needs {len(chosen)} Metal4 slots, {len(geo.slots)} fit")
            if len(chosen) == 1:
                offsets = [geo.slots[len(geo.slots) // 2]]
            else:
                offsets = geo.slots[:len(chosen)] if not going_up else geo.slots[::-1][:len(chosen)]
            for (_, first, last, net), offset in zip(sorted(chosen, key=lambda run: run[1]), offsets):
                x = column * pitch + offset
                y = (last if going_up else first) * pitch + unit // 2
                draw.via("Metal4", "Metal5", (x, y))
                if net == RING_NET and ring:
                    end = (high_y if going_up else low) + unit // 2
                    draw.via("Metal4", "Metal5", (x, end))
                elif going_up:
                    end = bus_top[net]
                    draw.via("Metal3", "Metal4", (x, end))
                    reach_top[net].append(x)
                else:
                    end = bus_bottom[net]
                    draw.via("Metal3", "Metal4", (x, end))
                    reach[net].append(x)
                draw.wire("Metal4", (x, y), (x, end), geo.wire, net)

    # links from the top buses to the bottom ones, left of the array
    link_x = {net: bottom_edge - geo.margin - index * geo.track_pitch for index, net in enumerate(up_nets)}
    left = min(link_x.values(), default=bottom_edge - geo.margin) - geo.margin - 2 * geo.track_pitch
    for net in up_nets:
        x = link_x[net]
        draw.via("Metal3", "Metal4", (x, bus_bottom[net]))
        draw.via("Metal3", "Metal4", (x, bus_top[net]))
        draw.wire("Metal4", (x, bus_bottom[net]), (x, bus_top[net]), geo.wire, net)
        draw.wire("Metal3", (x, bus_top[net]), (max(reach_top[net]), bus_top[net]), geo.wire, net)

    # bottom buses and ports
    for net in groups:
        ends = reach[net] + ([link_x[net]] if net in link_x else [])
        if not ends:
            raise ValueError(f"{net} reaches no bus")
        y = bus_bottom[net]
        draw.wire("Metal3", (left, y), (max(ends), y), geo.wire, net)
        draw.pin("Metal3", (left, y - geo.wire // 2, left + 2 * geo.track_pitch, y + geo.wire // 2), net)
    draw.pin("TopMetal1", (far, far, near, near), TOP_NET)
    if ring:
        draw.pin("TopMetal1", (left_band[0], bottom_band[0], left_band[1], bottom_band[1]), RING_NET)
    return design


def _ring(draw, design, unit_template, columns, rows, pitch, gap, unit, bands):
    """Ring units, their Metal5 and TopMetal1 frames, and the TopVia1 ties between them."""
    left_band, right_band, bottom_band, top_band = bands
    low = -pitch - gap
    high_x = columns * pitch + gap
    high_y = rows * pitch + gap
    for index, xy in enumerate(ring_sites(columns, rows, pitch, gap)):
        ring_instance = unit_template.generate(name=f"D{index}")
        ring_instance.xy = np.array(xy)
        design.append(ring_instance)

    # plates
    # The frame reaches in to the live plates' own spacing, which shields the bottom-plate tracks that
    # leave the array from the top-plate sheet above them.
    space = pitch - unit
    outer = (low, low, high_x + unit, high_y + unit)
    inner = (-space, -space, (columns - 1) * pitch + unit + space, (rows - 1) * pitch + unit + space)
    for box in ((outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
                (inner[0], outer[1], inner[2], inner[1]), (inner[0], inner[3], inner[2], outer[3])):
        draw.rect("Metal5", box, RING_NET)
    span_x = (left_band[0], right_band[1])
    span_y = (bottom_band[0], top_band[1])
    draw.rect("TopMetal1", (left_band[0], span_y[0], left_band[1], span_y[1]), RING_NET)
    draw.rect("TopMetal1", (right_band[0], span_y[0], right_band[1], span_y[1]), RING_NET)
    draw.rect("TopMetal1", (span_x[0], bottom_band[0], span_x[1], bottom_band[1]), RING_NET)
    draw.rect("TopMetal1", (span_x[0], top_band[0], span_x[1], top_band[1]), RING_NET)

    # plates tied in every gap between ring units
    along_y = [low] + [row * pitch for row in range(rows)] + [high_y]
    along_x = [low] + [column * pitch for column in range(columns)] + [high_x]
    for first, second in zip(along_y, along_y[1:]):
        y = (first + unit + second) // 2
        draw.via("Metal5", "TopMetal1", ((left_band[0] + left_band[1]) // 2, y))
        draw.via("Metal5", "TopMetal1", ((right_band[0] + right_band[1]) // 2, y))
    for first, second in zip(along_x, along_x[1:]):
        x = (first + unit + second) // 2
        draw.via("Metal5", "TopMetal1", (x, (bottom_band[0] + bottom_band[1]) // 2))
        draw.via("Metal5", "TopMetal1", (x, (top_band[0] + top_band[1]) // 2))


def cap_array(g, bits=10, placement="common_centroid", dummy_ring=True, counts=None, templates=None,
              name=None, pitch_um=2.6, ring_gap_um=1.75, kit_name="sg13g2"):
    """The CDAC array of one side as a primitive; its cmim template is made in `templates` if missing."""
    if placement not in PLACEMENTS:
        raise PlanError(f"unknown placement {placement!r}; the array knows {', '.join(PLACEMENTS)}")
    if not isinstance(bits, int) or isinstance(bits, bool) or bits not in BITS:
        raise PlanError(f"the array takes {BITS.start} to {BITS.stop - 1} bits, not {bits!r}")
    if "routing_34" not in g:
        raise ValueError("the grids have no routing_34")
    name = check_name(f"cap_array_{bits}b" if name is None else name)
    table = plan(bits, counts)
    empty = [group for group in table.groups() if not table.count(group)]
    if empty:
        raise PlanError(f"{', '.join(empty)} would keep no unit, and a port needs at least one unit's plate")

    templates = Path(templates or tech.TEMPLATES).resolve()
    side = unit_capacitor(kit_name, bits=bits).side_um
    pcell.make([tech.cmim_request(side)], templates, kit_name)
    unit, _ = tech.cmim_template(side, templates, kit_name)
    design = layout(table, name, unit, pitch_um, ring_gap_um, ring=dummy_ring, grids=g, kit_name=kit_name)
    return Primitive(name, design, circuit(table, name, side, ring=dummy_ring), templates, plan=table,
                     kit=kit_name, extra={"unit_um": side})
