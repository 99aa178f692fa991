import importlib
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from rusca import prims, tech
from rusca.netlist import write_spice
from rusca.tech import kit, pcell

KIT = "sg13g2"

# the function hides its module of the same name
res_module = importlib.import_module("rusca.prims.res_pair")
res_pair = res_module.res_pair


@pytest.fixture(scope="session")
def pair(grids, templates):
    return res_pair(grids, templates=templates)


def devices(circuit):
    return [(device.name, *device.nets) for device in circuit.devices]


# netlist

def test_abba_netlist(pair):
    assert pair.name == "res_pair"
    assert pair.circuit.ports == ["A1", "A2", "B1", "B2", "VSS"]
    assert devices(pair.circuit) == [
        ("S0_D", "VSS", "VSS", "VSS"), ("S1_D", "VSS", "VSS", "VSS"),
        ("S2_A", "A1", "A_J1", "VSS"), ("S3_B", "B1", "B_J1", "VSS"),
        ("S4_B", "B_J1", "B2", "VSS"), ("S5_A", "A_J1", "A2", "VSS"),
        ("S6_D", "VSS", "VSS", "VSS"), ("S7_D", "VSS", "VSS", "VSS")]
    length = pair.extra["length_um"]
    assert {device.model for device in pair.circuit.devices} == {"rppd"}
    assert all(device.params == {"w": "1u", "l": f"{length:g}u", "b": 0} for device in pair.circuit.devices)


def test_abbaabba_netlist(grids, templates):
    cell = res_pair(grids, pattern="ABBAABBA", dummies=1, templates=templates)
    assert cell.name == "res_pair_abbaabba_d1"
    assert cell.extra["segments"] == "DABBAABBAD"
    assert len(cell.circuit.devices) == 10
    by_role = {role: [tuple(nets[:2]) for name, *nets in devices(cell.circuit) if name.endswith(role)] for role in "ABD"}
    assert by_role["A"] == [("A1", "A_J1"), ("A_J1", "A_J2"), ("A_J2", "A_J3"), ("A_J3", "A2")]
    assert by_role["B"] == [("B1", "B_J1"), ("B_J1", "B_J2"), ("B_J2", "B_J3"), ("B_J3", "B2")]
    assert by_role["D"] == [("VSS", "VSS")] * 2
    assert {device.nets[2] for device in cell.circuit.devices} == {"VSS"}
    # the heads take a larger share of shorter segments
    assert cell.extra["length_um"] < 0.5 * res_pair(grids, templates=templates).extra["length_um"]


def test_joints_alternate_between_the_heads():
    cells = res_module.segments("DABBAABBAD")
    sides = {cell.role + str(index): (cell.bottom, cell.top) for index, cell in enumerate(cells)}
    assert sides["A1"] == ("A1", "A_J1")
    assert sides["A4"] == ("A_J2", "A_J1")
    assert sides["B2"] == ("B_J1", "B1")
    assert sides["B3"] == ("B_J1", "B_J2")


def test_b_buses_above_mirror_a_buses_below(grids, templates):
    for pattern in ("ABBA", "ABBAABBA", "AB"):
        buses = res_pair(grids, pattern=pattern, templates=templates).extra["buses"]
        height = {side: sorted((abs(y), net) for net, (where, y) in buses.items() if where == side)
                  for side in ("below", "above")}
        below = [net for _, net in height["below"]]
        above = [net for _, net in height["above"]] + (["VSS"] if buses["VSS"][0] == "below" else [])
        swap = str.maketrans("AB", "BA")
        assert above == [net.translate(swap) for net in below]


# value

def test_segment_resistance_by_hand():
    # 260 ohm/sq over 10 um / (1 + 2 x 0.006) um, and 35 ohm at each head
    assert res_module.segment_ohm(1.0, 10.0) == pytest.approx(2639.170, abs=1e-3)
    assert res_module.segment_length_um(2639.17, 1.0) == 10.0


def test_drawn_value(pair):
    assert pair.extra["value_ohm"] == pytest.approx(6000, rel=1e-3)
    assert pair.extra["value_ohm"] == pytest.approx(2 * res_module.segment_ohm(1.0, pair.extra["length_um"]))


def test_value_against_ngspice(pair, tmp_path):
    # ngspice op at the kit's typical resistor corner, 1 mV across each resistor
    shutil.copy(kit.kit_path(KIT, "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    write_spice(pair.circuit, tmp_path / "pair.spice")
    (tmp_path / "op.sp").write_text(
        "res_pair op\n"
        ".lib cornerRES.lib res_typ\n"
        ".include pair.spice\n"
        ".temp 27\n"
        "X1 a 0 b 0 0 res_pair\n"
        "VA a 0 dc 1m\n"
        "VB b 0 dc 1m\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "print 1m/(-i(VA)) 1m/(-i(VB))\n"
        ".endc\n"
        ".end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {side: re.search(rf"^1m/\(-i\(v{side}\)\) = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE) for side in "ab"}
    assert all(found.values()), run.stdout
    for match in found.values():
        assert float(match.group(1)) == pytest.approx(6000, rel=0.01)
        assert float(match.group(1)) == pytest.approx(pair.extra["value_ohm"], rel=1e-4)


# refusals

@pytest.mark.parametrize("kwargs, message", [
    ({"width_um": 0.49}, "width_um 0.49"),
    ({"width_um": 1.005}, "width_um 1.005"),
    ({"width_um": 1000.01}, "width_um 1000.01"),
    ({"width_um": "1"}, "width_um must be"),
    ({"dummies": 0}, "dummies must be"),
    ({"dummies": 1.0}, "dummies must be"),
    ({"pattern": "ABB"}, "unequal"),
    ({"pattern": ""}, "string of A and B"),
    ({"pattern": "ABCA"}, "string of A and B"),
    ({"pattern": None}, "string of A and B"),
    ({"value": 0}, "value must be"),
    ({"value": -6000.0}, "value must be"),
    ({"value": "6k"}, "value must be"),
    ({"value": float("nan")}, "value must be"),
    ({"value": True}, "value must be"),
    ({"value": 392.0}, "value 392 ohm needs 2 segments of 0.49 um"),
    ({"name": "res pair"}, "cell name"),
])
def test_refuses_bad_arguments(grids, kwargs, message, klayout_forbidden):
    with pytest.raises(ValueError, match=message):
        res_pair(grids, **kwargs)


def test_shortest_segment_is_the_kits_least():
    assert res_module.segment_length_um(198.5, 1.0) == 0.5
    assert res_module.segment_length_um(196.0, 1.0) == 0.49


@pytest.mark.parametrize("w_um, l_um, message", [
    (1.0, 11.405, "rppd length"),
    (1.0, 0.49, "rppd length"),
    (0.49, 11.4, "rppd width"),
])
def test_request_refuses_bad_sizes(w_um, l_um, message):
    with pytest.raises(ValueError, match=message):
        tech.res_request(w_um, l_um)


def test_template_of_a_variant_not_made(tmp_path):
    with pytest.raises(pcell.PCellError, match="not made"):
        tech.res_template(tech.res_request(1.0, 11.4), tmp_path)


def test_template_heads(pair, templates):
    template, record = tech.res_template(tech.res_request(1.0, pair.extra["length_um"]), templates)
    pins = template.pins()
    assert pins["PLUS"].xy[1][1] < pins["MINUS"].xy[0][1]
    assert pins["PLUS"].xy[0][0] == pins["MINUS"].xy[0][0]


def test_variants_get_their_own_names(grids, templates):
    names = {res_pair(grids, templates=templates).name,
             res_pair(grids, value=6000.5, templates=templates).name,
             res_pair(grids, value=12000, templates=templates).name,
             res_pair(grids, pattern="BAAB", templates=templates).name,
             res_pair(grids, dummies=1, templates=templates).name,
             res_pair(grids, width_um=2.0, templates=templates).name}
    assert names == {"res_pair", "res_pair_r6000p5", "res_pair_r12000", "res_pair_baab", "res_pair_d1",
                     "res_pair_w2"}


# views

def test_ringed_pair_is_written_with_its_pins(pair, tmp_path):
    ring = prims.guard_ring(pair, kind="ptap")
    assert ring.name == "res_pair_ptap"
    views = ring.write(tmp_path)
    layout = kdb.Layout()
    layout.read(str(views["gds"]))
    top = layout.cell("res_pair_ptap")
    assert top is not None
    labels = {}
    for metal in ("Metal1", "Metal3"):
        texts = top.shapes(layout.layer(*kit.layer(KIT, f"{metal}.text")))
        labels.update({shape.text_string: metal for shape in texts.each() if shape.is_text()})
    assert labels == {"A1": "Metal3", "A2": "Metal3", "B1": "Metal3", "B2": "Metal3", "VSS": "Metal1"}
    assert views["spice"].read_text().startswith("* res_pair_ptap")
    assert "MACRO res_pair_ptap" in views["lef"].read_text()


def test_only_a_ptap_ring_guards_the_pair(pair, klayout_forbidden):
    with pytest.raises(ValueError, match="ntap ring guards pmos devices, and res_pair holds rppd"):
        prims.guard_ring(pair, kind="ntap")
