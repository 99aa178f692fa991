from pathlib import Path

import laygo2.object.database as database
import pytest

from rusca import feeds
from rusca.feeds import FeedError, feed, resistances
from rusca.prims.drawing import Drawing
from rusca.tech.kit import KitError

CASES = Path(__file__).parent / "cases" / "feeds"
RULES = CASES / "extract.tech"
NET = "VIN"


@pytest.fixture(scope="module")
def values():
    return resistances(RULES)


def sheet():
    design = database.Design(name="feed_case", libname="rusca_case")
    return design, Drawing(design)


def pin_at(draw, layer, x, y, half=250):
    draw.pin(layer, (x - half, y - half, x + half, y + half), NET)


def test_case_file_values_by_corner():
    typical = resistances(RULES)
    assert typical["Metal2"] == pytest.approx(0.088)
    assert typical["TopMetal2"] == pytest.approx(0.011)
    assert typical["Via1"] == pytest.approx(9.0)
    assert typical["TopVia2"] == pytest.approx(1.1)
    high = resistances(RULES, corner="high")
    assert high["Metal1"] == pytest.approx(0.135)
    assert high["Via3"] == pytest.approx(20.0)
    assert resistances(RULES, corner="low")["TopVia1"] == pytest.approx(1.0)


def test_kit_gives_every_layer():
    values = resistances()
    assert set(values) == set(feeds.LAYERS) | set(feeds.CUTS)
    assert all(value > 0 for value in values.values())
    assert values["TopMetal2"] < values["Metal3"]


def test_missing_value_fails():
    # the case file has via6 only in the high and low corners
    with pytest.raises(KitError, match="via6 \\(TopVia2\\)"):
        resistances(CASES / "no_topvia2.tech")
    assert resistances(CASES / "no_topvia2.tech", corner="high")["TopVia2"] == pytest.approx(2.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        resistances(tmp_path / "absent.tech")


def test_straight_wire(values):
    # 100 um x 0.5 um of Metal2 is 200 squares: 200 x 0.088 + 9 (Via1) = 26.6 Ohm
    design, draw = sheet()
    draw.wire("Metal2", (0, 0), (100000, 0), 500, NET)
    pin_at(draw, "Metal2", 0, 0)
    draw.via("Metal1", "Metal2", (100000, 0))
    result = feed(design, NET, values)
    assert result.largest == pytest.approx(26.6)
    assert result.nearest == pytest.approx(26.6)
    assert [(piece.layer, piece.length_um, piece.width_um) for piece in result.path] == [
        ("Metal2", pytest.approx(100.0), pytest.approx(0.5)), ("Via1", 0.0, 0.0)]
    assert [piece.ohms for piece in result.path] == [pytest.approx(17.6), pytest.approx(9.0)]


def test_two_layers_through_a_via(values):
    # Metal3 40 um x 0.4 um (100 squares, 8.8 Ohm), Via2 (9 Ohm), Metal2 30 um x 0.2 um
    # (150 squares, 13.2 Ohm), Via1 (9 Ohm): 40 Ohm
    design, draw = sheet()
    draw.wire("Metal3", (0, 0), (40000, 0), 400, NET)
    pin_at(draw, "Metal3", 0, 0)
    draw.via("Metal2", "Metal3", (40000, 0))
    draw.wire("Metal2", (40000, 0), (70000, 0), 200, NET)
    draw.via("Metal1", "Metal2", (70000, 0))
    result = feed(design, NET, values)
    assert result.largest == pytest.approx(40.0)
    assert [piece.layer for piece in result.path] == ["Metal3", "Via2", "Metal2", "Via1"]
    assert sum(piece.ohms for piece in result.path) == pytest.approx(result.largest)


def test_via_outside_the_lower_metal_joins_nothing(values):
    design, draw = sheet()
    draw.wire("Metal3", (0, 0), (40000, 0), 400, NET)
    pin_at(draw, "Metal3", 0, 0)
    draw.via("Metal2", "Metal3", (40000, 0))
    draw.wire("Metal2", (41000, 0), (70000, 0), 200, NET)
    draw.via("Metal1", "Metal2", (70000, 0))
    with pytest.raises(FeedError, match="connected to its pin"):
        feed(design, NET, values)


def test_l_shaped_path(values):
    # 40 um along x and 30 um up, both 0.5 um wide and meeting square at the corner:
    # 140 squares x 0.088 + 9 = 21.32 Ohm
    design, draw = sheet()
    draw.rect("Metal2", (0, -250, 40250, 250), NET)
    draw.rect("Metal2", (39750, -250, 40250, 30000), NET)
    pin_at(draw, "Metal2", 0, 0)
    draw.via("Metal1", "Metal2", (40000, 30000))
    result = feed(design, NET, values)
    assert result.largest == pytest.approx(21.32)
    assert [(piece.layer, piece.length_um) for piece in result.path] == [
        ("Metal2", pytest.approx(40.0)), ("Metal2", pytest.approx(30.0)), ("Via1", 0.0)]


@pytest.mark.parametrize("order", [(20000, 80000), (80000, 20000)])
def test_farther_contact_is_the_largest(values, order):
    # contacts 20 um and 80 um along a 0.5 um Metal2 wire: 40 and 160 squares
    design, draw = sheet()
    ends = [(0, 0), (80000, 0)]
    draw.wire("Metal2", *(ends if order[0] < order[1] else ends[::-1]), 500, NET)
    pin_at(draw, "Metal2", 0, 0)
    for x in order:
        draw.via("Metal1", "Metal2", (x, 0))
    result = feed(design, NET, values)
    assert result.largest == pytest.approx(160 * 0.088 + 9)
    assert result.nearest == pytest.approx(40 * 0.088 + 9)
    assert result.shared == pytest.approx(40 * 0.088)
    assert result.farthest == (80000, 0)
    assert result.contacts == 2


def test_pin_apart_from_the_wire_fails(values):
    design, draw = sheet()
    draw.wire("Metal2", (0, 0), (100000, 0), 500, NET)
    pin_at(draw, "Metal2", 0, 5000)
    draw.via("Metal1", "Metal2", (100000, 0))
    with pytest.raises(FeedError, match="connected to its pin"):
        feed(design, NET, values)


def test_net_without_pin_fails(values):
    design, draw = sheet()
    draw.wire("Metal2", (0, 0), (100000, 0), 500, NET)
    draw.via("Metal1", "Metal2", (100000, 0))
    with pytest.raises(FeedError, match="0 pins"):
        feed(design, NET, values)


def test_other_nets_metal_is_not_counted(values):
    design, draw = sheet()
    draw.wire("Metal2", (0, 0), (50000, 0), 500, NET)
    draw.wire("Metal2", (50000, 0), (100000, 0), 500, "VSS")
    pin_at(draw, "Metal2", 0, 0)
    draw.via("Metal1", "Metal2", (100000, 0))
    with pytest.raises(FeedError, match="no Via1 under its metal"):
        feed(design, NET, values)


def test_joined_single_path_is_the_path(values):
    # one contact: the node analysis gives the single path, 26.6 Ohm as in the straight wire
    design, draw = sheet()
    draw.wire("Metal2", (0, 0), (100000, 0), 500, NET)
    pin_at(draw, "Metal2", 0, 0)
    draw.via("Metal1", "Metal2", (100000, 0))
    assert feed(design, NET, values).joined == pytest.approx(26.6)


def test_joined_two_equal_branches_halve(values):
    # A 10 um x 0.5 um trunk (1.76 Ohm) splits into two 100 um x 0.5 um branches (17.6 Ohm each),
    # each ending on a Via1 (9 Ohm): 1.76 + (17.6 + 9) / 2 = 15.06 Ohm, where the single path gives 28.36
    design, draw = sheet()
    draw.rect("Metal2", (0, -250, 10250, 250), NET)
    draw.rect("Metal2", (9750, -100250, 10250, 100250), NET)
    pin_at(draw, "Metal2", 0, 0)
    draw.via("Metal1", "Metal2", (10000, 100000))
    draw.via("Metal1", "Metal2", (10000, -100000))
    result = feed(design, NET, values)
    assert result.joined == pytest.approx(1.76 + (17.6 + 9) / 2, rel=1e-3)
    assert result.largest == pytest.approx(1.76 + 17.6 + 9, rel=1e-3)


@pytest.mark.parametrize("order", [(20000, 80000), (80000, 20000)])
def test_joined_two_contacts_along_a_wire(values, order):
    # contacts at 20 and 80 um along a 0.5 um wire, tied together: the far one sees the near one's
    # 9 Ohm in parallel with its own 60 um (10.56 Ohm) and 9 Ohm, so 3.52 + 9 x 19.56 / 28.56 Ohm
    design, draw = sheet()
    ends = [(0, 0), (80000, 0)]
    draw.wire("Metal2", *(ends if order[0] < order[1] else ends[::-1]), 500, NET)
    pin_at(draw, "Metal2", 0, 0)
    for x in order:
        draw.via("Metal1", "Metal2", (x, 0))
    result = feed(design, NET, values)
    assert result.joined == pytest.approx(40 * 0.088 + 9 * 19.56 / 28.56, rel=1e-3)
