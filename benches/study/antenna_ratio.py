"""Antenna ratios of the SAR core's digital inputs, which end only on gates inside the core.

For each input net: the drawn metal area on each layer (the core's own wires and the comparator's, vias'
pads left out) over the area of the gates that the net drives, from the core's netlist, and their sum over
the layers, which the deck's cumulative rules take. The kit's antenna deck allows 200; this study shows
how far below that each input stands, which the deck's count of violations does not. Run from the project's root:

    .venv/bin/python benches/study/antenna_ratio.py
"""

import sys

import numpy as np
from laygo2.object.physical import Rect

from rusca import prims, tech
from rusca.blocks.sar_core import sar_core

INPUTS = ["SAMPLE", "SAMPLE_TOP", "CLK_COMP"] + [f"D{bit}" for bit in range(9, -1, -1)]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MOS = set(tech.MOS_MODELS.values())
LIMIT = 200


def um(text):
    return float(str(text).rstrip("u"))


def metal_areas(design, nets, rename=None):
    """{net: {layer: um2}} of the drawn rectangles, each counted whole; overlaps are counted twice."""
    areas = {net: dict.fromkeys(METALS, 0.0) for net in nets}
    for _, obj in design.items():
        if not isinstance(obj, Rect) or obj.layer[0] not in METALS:
            continue
        net = (rename or {}).get(obj.netname, obj.netname)
        if net in areas:
            box = np.sort(np.asarray(obj.xy), axis=0)
            areas[net][obj.layer[0]] += float((box[1][0] - box[0][0]) * (box[1][1] - box[0][1])) * 1e-6
    return areas


def gate_areas(circuit, nets):
    """{net: um2} of the transistor gates on each net, each device counted with its m."""
    found = dict.fromkeys(nets, 0.0)
    for device in circuit.devices:
        if device.model in MOS and device.nets[1] in found:
            found[device.nets[1]] += um(device.params["w"]) * um(device.params["l"]) * int(device.params.get("m", 1))
    return found


def main():
    g = tech.grids("sg13g2")
    core = sar_core(g, cdac=prims.cap_array(g, bits=10))
    comparator = core.extra["parts"]["comparator"]
    areas = metal_areas(core.design, INPUTS)
    inside = metal_areas(comparator.design, ["CLK_COMP"])
    for layer, area in inside["CLK_COMP"].items():
        areas["CLK_COMP"][layer] += area
    gates = gate_areas(core.extra["parts"]["cdac"].circuit, INPUTS)
    gates["CLK_COMP"] = gate_areas(comparator.circuit, ["CLK_COMP"])["CLK_COMP"]
    print(f"{'net':11} {'gate um2':>9} " + " ".join(f"{layer:>9}" for layer in METALS) + f" {'sum':>7}")
    for net in INPUTS:
        if gates[net] <= 0:
            print(f"{net}: no gate", file=sys.stderr)
            return 1
        ratios = [areas[net][layer] / gates[net] for layer in METALS]
        print(f"{net:11} {gates[net]:9.3f} " + " ".join(f"{ratio:9.1f}" for ratio in ratios)
              + f" {sum(ratios):7.1f}")
    print(f"\nratio of drawn metal area on each layer to gate area, and their sum; the kit's deck allows {LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
