import shutil
from pathlib import Path

import klayout.db as kdb
import laygo2.object.database as database
import numpy as np
import pytest
from laygo2.object.physical import Pin, Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from rusca import export, tech
from rusca.export import ExportError
from rusca.tech import kit

CASES = Path(__file__).parent / "cases" / "export"
KIT = "sg13g2"
CMIM_CELL = "cmim_l1p15u_w1p15u"
PITCH = 2600
ALL_TRANSFORMS = ["R0", "R90", "R180", "R270", "MX", "MY", "MXY"]


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, label):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(KIT, label))))


def laygo_box(xy):
    (x1, y1), (x2, y2) = np.sort(np.asarray(xy), axis=0).tolist()
    return kdb.Box(x1, y1, x2, y2)


def placed(template, transform, name="top"):
    design = database.Design(name=name, libname=tech.LIBRARY)
    instance = template.generate(name="I0", transform=transform)
    design.place(inst=instance, grid=tech.unit_grid(PITCH), mn=[3, 2])
    return design, instance


@pytest.fixture(scope="module")
def asymmetric(tmp_path_factory):
    """A template cell that no rotation or mirror maps onto itself, with its GDS."""
    folder = tmp_path_factory.mktemp("asymmetric")
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("asym")
    shapes = {"Metal1.drawing": (0, 0, 3000, 2000), "Metal2.drawing": (200, 1400, 900, 1900),
              "Metal3.drawing": (2400, 100, 2900, 500)}
    for label, box in shapes.items():
        cell.shapes(layout.layer(*kit.layer(KIT, label))).insert(kdb.Box(*box))
    layout.write(str(folder / "asym.gds"))

    pins = {}
    for pin, label in (("A", "Metal2.drawing"), ("B", "Metal3.drawing")):
        x1, y1, x2, y2 = shapes[label]
        pins[pin] = Pin(xy=np.array([[x1, y1], [x2, y2]]), layer=[label.split(".")[0], "pin"], netname=pin)
    template = NativeInstanceTemplate(libname=tech.LIBRARY, cellname="asym",
                                      bbox=np.array([[0, 0], [3000, 2000]]), pins=pins)
    return template, folder


# instance transforms

@pytest.mark.parametrize("transform", ["R0", "R90", "R180", "MX", "MY"])
def test_cmim_lands_where_laygo2_puts_it(tmp_path, cmim_folder, cmim_unit, transform):
    template, _ = cmim_unit
    design, instance = placed(template, transform)
    export.write_gds(design, tmp_path / "top.gds", cmim_folder)

    layout = read(tmp_path / "top.gds")
    top = layout.cell("top")
    instances = list(top.each_inst())
    assert len(instances) == 1
    assert instances[0].cell.name == CMIM_CELL
    assert instances[0].bbox() == laygo_box(instance.bbox)
    assert region(layout, top, "TopMetal1.drawing").bbox() == laygo_box(instance.pins["PLUS"].xy)
    assert region(layout, top, "Metal5.drawing").bbox() == laygo_box(instance.pins["MINUS"].xy)


@pytest.mark.parametrize("transform", ALL_TRANSFORMS)
def test_asymmetric_cell_lands_where_laygo2_puts_it(tmp_path, asymmetric, transform):
    template, folder = asymmetric
    design, instance = placed(template, transform)
    export.write_gds(design, tmp_path / "top.gds", folder)

    layout = read(tmp_path / "top.gds")
    top = layout.cell("top")
    assert top.bbox() == laygo_box(instance.bbox)
    assert region(layout, top, "Metal2.drawing").bbox() == laygo_box(instance.pins["A"].xy)
    assert region(layout, top, "Metal3.drawing").bbox() == laygo_box(instance.pins["B"].xy)


def test_transforms_give_different_placements(asymmetric):
    template, _ = asymmetric
    seen = set()
    for transform in ALL_TRANSFORMS:
        _, instance = placed(template, transform)
        seen.add((laygo_box(instance.pins["A"].xy).to_s(), laygo_box(instance.pins["B"].xy).to_s()))
    assert len(seen) == len(ALL_TRANSFORMS)


def test_instance_array(tmp_path, cmim_folder, cmim_unit):
    template, _ = cmim_unit
    design = database.Design(name="top", libname=tech.LIBRARY)
    array = template.generate(name="I0", shape=[2, 3], pitch=[PITCH, PITCH])
    design.place(inst=array, grid=tech.unit_grid(PITCH), mn=[1, 1])
    export.write_gds(design, tmp_path / "top.gds", cmim_folder)

    layout = read(tmp_path / "top.gds")
    top = layout.cell("top")
    found = sorted(instance.bbox().to_s() for instance in top.each_inst())
    expected = sorted(laygo_box(array[index].bbox).to_s() for index in np.ndindex(2, 3))
    assert found == expected
    assert region(layout, top, "MIM.drawing").count() == 6


# shapes

def test_rect_lands_on_its_layer(tmp_path, cmim_folder):
    design = database.Design(name="top", libname=tech.LIBRARY)
    design.append(Rect(xy=np.array([[100, 200], [500, 260]]), layer=["Metal2", "drawing"], name="R0"))
    design.append(Rect(xy=np.array([[900, 700], [600, 400]]), layer=["TopMetal1", "drawing"], name="R1"))
    design.append(Rect(xy=np.array([[1000, 0], [1400, 60]]), layer=["Metal4", "drawing"], name="R2",
                       hextension=30, vextension=10))
    export.write_gds(design, tmp_path / "top.gds", cmim_folder)

    layout = read(tmp_path / "top.gds")
    top = layout.cell("top")
    assert [shape.box for shape in top.shapes(layout.layer(10, 0)).each()] == [kdb.Box(100, 200, 500, 260)]
    assert [shape.box for shape in top.shapes(layout.layer(126, 0)).each()] == [kdb.Box(600, 400, 900, 700)]
    assert [shape.box for shape in top.shapes(layout.layer(50, 0)).each()] == [kdb.Box(970, -10, 1430, 70)]
    assert sum(1 for index in layout.layer_indexes() for _ in top.shapes(index).each()) == 3


def test_pin_gives_pin_box_and_label(tmp_path, cmim_folder):
    design = database.Design(name="top", libname=tech.LIBRARY)
    design.append(Pin(xy=np.array([[0, 0], [400, 200]]), layer=["Metal3", "pin"], netname="VOUT", name="P0"))
    export.write_gds(design, tmp_path / "top.gds", cmim_folder)

    layout = read(tmp_path / "top.gds")
    top = layout.cell("top")
    pins = [shape.box for shape in top.shapes(layout.layer(*kit.layer(KIT, "Metal3.pin"))).each()]
    texts = [shape.text for shape in top.shapes(layout.layer(*kit.layer(KIT, "Metal3.text"))).each()]
    assert pins == [kdb.Box(0, 0, 400, 200)]
    assert [(text.string, text.x, text.y) for text in texts] == [("VOUT", 200, 100)]
    assert kit.layer(KIT, "Metal3.pin") == (30, 2)
    assert kit.layer(KIT, "Metal3.text") == (30, 25)
    assert sum(1 for index in layout.layer_indexes() for _ in top.shapes(index).each()) == 2


def test_text_lands_on_its_layer(tmp_path, cmim_folder):
    design = database.Design(name="top", libname=tech.LIBRARY)
    design.append(Text(xy=np.array([300, 500]), layer=["Metal1", "text"], text="NOTE", name="T0"))
    export.write_gds(design, tmp_path / "top.gds", cmim_folder)

    layout = read(tmp_path / "top.gds")
    texts = [shape.text for shape in layout.cell("top").shapes(layout.layer(8, 25)).each()]
    assert [(text.string, text.x, text.y) for text in texts] == [("NOTE", 300, 500)]


def test_unknown_layer_is_refused(tmp_path, cmim_folder):
    design = database.Design(name="top", libname=tech.LIBRARY)
    design.append(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["Metal9", "drawing"], name="R0"))
    with pytest.raises(kit.KitError, match="Metal9.drawing"):
        export.write_gds(design, tmp_path / "top.gds", cmim_folder)


# missing and garbled inputs

def test_missing_template_gds(tmp_path, cmim_unit):
    template, _ = cmim_unit
    design, _ = placed(template, "R0")
    with pytest.raises(ExportError, match=f"no template GDS for cell {CMIM_CELL}"):
        export.write_gds(design, tmp_path / "top.gds", tmp_path / "templates")
    assert not (tmp_path / "top.gds").exists()


def test_template_gds_without_the_cell(tmp_path, cmim_unit):
    template, _ = cmim_unit
    layout = kdb.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / f"{CMIM_CELL}.gds"))
    design, _ = placed(template, "R0")
    with pytest.raises(ExportError, match=f"has no cell {CMIM_CELL}"):
        export.write_gds(design, tmp_path / "top.gds", tmp_path)


def test_garbled_template_gds(tmp_path, cmim_unit):
    template, _ = cmim_unit
    shutil.copy(CASES / "garbled_gds.txt", tmp_path / f"{CMIM_CELL}.gds")
    design, _ = placed(template, "R0")
    with pytest.raises(RuntimeError, match=f"{CMIM_CELL}.gds"):
        export.write_gds(design, tmp_path / "top.gds", tmp_path)


def test_cell_written_twice(cmim_folder):
    writer = export.GdsWriter(cmim_folder)
    design = database.Design(name="top", libname=tech.LIBRARY)
    writer.add(design)
    with pytest.raises(ExportError, match="cell top is written twice"):
        writer.add(database.Design(name="top", libname=tech.LIBRARY))


def test_design_named_like_its_template(tmp_path, cmim_folder, cmim_unit):
    template, _ = cmim_unit
    design, _ = placed(template, "R0", name=CMIM_CELL)
    with pytest.raises(ExportError):
        export.write_gds(design, tmp_path / "top.gds", cmim_folder)


def test_write_of_unknown_cell(tmp_path, cmim_folder):
    writer = export.GdsWriter(cmim_folder)
    with pytest.raises(ExportError, match="no cell nocell"):
        writer.write(tmp_path / "top.gds", "nocell")
