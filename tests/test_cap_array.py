import importlib
from collections import Counter

import klayout.db as kdb
import pytest

from rusca import export, prims, tech
from rusca.prims.cap_array import DUMMY, Plan, PlanError
from rusca.tech import kit

# the module itself, whose name prims.cap_array gives to the primitive
cdac = importlib.import_module("rusca.prims.cap_array")

KIT = "sg13g2"
UNIT_UM = 1.15
PITCH = 2600
CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
              "TopMetal1"]
LABELS = {"Metal3.text": "Metal3", "TopMetal1.text": "TopMetal1"}


def expected_units(group):
    return 1 if group == "BD" else 2 ** int(group[1:])


def centre_columns(table):
    return (table.columns // 2 - 1, table.columns // 2)


def layer(layout, label):
    return layout.layer(*kit.layer(KIT, label))


class Extraction:
    """Nets of a flattened GDS cell, named by their labels."""

    def __init__(self, path, cellname):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(cellname)
        self.top.flatten(True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(layer(self.layout, f"{name}.drawing"), name) for name in CONDUCTORS}
        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        self.names = {}
        for label, metal in LABELS.items():
            for shape in self.top.shapes(layer(self.layout, label)).each():
                text = shape.text
                net = self.net(metal, text.x, text.y)
                assert net is not None, f"label {text.string} sits on no {metal}"
                self.names.setdefault(net, set()).add(text.string)

    def net(self, metal, x, y):
        net = self.l2n.probe_net(self.layers[metal], kdb.Point(x, y))
        return None if net is None else net.cluster_id

    def name(self, metal, x, y):
        net = self.net(metal, x, y)
        names = self.names.get(net, {f"unlabelled {net}"})
        assert len(names) == 1, f"one net carries {sorted(names)}"
        return next(iter(names))

    def mim_boxes(self):
        return [polygon.bbox() for polygon in kdb.Region(self.top.begin_shapes_rec(layer(self.layout, "MIM.drawing")))]

    def capacitors(self):
        """Units counted by (top plate net, bottom plate net)."""
        found = Counter()
        for box in self.mim_boxes():
            centre = box.center()
            found[(self.name("TopMetal1", centre.x, centre.y), self.name("Metal5", centre.x, centre.y))] += 1
        return found


def schematic_units(circuit):
    found = Counter()
    for device in circuit.devices:
        assert device.model == "cap_cmim"
        assert (device.params["w"], device.params["l"]) == (f"{UNIT_UM:g}u", f"{UNIT_UM:g}u")
        found[tuple(device.nets)] += device.params["m"]
    return found


@pytest.fixture(scope="module")
def array_4b(tmp_path_factory, cmim_unit, cmim_folder):
    table = cdac.plan(4)
    design = cdac.layout(table, "cap_array_4b", cmim_unit[0])
    path = export.write_gds(design, tmp_path_factory.mktemp("array_4b") / "cap_array_4b.gds", cmim_folder)
    return table, path


@pytest.fixture(scope="module")
def array_10b_thinned(tmp_path_factory, cmim_unit, cmim_folder):
    table = cdac.plan(10, counts={"B9": 511})
    design = cdac.layout(table, "cap_array_10b", cmim_unit[0])
    path = export.write_gds(design, tmp_path_factory.mktemp("array_10b") / "cap_array_10b.gds", cmim_folder)
    return table, path


# plan

@pytest.mark.parametrize("bits", [2, 3, 4, 5, 10])
def test_plan_fills_every_site_with_binary_weights(bits):
    table = cdac.plan(bits)
    assert table.columns * table.rows == 2**bits
    assert set(table.sites) == {(c, r) for c in range(table.columns) for r in range(table.rows)}
    assert table.count(DUMMY) == 0
    assert table.groups() == [f"B{bit}" for bit in range(bits - 1, -1, -1)] + ["BD"]
    for group in table.groups():
        assert table.count(group) == expected_units(group), group


def test_plan_sizes():
    assert (cdac.plan(4).columns, cdac.plan(4).rows) == (4, 4)
    assert (cdac.plan(5).columns, cdac.plan(5).rows) == (4, 8)
    assert (cdac.plan(10).columns, cdac.plan(10).rows) == (32, 32)


def test_plan_needs_two_bits():
    with pytest.raises(PlanError, match="at least 2 bits"):
        cdac.plan(1)


@pytest.mark.parametrize("bits", [4, 5, 10])
def test_whole_columns_mirror_about_the_centre_line(bits):
    table = cdac.plan(bits)
    for (column, row), group in table.sites.items():
        if column not in centre_columns(table):
            assert table.sites[(table.columns - 1 - column, row)] == group, (column, row)


@pytest.mark.parametrize("bits", [4, 5, 10])
def test_centre_columns_turn_about_the_centre(bits):
    table = cdac.plan(bits)
    swap = {"B0": "BD", "BD": "B0"}
    left, right = centre_columns(table)
    for row in range(table.rows):
        group = table.sites[(left, row)]
        assert table.sites[(right, table.rows - 1 - row)] == swap.get(group, group), row


@pytest.mark.parametrize("bits", [4, 5, 10])
def test_every_group_is_centred(bits):
    # B0 and the dummy take one site each, at the centre columns' ends, so only the pair is centred
    table = cdac.plan(bits)
    centre = ((table.columns - 1) / 2, (table.rows - 1) / 2)
    for group in table.groups()[:-2] + [("B0", "BD")]:
        sites = [site for site, name in table.sites.items() if name in group]
        for axis in (0, 1):
            mean = sum(site[axis] for site in sites) / len(sites)
            assert abs(mean - centre[axis]) <= 0.5, (group, axis, mean)


def test_single_units_sit_at_the_centre_columns_ends():
    table = cdac.plan(10)
    assert table.sites[(15, 31)] == "B0" and table.sites[(16, 0)] == "BD"
    assert table.sites[(15, 0)] == table.sites[(16, 31)] == "B1"


# thinning

def test_one_unit_fewer_leaves_one_dummy():
    table = cdac.plan(10, counts={"B9": 511})
    assert table.count("B9") == 511
    assert table.count(DUMMY) == 1
    assert [site for site, group in table.sites.items() if group == DUMMY] == [(31, 31)]
    full = cdac.plan(10)
    for group in full.groups():
        if group != "B9":
            assert table.count(group) == full.count(group), group


@pytest.mark.parametrize("group, count, dummies", [("B9", 512, 0), ("B9", 0, 512), ("BD", 0, 1), ("BD", 1, 0)])
def test_thinning_at_the_limits(group, count, dummies):
    table = cdac.plan(10, counts={group: count})
    assert table.count(group) == count
    assert table.count(DUMMY) == dummies


@pytest.mark.parametrize("counts, message", [({"B9": 513}, "B9 has 512 planned sites"),
                                             ({"B9": -1}, "B9 has 512 planned sites"),
                                             ({"BD": 2}, "BD has 1 planned sites"),
                                             ({"B12": 1}, "unknown group 'B12'"),
                                             ({"B10": 1}, "unknown group 'B10'")])
def test_thinning_past_the_limits(counts, message):
    with pytest.raises(PlanError, match=message):
        cdac.plan(10, counts=counts)


@pytest.mark.parametrize("count", [511.5, True, "511", None])
def test_thinning_to_no_whole_number_fails(count):
    with pytest.raises(PlanError, match="B9 takes a whole number of units"):
        cdac.plan(10, counts={"B9": count})


def test_thinning_order_does_not_matter():
    one = cdac.plan(10, counts={"B9": 500, "B8": 250})
    other = cdac.plan(10, counts={"B8": 250, "B9": 500})
    assert one.sites == other.sites
    assert one.count(DUMMY) == 18


# check

def test_check_accepts_a_plan():
    table = cdac.plan(4, counts={"B3": 7})
    assert cdac.check(table) is table


def _without_corner(sites):
    sites = dict(sites)
    del sites[(3, 3)]
    return sites


@pytest.mark.parametrize("change, message", [
    (lambda sites: {**sites, (0, 0): "B7"}, r"site \(0, 0\) names unknown group 'B7'"),
    (lambda sites: {**sites, (0, 0): "dummy"}, "unknown group 'dummy'"),
    (_without_corner, "does not fill"),
    (lambda sites: {**sites, (4, 0): "B3"}, "does not fill"),
], ids=["unknown group", "dummy word", "missing site", "site outside"])
def test_check_refuses_a_garbled_plan(change, message):
    table = cdac.plan(4)
    with pytest.raises(PlanError, match=message):
        cdac.check(Plan(table.bits, table.columns, table.rows, change(table.sites)))


def test_schematic_and_layout_refuse_a_garbled_plan(cmim_unit):
    table = cdac.plan(4)
    sites = dict(table.sites)
    del sites[(0, 0)]
    garbled = Plan(table.bits, table.columns, table.rows, sites)
    with pytest.raises(PlanError):
        cdac.circuit(garbled, "cap_array_4b", UNIT_UM)
    with pytest.raises(PlanError):
        cdac.layout(garbled, "cap_array_4b", cmim_unit[0])


# schematic

@pytest.mark.parametrize("bits", [4, 10])
def test_schematic_counts_equal_the_plan(bits):
    table = cdac.plan(bits)
    circuit = cdac.circuit(table, f"cap_array_{bits}b", UNIT_UM)
    devices = {device.name: device for device in circuit.devices}
    assert circuit.ports == ["TOP"] + table.groups() + ["VSS"]
    assert "CDUMMY" not in devices
    for group in table.groups():
        assert devices[f"C{group}"].nets == ["TOP", group]
        assert devices[f"C{group}"].params["m"] == table.count(group) == expected_units(group)
    assert devices["CRING"].nets == ["VSS", "VSS"]
    assert devices["CRING"].params["m"] == 2 * (table.columns + table.rows) + 4


def test_schematic_shows_the_dummy():
    table = cdac.plan(10, counts={"B9": 511})
    devices = {device.name: device for device in cdac.circuit(table, "cap_array_10b", UNIT_UM).devices}
    assert devices["CB9"].params["m"] == 511
    assert devices["CDUMMY"].nets == ["TOP", "VSS"]
    assert devices["CDUMMY"].params["m"] == 1


# layout

def test_layout_shows_the_dummy(array_10b_thinned, cmim_unit):
    table, path = array_10b_thinned
    unit = int(cmim_unit[0].size()[0])
    layout = kdb.Layout()
    layout.read(str(path))
    metal5 = kdb.Region(layout.cell("cap_array_10b").begin_shapes_rec(layer(layout, "Metal5.drawing"))).merged()

    def piece(column, row):
        centre = kdb.Point(column * PITCH + unit // 2, row * PITCH + unit // 2)
        found = [polygon for polygon in metal5.each() if polygon.inside(centre)]
        assert len(found) == 1, (column, row)
        return found[0]

    assert table.sites[(31, 30)] == "B9"
    dummy = piece(31, 31)
    assert dummy.bbox() == kdb.Box(31 * PITCH, 31 * PITCH, 31 * PITCH + unit, 31 * PITCH + unit)
    assert piece(31, 30) != dummy
    assert piece(31, 30).bbox().top == 30 * PITCH + unit


def test_layout_nets_follow_the_plan_10b(array_10b_thinned, cmim_unit):
    table, path = array_10b_thinned
    unit = int(cmim_unit[0].size()[0])
    extraction = Extraction(path, "cap_array_10b")
    for (column, row), group in table.sites.items():
        x, y = column * PITCH + unit // 2, row * PITCH + unit // 2
        assert extraction.name("Metal5", x, y) == (group or "VSS"), (column, row)
        assert extraction.name("TopMetal1", x, y) == "TOP", (column, row)


def _region(path, cellname, label):
    layout = kdb.Layout()
    layout.read(str(path))
    return kdb.Region(layout.cell(cellname).begin_shapes_rec(layer(layout, label))).merged()


def test_sheet_and_ring_frame_surround_the_outer_units(array_4b, cmim_unit):
    # the outer units see the sheet and a Metal5 edge at the plates' own spacing, as the inner ones do
    table, path = array_4b
    unit = int(cmim_unit[0].size()[0])
    space = PITCH - unit
    live = kdb.Box(0, 0, (table.columns - 1) * PITCH + unit, (table.rows - 1) * PITCH + unit)
    sheet = max(_region(path, "cap_array_4b", "TopMetal1.drawing").each(), key=lambda polygon: polygon.area())
    assert sheet.bbox().enlarged(-space, -space).contains(live.p1)
    assert sheet.bbox().enlarged(-space, -space).contains(live.p2)

    frame = _region(path, "cap_array_4b", "Metal5.drawing") - kdb.Region(live)
    assert (kdb.Region(live.enlarged(space - 5, space - 5)) & frame).is_empty()
    assert not (kdb.Region(live.enlarged(space + 5, space + 5)) & frame).is_empty()


@pytest.mark.parametrize("fixture, cellname", [("array_4b", "cap_array_4b"), ("array_10b_thinned", "cap_array_10b")])
def test_layout_units_equal_the_schematic(request, fixture, cellname):
    table, path = request.getfixturevalue(fixture)
    circuit = cdac.circuit(table, cellname, UNIT_UM)
    assert Extraction(path, cellname).capacitors() == schematic_units(circuit)


@pytest.mark.parametrize("fixture, cellname", [("array_4b", "cap_array_4b"), ("array_10b_thinned", "cap_array_10b")])
def test_ring_units_in_gds(request, cmim_unit, fixture, cellname):
    table, path = request.getfixturevalue(fixture)
    unit = int(cmim_unit[0].size()[0])
    live_area = kdb.Box(0, 0, (table.columns - 1) * PITCH + unit, (table.rows - 1) * PITCH + unit)
    boxes = Extraction(path, cellname).mim_boxes()
    ring = [box for box in boxes if not box.inside(live_area)]
    assert len(boxes) == table.columns * table.rows + len(ring)
    assert len(ring) == 2 * (table.columns + table.rows) + 4


# geometry limits

@pytest.mark.parametrize("pitch_um", [2.59, 2.6])
def test_least_pitch_is_accepted(cmim_unit, pitch_um):
    assert cdac.geometry(cmim_unit[0], pitch_um, 1.75).pitch == round(pitch_um * 1000)


def test_pitch_below_metal5_space_is_refused(cmim_unit):
    with pytest.raises(ValueError, match="Metal5 spacing"):
        cdac.geometry(cmim_unit[0], 2.585, 1.75)


def test_least_ring_gap_is_accepted(cmim_unit):
    assert cdac.geometry(cmim_unit[0], 2.6, 0.3).ring_gap == 300


def test_ring_gap_below_top_metal_space_is_refused(cmim_unit):
    with pytest.raises(ValueError, match="ring gap 0.295 um"):
        cdac.geometry(cmim_unit[0], 2.6, 0.295)


# Primitive

def test_primitive_of_four_bits(cmim_folder):
    primitive = prims.cap_array(tech.grids(KIT), bits=4, templates=cmim_folder)
    assert primitive.name == "cap_array_4b"
    assert primitive.design.cellname == "cap_array_4b"
    assert primitive.circuit.ports == ["TOP", "B3", "B2", "B1", "B0", "BD", "VSS"]
    assert primitive.extra["unit_um"] == pytest.approx(UNIT_UM)
    assert primitive.plan.count("B3") == 8
    assert primitive.templates == cmim_folder.resolve()


def test_unknown_placement_fails(cmim_folder):
    with pytest.raises(PlanError, match="unknown placement 'interdigitated'"):
        prims.cap_array(tech.grids(KIT), bits=4, placement="interdigitated", templates=cmim_folder)


@pytest.mark.parametrize("bits", [1, 11])
def test_bits_just_past_the_plan_fail(cmim_folder, bits):
    with pytest.raises(PlanError, match=f"takes 2 to 10 bits, not {bits}"):
        prims.cap_array(tech.grids(KIT), bits=bits, templates=cmim_folder)


@pytest.mark.parametrize("bits", ["10", 10.0, True, None])
def test_bits_that_are_no_count_fail(cmim_folder, bits):
    with pytest.raises(PlanError, match="takes 2 to 10 bits"):
        prims.cap_array(tech.grids(KIT), bits=bits, templates=cmim_folder)


@pytest.mark.parametrize("counts, empty", [({"B0": 0}, "B0"), ({"BD": 0, "B9": 0}, "B9, BD")])
def test_group_thinned_to_nothing_fails_before_klayout(tmp_path, klayout_forbidden, counts, empty):
    with pytest.raises(PlanError, match=f"{empty} would keep no unit"):
        prims.cap_array(tech.grids(KIT), bits=10, counts=counts, templates=tmp_path)


def test_group_thinned_to_one_unit_is_drawn(cmim_folder):
    primitive = prims.cap_array(tech.grids(KIT), bits=4, counts={"B3": 1}, templates=cmim_folder)
    assert primitive.plan.count("B3") == 1
    assert primitive.plan.count(DUMMY) == 7


@pytest.mark.parametrize("name", ["", "9lives", "sub/x", "cap array"])
def test_cell_name_that_no_view_can_carry_fails(tmp_path, klayout_forbidden, name):
    with pytest.raises(ValueError, match=f"cell name {name!r} must start with a letter"):
        prims.cap_array(tech.grids(KIT), bits=4, name=name, templates=tmp_path)


def test_two_bits_are_accepted(cmim_folder):
    primitive = prims.cap_array(tech.grids(KIT), bits=2, templates=cmim_folder)
    assert primitive.circuit.ports == ["TOP", "B1", "B0", "BD", "VSS"]


def test_eleven_bits_do_not_fit_the_metal4_tracks(cmim_unit):
    with pytest.raises(ValueError, match="Metal4 slots"):
        cdac.layout(cdac.plan(11), "cap_array_11b", cmim_unit[0])


def test_without_ring_has_no_ring_units_and_no_vss(cmim_folder, tmp_path):
    primitive = prims.cap_array(tech.grids(KIT), bits=4, dummy_ring=False, templates=cmim_folder)
    names = [device.name for device in primitive.circuit.devices]
    assert "CRING" not in names
    assert "VSS" not in primitive.circuit.ports

    gds = export.write_gds(primitive.design, tmp_path / "noring.gds", cmim_folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    mims = sum(1 for _ in top.begin_shapes_rec(layer(layout, "MIM.drawing")))
    assert mims == 16


def test_without_ring_keeps_vss_for_a_dummy(cmim_folder):
    primitive = prims.cap_array(tech.grids(KIT), bits=10, dummy_ring=False, counts={"B9": 511},
                                templates=cmim_folder)
    devices = {device.name: device for device in primitive.circuit.devices}
    assert primitive.circuit.ports[-1] == "VSS"
    assert devices["CDUMMY"].nets == ["TOP", "VSS"]
    assert "CRING" not in devices
