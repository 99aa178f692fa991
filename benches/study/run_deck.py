#!/usr/bin/env python3
"""Run a bench deck with plain ngspice at the project's corners or over mismatch samples."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_hot": ("ss", 1.08, 125),
    "ss_cold": ("ss", 1.08, -40),
    "ff_cold": ("ff", 1.32, -40),
    "ff_hot": ("ff", 1.32, 125),
    "sf": ("sf", 1.2, 27),
    "fs": ("fs", 1.2, 27),
}

# cornerRES.lib section of each corner, as the primitives' limits give them
RESISTORS = {
    "tt": "typ",
    "ss_hot": "wcs",
    "ss_cold": "wcs",
    "ff_cold": "bcs",
    "ff_hot": "bcs",
    "sf": "typ",
    "fs": "typ",
}

# meas of a max or min adds where it was found ("at=", "with=")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|with)=\s*[-+0-9.eE]+)?\s*$")


def environment():
    return dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")


def wrap(deck, cells, corner, seed, mismatch=None):
    """The deck with the corner's models; a seed alone turns mismatch on unless mismatch is False."""
    process, vdd, temp = CORNERS[corner]
    mismatch = seed is not None if mismatch is None else mismatch
    suffix = "_mismatch" if mismatch else ""
    title, *body = Path(deck).read_text().splitlines()
    head = [
        title,
        f".param vdd={vdd}",
        f".temp {temp}",
        f".lib cornerMOSlv.lib mos_{process}{suffix}",
        f".lib cornerRES.lib res_{RESISTORS[corner]}{suffix}",
    ]
    head += [f".include {Path(netlist).resolve()}" for netlist in cells]
    if seed is not None:
        head.append(f".option seed={seed}")
    return "\n".join(head + body) + "\n"


def ngspice(work, text):
    """Runs a deck in its own folder with the kit's .spiceinit and one thread; the log is kept there."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n")
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=environment())
    (work / "run.log").write_text(result.stdout + result.stderr)
    return result


def run(deck, cells, corner, seed, folder, mismatch=None):
    name = corner if seed is None else f"{corner}_seed{seed}"
    work = Path(folder) / Path(deck).stem / name
    result = ngspice(work, wrap(deck, cells, corner, seed, mismatch))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = re.search(r"(?im)^\s*error\b|^\s*meas\b.*\bfailed", result.stdout + result.stderr)
    if result.returncode != 0 or not figures or failed:
        raise RuntimeError(f"{deck} at {name} failed, see {work / 'run.log'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("cells", nargs="+", help="SPICE files with the cells' subcircuits")
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples instead of corners")
    parser.add_argument("--sample-corner", default="tt")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--set", type=int, default=0, help="also give the sigma of each disjoint set of this many samples")
    parser.add_argument("--seed", type=int, help="a seed for the corners' runs (trrandom), without mismatch")
    parser.add_argument("--jobs", type=int, default=7)
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found")
    if args.samples:
        jobs = [(args.sample_corner, args.first_seed + k) for k in range(args.samples)]
    else:
        jobs = [(corner, args.seed) for corner in args.corners.split(",")]

    mismatch = bool(args.samples)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(args.deck, args.cells, *job, args.folder, mismatch), jobs))

    for (corner, seed), figures in zip(jobs, results):
        label = corner if seed is None else f"{corner} seed {seed}"
        print(label, " ".join(f"{name} = {value:.4g}" for name, value in figures.items()))

    if args.samples:
        for name in results[0]:
            values = [figures[name] for figures in results]
            print(f"{name}: mean {statistics.mean(values):.4g}, sigma {statistics.stdev(values):.4g}, "
                  f"min {min(values):.4g}, max {max(values):.4g} over {len(values)} samples")
            if args.set > 1:
                sets = [values[start:start + args.set] for start in range(0, len(values) - args.set + 1, args.set)]
                sigmas = [statistics.stdev(chunk) for chunk in sets]
                print(f"{name}: sigma of {len(sets)} disjoint sets of {args.set} from {min(sigmas):.4g} "
                      f"to {max(sigmas):.4g}")


if __name__ == "__main__":
    main()
