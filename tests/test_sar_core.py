"""The SAR core (rusca.blocks.sar_core): its arguments, its netlist and its floorplan, and the CDAC's feeds."""

import importlib
import re
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.physical import Instance, Pin, Rect

from rusca import blocks, feeds, prims
from rusca.blocks import cdac_layout

# the function hides its module of the same name
core_module = importlib.import_module("rusca.blocks.sar_core")
BENCHES = Path(__file__).parent.parent / "benches"


@pytest.fixture(scope="module")
def array(grids, templates):
    return prims.cap_array(grids, bits=10, templates=templates)


@pytest.fixture(scope="module")
def core(grids, array):
    return blocks.sar_core(grids, cdac=array, comp="preamp_latch")


@pytest.fixture(scope="module")
def drawn(core):
    """The core with its layout drawn: about a minute, the CDAC's drawing most of it."""
    assert core.design is not None
    return core


# arguments

def test_unknown_comparator_fails(grids, array):
    with pytest.raises(ValueError, match="unknown comparator 'strongarm'.*preamp_latch"):
        blocks.sar_core(grids, cdac=array, comp="strongarm")


def test_array_of_other_than_ten_bits_fails(grids, cmim_folder):
    small = prims.cap_array(grids, bits=4, templates=cmim_folder)
    with pytest.raises(ValueError, match="10-bit array, not one of 4 bits"):
        blocks.sar_core(grids, cdac=small)


def test_cdac_must_be_an_array(grids):
    with pytest.raises(ValueError, match="prims.cap_array"):
        blocks.sar_core(grids, cdac="cap_array_10b")


# netlist

def test_ports_are_the_plans(core):
    assert core.circuit.ports == (["VDD", "VSS", "VREFP", "VREFN", "VCM", "VINP", "VINN", "IBIAS", "SAMPLE",
                                   "SAMPLE_TOP", "CLK_COMP"] + [f"D{bit}" for bit in range(9, -1, -1)]
                                  + ["COMP", "COMPB"])


def test_comparator_takes_the_n_plate_on_its_positive_input(core):
    comparator = core.extra["parts"]["comparator"]
    (instance,) = [device for device in core.circuit.devices if device.model == comparator.name]
    nets = dict(zip(comparator.circuit.ports, instance.nets))
    assert nets["INP"] == "TOPN" and nets["INN"] == "TOPP"
    assert instance.params == {}


def test_core_holds_every_cdac_device_as_it_stands(core):
    dac = core.extra["parts"]["cdac"]
    own = {device.name: device for device in core.circuit.devices}
    for device in dac.circuit.devices:
        assert own[device.name].nets == device.nets and own[device.name].params == device.params


def test_every_port_has_a_direction_and_use(core):
    assert set(core.extra["pins"]) == set(core.circuit.ports)
    assert core.extra["pins"]["COMP"] == ("OUTPUT", "SIGNAL")
    assert core.extra["pins"]["VINP"] == ("INPUT", "ANALOG")
    assert core.extra["pins"]["D0"] == ("INPUT", "SIGNAL")


# floorplan

def test_comparator_is_placed_whole_as_its_own_cell(drawn):
    comparator = drawn.extra["parts"]["comparator"]
    placed = [obj for _, obj in drawn.design.items() if isinstance(obj, Instance) and obj.cellname == comparator.name]
    assert len(placed) == 1 and placed[0].transform == "MX"
    assert drawn.subcells == [comparator.design]
    # none of the comparator's own shapes was copied into the core
    names = {name for name, _ in comparator.design.items()}
    assert not names & {name for name, _ in drawn.design.items()}


def test_routes_are_equally_long_on_each_layer(drawn):
    assert drawn.extra["route_um"]["TOPP"] == drawn.extra["route_um"]["TOPN"]


def test_every_pin_is_on_the_left_edge(drawn):
    left = drawn.extra["box"][0]
    pins = [obj for _, obj in drawn.design.items() if isinstance(obj, Pin)]
    assert sorted(pin.netname for pin in pins) == sorted(drawn.circuit.ports)
    for pin in pins:
        assert int(np.min(np.asarray(pin.xy)[:, 0])) == left, pin.netname


def test_feeds_are_strapped_on_topmetal1(drawn):
    pins = {obj.netname: obj.layer[0] for _, obj in drawn.design.items() if isinstance(obj, Pin)}
    for net in cdac_layout.FEEDS:
        assert pins[net] == "TopMetal1"
    for net in ["SAMPLE", "SAMPLE_TOP", "CLK_COMP", "D9", "D0", "COMP", "COMPB"]:
        assert pins[net] == "Metal3"


def test_top_plates_reach_their_switches_on_metal5_risers(drawn):
    dac = drawn.extra["parts"]["cdac"]
    for net, (x, y) in dac.extra["exits"].items():
        risers = [np.sort(np.asarray(obj.xy), axis=0) for _, obj in dac.design.items()
                  if isinstance(obj, Rect) and obj.netname == net and obj.layer[0] == "Metal5"]
        assert any(box[0][0] < x < box[1][0] and box[0][1] < y - 20000 and box[1][1] >= y for box in risers), net
        cuts = [obj for _, obj in dac.design.items() if isinstance(obj, Instance)
                and obj.cellname.endswith("TopVia1") and int(obj.xy[0]) == x and abs(int(obj.xy[1]) - y) < 2000]
        assert len(cuts) >= 2, net


def test_no_digital_net_is_drawn_over_the_routes(drawn):
    routes = [np.sort(np.asarray(obj.xy), axis=0) for _, obj in drawn.design.items()
              if isinstance(obj, Rect) and obj.netname in ("TOPP", "TOPN") and obj.layer[0] in ("TopMetal2", "Metal5")
              and obj.xy[0][1] > drawn.extra["cdac_box"][3] - 60000]
    digital = {"SAMPLE", "SAMPLE_TOP", "CLK_COMP", "COMP", "COMPB"} | {f"D{bit}" for bit in range(10)}
    for _, obj in drawn.design.items():
        if isinstance(obj, Rect) and obj.netname in digital:
            box = np.sort(np.asarray(obj.xy), axis=0)
            for route in routes:
                apart = (box[1][0] < route[0][0] or route[1][0] < box[0][0] or box[1][1] < route[0][1]
                         or route[1][1] < box[0][1])
                assert apart, obj.netname


def test_benches_carry_the_drawn_feeds(drawn):
    # the core's decks add each feed's joined resistance at the kit's high corner to its source
    values = feeds.resistances(corner="high")
    joined = {item.net: item.joined for item in feeds.feeds(drawn.design, values=values)}
    for deck in ("settle.sp", "hold.sp", "trial_settling.sp"):
        text = (BENCHES / deck).read_text()
        for net, ohms in joined.items():
            match = re.search(rf"^\.param rfeed_{net.lower()} = ([0-9.]+)$", text, re.MULTILINE)
            assert match and float(match[1]) == pytest.approx(ohms, abs=0.01), (deck, net)


# the CDAC's feeds: where a riser may stand

def shapes(*boxes):
    return [(net, box) for net, box in boxes]


def test_free_stretches_skip_other_nets_with_their_margin():
    found = cdac_layout._free(shapes(("A", (0, 1000, 100, 2000)), ("B", (0, 5000, 100, 6000))), "B",
                              (0, 0, 100, 10000), 200)
    assert found == [(0, 800), (2200, 10000)]


@pytest.mark.parametrize("order", [0, 1])
def test_free_stretches_of_two_obstacles_in_either_order(order):
    boxes = [("A", (0, 1000, 100, 2000)), ("C", (0, 5000, 100, 6000))]
    found = cdac_layout._free(shapes(*(boxes if order else boxes[::-1])), "B", (0, 0, 100, 10000), 200)
    assert found == [(0, 800), (2200, 4800), (6200, 10000)]


def test_a_via_pad_without_a_net_blocks():
    assert cdac_layout._free([(None, (0, 4000, 100, 4200))], "B", (0, 0, 100, 10000), 0) == [(0, 4000),
                                                                                                (4200, 10000)]


def test_beside_finds_the_nearest_free_track_on_either_side():
    # the riser at 0 is blocked; 500 to the right is blocked too, 500 to the left is free
    blocked = [("A", (-300, 0, 300, 1000)), ("A", (550, 0, 700, 1000))]
    assert cdac_layout._beside(blocked, "B", 0, 100, (0, 1000), 0, 500) == -500
    mirrored = [("A", (-300, 0, 300, 1000)), ("A", (-700, 0, -550, 1000))]
    assert cdac_layout._beside(mirrored, "B", 0, 100, (0, 1000), 0, 500) == 500


def test_beside_fails_where_nothing_is_free():
    with pytest.raises(ValueError, match="no room for the riser of B"):
        cdac_layout._beside([("A", (-10 ** 9, 0, 10 ** 9, 1000))], "B", 0, 100, (0, 1000), 0, 500)


def test_covered_needs_the_nets_own_metal():
    assert cdac_layout._covered([("B", (0, 0, 1000, 200))], "B", (400, 0, 600, 200))
    assert not cdac_layout._covered([("A", (0, 0, 1000, 200))], "B", (400, 0, 600, 200))
