import importlib

import klayout.db as kdb
import pytest

from rusca import tech
from rusca.checks import enclosure
from rusca.tech import kit

KIT = "sg13g2"

# the function hides its module of the same name
tg_module = importlib.import_module("rusca.prims.tg_switch")
tg_switch = tg_module.tg_switch


def test_unit_gate_netlist(grids, templates):
    gate = tg_switch(grids, templates=templates)
    assert gate.name == "tg_switch"
    assert gate.circuit.ports == ["A", "B", "EN", "ENB", "VDD", "VSS"]
    devices = [(device.model, device.nets, device.params) for device in gate.circuit.devices]
    params = {"w": "1u", "l": "0.13u", "ng": 1, "m": 1}
    assert devices == [("sg13_lv_nmos", ["B", "EN", "A", "VSS"], params),
                       ("sg13_lv_pmos", ["B", "ENB", "A", "VDD"], params)]


def test_msb_gate_has_few_wide_fingers(grids, templates):
    gate = tg_switch(grids, width=70, fingers=7, templates=templates)
    assert gate.name == "tg_switch_w70_f7"
    models = [device.model for device in gate.circuit.devices]
    assert models == ["sg13_lv_nmos"] * 7 + ["sg13_lv_pmos"] * 7
    assert {device.params["w"] for device in gate.circuit.devices} == {"10u"}
    assert {device.nets[1] for device in gate.circuit.devices[:7]} == {"EN"}
    assert {device.nets[1] for device in gate.circuit.devices[7:]} == {"ENB"}


def test_variants_get_their_own_names(grids, templates):
    names = {tg_switch(grids, templates=templates).name,
             tg_switch(grids, width=2.0, templates=templates).name,
             tg_switch(grids, length=0.3, templates=templates).name,
             tg_switch(grids, width=2.0, fingers=2, templates=templates).name}
    assert names == {"tg_switch", "tg_switch_w2", "tg_switch_l0p3", "tg_switch_w2_f2"}


@pytest.mark.parametrize("kwargs, message", [
    ({"fingers": 0}, "fingers must be"),
    ({"fingers": 2.0}, "fingers must be"),
    ({"width": 0}, "width must be"),
    ({"width": "1u"}, "width must be"),
    ({"width": 1.005}, "10 nm grid"),
    ({"width": 1.0, "fingers": 3}, "10 nm grid"),
    ({"width": 0.32}, "below the 0.33 um"),
    ({"width": 10.01}, "finger width"),
    ({"length": 0.12}, "gate length"),
    ({"name": "top switch"}, "cell name"),
])
def test_refuses_bad_arguments(grids, kwargs, message, klayout_forbidden):
    with pytest.raises(ValueError, match=message):
        tg_switch(grids, **kwargs)


def test_widths_just_inside_the_limits(grids, templates):
    assert tg_switch(grids, width=0.33, templates=templates).circuit.devices[0].params["w"] == "0.33u"
    assert tg_switch(grids, width=20, fingers=2, templates=templates).circuit.devices[0].params["w"] == "10u"


def test_each_half_is_in_its_own_ring(grids, templates, tmp_path):
    gate = tg_switch(grids, width=4.0, fingers=2, templates=templates)
    views = gate.write(tmp_path)
    result = enclosure.check(views["gds"], None, views["spice"])
    assert result.unguarded == []
    assert result.layout_counts == {"nmos": 2, "pmos": 2}

    # one n-well, which holds every PMOS and no NMOS
    layout = kdb.Layout()
    layout.read(str(views["gds"]))
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer(KIT, f"{name}.drawing")))).merged()

    well = region("NWell")
    assert well.count() == 1
    gates = region("GatPoly") & region("Activ")
    assert (gates & well).count() == 2
    assert (gates - well).count() == 2


def test_pins_of_every_port(grids, templates):
    gate = tg_switch(grids, templates=templates)
    pins = {}
    for _, obj in gate.design.items():
        if type(obj).__name__ == "Pin":
            pins.setdefault(obj.netname, []).append(obj.layer[0])
    assert pins == {"A": ["Metal3", "Metal3"], "B": ["Metal3", "Metal3"], "EN": ["Metal3"], "ENB": ["Metal3"],
                    "VSS": ["Metal1"], "VDD": ["Metal1"]}
