"""Pieces of the CDAC's floorplan (rusca.blocks.cdac_layout) and the rows they stand on."""

import importlib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.physical import Instance, Rect

from rusca import blocks, prims, tech
from rusca.blocks import cdac_layout
from rusca.netlist import Circuit, Device
from rusca.prims import mos_row
from rusca.prims.mos_row import Finger, Row
from rusca.tech import kit
from rusca.tech.kit import KitError

KIT = "sg13g2"
NMOS = tech.MOS_MODELS["nmos"]

# the function hides its module of the same name
cdac_module = importlib.import_module("rusca.blocks.cdac")

# left of the row, where the spine row's tests put the VSS spine
SPINE_X = -1000


def rule_nm(key):
    return tech.nm(kit.rule(KIT, key))


@pytest.fixture(scope="module")
def ten_bit(grids, cmim_folder):
    array = prims.cap_array(grids, bits=10, templates=cmim_folder)
    return cdac_module.circuit(array, cdac_module.Sizes())


@pytest.fixture(scope="module")
def small(grids, cmim_folder):
    return prims.cap_array(grids, bits=4, templates=cmim_folder)


# region and rows

@pytest.mark.parametrize("name, where", [("GP9_N_F0", "P"), ("LN3_U_PA_F0", "N"), ("IDB9_N_F0", "S"),
                                         ("TP_F0", "S"), ("TN_F0", "S"), ("BCHG_F0", "S")])
def test_region_of_a_device(name, where):
    assert cdac_layout.region(name) == where


def test_every_transistor_lands_in_exactly_one_row(ten_bit):
    placed = Counter(device.name for members in cdac_layout.rows(ten_bit.devices).values() for device in members)
    transistors = [device.name for device in ten_bit.devices if device.model in cdac_layout.KINDS]
    assert placed == Counter(transistors)
    assert set(placed.values()) == {1}


def test_every_row_is_one_the_layout_draws(ten_bit):
    drawn = ({(side, *key) for side in "PN" for key in cdac_layout.SIDE_ROWS}
             | {("S", *key) for key in cdac_layout.SHARED_ROWS})
    assert set(cdac_layout.rows(ten_bit.devices)) <= drawn


def test_side_rows_start_with_the_msb_group(ten_bit):
    for (where, *_), members in cdac_layout.rows(ten_bit.devices).items():
        if where == "S":
            continue
        tags = [device.name[2:].split("_")[0] for device in members]
        numbers = [int(tag) for tag in tags if tag.isdigit()]
        assert tags[0] == "9"
        assert numbers == sorted(numbers, reverse=True)
        # the dummy group after every numbered one
        assert tags[:len(numbers)] == [str(number) for number in numbers]


# rows and their dummies

def member(name, width_um):
    return Device(name, NMOS, [f"B{name}", "SS", "VINN", "VSS"], {"w": f"{width_um:g}u", "l": "0.13u"})


def test_layout_row_has_a_body_dummy_at_each_end():
    row = cdac_layout.layout_row("nmos", "VSS", [member("GN9_N_F0", 2.0), member("GN8_N_F0", 1.0)])
    first, *inner, last = row.fingers
    for dummy in (first, last):
        assert (dummy.role, dummy.gate, dummy.source, dummy.drain) == ("D", "VSS", "VSS", "VSS")
    assert [finger.gate for finger in inner] == ["SS", "SS"]
    assert row.body == "VSS"


def test_dummies_take_the_least_width_of_the_row():
    row = cdac_layout.layout_row("nmos", "VSS", [member("GN9_N_F0", 2.0), member("GN8_N_F0", 1.0)])
    assert mos_row.size(row, row.fingers[0]) == mos_row.size(row, row.fingers[-1]) == (1.0, 0.13)


def test_dummies_are_never_narrower_than_the_row_routes():
    row = cdac_layout.layout_row("nmos", "VSS", [member("GN9_N_F0", 2.0), member("GN8_N_F0", 0.3)])
    least = mos_row.least_width_um()
    assert least > 0.3
    assert row.fingers[0].width_um == row.fingers[-1].width_um == least


def test_with_dummies_adds_the_dummies_of_every_row_on_its_body(ten_bit):
    found = cdac_layout.rows(ten_bit.devices)
    result = cdac_layout.with_dummies(ten_bit)
    count = len(ten_bit.devices)
    assert result.devices[:count] == ten_bit.devices
    added = result.devices[count:]
    for where, kind, body, category in found:
        label = f"{where}_{kind}_{body}_{category}".upper()
        dummies = [device for device in added if device.name.startswith(f"{label}_D")]
        # the top-plate switches' row also keeps its two sides apart with dummies
        assert len(dummies) == 2 + (cdac_layout.TOP_SPACERS if category == "top" else 0)
        assert {device.model for device in dummies} == {tech.MOS_MODELS[kind]}
        assert all(device.nets == [body] * 4 for device in dummies)
    assert len(added) == 2 * len(found) + cdac_layout.TOP_SPACERS * sum(key[3] == "top" for key in found)


# mirror about a vertical line

def test_mirrored_rect_flips_its_x_span_and_keeps_y():
    rect = Rect(xy=np.array([[100, 20], [300, 70]]), layer=["Metal3", "drawing"], netname="A")
    moved = cdac_layout.mirrored(rect, 1000)
    assert moved.xy.tolist() == [[1700, 20], [1900, 70]]
    assert rect.xy.tolist() == [[100, 20], [300, 70]]


@pytest.mark.parametrize("before, after", [("R0", "MY"), ("MY", "R0"), ("R90", "MXY"), ("MXY", "R90")])
def test_mirrored_instance_turns_and_moves(before, after):
    instance = Instance(xy=np.array([100, 20]), libname=tech.LIBRARY, cellname="via_Via1", transform=before,
                        name="I0")
    moved = cdac_layout.mirrored(instance, 1000)
    assert moved.transform == after
    assert moved.xy.tolist() == [1900, 20]


def test_mirrored_refuses_a_transform_it_cannot_map():
    instance = Instance(xy=np.array([100, 20]), libname=tech.LIBRARY, cellname="via_Via1", transform="R180",
                        name="I0")
    with pytest.raises(ValueError, match="R180"):
        cdac_layout.mirrored(instance, 1000)


# a row on spines

@pytest.fixture(scope="module")
def spine_row():
    """Nets XA, YA local to the left pair of fingers and XB, YB to the right pair; GB and GC one gate each."""
    dummy = Finger("D", "VSS", "VSS", "VSS")
    fingers = (dummy, Finger("M", "GA", "XA", "YA"), Finger("M", "GA", "XA", "YA"), Finger("M", "GB", "XB", "YB"),
               Finger("M", "GC", "XB", "YB"), dummy)
    return Row("nmos", 1.0, 0.13, fingers, "VSS")


@pytest.fixture(scope="module")
def spine_made(spine_row, templates):
    return mos_row.finger_templates(spine_row, templates)


@pytest.fixture(scope="module")
def spined(spine_row, spine_made, grids):
    return mos_row.spine_layout(spine_row, "spine_row", spine_made, grids, {"VSS": SPINE_X})


def metal3(design):
    """{net: [(x1, y1, x2, y2)]} of the Metal3 rectangles."""
    found = {}
    for _, obj in design.items():
        if isinstance(obj, Rect) and obj.layer[0] == "Metal3":
            box = np.sort(np.asarray(obj.xy), axis=0)
            found.setdefault(obj.netname, []).append((*box[0].tolist(), *box[1].tolist()))
    return found


def test_buses_that_do_not_overlap_share_a_track(spined):
    design, geometry = spined
    assert geometry["places"]["XA"] == geometry["places"]["XB"]
    (left,), (right,) = metal3(design)["XA"], metal3(design)["XB"]
    assert right[0] - left[2] >= tech.metal_rules(KIT, "Metal3")[1]


def test_overlapping_buses_take_tracks_of_their_own(spined):
    _, geometry = spined
    assert geometry["places"]["XA"] != geometry["places"]["YA"]
    assert geometry["places"]["XB"] != geometry["places"]["YB"]


def test_spine_gets_a_via3_on_each_of_its_buses(spined):
    design, geometry = spined
    vias = {tuple(obj.xy.tolist()) for _, obj in design.items()
            if isinstance(obj, Instance) and obj.cellname == tech.via_cell_name("Metal3", "Metal4")}
    places = geometry["places"]["VSS"]
    assert len(places) == 2
    assert vias == {(SPINE_X, y) for y in places}
    assert all(box[0] <= SPINE_X for box in metal3(design)["VSS"])


def test_short_bus_is_lengthened_to_the_least_area(spined, spine_row, spine_made):
    design, geometry = spined
    (x,) = mos_row.terminals(spine_row, spine_made, "spine_row")["GB"]
    ((x1, y1, x2, y2),) = metal3(design)["GB"]
    assert x1 == x
    assert x2 - x1 == tech.area_side(KIT, "Metal3", geometry["wire"])
    assert (x2 - x1) * (y2 - y1) >= kit.rule(KIT, "Mn_d") * 1e6


# fingers of several sizes

@pytest.fixture
def mixed_row():
    return Row("nmos", 1.0, 0.13, (Finger("A", "G", "S", "D"), Finger("B", "G", "S", "D", 2.0, 0.5),
                                   Finger("C", "G", "S", "D", 2.0, 0.5)), "VSS")


def test_circuit_writes_each_finger_its_own_size(mixed_row):
    circuit = mos_row.circuit(mixed_row, "mixed", ["G", "S", "D", "VSS"])
    assert [(device.params["w"], device.params["l"]) for device in circuit.devices] == [
        ("1u", "0.13u"), ("2u", "0.5u"), ("2u", "0.5u")]


def test_requests_give_one_request_per_distinct_size(mixed_row):
    assert mos_row.requests(mixed_row) == [tech.mos_request("nmos", 1.0, 0.13), tech.mos_request("nmos", 2.0, 0.5)]


def test_finger_without_a_size_takes_the_rows(mixed_row):
    assert mos_row.size(mixed_row, Finger("E", "G", "S", "D")) == (1.0, 0.13)
    assert mos_row.size(mixed_row, Finger("E", "G", "S", "D", width_um=2.0)) == (2.0, 0.13)


# top metal rules

def test_topvia2_has_a_0p9_um_cut_in_the_kit_enclosures():
    (cut_layer, cut), (_, lower), (_, upper) = tech.via_shapes(KIT, "TopMetal1", "TopMetal2")
    half = tech.nm(0.9) // 2
    assert cut_layer == "TopVia2.drawing"
    assert cut == (-half, -half, half, half)
    assert lower[2] == max(half + rule_nm("TV2_c"), rule_nm("TM1_a") // 2)
    assert upper[2] == max(half + rule_nm("TV2_d"), rule_nm("TM2_a") // 2)


def test_topmetal2_width_and_space_are_tm2_a_and_b():
    assert tech.metal_rules(KIT, "TopMetal2") == (rule_nm("TM2_a"), rule_nm("TM2_b"))


def test_unknown_metal_has_no_rules():
    with pytest.raises(KitError, match="TopMetal3"):
        tech.metal_rules(KIT, "TopMetal3")


# the block

def test_layout_is_drawn_when_first_read(grids, small):
    block = blocks.cdac(grids, array=small)
    assert block._design is None
    assert "box" not in block.extra
    design = block.design
    assert design is not None
    assert block.extra["box"] == cdac_layout.bounds(design)


def test_device_on_a_body_that_no_row_draws_is_refused(grids, small, klayout_forbidden):
    bare = cdac_module.circuit(small, cdac_module.Sizes())
    garbled = Circuit(bare.name, list(bare.ports), list(bare.devices))
    garbled.add("XSTRAY_F0", NMOS, ["VCM", "SAMPLE", "VSS", "VDD"], w="1u", l="0.13u", ng=1, m=1)
    assert ("S", "nmos", "VDD", "front") in cdac_layout.rows(garbled.devices)
    with pytest.raises(ValueError, match="has no row"):
        cdac_layout.draw("cdac", garbled, small, grids, Path(small.templates))
