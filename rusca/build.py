"""Writes GDS, SPICE and LEF of every cell under a build folder: python -m rusca.build build."""

import argparse
import sys
from pathlib import Path

from . import export, netlist, tech
from .lef import write_lef
from .prims.cap_array import cap_array
from .sizing import unit_capacitor
from .tech import pcell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.build")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder
    templates = folder / "templates"

    # every PCell variant in one klayout call
    pcell.make([tech.cmim_request(unit_capacitor().side_um)], templates)

    g = tech.grids("sg13g2")
    cells = [cap_array(g, bits=4, templates=templates), cap_array(g, bits=10, templates=templates)]

    for cell in cells:
        gds = export.write_gds(cell.design, folder / "gds" / f"{cell.name}.gds", templates)
        netlist.write_spice(cell.circuit, folder / "spice" / f"{cell.name}.spice")
        (folder / "plans").mkdir(parents=True, exist_ok=True)
        (folder / "plans" / f"{cell.name}.csv").write_text(cell.extra["plan"].table())
        write_lef(gds, cell.name, folder / "lef" / f"{cell.name}.lef", folder / "magic" / cell.name,
                  ports=cell.circuit.ports)
        print(f"{cell.name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
