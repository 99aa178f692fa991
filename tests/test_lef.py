import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rusca.lef import SCRIPT, LefError, read_macro, read_pins, write_lef
from rusca.tech import kit

CASES = Path(__file__).parent / "cases" / "lef"
KIT = "sg13g2"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CMIM_SIDE = "1.15u"
DBU = 0.001
TABLE = {"VSS": ("INOUT", "GROUND"), "A": ("input", "signal"), "B": ("OUTPUT", "ANALOG")}


def layer_index(layout, name):
    return layout.layer(*kit.layer(KIT, name))


def add_port(layout, cell, metal, name, box, pin):
    """Drawn metal, a .pin rectangle and a .text label at the pin's centre."""
    cell.shapes(layer_index(layout, f"{metal}.drawing")).insert(db.DBox(*box))
    cell.shapes(layer_index(layout, f"{metal}.pin")).insert(db.DBox(*pin))
    pin_box = db.DBox(*pin)
    text = db.DText(name, db.DTrans(pin_box.center().x, pin_box.center().y))
    cell.shapes(layer_index(layout, f"{metal}.text")).insert(text)


def build_block(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("block")
    add_port(layout, top, "TopMetal1", "A", (0, 0, 10, 8), (0, 0, 2, 2))
    add_port(layout, top, "Metal4", "B", (12, 0, 13, 8), (12, 0, 13, 1))
    add_port(layout, top, "Metal5", "VSS", (15, 0, 16, 9), (15, 0, 16, 1))

    # Unlabelled metal for OBS
    top.shapes(layer_index(layout, "Metal4.drawing")).insert(db.DBox(2, 2, 6, 3))
    layout.write(str(path))
    return path


def gds_box(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    return layout.cell(cell).dbbox()


def metal_left_bare(gds, cell, macro):
    """Metal of `cell`, layer by layer, that no PIN or OBS rectangle of `macro` covers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    rects = [rect for pin in macro.pins.values() for rect in pin] + macro.obstructions
    bare = {}
    for metal in METALS:
        region = db.Region()
        for purpose in ("drawing", "pin"):
            index = layout.find_layer(*kit.layer(KIT, f"{metal}.{purpose}"))
            if index is not None:
                region.insert(top.begin_shapes_rec(index))
        covered = db.Region()
        for layer, x1, y1, x2, y2 in rects:
            if layer == metal:
                covered.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        left = region - covered
        if not left.is_empty():
            bare[metal] = str(left)
    return bare


def pin_kinds(lef):
    """{pin: (DIRECTION, USE)} from the LEF text, None where a pin has no such statement."""
    kinds = {}
    text = lef.read_text()
    for name, body in re.findall(r"^\s*PIN (\S+)$(.*?)^\s*END \1$", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"^\s*DIRECTION (\w+) ;", body, re.MULTILINE)
        use = re.search(r"^\s*USE (\w+) ;", body, re.MULTILINE)
        kinds[name] = (direction and direction[1], use and use[1])
    return kinds


def pin_region(macro, name):
    region = db.Region()
    for layer, x1, y1, x2, y2 in macro.pins[name]:
        region.insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))
    return region


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    root = tmp_path_factory.mktemp("block")
    gds = build_block(root / "block.gds")
    lef = write_lef(gds, "block", root / "out" / "block.lef", root / "work", ports=["VSS", "A", "B"])
    return root, gds, lef


# Block with three ports


def test_pins_on_their_own_metal(block):
    _, _, lef = block
    pins, _ = read_pins(lef)
    expected = {"A": "TopMetal1", "B": "Metal4", "VSS": "Metal5"}
    assert set(pins) == set(expected)
    for name, metal in expected.items():
        assert pins[name], name
        assert {rect[0] for rect in pins[name]} == {metal}, name


def test_pin_covers_its_pin_rectangle(block):
    _, _, lef = block
    macro = read_macro(lef)
    pin_boxes = {"A": (0, 0, 2, 2), "B": (12, 0, 13, 1), "VSS": (15, 0, 16, 1)}
    for name, box in pin_boxes.items():
        inside = db.Region(db.DBox(*box).to_itype(DBU)) - pin_region(macro, name)
        assert inside.is_empty(), name


def test_size_is_gds_bounding_box(block):
    _, gds, lef = block
    _, size = read_pins(lef)
    box = gds_box(gds, "block")
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)


def test_class_block_and_default_pins(block):
    _, _, lef = block
    assert read_macro(lef).macro_class == "BLOCK"
    assert pin_kinds(lef) == {"VSS": ("INOUT", "GROUND"), "A": ("INOUT", "ANALOG"), "B": ("INOUT", "ANALOG")}


def test_all_metal_under_pin_or_obs(block):
    _, gds, lef = block
    macro = read_macro(lef)
    assert metal_left_bare(gds, "block", macro) == {}
    assert ("Metal4", 2.0, 2.0, 6.0, 3.0) in macro.obstructions


def test_nothing_written_outside_workdir_and_lef(block):
    root, _, _ = block
    assert sorted(path.name for path in root.iterdir()) == ["block.gds", "out", "work"]
    assert [path.name for path in (root / "out").iterdir()] == ["block.lef"]
    runs = list((root / "work").iterdir())
    assert len(runs) == 1 and runs[0].is_dir()


@pytest.mark.parametrize("order", [["A", "B", "VSS"], ["B", "VSS", "A"]])
def test_port_order_follows_ports(tmp_path, order):
    gds = build_block(tmp_path / "block.gds")
    lef = write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", ports=order)
    pins, _ = read_pins(lef)
    assert list(pins) == order


def test_supply_power_default(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("rail")
    add_port(layout, top, "Metal5", "VDD", (0, 0, 20, 2), (0, 0, 2, 2))
    layout.write(str(tmp_path / "rail.gds"))
    lef = write_lef(tmp_path / "rail.gds", "rail", tmp_path / "rail.lef", tmp_path / "work")
    assert pin_kinds(lef) == {"VDD": ("INOUT", "POWER")}


def test_label_on_cell_edge_without_pin_shape(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("edge")
    top.shapes(layer_index(layout, "Metal4.drawing")).insert(db.DBox(0, 0, 1, 5))
    top.shapes(layer_index(layout, "Metal4.text")).insert(db.DText("E", db.DTrans(0, 2.5)))
    layout.write(str(tmp_path / "edge.gds"))
    lef = write_lef(tmp_path / "edge.gds", "edge", tmp_path / "edge.lef", tmp_path / "work")
    pins, _ = read_pins(lef)
    assert pins == {"E": [("Metal4", 0.0, 0.0, 1.0, 5.0)]}


# Pin tables


@pytest.fixture(scope="module")
def tabled_block(tmp_path_factory):
    root = tmp_path_factory.mktemp("tabled")
    gds = build_block(root / "block.gds")
    return write_lef(gds, "block", root / "block.lef", root / "work", ports=["VSS", "A", "B"], pins=TABLE)


def test_table_gives_direction_and_use(tabled_block):
    assert pin_kinds(tabled_block) == {"VSS": ("INOUT", "GROUND"), "A": ("INPUT", "SIGNAL"), "B": ("OUTPUT", "ANALOG")}
    macro = read_macro(tabled_block)
    assert macro.directions == {"VSS": "INOUT", "A": "INPUT", "B": "OUTPUT"}
    assert macro.uses == {"VSS": "GROUND", "A": "SIGNAL", "B": "ANALOG"}


def test_table_overrides_defaults_without_port_order(tmp_path):
    gds = build_block(tmp_path / "block.gds")
    pins = {"A": ("INOUT", "POWER"), "B": ("INPUT", "ANALOG"), "VSS": ("OUTPUT", "SIGNAL")}
    lef = write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", pins=pins)
    assert pin_kinds(lef) == pins


@pytest.mark.parametrize("ports", [["VSS", "A", "B"], None])
@pytest.mark.parametrize(
    "change, message",
    [
        ({"A": ("IN", "SIGNAL")}, "pin A has direction 'IN'"),
        ({"A": ("INPUT", "DIGITAL")}, "pin A has use 'DIGITAL'"),
        ({"A": ("INPUT",)}, r"pin A needs \(direction, use\)"),
        ({"B": None}, "ports of block missing from the pin table: B"),
        ({"C": ("INPUT", "SIGNAL")}, "the pin table names ports that block lacks: C"),
    ],
)
def test_bad_table_raises(tmp_path, ports, change, message):
    pins = {name: kind for name, kind in {**TABLE, **change}.items() if kind is not None}
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(LefError, match=message):
        write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", ports=ports, pins=pins)
    assert not (tmp_path / "block.lef").exists()


def test_pin_use_left_unset_raises(tmp_path, monkeypatch):
    # The script with its port use step taken out, as Magic leaves a port when it skips a word.
    script = SCRIPT.read_text()
    assert script.count("port $name use") == 1
    (tmp_path / "lef.tcl").write_text(script.replace("port $name use", "list"))
    monkeypatch.setattr("rusca.lef.SCRIPT", tmp_path / "lef.tcl")
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(LefError, match="A has DIRECTION INPUT and USE none, expected INPUT and SIGNAL"):
        write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", ports=["VSS", "A", "B"], pins=TABLE)
    assert not (tmp_path / "block.lef").exists()


# Bad inputs to write_lef


def test_missing_gds_raises(tmp_path):
    with pytest.raises(LefError, match="does not exist"):
        write_lef(tmp_path / "none.gds", "block", tmp_path / "block.lef", tmp_path / "work")
    assert not (tmp_path / "block.lef").exists()


def test_garbled_gds_raises(tmp_path):
    # .gitignore hides *.gds, so the case is kept as text and copied into place
    garbled = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled_gds.txt", garbled)
    with pytest.raises(LefError, match="no cell block"):
        write_lef(garbled, "block", tmp_path / "block.lef", tmp_path / "work")
    assert not (tmp_path / "block.lef").exists()


def test_cell_not_in_gds_raises(tmp_path):
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(LefError, match="no cell other"):
        write_lef(gds, "other", tmp_path / "other.lef", tmp_path / "work")


def test_unknown_port_raises(tmp_path):
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(LefError, match="port C is not a label"):
        write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", ports=["A", "B", "VSS", "C"])


def test_port_left_out_of_order_raises(tmp_path):
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(LefError, match="label VSS in block is missing"):
        write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", ports=["A", "B"])


def test_cell_without_labels_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("bare")
    top.shapes(layer_index(layout, "Metal4.drawing")).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LefError, match="no labelled port"):
        write_lef(tmp_path / "bare.gds", "bare", tmp_path / "bare.lef", tmp_path / "work")


def test_unknown_kit_raises(tmp_path):
    gds = build_block(tmp_path / "block.gds")
    with pytest.raises(kit.KitError, match="nokit"):
        write_lef(gds, "block", tmp_path / "block.lef", tmp_path / "work", kit="nokit")


# read_pins on small LEF files


def test_read_pins_named_macro():
    pins, size = read_pins(CASES / "two_pins.lef", "twopins")
    assert size == (4.5, 3.25)
    assert list(pins) == ["VDD", "D[0]"]
    assert pins["VDD"] == [("Metal5", -1.0, -2.0, 0.5, 1.25), ("TopMetal1", 0.0, 0.0, 3.5, 1.0)]
    assert pins["D[0]"] == [("Metal4", 2.0, -2.0, 3.0, -1.0)]
    macro = read_macro(CASES / "two_pins.lef", "twopins")
    assert macro.origin == (1.0, 2.0)
    assert macro.directions == {"D[0]": "INOUT"}
    assert macro.uses == {"VDD": "POWER"}
    assert macro.obstructions == [("Metal4", 0.0, 0.0, 1.0, 1.0)]


def test_read_pins_needs_a_macro_name_when_there_are_two():
    with pytest.raises(LefError, match="2 macros"):
        read_pins(CASES / "two_pins.lef")
    with pytest.raises(LefError, match="no MACRO other"):
        read_pins(CASES / "two_pins.lef", "other")


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_macro.lef", "has no MACRO"),
        ("no_size.lef", "has no SIZE"),
        ("short_rect.lef", "expected 4 numbers"),
        ("polygon_pin.lef", "only LAYER and RECT"),
        ("garbled_gds.txt", "has no MACRO"),
        ("none.lef", "cannot read LEF"),
    ],
)
def test_read_pins_bad_files_raise(name, message):
    with pytest.raises(LefError, match=message):
        read_pins(CASES / name)


# The kit's cmim PCell inside a cell of ours


@pytest.fixture(scope="module")
def cmim_block(tmp_path_factory):
    root = tmp_path_factory.mktemp("cmim")
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH; the cmim PCell needs it")
    raw = root / "cmim_raw.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path(KIT)))
    command = [
        klayout, "-zz",
        "-rd", f"out={raw}", "-rd", "top=capblock", "-rd", f"side={CMIM_SIDE}",
        "-r", str(CASES / "cmim_cell.py"),
    ]
    result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and raw.is_file(), result.stdout + result.stderr

    # PLUS on a TopMetal1 strip off the top plate, MINUS on the bottom plate
    layout = db.Layout()
    layout.read(str(raw))
    top = layout.cell("capblock")
    cap = layout.cell("cmim")
    plate = cap.dbbox_per_layer(layer_index(layout, "TopMetal1.drawing"))
    bottom = cap.dbbox_per_layer(layer_index(layout, "Metal5.drawing"))
    assert not plate.empty() and not bottom.empty()
    middle = plate.center().y
    strip = (plate.center().x, middle - 0.5, bottom.right + 2, middle + 0.5)
    add_port(layout, top, "TopMetal1", "PLUS", strip, (bottom.right + 1, middle - 0.5, bottom.right + 2, middle + 0.5))
    corner = (bottom.left, bottom.bottom, bottom.left + 0.4, bottom.bottom + 0.4)
    top.shapes(layer_index(layout, "Metal5.pin")).insert(db.DBox(*corner))
    label = db.DText("MINUS", db.DTrans(bottom.left + 0.2, bottom.bottom + 0.2))
    top.shapes(layer_index(layout, "Metal5.text")).insert(label)
    gds = root / "capblock.gds"
    layout.write(str(gds))

    lef = write_lef(gds, "capblock", root / "capblock.lef", root / "work", ports=["PLUS", "MINUS"])
    return gds, lef, plate, bottom


def test_cmim_pins_and_size(cmim_block):
    gds, lef, _, _ = cmim_block
    pins, size = read_pins(lef)
    assert list(pins) == ["PLUS", "MINUS"]
    assert {rect[0] for rect in pins["PLUS"]} == {"TopMetal1"}
    assert {rect[0] for rect in pins["MINUS"]} == {"Metal5"}
    box = gds_box(gds, "capblock")
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)


def test_cmim_plates_are_in_their_pins(cmim_block):
    _, lef, plate, bottom = cmim_block
    macro = read_macro(lef)
    assert (db.Region(plate.to_itype(DBU)) - pin_region(macro, "PLUS")).is_empty()
    assert (db.Region(bottom.to_itype(DBU)) - pin_region(macro, "MINUS")).is_empty()


def test_cmim_all_metal_under_pin_or_obs(cmim_block):
    gds, lef, _, _ = cmim_block
    assert metal_left_bare(gds, "capblock", read_macro(lef)) == {}
