# Run as: klayout -zz -rd out=<gds> -rd top=<cell> -rd side=<w and l, e.g. 1.15u> -r cmim_cell.py
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
cap = layout.create_cell("cmim", "SG13_dev", {"w": side, "l": side})
if cap is None:
    raise RuntimeError("library SG13_dev has no cmim PCell")
block = layout.create_cell(top)
block.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(0.0, 0.0)))
layout.write(out)
