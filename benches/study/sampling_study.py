#!/usr/bin/env python3
"""Sampling study of the CDAC: settle and hold on the schematic of each variant, at the seven corners.

Each variant is written as the cell "cdac" under OUT/NAME/spice, and `signoff sim --schematic` runs the
benches on it through the configuration's cdac_spice entry. Sizes are those of rusca.blocks.cdac.Sizes:

    .venv/bin/python benches/study/sampling_study.py --out build/study -j 7 \\
        tg_20:top_switch=tg,vcm_w_um=20 boosted_4:vcm_w_um=4,input_floors=2:1/8:2

Pairs of input_floors are written with "/" between them.
"""

import argparse
import csv
import re
import subprocess
import sys
from dataclasses import fields
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rusca import blocks, prims, tech  # noqa: E402
from rusca.blocks.cdac import Sizes  # noqa: E402

# figures of each bench that the table keeps, beside the rows' own
FIGURES = {"settle": ("error_fs_lsb", "error_mid_lsb", "error_lsb", "vmax_ratio"),
           "hold": ("drift_pos_lsb", "drift_neg_lsb", "drift_lsb", "vmax_ratio")}
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_variant(text):
    name, _, settings = text.partition(":")
    kinds = {item.name: item.type for item in fields(Sizes)}
    sizes = {}
    for setting in filter(None, settings.split(",")):
        key, _, value = setting.partition("=")
        if key not in kinds:
            raise SystemExit(f"{name}: Sizes has no {key!r}")
        sizes[key] = value.replace("/", " ") if kinds[key] is str else float(value)
    return name, sizes


def write_variant(name, sizes, out, templates):
    g = tech.grids("sg13g2")
    array = prims.cap_array(g, bits=10, templates=templates)
    blocks.cdac(g, array=array, **sizes).write(out / name)
    return out / name / "spice"


def run_logs(folder):
    """Figures of every run under a bench's folder, from the deck's log and its post script's: {corner: {name: value}}."""
    result = {}
    for run in sorted(path.parent for path in folder.glob("*/run.log")):
        values = {}
        for log in (run / "run.log", run / "post.log"):
            text = log.read_text(errors="replace") if log.exists() else ""
            for line in text.splitlines():
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
        result[run.name] = values
    return result


def study(name, sizes, args):
    spice = write_variant(name, sizes, args.out, args.templates)
    runs = args.out / name / "signoff"
    command = ["signoff", "sim", "signoff/sar_core.toml", *args.benches, "--schematic", "-D",
               f"cdac_spice={spice.resolve()}", "--out", str(runs.resolve()), "-j", str(args.jobs)]
    if args.corner:
        command += ["--corner", args.corner]
    print(f"{name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (args.out / name / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise SystemExit(f"{name}: signoff sim exited with {result.returncode}, see {args.out / name / 'sim.log'}")

    rows = []
    for bench in args.benches:
        for corner, values in run_logs(runs / "spec" / bench).items():
            missing = [figure for figure in FIGURES[bench] if figure not in values]
            if missing:
                raise SystemExit(f"{name}: {bench} at {corner} printed no {', '.join(missing)}")
            rows += [{"variant": name, "bench": bench, "corner": corner, "figure": figure, "value": values[figure]}
                     for figure in FIGURES[bench]]
    return rows


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf", "fs")


def tables(path):
    """reStructuredText tables of a study.csv: each variant's figure at every corner, one table a figure,
    drifts as magnitudes."""
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    values = {(row["variant"], row["bench"], row["figure"], row["corner"]): float(row["value"]) for row in rows}
    variants = list(dict.fromkeys(row["variant"] for row in rows))
    lines = []
    for bench, figure in (("settle", "error_lsb"), ("hold", "drift_lsb"), ("settle", "vmax_ratio"),
                          ("hold", "vmax_ratio")):
        lines += ["", f".. csv-table:: {bench}.{figure}", f"   :header: variant, {', '.join(CORNERS)}", ""]
        for variant in variants:
            found = [values.get((variant, bench, figure, corner)) for corner in CORNERS]
            if any(value is not None for value in found):
                cells = ["not run" if value is None else f"{abs(value):.3g}" for value in found]
                lines.append(f"   {variant}, {', '.join(cells)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("variants", nargs="*", help="NAME:size=value,... (sizes of rusca.blocks.cdac.Sizes)")
    parser.add_argument("--table", action="store_true", help="print OUT/study.csv as reStructuredText tables")
    parser.add_argument("--out", type=Path, default=Path("build/study"))
    parser.add_argument("--templates", type=Path, default=Path("build/templates"))
    parser.add_argument("--benches", nargs="+", default=["settle", "hold"], choices=sorted(FIGURES))
    parser.add_argument("--corner", help="corners with commas between them; default every corner")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    if args.table:
        print(tables(args.out / "study.csv"), end="")
        return 0
    if not args.variants:
        parser.error("give at least one variant, or --table")

    rows = []
    for text in args.variants:
        rows += study(*parse_variant(text), args)

    table = args.out / "study.csv"
    known = []
    if table.exists():
        names = {row["variant"] for row in rows}
        with table.open() as handle:
            known = [row for row in csv.DictReader(handle) if row["variant"] not in names]
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["variant", "bench", "corner", "figure", "value"])
        writer.writeheader()
        writer.writerows(known + rows)

    for row in rows:
        if row["figure"] in ("error_lsb", "drift_lsb", "vmax_ratio"):
            print(f"{row['variant']:>14} {row['bench']:>6} {row['corner']:>8} {row['figure']:>10} {row['value']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
