import importlib

import klayout.db as kdb
import pytest

from rusca import prims, tech
from rusca.checks import enclosure
from rusca.tech import kit, pcell

KIT = "sg13g2"

# the functions of rusca.prims hide their modules of the same name
pair_module = importlib.import_module("rusca.prims.diff_pair")
mirror_module = importlib.import_module("rusca.prims.current_mirror")
mos_row = importlib.import_module("rusca.prims.mos_row")


def roles(circuit):
    return "".join(device.name.split("_")[1] for device in circuit.devices)


def nets(device):
    drain, gate, source, body = device.nets
    return {"drain": drain, "gate": gate, "source": source, "body": body}


def check_devices(circuit, model, params, by_role, body):
    """Every device of `circuit` has the model, the parameters and the drain, gate and source of its role."""
    for device in circuit.devices:
        assert device.model == model
        assert device.params == params
        drain, gate, source = by_role[device.name.split("_")[1]]
        assert nets(device) == {"drain": drain, "gate": gate, "source": source, "body": body}


# differential pair

def test_pair_netlist_follows_the_pattern(grids, templates):
    pair = prims.diff_pair(grids, fingers=4, dummies=2, pattern="ABBA", templates=templates)
    assert pair.circuit.ports == ["INP", "INN", "DP", "DN", "TAIL", "VSS"]
    assert len(pair.circuit.devices) == 12
    assert roles(pair.circuit) == "DDABBAABBADD"
    check_devices(pair.circuit, "sg13_lv_nmos", {"w": "4u", "l": "0.26u", "ng": 1, "m": 1},
                  {"D": ("VSS", "VSS", "VSS"), "A": ("DP", "INP", "TAIL"), "B": ("DN", "INN", "TAIL")}, "VSS")


def test_pair_buses_put_the_drains_between_quiet_nets(grids, templates):
    buses = prims.diff_pair(grids, templates=templates).extra["buses"]
    assert buses["TAIL"] == ("below", max(y for side, y in buses.values() if side == "below"))
    assert buses["TAIL"][1] > buses["DP"][1] > buses["DN"][1] > buses["VSS"][1]
    assert buses["INP"][1] < buses["INN"][1]


def test_pair_is_common_centroid():
    order = pair_module.sequence(4, 2, "ABBA")
    centre = {side: sum(index for index, role in enumerate(order) if role == side) / 4 for side in "AB"}
    assert centre["A"] == centre["B"]


@pytest.mark.parametrize("fingers, dummies, pattern, expected", [
    (4, 2, "ABAB", "DDABABABABDD"),
    (2, 1, "ABBA", "DABBAD"),
    (3, 1, "AB", "DABABABD"),
    (1, 1, "BA", "DBAD"),
])
def test_pair_sequences(fingers, dummies, pattern, expected):
    assert pair_module.sequence(fingers, dummies, pattern) == expected


@pytest.mark.parametrize("fingers, dummies, pattern, message", [
    (4, 2, "ABC", "string of A and B"),
    (4, 2, "", "string of A and B"),
    (4, 2, "AAB", "unequal"),
    (3, 2, "ABBA", "does not divide 3"),
    (0, 2, "ABBA", "fingers must be"),
    (4, -1, "ABBA", "dummies must be"),
    (4, 0, "ABBA", "dummies must be"),
    (4.0, 2, "ABBA", "fingers must be"),
])
def test_pair_refuses_bad_arguments(grids, fingers, dummies, pattern, message, klayout_forbidden):
    with pytest.raises(ValueError, match=message):
        prims.diff_pair(grids, fingers=fingers, dummies=dummies, pattern=pattern)


# current mirrors

def test_nmos_mirror_netlist(grids, templates):
    tail = prims.current_mirror(grids, ratio=10, kind="nmos", templates=templates)
    assert tail.name == "nmos_mirror_10"
    assert tail.circuit.ports == ["IN", "OUT", "VSS"]
    assert roles(tail.circuit) == "DD" + "O" * 5 + "I" + "O" * 5 + "DD"
    check_devices(tail.circuit, "sg13_lv_nmos", {"w": "10u", "l": "2u", "ng": 1, "m": 1},
                  {"D": ("VSS", "VSS", "VSS"), "I": ("IN", "IN", "VSS"), "O": ("OUT", "IN", "VSS")}, "VSS")


def test_pmos_mirror_netlist(grids, templates):
    source = prims.current_mirror(grids, ratio=2, kind="pmos", templates=templates)
    assert source.circuit.ports == ["IN", "OUT", "VDD"]
    assert roles(source.circuit) == "DD" + "OOOO" + "IIII" + "OOOO" + "DD"
    assert {device.model for device in source.circuit.devices} == {"sg13_lv_pmos"}
    assert all(nets(device)["body"] == "VDD" and nets(device)["source"] == "VDD"
               for device in source.circuit.devices)


@pytest.mark.parametrize("ratio, unit_fingers, expected", [(1, 1, "DDIODD"), (3, 2, "DDOOOIIOOODD"),
                                                             (2, 1, "DDOIODD")])
def test_mirror_sequences(ratio, unit_fingers, expected):
    assert mirror_module.sequence(ratio, unit_fingers, 2) == expected


@pytest.mark.parametrize("kwargs, message", [
    ({"kind": "cmos"}, "unknown mirror kind"),
    ({"ratio": 0}, "ratio must be"),
    ({"ratio": True}, "ratio must be"),
    ({"unit_fingers": 0}, "unit_fingers must be"),
    ({"finger_w_um": 0.25}, "finger width"),
    ({"finger_w_um": 4.005}, "finger width"),
    ({"l_um": 0.12}, "gate length"),
    ({"l_um": 11.0}, "gate length"),
    ({"finger_w_um": 0.32, "l_um": 0.13}, "below the 0.33 um"),
    ({"finger_w_um": float("nan")}, "finger width"),
    ({"name": "tail mirror"}, "cell name"),
])
def test_mirror_refuses_bad_arguments(grids, kwargs, message, klayout_forbidden):
    with pytest.raises(ValueError, match=message):
        prims.current_mirror(grids, **kwargs)


# templates with our gate contact

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_contact_sits_a_metal_space_above_the_strips(templates, kind):
    request = tech.mos_request(kind, 4.0, 0.26)
    pcell.make([request], templates)
    template, record = tech.mos_template(request, templates)
    pins = template.pins()
    gate, source, drain = (pins[key].xy for key in ("G", "S", "D"))
    assert gate[0][1] - max(source[1][1], drain[1][1]) == tech.nm(kit.rule(KIT, "M1_b"))
    width, height = (gate[1] - gate[0]).tolist()
    assert width * height >= kit.rule(KIT, "M1_d") * 1e6
    assert source[0][0] < gate[0][0] < drain[0][0]


# guard rings

def test_ring_of_the_wrong_kind_is_refused(grids, templates):
    pair = prims.diff_pair(grids, templates=templates)
    with pytest.raises(ValueError, match="ntap ring guards pmos"):
        prims.guard_ring(pair, kind="ntap")
    with pytest.raises(ValueError, match="unknown ring kind"):
        prims.guard_ring(pair, kind="nwell")


def test_ring_needs_a_transistor_primitive(cmim_folder):
    array = prims.cap_array(tech.grids(KIT), bits=2, templates=cmim_folder)
    with pytest.raises(ValueError, match="transistor or resistor primitive"):
        prims.guard_ring(array, kind="ptap")


def test_ring_keeps_ports_and_moves_the_body_pin(grids, templates):
    pair = prims.diff_pair(grids, templates=templates)
    ring = prims.guard_ring(pair, kind="ptap")
    assert ring.name == "diff_pair_4f_ptap"
    assert ring.circuit.ports == pair.circuit.ports
    assert ring.circuit.devices == pair.circuit.devices
    pins = {obj.netname: obj for _, obj in ring.design.items() if type(obj).__name__ == "Pin"}
    assert sorted(pins) == sorted(pair.circuit.ports)
    assert pins["VSS"].layer[0] == "Metal1"
    assert pins["VSS"].xy[0][0] < pair.extra["box"][0]


@pytest.mark.parametrize("kind, ring_kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ringed_mirror_passes_the_enclosure_check(grids, templates, tmp_path, kind, ring_kind):
    ratio = 10 if kind == "nmos" else 2
    cell = prims.guard_ring(prims.current_mirror(grids, ratio=ratio, kind=kind, templates=templates), ring_kind)
    views = cell.write(tmp_path)
    result = enclosure.check(views["gds"], None, views["spice"])
    assert result.unguarded == []
    assert sum(result.layout_counts.values()) == len(cell.circuit.devices)


def test_pair_without_its_ring_is_unguarded(grids, templates, tmp_path):
    pair = prims.diff_pair(grids, templates=templates)
    views = pair.write(tmp_path)
    result = enclosure.check(views["gds"], None, views["spice"])
    assert len(result.unguarded) == 12

    ring = prims.guard_ring(pair, kind="ptap")
    views = ring.write(tmp_path)
    assert enclosure.check(views["gds"], None, views["spice"]).unguarded == []


def test_ntap_ring_lies_in_one_well(grids, templates, tmp_path):
    cell = prims.guard_ring(prims.current_mirror(grids, ratio=2, kind="pmos", templates=templates), "ntap")
    views = cell.write(tmp_path)
    layout = kdb.Layout()
    layout.read(str(views["gds"]))
    top = layout.top_cell()
    well = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer(KIT, "NWell.drawing")))).merged()
    assert well.count() == 1
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer(KIT, "Activ.drawing"))))
    assert (activ - well).is_empty()


def test_least_finger_width_by_hand():
    # a 0.29 um Via1 pad on a 0.16 um strip makes up 0.09 um^2 of Metal1 from 0.327 um of strip
    assert mos_row.least_width_um(KIT) == 0.33


def test_finger_at_the_least_width_is_drawn(grids, templates):
    tail = prims.current_mirror(grids, ratio=2, finger_w_um=0.33, l_um=0.13, templates=templates)
    assert tail.name == "nmos_mirror_2_w0p33_l0p13"
    assert tail.circuit.devices[0].params["w"] == "0.33u"


@pytest.mark.parametrize("pattern, offset", [("ABBA", 0.0), ("BAAB", 0.0), ("ABAB", 1.0), ("BABA", -1.0),
                                             ("AABB", 2.0)])
def test_centroid_offset(pattern, offset):
    assert pair_module.centroid_offset(pair_module.sequence(4, 2, pattern)) == offset


def test_variants_get_their_own_names(grids, templates):
    names = {prims.diff_pair(grids, templates=templates).name,
             prims.diff_pair(grids, pattern="AABB", templates=templates).name,
             prims.diff_pair(grids, finger_w_um=2.0, templates=templates).name,
             prims.diff_pair(grids, l_um=0.5, templates=templates).name,
             prims.diff_pair(grids, dummies=1, templates=templates).name}
    assert names == {"diff_pair_4f", "diff_pair_4f_aabb", "diff_pair_4f_w2", "diff_pair_4f_l0p5", "diff_pair_4f_d1"}
    assert prims.current_mirror(grids, ratio=2, l_um=1.0, templates=templates).name == "nmos_mirror_2_l1"


@pytest.mark.parametrize("kind, prim_kind, kwargs, message", [
    ("ptap", "nmos", {"width_um": 0.77}, "at least 0.78 um"),
    ("ntap", "pmos", {"width_um": 0.99}, "at least 1 um"),
    ("ptap", "nmos", {"width_um": 0.785}, "multiple of 10 nm"),
    ("ptap", "nmos", {"clearance_um": -0.01}, "at least 0 um"),
    ("ptap", "nmos", {"width_um": float("nan")}, "ring width"),
    ("ptap", "nmos", {"width_um": "1"}, "ring width"),
])
def test_ring_refuses_bad_sizes(grids, templates, kind, prim_kind, kwargs, message, klayout_forbidden):
    prim = (prims.diff_pair(grids, templates=templates) if prim_kind == "nmos"
            else prims.current_mirror(grids, ratio=2, kind="pmos", templates=templates))
    with pytest.raises(ValueError, match=message):
        prims.guard_ring(prim, kind=kind, **kwargs)


def test_ring_at_its_least_sizes(grids, templates):
    pair = prims.diff_pair(grids, templates=templates)
    ring = prims.guard_ring(pair, kind="ptap", width_um=0.78, clearance_um=0)
    assert ring.name == "diff_pair_4f_ptap_w0p78_c0"
    x1, y1, x2, y2 = ring.extra["box"]
    assert (pair.extra["box"][0] - x1, y2 - pair.extra["box"][3]) == (780, 780)


def test_ring_in_a_ring_is_refused(grids, templates):
    ring = prims.guard_ring(prims.diff_pair(grids, templates=templates), kind="ptap")
    with pytest.raises(ValueError, match="already in a ptap ring"):
        prims.guard_ring(ring, kind="ptap")
