import importlib
import re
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
        part, role = re.fullmatch(r"(\w+)_[FS]\d+_([A-Z]+)", device.name).groups()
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
    buffers, sr = sizes.buffer_fingers, sizes.sr_fingers
    assert counts == {
        "mirror": {"I": 1, "O": sizes.tail_ratio, "D": 4},
        "pair": {"A": sizes.pair_fingers, "B": sizes.pair_fingers, "D": 4},
        "caps": {"CP": sizes.cap_fingers, "CN": sizes.cap_fingers, "D": 4},
        "loads": {"A": 2, "B": 2, "D": 4},
        "tail": {"T": sizes.latch_tail, "D": 4},
        "latn_p": {"IP": sizes.latch_input, "XP": sizes.latch_cross_n, "D": 4},
        "latn_n": {"IN": sizes.latch_input, "XN": sizes.latch_cross_n, "D": 4},
        "latp_p": {"RA": sizes.latch_reset, "RP": sizes.latch_reset, "YP": sizes.latch_cross_p, "D": 4},
        "latp_n": {"RB": sizes.latch_reset, "RN": sizes.latch_reset, "YN": sizes.latch_cross_p, "D": 4},
        "srp_p": {"QA": buffers, "QB": buffers, "PA": sr, "PB": sr, "D": 4},
        "srp_n": {"QC": buffers, "QD": buffers, "PC": sr, "PD": sr, "D": 4},
        "srn_p": {"BA": buffers, "BB": buffers, "SA": sr, "SB": sr, "D": 4},
        "srn_n": {"BC": buffers, "BD": buffers, "SC": sr, "SD": sr, "D": 4},
    }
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
    for part, devices in by_part(comparator.circuit).items():
        if part in ("mirror", "pair", "caps", "loads"):
            continue
        for role, device in devices:
            roles.setdefault(role, set()).add(terminals(device))
    del roles["D"]
    # gate, source, drain
    assert roles == {
        "T": {("CLK_COMP", "VSS", "LT")},
        "IP": {("DP", "LT", "X1")}, "IN": {("DN", "LT", "X2")},
        "XP": {("LN", "X1", "LP")}, "XN": {("LP", "X2", "LN")},
        "YP": {("LN", "VDD", "LP")}, "YN": {("LP", "VDD", "LN")},
        "RA": {("CLK_COMP", "VDD", "X1")}, "RB": {("CLK_COMP", "VDD", "X2")},
        "RP": {("CLK_COMP", "VDD", "LP")}, "RN": {("CLK_COMP", "VDD", "LN")},
        # two inverters from each latch output
        "BA": {("LN", "VSS", "LNI")}, "QA": {("LN", "VDD", "LNI")},
        "BB": {("LNI", "VSS", "LND")}, "QB": {("LNI", "VDD", "LND")},
        "BC": {("LP", "VSS", "LPI")}, "QC": {("LP", "VDD", "LPI")},
        "BD": {("LPI", "VSS", "LPD")}, "QD": {("LPI", "VDD", "LPD")},
        # COMP = NAND(LND, COMPB) and COMPB = NAND(LPD, COMP)
        "SA": {("LND", "srn_p_SRP", "COMP")}, "SB": {("COMPB", "VSS", "srn_p_SRP")},
        "SC": {("LPD", "srn_n_SRN", "COMPB")}, "SD": {("COMP", "VSS", "srn_n_SRN")},
        "PA": {("LND", "VDD", "COMP")}, "PB": {("COMPB", "VDD", "COMP")},
        "PC": {("LPD", "VDD", "COMPB")}, "PD": {("COMP", "VDD", "COMPB")},
    }


def swap(name):
    return comparator_module.SWAP.get(name, name)


def test_latch_halves_are_each_others_mirror(comparator):
    devices = by_part(comparator.circuit)
    for half in ("latn", "latp", "srp", "srn"):
        first = [(role, terminals(device), device.params) for role, device in devices[f"{half}_p"]]
        second = [(role, terminals(device), device.params) for role, device in devices[f"{half}_n"]]
        swapped = [(swap(role), tuple(f"{half}_n_{swap(net[len(half) + 3:])}" if net.startswith(f"{half}_p_")
                                      else swap(net) for net in nets), params) for role, nets, params in first]
        assert swapped == second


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


def test_pairs_get_the_same_track_height_and_stub_length(comparator):
    tracks = comparator.extra["tracks"]
    metal = {}
    for _, obj in comparator.design.items():
        if type(obj).__name__ == "Rect" and obj.netname in tracks:
            metal.setdefault((obj.layer[0], obj.netname), []).append(obj.xy)
    for first, second in comparator_module.PAIRS:
        spans = [[(int(xy[0][1]), int(xy[1][1])) for xy in metal[("Metal4", net)]] for net in (first, second)]
        assert spans[0] == spans[1]
        lefts = [sorted(int(xy[0][0]) for xy in metal[("Metal3", net)] if int(xy[0][0]) < 0) for net in (first, second)]
        assert lefts[0] and set(lefts[0]) == set(lefts[1]) == {min(tracks[first], tracks[second])}


# stack

def test_part_nets_outside_the_map_stay_inside_the_part():
    part = stack_module.Part("loads", None, {"A2": "DP"})
    assert part.net("A2") == "DP"
    assert part.net("A_J1") == "loads_A_J1"


def test_channel_holds_ports_and_shared_nets(comparator):
    tracks = comparator.extra["tracks"]
    assert set(comparator.circuit.ports) <= set(tracks)
    assert {"DP", "DN", "TAIL", "LP", "LN", "X1", "X2", "LT"} <= set(tracks)
    assert list(tracks) == comparator_module.CHANNEL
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
