import importlib
from collections import Counter

import pytest

from rusca import blocks
from rusca.checks import enclosure
from rusca.prims import mos_row

comparator_module = importlib.import_module("rusca.blocks.comparator")
stack_module = importlib.import_module("rusca.blocks.stack")


@pytest.fixture(scope="module")
def comparator(grids, templates):
    return blocks.comparator(grids, templates=templates)


def by_part(circuit):
    """Devices of each part, by their role."""
    parts = {}
    for device in circuit.devices:
        part, _, role = device.name.split("_")
        parts.setdefault(part, []).append((role, device))
    return parts


def terminals(device):
    drain, gate, source, body = device.nets
    return gate, source, drain


# netlist

def test_ports_in_order(comparator):
    assert comparator.name == "comparator"
    assert comparator.circuit.ports == ["VDD", "VSS", "IBIAS", "INP", "INN", "CLK_COMP", "COMP", "COMPB"]


def test_device_counts(comparator):
    sizes = blocks.Sizes()
    counts = {part: Counter(role for role, _ in devices) for part, devices in by_part(comparator.circuit).items()}
    assert counts["pair"] == {"A": sizes.pair_fingers, "B": sizes.pair_fingers, "D": 4}
    assert counts["mirror"] == {"I": 1, "O": sizes.tail_ratio, "D": 4}
    assert counts["loads"] == {"A": 2, "B": 2, "D": 4}
    assert counts["caps"] == {"CP": sizes.cap_fingers, "CN": sizes.cap_fingers, "D": 4}
    assert counts["tail"] == {"T": sizes.latch_tail, "D": 4}
    assert counts["latn"] == {"IP": sizes.latch_input, "IN": sizes.latch_input, "XP": sizes.latch_cross_n,
                              "XN": sizes.latch_cross_n, "SA": 1, "SB": 1, "SC": 1, "SD": 1, "D": 4}
    assert counts["latp"] == {"YP": sizes.latch_cross_p, "YN": sizes.latch_cross_p, "RA": 1, "RB": 1, "RP": 1,
                              "RN": 1, "PA": 1, "PB": 1, "PC": 1, "PD": 1, "D": 4}
    assert len(comparator.circuit.devices) == sum(sum(count.values()) for count in counts.values())


def test_tail_mirror_feeds_the_pair_ten_to_one(comparator):
    mirror = by_part(comparator.circuit)["mirror"]
    width = {role: sum(float(device.params["w"][:-1]) for r, device in mirror if r == role) for role in "IO"}
    assert width["O"] / width["I"] == 10
    for role, device in mirror:
        if role != "D":
            assert terminals(device)[0] == "IBIAS" and terminals(device)[1] == "VSS"
            assert terminals(device)[2] == {"I": "IBIAS", "O": "TAIL"}[role]
    pair = by_part(comparator.circuit)["pair"]
    assert {terminals(device)[1] for role, device in pair if role != "D"} == {"TAIL"}


def test_loads_run_from_vdd_to_each_output(comparator):
    loads = by_part(comparator.circuit)["loads"]
    ends = {role: Counter(net for _, device in loads if _ == role for net in device.nets[:2]) for role in "AB"}
    assert ends["A"]["VDD"] == 1 and ends["A"]["DP"] == 1
    assert ends["B"]["VDD"] == 1 and ends["B"]["DN"] == 1


def test_latch_and_sr_latch_wiring(comparator):
    roles = {}
    for part in ("latn", "latp", "tail"):
        for role, device in by_part(comparator.circuit)[part]:
            roles.setdefault(role, set()).add(terminals(device))
    # gate, source, drain
    assert roles["T"] == {("CLK_COMP", "VSS", "LT")}
    assert roles["IP"] == {("DP", "LT", "X1")} and roles["IN"] == {("DN", "LT", "X2")}
    assert roles["XP"] == {("LN", "X1", "LP")} and roles["XN"] == {("LP", "X2", "LN")}
    assert roles["YP"] == {("LN", "VDD", "LP")} and roles["YN"] == {("LP", "VDD", "LN")}
    assert {role: next(iter(roles[role]))[2] for role in ("RA", "RB", "RP", "RN")} == \
        {"RA": "X1", "RB": "X2", "RP": "LP", "RN": "LN"}
    # COMP = NAND(LN, COMPB) and COMPB = NAND(LP, COMP)
    assert roles["SA"] == {("LN", "latn_SRP", "COMP")} and roles["SB"] == {("COMPB", "VSS", "latn_SRP")}
    assert roles["SC"] == {("LP", "latn_SRN", "COMPB")} and roles["SD"] == {("COMP", "VSS", "latn_SRN")}
    assert roles["PA"] | roles["PB"] == {("LN", "VDD", "COMP"), ("COMPB", "VDD", "COMP")}
    assert roles["PC"] | roles["PD"] == {("LP", "VDD", "COMPB"), ("COMP", "VDD", "COMPB")}


def test_every_body_on_its_supply(comparator):
    for device in comparator.circuit.devices:
        if device.model == "sg13_lv_nmos":
            assert device.nets[3] == "VSS"
        elif device.model == "sg13_lv_pmos":
            assert device.nets[3] == "VDD"
        else:
            assert device.model == "rppd" and device.nets[2] == "VSS"


@pytest.mark.parametrize("count", [1, 2, 4])
def test_interleave_shares_a_centroid_for_even_counts(count):
    order = comparator_module.interleave("A", "B", count)
    assert Counter(order) == {"A": count, "B": count}
    centre = {side: sum(index for index, role in enumerate(order) if role == side) / count for side in "AB"}
    assert (centre["A"] == centre["B"]) == (count % 2 == 0)


def test_latch_halves_have_centroids_mirrored_about_the_row_centre():
    sizes = blocks.Sizes(sr_fingers=2, latch_reset=2)
    pairs = [("IP", "IN"), ("XP", "XN"), ("SA", "SC"), ("SB", "SD"), ("PA", "PC"), ("PB", "PD"), ("RA", "RB"),
             ("RP", "RN"), ("YP", "YN")]
    for fingers in (comparator_module.latch_nmos(sizes), comparator_module.latch_pmos(sizes)):
        roles = [finger[0] for finger in fingers]
        for first, second in pairs:
            if first not in roles:
                continue
            where = [[index for index, role in enumerate(roles) if role == side] for side in (first, second)]
            assert len(where[0]) == len(where[1])
            assert sum(where[0]) / len(where[0]) + sum(where[1]) / len(where[1]) == len(roles) - 1


# sizes and names

def test_changed_sizes_name_the_variant(grids, templates):
    cell = blocks.comparator(grids, templates=templates, cap_fingers=3)
    assert cell.name == "comparator_cf3"
    assert Counter(role for part, devices in by_part(cell.circuit).items() if part == "caps"
                   for role, _ in devices)["CP"] == 3


@pytest.mark.parametrize("changes, message", [
    ({"latch_tail": 0}, "latch_tail must be"),
    ({"cap_fingers": True}, "cap_fingers must be"),
    ({"latch_input": 2.0}, "latch_input must be"),
    ({"load_ohm": -6000.0}, "load_ohm must be"),
    ({"latch_w_um": "1u"}, "latch_w_um must be"),
    ({"width": 2}, "unexpected keyword"),
])
def test_bad_sizes_are_refused_before_klayout(grids, changes, message, klayout_forbidden):
    with pytest.raises((ValueError, TypeError), match=message):
        blocks.comparator(grids, **changes)


def test_narrow_latch_tail_is_refused_below_the_row_least():
    with pytest.raises(ValueError, match="below the 0.33 um"):
        mos_row.request(comparator_module.row("nmos", comparator_module.latch_tail(blocks.Sizes()), 0.32, 0.13))


# stack

def test_part_nets_outside_the_map_stay_inside_the_part():
    part = stack_module.Part("loads", None, {"A2": "DP"})
    assert part.net("A2") == "DP"
    assert part.net("A_J1") == "loads_A_J1"


def test_channel_holds_ports_and_shared_nets(comparator):
    tracks = comparator.extra["tracks"]
    assert set(comparator.circuit.ports) <= set(tracks)
    assert {"DP", "DN", "TAIL", "LP", "LN", "X1", "X2", "LT"} <= set(tracks)
    assert len(set(tracks.values())) == len(tracks)


def test_port_that_reaches_no_part_is_refused(comparator):
    parts = [stack_module.Part("p", comparator, {port: port for port in comparator.circuit.ports})]
    with pytest.raises(ValueError, match="ports CLK reach no part"):
        stack_module.channel_nets(["VDD", "CLK"], parts)


# layout

def test_every_transistor_sits_in_a_ring(comparator, tmp_path):
    views = comparator.write(tmp_path)
    result = enclosure.check(views["gds"], "comparator", views["spice"])
    models = Counter(device.model for device in comparator.circuit.devices)
    assert result.layout_counts == {"nmos": models["sg13_lv_nmos"], "pmos": models["sg13_lv_pmos"]}
    assert result.unguarded == []
