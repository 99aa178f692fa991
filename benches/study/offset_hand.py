#!/usr/bin/env python3
"""Hand estimate of the offset sigma of diff_pair_4f_ptap from the kit's mismatch card."""

import argparse
import math
import re
from pathlib import Path

from run_deck import KIT, ngspice

FINGERS = 4
WIDTH_UM = 4.0
LENGTH_UM = 0.26


def mismatch_card(kind="nmos"):
    text = (KIT / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    card = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)", text)
        if match is None:
            raise SystemExit(f"no sg13g2_lv_{kind}_{key}_mm in the kit's mismatch card")
        card[key] = float(match.group(1))
    return card


def operating_point(folder, fingers=FINGERS, width=WIDTH_UM, length=LENGTH_UM):
    """Id, gm/Id, gds/Id and dId/Id per m of L and of W of one side at 50 uA.

    The side has its gate at 0.6 V and its drain at 0.9 V, and two copies with a longer and a wider
    finger share its source, to read gm/Id and dId/dL, dId/dW.
    """
    device = f"w={width}u l={length}u ng=1 m={fingers}"
    deck = f"""pair side at tt
.lib cornerMOSlv.lib mos_tt
vg g 0 0.6
vd d 0 0.9
xa d g s 0 sg13_lv_nmos {device}
xl d g s 0 sg13_lv_nmos w={width}u l={length + 0.002}u ng=1 m={fingers}
xw d g s 0 sg13_lv_nmos w={width + 0.004}u l={length}u ng=1 m={fingers}
it s 0 150u
.control
op
let id = @n.xa.nsg13_lv_nmos[ids]
let gmid = @n.xa.nsg13_lv_nmos[gm] / id
let gdsid = @n.xa.nsg13_lv_nmos[gds] / id
let per_l = (@n.xl.nsg13_lv_nmos[ids] / id - 1) / 2e-9
let per_w = (@n.xw.nsg13_lv_nmos[ids] / id - 1) / 4e-9
echo "R $&id $&gmid $&gdsid $&per_l $&per_w"
.endc
.end
"""
    name = "offset_hand" if (fingers, width, length) == (FINGERS, WIDTH_UM, LENGTH_UM) else \
        f"offset_hand_{fingers}x{width}x{length}"
    work = Path(folder) / name
    result = ngspice(work, deck)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("R ")]
    if result.returncode != 0 or len(rows) != 1:
        raise SystemExit(f"operating point failed, see {work / 'run.log'}")
    return [float(value) for value in rows[0]]


def pair_terms(card, fingers, width, length, gm_over_id, per_length, per_width):
    """Threshold, mobility, length and width terms of a pair's offset sigma, in mV.

    Each finger draws its own deviations, so a side averages `fingers` of them, and the pair's
    offset is the difference of two sides.
    """
    area = width * length
    pair = math.sqrt(2 / fingers)
    return {
        "threshold": 1e3 * card["delvto"] / math.sqrt(area) * pair,
        "mobility": 1e3 * card["factuo"] / math.sqrt(area) * pair / gm_over_id,
        "length": 1e3 * abs(per_length) * card["dl"] * pair / gm_over_id,
        "width": 1e3 * abs(per_width) * card["dw"] * pair / gm_over_id,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    card = mismatch_card()
    current, gm_over_id, _, per_length, per_width = operating_point(args.folder)
    terms = pair_terms(card, FINGERS, WIDTH_UM, LENGTH_UM, gm_over_id, per_length, per_width)
    total = math.sqrt(sum(value**2 for value in terms.values()))

    print(f"side current {current * 1e6:.1f} uA, gm/Id {gm_over_id:.2f} /V, "
          f"dId/Id per um of L {per_length * 1e-6:.3f}, per um of W {per_width * 1e-6:.3f}")
    print(f"threshold {terms['threshold']:.3f} mV, mobility {terms['mobility']:.3f} mV, "
          f"length {terms['length']:.3f} mV, width {terms['width']:.3f} mV")
    print(f"offset sigma {total:.2f} mV")


if __name__ == "__main__":
    main()
