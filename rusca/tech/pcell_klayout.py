# Runs inside `klayout -zz` with KLAYOUT_PATH set to the kit's klayout folder.
import json
import os
import sys

import pya

order = json.loads(open(os.environ["RUSCA_PCELL_REQUEST"]).read())
failed = []


def add_gate_contacts(layout, top, rules):
    """A poly pad, contact and Metal1 pad above each gate finger; returns the Metal1 pads.

    The pad sits one Metal1 space above the highest source or drain strip, so that the
    strips need no cut-back.
    """
    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*rules["layers"][name])))

    activ = region("Activ")
    gates = [polygon.bbox() for polygon in (region("GatPoly") & activ).merged().each()]
    metal_top = region("Metal1").bbox().top
    half_cont = rules["cont"] // 2
    half_pad = half_cont + rules["poly_enclosure"]
    half_metal, half_height = rules["metal_half"]
    centre_y = metal_top + rules["metal_space"] + half_height
    pads = []
    for gate in sorted(gates, key=lambda box: box.left):
        centre_x = gate.center().x
        half_width = max(half_pad, gate.width() // 2)
        shapes = {"GatPoly": [pya.Box(gate.left, gate.top, gate.right, centre_y),
                              pya.Box(centre_x - half_width, centre_y - half_pad, centre_x + half_width, centre_y + half_pad)],
                  "Cont": [pya.Box(centre_x - half_cont, centre_y - half_cont, centre_x + half_cont, centre_y + half_cont)],
                  "Metal1": [pya.Box(centre_x - half_metal, centre_y - half_height, centre_x + half_metal, centre_y + half_height)]}
        for name, boxes in shapes.items():
            for item in boxes:
                top.shapes(layout.layer(*rules["layers"][name])).insert(item)
        pads.append([centre_x - half_metal, centre_y - half_height, centre_x + half_metal, centre_y + half_height])
    return pads


for variant in order["variants"]:
    request = variant["request"]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name(request["library"])
    if library is None:
        failed.append(f"{variant['name']}: no library {request['library']}")
        continue
    if library.layout().pcell_declaration(request["pcell"]) is None:
        failed.append(f"{variant['name']}: {request['library']} has no PCell {request['pcell']}")
        continue
    device = layout.create_cell(request["pcell"], request["library"], request["params"])
    box = device.bbox()
    if device is None or box.empty():
        failed.append(f"{variant['name']}: the PCell drew nothing")
        continue

    # shift so the bounding box starts at the origin
    top = layout.create_cell(variant["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(-box.left, -box.bottom)))
    layout.convert_cell_to_static(device.cell_index())
    top.flatten(True)
    gates = add_gate_contacts(layout, top, request["gate_contact"]) if "gate_contact" in request else []
    size = top.bbox()
    if size.left != 0 or size.bottom != 0:
        failed.append(f"{variant['name']}: the gate contacts reach below or left of the device")
        continue

    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon
                shapes.append({"layer": [info.layer, info.datatype],
                               "box": [polygon.bbox().left, polygon.bbox().bottom,
                                       polygon.bbox().right, polygon.bbox().top],
                               "rectangle": polygon.is_box()})

    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    # written under a temporary name and moved, so a cut-off run leaves no half-written variant
    stem = os.path.join(order["folder"], variant["name"])
    layout.write(stem + ".part.gds")
    os.replace(stem + ".part.gds", stem + ".gds")
    record = {"request": request, "cell": variant["name"], "dbu_um": layout.dbu,
              "size": [size.width(), size.height()], "origin": [-box.left, -box.bottom],
              "shapes": shapes, "gates": gates}
    with open(stem + ".part.json", "w") as handle:
        json.dump(record, handle, indent=1)
    os.replace(stem + ".part.json", stem + ".json")

if failed:
    sys.stderr.write("\n".join(failed) + "\n")
    sys.exit(1)
