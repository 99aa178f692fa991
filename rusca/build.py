"""Writes the views of every cell under a build folder: python -m rusca.build build."""

import argparse
import sys
from pathlib import Path

from . import blocks, prims, tech


def cells(g, templates):
    pair = prims.diff_pair(g, fingers=4, dummies=2, pattern="ABBA", templates=templates)
    tail = prims.current_mirror(g, ratio=10, kind="nmos", templates=templates)
    source = prims.current_mirror(g, ratio=2, kind="pmos", templates=templates)
    array = prims.cap_array(g, bits=10, templates=templates)
    core = blocks.sar_core(g, cdac=array, comp="preamp_latch", templates=templates)
    parts = core.extra["parts"]
    return [prims.cap_array(g, bits=4, templates=templates), array,
            prims.guard_ring(pair, kind="ptap"), prims.guard_ring(tail, kind="ptap"),
            prims.guard_ring(source, kind="ntap"),
            prims.tg_switch(g, templates=templates), prims.tg_switch(g, width=70, fingers=7, templates=templates),
            prims.guard_ring(prims.res_pair(g, templates=templates), kind="ptap"),
            parts["comparator"], parts["cdac"], core]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.build")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    g = tech.grids("sg13g2")
    for cell in cells(g, args.folder / "templates"):
        views = cell.write(args.folder)
        print(f"{cell.name}: {views.get('gds', views['spice'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
