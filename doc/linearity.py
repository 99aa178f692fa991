"""Linearity figures of the CDAC notes from the dnl bench's run folders.

    .venv/bin/python doc/linearity.py build/signoff/sar_core/spec doc/cdac_linearity.png

Reads values.csv (the worst |DNL| and |INL| of each set) and each sample's codes.csv, cells.spice and
header.spice under dnl/, draws the histograms, and prints the spread at the carries beside the hand
estimate and the nominal weights' systematic error.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rusca.bench import sar_loop, weights  # noqa: E402

LIMITS = {"dnl": 0.8, "inl": 1.0}
CARRIES = (255, 511, 767)
DPI = 200


class LinearityError(ValueError):
    pass


def read_values(path):
    """Worst |DNL| and |INL| of each sample: {"dnl": {sample: value}, "inl": {...}}."""
    try:
        rows = list(csv.DictReader(Path(path).read_text().splitlines()))
    except (OSError, UnicodeDecodeError) as error:
        raise LinearityError(f"cannot read {path}: {error}") from None
    found = {row: {} for row in LIMITS}
    for line in rows:
        if line.get("row") not in LIMITS:
            continue
        where = (line.get("where") or "").split()
        if len(where) != 3 or where[0] != "tt" or where[1] != "sample" or not re.fullmatch(r"[0-9]+", where[2], re.ASCII):
            raise LinearityError(f"{path}: cannot read the place {line.get('where')!r}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise LinearityError(f"{path}: {line.get('row')} at {line.get('where')} is not a number")
        found[line["row"]][int(where[2])] = value
    for row, values in found.items():
        if not values:
            raise LinearityError(f"{path} has no {row} values")
    if set(found["dnl"]) != set(found["inl"]):
        raise LinearityError(f"{path}: the dnl and inl rows name different samples")
    return found


def read_codes(path):
    """DNL of every code of one sample's codes.csv, by code."""
    try:
        rows = list(csv.DictReader(Path(path).read_text().splitlines()))
    except (OSError, UnicodeDecodeError) as error:
        raise LinearityError(f"cannot read {path}: {error}") from None
    try:
        found = {int(row["code"]): float(row["dnl_lsb"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise LinearityError(f"{path} is not a codes table") from None
    return found


def carries(folder, samples):
    """DNL at each carry code over the samples: {code: [values]}."""
    found = {code: [] for code in CARRIES}
    for sample in sorted(samples):
        codes = read_codes(Path(folder) / f"tt_sample_{sample}" / "codes.csv")
        for code in CARRIES:
            if code not in codes or not math.isfinite(codes[code]):
                raise LinearityError(f"sample {sample} has no DNL at code {code}")
            found[code].append(codes[code])
    return found


def nominal(sample_folder):
    """Netlist, model, weights without mismatch and their linearity, from one sample's own files."""
    try:
        text = (sample_folder / "cells.spice").read_text()
    except OSError as error:
        raise LinearityError(f"cannot read {sample_folder / 'cells.spice'}: {error}") from None
    netlist = weights.read_netlist(text)
    model = weights.read_model(sample_folder / "header.spice")
    result = weights.solve(netlist, model)
    return netlist, model, result, sar_loop.linearity(result)


def hand_sigma(netlist, model, result, bits=10):
    """DNL sigma at the MSB carry: a side's unit sigma times sqrt(2**bits - 1), over sqrt(2) for two sides.

    The kit varies the MIM alone, so the wiring onto the top plate dilutes the unit's sigma.
    """
    sizes = {(unit.width_um, unit.length_um) for unit in netlist.units if weights.TOPS["P"] in (unit.plus, unit.minus)}
    if len(sizes) != 1 or model.sigma_area_pct is None:
        raise LinearityError("the hand estimate needs one unit size and the kit's mismatch card")
    groups = weights.group_names(bits)
    mim = sum(result.unit_farads[("P", group)] for group in groups)
    total = sum(result.groups[("P", group)] for group in groups)
    return model.sigma(*sizes.pop()) * mim / total * math.sqrt((2**bits - 1) / 2)


def draw(values, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8))
    for axis, row, title in ((axes[0], "dnl", "worst |DNL| of a set"), (axes[1], "inl", "worst |INL| of a set")):
        data = list(values[row].values())
        bins = np.arange(0, max(max(data), LIMITS[row]) + 1 / 32, 1 / 32)
        axis.hist(data, bins=bins, color="#1f77b4", edgecolor="white")
        axis.axvline(LIMITS[row], color="#d62728", linestyle="--", linewidth=1)
        axis.text(LIMITS[row], axis.get_ylim()[1] * 0.95, " limit", color="#d62728", fontsize=8, va="top")
        axis.set_xlabel(f"{title} (LSB)")
        axis.set_ylabel("sets")
    figure.suptitle(f"{len(values['dnl'])} mismatch sets of the extracted cdac", fontsize=9)
    figure.tight_layout()
    try:
        figure.savefig(output, dpi=DPI)
    except OSError as error:
        raise LinearityError(f"cannot write {output}: {error}") from None
    finally:
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/linearity.py")
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off or sim run")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        values = read_values(args.spec / "values.csv")
        spread = carries(args.spec / "dnl", values["dnl"])
        first = args.spec / "dnl" / f"tt_sample_{min(values['dnl'])}"
        netlist, model, result, found = nominal(first)
        estimate = hand_sigma(netlist, model, result)
        draw(values, args.output)
    except (LinearityError, weights.WeightsError, sar_loop.LoopError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for row in LIMITS:
        data = np.array(list(values[row].values()))
        print(f"{row}: {len(data)} sets, worst {data.max():.4f} LSB, mean {data.mean():.4f} LSB")
    for code, data in spread.items():
        print(f"DNL at code {code}: mean {np.mean(data):+.4f} LSB, sigma {np.std(data, ddof=1):.4f} LSB")
    print(f"hand estimate of the sigma at code 511: {estimate:.4f} LSB")
    for side in weights.TOPS:
        msb = result.groups[(side, "B9")]
        rest = sum(result.groups[(side, group)] for group in weights.group_names(10)[1:])
        print(f"nominal {side} side: MSB minus the rest {(msb - rest) / ((msb + rest) / 1024):+.4f} LSB")
    code, value = found.worst_dnl()
    print(f"nominal worst DNL {value:+.4f} LSB at code {code}")
    code, value = found.worst_inl()
    print(f"nominal worst INL {value:+.4f} LSB at code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
