"""Writes the views of every cell under a build folder: python -m rusca.build build."""

import argparse
import sys
from pathlib import Path

from . import prims, tech


def cells(g, templates):
    return [prims.cap_array(g, bits=4, templates=templates), prims.cap_array(g, bits=10, templates=templates)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.build")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    g = tech.grids("sg13g2")
    for cell in cells(g, args.folder / "templates"):
        views = cell.write(args.folder)
        print(f"{cell.name}: {views['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
