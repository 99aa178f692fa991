#!/usr/bin/env python3
"""Input-pair study of the comparator: each size built as the cell "comparator" in a separate checkout,
signed off there with `signoff run signoff/sar_core.toml --only drc,lvs,spec`, extracted, and measured
for the capacitance that each input adds to its top plate (comp_cin.sp); the hand estimate of the offset
(comp_offset_hand.py) beside it.

The checkout's build folder is overwritten, so give it one of its own (git worktree add):

    python3 benches/study/pair_study.py --work /work/study --out /tmp/pair_study 2x4x0.26 4x4x0.26 8x4x0.52
"""

import argparse
import csv
import json
import shutil
import subprocess
import sys
from pathlib import Path

from comp_offset_hand import estimate
from run_deck import run

HERE = Path(__file__).resolve().parent

BUILD = """
from rusca import blocks, tech
g = tech.grids("sg13g2")
cell = blocks.comparator(g, name="comparator", templates="build/templates", pair_fingers={fingers},
                         pair_w_um={width}, pair_l_um={length})
cell.write("build")
"""


def area_um2(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def study(size, work, out, folder):
    fingers, width, length = size
    tag = f"{fingers}x{width:g}x{length:g}"
    target = out / tag
    target.mkdir(parents=True, exist_ok=True)
    log = (target / "steps.log").open("w")

    def step(command):
        print(f"{tag}: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
        return result.returncode

    if step([".venv/bin/python", "-c", BUILD.format(fingers=fingers, width=width, length=length)]) != 0:
        raise SystemExit(f"{tag}: build failed, see {target / 'steps.log'}")
    step(["signoff", "run", "signoff/sar_core.toml", "--only", "drc,lvs,spec"])
    report = work / "build/signoff/sar_core"
    for name in ("report.json", "spec/values.csv", "spec/table.md"):
        if (report / name).exists():
            shutil.copy(report / name, target / Path(name).name)
    if step(["signoff", "extract", "signoff/sar_core.toml", "comparator"]) != 0:
        raise SystemExit(f"{tag}: extraction failed, see {target / 'steps.log'}")
    extracted = target / "comparator.spice"
    shutil.copy(work / "build/extracted/comparator.spice", extracted)

    checks = json.loads((target / "report.json").read_text())["checks"]
    values = {}
    with (target / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    cin = run(str(HERE / "comp_cin.sp"), [str(extracted)], "tt", None, folder)["cin_fF"]
    hand = estimate(fingers, width, length, folder)
    width_um, height_um = area_um2(work / "build/gds/comparator.gds")

    def worst(row, pick):
        return pick(values[row], key=lambda item: item[1]) if row in values else ("-", float("nan"))

    summary = dict(
        size=tag, area_side_um2=fingers * width * length, drc=checks["drc"]["status"], lvs=checks["lvs"]["status"],
        cell_um=f"{width_um:.2f} x {height_um:.2f}", cin_fF=cin,
        noise_uV=worst("noise", max), tdec_ns=worst("decision_time", max), noise_check=worst("noise_check", max),
        offset_mV=worst("offset", max), hand_mV=hand["total"], hand_pair_mV=hand["pair"], hand_latch_mV=hand["latch"],
        gain_hand=hand["gain"])
    (target / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sizes", nargs="+", help="FINGERSxWIDTHxLENGTH of a side, um")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("/tmp/pair_study"))
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    sizes = []
    for text in args.sizes:
        fingers, width, length = text.split("x")
        sizes.append((int(fingers), float(width), float(length)))
    rows = [study(size, args.work.resolve(), args.out.resolve(), args.folder) for size in sizes]
    for row in rows:
        print(json.dumps(row))


if __name__ == "__main__":
    sys.exit(main())
