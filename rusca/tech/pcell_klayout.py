# Runs inside `klayout -zz` with KLAYOUT_PATH set to the kit's klayout folder.
import json
import os
import sys

import pya

order = json.loads(open(os.environ["RUSCA_PCELL_REQUEST"]).read())
failed = []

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
              "size": [box.width(), box.height()], "origin": [-box.left, -box.bottom],
              "shapes": shapes}
    with open(stem + ".part.json", "w") as handle:
        json.dump(record, handle, indent=1)
    os.replace(stem + ".part.json", stem + ".json")

if failed:
    sys.stderr.write("\n".join(failed) + "\n")
    sys.exit(1)
