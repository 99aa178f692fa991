"""The core with its comparator taken out, for the wiring capacitance of the top-plate routes alone.

Writes build/routes/gds/sar_core_routes.gds and its netlist, the core's layout without the comparator's cell
and without the wiring of the comparator's own ports, and the core's netlist without the comparator. The
study configuration benches/study/routes.toml extracts it; the top plates' capacitance there less the
cdac's own is the routes' (Core assembly):

    .venv/bin/python benches/study/routes.py build/routes
    signoff run benches/study/routes.toml --only lvs,pex
    .venv/bin/python benches/study/wiring.py build/signoff/routes/netlists/sar_core_routes.spice TOPP TOPN
"""

import argparse
import sys
from pathlib import Path

import laygo2.object.database as database
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from rusca import netlist, prims, tech
from rusca.blocks.sar_core import BROUGHT_OUT, COMPARATOR_NETS, sar_core
from rusca.export import write_gds

NAME = "sar_core_routes"
# the comparator's ports that only it uses; VDD and VSS stay, as the CDAC's
OWN = [net for net in BROUGHT_OUT if net not in ("VDD", "VSS")]


def routes_only(core):
    """The core's design and netlist less the comparator's cell and the wiring of its own ports."""
    design = database.Design(name=NAME, libname=tech.LIBRARY)
    comparator = core.extra["parts"]["comparator"].name
    for _, obj in core.design.items():
        if isinstance(obj, Instance) and obj.cellname == comparator:
            continue
        if isinstance(obj, (Rect, Pin)) and obj.netname in OWN:
            continue
        design.append(obj)
    # the routes end where they land on the comparator's input tracks, labelled there
    half = tech.metal_rules("sg13g2", "Metal5")[0] // 2
    for net, (x, y) in core.extra["landings"].items():
        design.append(Pin(xy=np.array([[x - half, y - half], [x + half, y + half]]), layer=["Metal5", "pin"],
                          netname=net, name=f"routes_P{net}"))
    ports = [port for port in core.circuit.ports if port not in OWN]
    circuit = netlist.Circuit(NAME, ports + sorted(COMPARATOR_NETS.values()))
    for device in core.circuit.devices:
        if device.model != core.extra["parts"]["comparator"].name:
            circuit.add(device.name, device.model, device.nets, **device.params)
    return design, circuit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    g = tech.grids("sg13g2")
    core = sar_core(g, cdac=prims.cap_array(g, bits=10, templates=args.folder / "templates"))
    design, circuit = routes_only(core)
    write_gds(design, args.folder / "gds" / f"{NAME}.gds", core.templates)
    netlist.write_spice(circuit, args.folder / "spice" / f"{NAME}.spice", generator="benches/study/routes.py")
    print(f"{NAME}: {args.folder / 'gds' / f'{NAME}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
