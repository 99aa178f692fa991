import klayout.db as kdb
import pytest

from rusca import blocks, prims
from rusca.blocks.cdac import split
from rusca.blocks.cdac import Sizes, driver_widths_um
from rusca.tech import kit

UNITS = {"B9": 512, "B8": 256, "B7": 128, "B6": 64, "B5": 32, "B4": 16, "B3": 8, "B2": 4, "B1": 2, "B0": 1, "BD": 1}

# input gate of each group at the defaults: 80 um for 512 units, at least the floor of its size
INPUT_UM = {"B9": 80.0, "B8": 40.0, "B7": 20.0, "B6": 10.0, "B5": 6.0, "B4": 4.0, "B3": 2.0, "B2": 2.0,
            "B1": 1.0, "B0": 1.0, "BD": 1.0}

# drivers at the defaults, (PMOS, NMOS): 34 um and 14 um for 512 units, at least 3 um and 1.2 um up to 32
DRIVER_UM = {"B9": (34.0, 14.0), "B8": (17.0, 7.0), "B7": (8.5, 3.5), "B6": (4.25, 1.75)}


@pytest.fixture(scope="module")
def array(grids, cmim_folder):
    return prims.cap_array(grids, bits=10, templates=cmim_folder)


@pytest.fixture(scope="module")
def circuit(grids, array):
    return blocks.cdac(grids, array=array).circuit


def named(circuit, prefix):
    return [device for device in circuit.devices if device.name.startswith(prefix + "_F")]


def width(devices):
    return round(sum(float(device.params["w"].rstrip("u")) for device in devices), 3)


def test_ports_in_order(circuit):
    assert circuit.ports == ["VDD", "VSS", "VREFP", "VREFN", "VCM", "VINP", "VINN", "SAMPLE", "SAMPLE_TOP",
                             "D9", "D8", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "TOPP", "TOPN"]


def test_arrays_on_each_side(circuit):
    for side, top in (("P", "TOPP"), ("N", "TOPN")):
        for group, units in UNITS.items():
            (device,) = [d for d in circuit.devices if d.name == f"{side}C{group}"]
            assert device.nets == [top, f"B{side}{group[1:]}"]
            assert device.params["m"] == units
        (ring,) = [d for d in circuit.devices if d.name == f"{side}CRING"]
        assert ring.nets == ["VSS", "VSS"]


@pytest.mark.parametrize("group", list(UNITS))
@pytest.mark.parametrize("side, source", [("P", "VINP"), ("N", "VINN")])
def test_input_gate_of_each_group(circuit, group, side, source):
    tag = group[1:]
    nmos, pmos = named(circuit, f"G{side}{tag}_N"), named(circuit, f"G{side}{tag}_P")
    assert width(nmos) == width(pmos) == pytest.approx(INPUT_UM[group], abs=0.011)
    assert len(nmos) == len(pmos) == max(1, -(-int(INPUT_UM[group] * 100) // 1000))
    plate = f"B{side}{tag}"
    assert {tuple(d.nets) for d in nmos} == {(plate, "SS", source, "VSS")}
    assert {tuple(d.nets) for d in pmos} == {(plate, "SB", source, "VDD")}


@pytest.mark.parametrize("group", list(UNITS))
def test_drivers_scale_with_the_group(circuit, group):
    tag = group[1:]
    p_um, n_um = DRIVER_UM.get(group, (3.0, 1.2))
    for side in "PN":
        pmos, nmos = named(circuit, f"R{side}{tag}_P"), named(circuit, f"R{side}{tag}_N")
        assert width(pmos) == pytest.approx(p_um, abs=0.011)
        assert width(nmos) == pytest.approx(n_um, abs=0.011)
        assert {(d.nets[0], d.nets[2], d.nets[3]) for d in pmos} == {(f"B{side}{tag}", "VREFP", "VREFP")}
        assert {(d.nets[0], d.nets[2], d.nets[3]) for d in nmos} == {(f"B{side}{tag}", "VREFN", "VSS")}


def test_driver_floor_starts_below_its_units():
    sizes = Sizes(driver_p_floors="16:3", driver_n_floors="16:1.2")
    assert driver_widths_um(32, sizes) == (2.125, 0.875)
    assert driver_widths_um(16, sizes) == (3.0, 1.2)
    assert driver_widths_um(1, Sizes(driver_p_floors="1:0.1", driver_n_floors="1:0.1")) == (0.33, 0.33)


@pytest.mark.parametrize("group", ["B9", "B2"])
def test_gating_of_each_group(circuit, group):
    tag = group[1:]
    for prefix in (f"LP{tag}_U", f"LP{tag}_W", f"LN{tag}_U", f"LN{tag}_W", f"IDB{tag}"):
        devices = [device for device in circuit.devices if device.name.startswith(prefix)]
        widths = {device.name.split("_F")[0][len(prefix):]: float(device.params["w"].rstrip("u")) for device in devices}
        for part, value in widths.items():
            expected = 0.33 if part in ("_PM", "_NM") else 4.0 if "P" in part else 2.0
            assert value == expected, (prefix, part)


def test_stacks_put_d_beside_the_outputs(circuit):
    # an inner node that floats while SAMPLE is high only moves toward its own rail when D changes
    assert named(circuit, "LP9_U_NA")[0].nets == ["UP9", "D9", "UP9_M", "VSS"]
    assert named(circuit, "LP9_U_NB")[0].nets == ["UP9_M", "SB", "VSS", "VSS"]
    assert named(circuit, "LP9_W_PA")[0].nets == ["WP9_M", "SS", "VDD", "VDD"]
    assert named(circuit, "LP9_W_PB")[0].nets == ["WP9", "D9", "WP9_M", "VDD"]


def test_input_gates_turn_on_slowly_and_off_fast(circuit):
    # SB falls through a 4 um NMOS and rises through 16 um of PMOS; SS the other way round
    assert width(named(circuit, "ISB_N")) == 4.0 and width(named(circuit, "ISB_P")) == 16.0
    assert width(named(circuit, "ISS_P")) == 4.0 and width(named(circuit, "ISS_N")) == 8.0
    assert named(circuit, "ISS_N")[0].nets[1] == "SBF"


def gate_inputs(circuit, name):
    """Nets on the gates of a NAND or NOR named `name`."""
    return {device.nets[1] for device in circuit.devices if device.name.startswith(name + "_")}


@pytest.mark.parametrize("bit", range(10))
def test_n_side_takes_the_complement(circuit, bit):
    # D = 1 pulls the P group's PMOS gate low (to VREFP) and the N group's NMOS gate high (to VREFN)
    assert gate_inputs(circuit, f"LP{bit}_U") == {f"D{bit}", "SB"}
    assert gate_inputs(circuit, f"LP{bit}_W") == {f"D{bit}", "SS"}
    assert gate_inputs(circuit, f"LN{bit}_U") == {f"DB{bit}", "SB"}
    assert gate_inputs(circuit, f"LN{bit}_W") == {f"DB{bit}", "SS"}
    (inverter_n,) = named(circuit, f"IDB{bit}_N")
    assert inverter_n.nets[:2] == [f"DB{bit}", f"D{bit}"]
    for side in "PN":
        assert {d.nets[1] for d in named(circuit, f"R{side}{bit}_P")} == {f"U{side}{bit}"}
        assert {d.nets[1] for d in named(circuit, f"R{side}{bit}_N")} == {f"W{side}{bit}"}


def test_dummy_levels_are_fixed(circuit):
    # P dummy: PMOS held off, NMOS to VREFN once SAMPLE falls; N dummy: the reverse
    assert {d.nets[1] for d in named(circuit, "RPD_P")} == {"VDD"}
    assert {d.nets[1] for d in named(circuit, "RPD_N")} == {"SB"}
    assert {d.nets[1] for d in named(circuit, "RND_P")} == {"SS"}
    assert {d.nets[1] for d in named(circuit, "RND_N")} == {"VSS"}
    assert not [d for d in circuit.devices if d.name.startswith(("LPD_", "LND_", "IDBD_"))]


def test_boosted_switch_and_its_bootstrap(circuit):
    for side in "PN":
        (switch,) = named(circuit, f"T{side}")
        assert switch.nets == [f"TOP{side}", "BG", "VCM", "VSS"]
        assert switch.params["w"] == "8u"
    (boost,) = [d for d in circuit.devices if d.name == "CBOOST"]
    assert boost.model == "cap_cmim" and boost.nets == ["BT", "BB"]
    (anchor,) = [d for d in circuit.devices if d.name == "CANCHOR"]
    assert anchor.model == "cap_cmim" and anchor.nets == ["BB", "VSS"]
    (keeper,) = named(circuit, "BYUP")
    assert keeper.params["l"] == "0.5u"
    # the pull-down of BG is a cascode whose upper gate sits on VDD
    assert named(circuit, "BOFF_C")[0].nets == ["BG", "VDD", "BX", "VSS"]
    assert named(circuit, "BOFF")[0].nets == ["BX", "STB", "VSS", "VSS"]
    # the PMOS devices on the boosted node sit in a well of their own on BT
    for name in ("BCHG", "BPASS", "BYUP"):
        (device,) = named(circuit, name)
        assert device.nets[3] == "BT"


def test_top_switch_choices(grids, array):
    tg = blocks.cdac(grids, array=array, top_switch="tg", vcm_w_um=20).circuit
    assert [d.nets for d in named(tg, "TP_N")] == [["TOPP", "SAMPLE_TOP", "VCM", "VSS"]] * 2
    assert not [d for d in tg.devices if d.name.startswith("B") and d.model != "cap_cmim"]
    stacked = blocks.cdac(grids, array=array, top_switch="stacked").circuit
    assert named(stacked, "TP_A")[0].nets == ["TOPP", "BG", "TMP", "VSS"]
    assert named(stacked, "TP_B")[0].nets == ["TMP", "BG", "VCM", "VSS"]


def test_four_bit_array_gives_four_trial_inputs(grids, cmim_folder):
    small = prims.cap_array(grids, bits=4, templates=cmim_folder)
    circuit = blocks.cdac(grids, array=small, name="cdac_4b").circuit
    assert circuit.ports[9:13] == ["D3", "D2", "D1", "D0"]
    assert width(named(circuit, "GP3_N")) == 2.0


def test_write_gives_every_view_with_the_top_plates_pinned_on_topmetal2(grids, cmim_folder, tmp_path):
    small = prims.cap_array(grids, bits=4, templates=cmim_folder)
    views = blocks.cdac(grids, array=small).write(tmp_path)
    assert set(views) == {"spice", "plans", "gds", "lef"}
    assert all(path.is_file() for path in views.values())
    assert views["spice"].read_text().splitlines()[1].startswith(".subckt cdac VDD VSS VREFP")

    layout = kdb.Layout()
    layout.read(str(views["gds"]))
    top = layout.cell("cdac")
    pins = [shape.box for shape in top.shapes(layout.layer(*kit.layer("sg13g2", "TopMetal2.pin"))).each()]
    labels = {shape.text_string for shape in top.shapes(layout.layer(*kit.layer("sg13g2", "TopMetal2.text"))).each()
              if any(box.contains(shape.text_pos) for box in pins)}
    assert {"TOPP", "TOPN"} <= labels


@pytest.mark.parametrize("changes, message", [
    ({"top_switch": "nmos"}, "unknown top switch"),
    ({"vcm_w_um": 0}, "vcm_w_um must be a positive number"),
    ({"input_floors": "2:1 1:2"}, "rise in units"),
    ({"input_floors": "2-1"}, "'units:um' pairs"),
    ({"logic_n_um": 0.2}, "narrower than the 0.33 um finger"),
    ({"gating_p_um": 0.2}, "narrower than the 0.33 um finger"),
    ({"driver_p_floors": "32:3 16:4"}, "driver_p_floors must rise in units"),
    ({"driver_n_floors": "32"}, "driver_n_floors must be 'units:um' pairs"),
])
def test_bad_sizes_are_refused(grids, array, changes, message):
    with pytest.raises(ValueError, match=message):
        blocks.cdac(grids, array=array, **changes)


def test_wide_gate_splits_into_fingers_of_ten_um():
    assert split(70.0, "gate") == (7, 10.0)
    assert split(10.01, "gate") == (2, 5.0)
    assert split(4.375, "gate") == (1, 4.38)


def test_array_must_be_a_cap_array(grids):
    with pytest.raises(ValueError, match="prims.cap_array"):
        blocks.cdac(grids, array=object())


def test_sizes_default_is_the_choice_on_the_extracted_cell():
    assert Sizes().top_switch == "boosted"
    assert Sizes().vcm_w_um == 8.0
    assert Sizes().boost_cap_um == 16.0
