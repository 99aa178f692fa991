"""Writes GDS, SPICE and LEF of every cell under a build folder: python -m rusca.build build."""

import argparse
import sys
from pathlib import Path

from . import export, netlist, tech
from .lef import write_lef
from .prims import cap_array
from .sizing import unit_capacitor
from .tech import pcell


def cells():
    """Every cell of the sign-off configurations, as (name, unit side in um, plan)."""
    side = unit_capacitor().side_um
    result = []
    for bits in (4, 10):
        name = f"cap_array_{bits}b"
        table = cap_array.plan(bits)
        result.append((name, side, table))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.build")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--no-lef", action="store_true", help="skip Magic")
    args = parser.parse_args(argv)
    folder = args.folder
    templates = folder / "templates"

    wanted = cells()
    pcell.make(sorted({tech.cmim_request(side) for _, side, _ in wanted}, key=str), templates)

    for name, side, table in wanted:
        unit, _ = tech.cmim_template(side, templates)
        design = cap_array.layout(table, name, unit)
        gds = export.write_gds(design, folder / "gds" / f"{name}.gds", templates)
        circuit = cap_array.circuit(table, name, side)
        netlist.write_spice(circuit, folder / "spice" / f"{name}.spice")
        (folder / "plans").mkdir(parents=True, exist_ok=True)
        (folder / "plans" / f"{name}.csv").write_text(table.table())
        if not args.no_lef:
            write_lef(gds, name, folder / "lef" / f"{name}.lef", folder / "magic" / name, ports=circuit.ports)
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
