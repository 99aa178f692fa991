#!/usr/bin/env python3
"""Hand estimate of the comparator's offset sigma from the kit's mismatch cards, for one input-pair size.

The offset is the root sum square of three parts, each a difference of two sides:
- the input pair: threshold, mobility, length and width terms of sg13_lv_nmos, as benches/study/offset_hand.py
  takes them for the pair primitive, at 50 uA a side with the gate at 0.6 V and the drain at 0.9 V;
- the rppd loads: (dR / R) x Id / gm, with the 0.524 % difference that res_hand.py gives for the loads;
- the latch: the threshold differences of its NMOS input pair, its NMOS cross-coupled pair and its PMOS
  cross-coupled pair, each counted at full weight, over the preamplifier's gain gm x (R || ro). Full weight is
  an upper estimate: during regeneration the cross-coupled devices carry only part of the current.

    python3 benches/study/comp_offset_hand.py --fingers 4 --width 4 --length 0.26
"""

import argparse
import math
import re
import sys
from pathlib import Path

from run_deck import KIT, ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rusca.blocks.comparator import Sizes  # noqa: E402

# difference of the two load resistors, from res_hand.py (Transmission gate and load resistors, Load resistors)
LOAD_DIFFERENCE = 0.00524
SIDE_CURRENT = 50e-6


def mismatch_card(kind):
    text = (KIT / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    card = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)", text)
        if match is None:
            raise SystemExit(f"no sg13g2_lv_{kind}_{key}_mm in the kit's mismatch card")
        card[key] = float(match.group(1))
    return card


def operating_point(fingers, width, length, load, folder):
    """gm/Id, dId/Id per m of L and of W, and the gain gm x (load || ro) of one side at 50 uA."""
    device = f"w={width}u l={length}u ng=1 m={fingers}"
    deck = f"""pair side at tt
.lib cornerMOSlv.lib mos_tt
vg g 0 0.6
vd d 0 0.9
xa d g s 0 sg13_lv_nmos {device}
xl d g s 0 sg13_lv_nmos w={width}u l={length + 0.002}u ng=1 m={fingers}
xw d g s 0 sg13_lv_nmos w={width + 0.004}u l={length}u ng=1 m={fingers}
it s 0 {3 * SIDE_CURRENT}
.control
op
let id = @n.xa.nsg13_lv_nmos[ids]
let gmid = @n.xa.nsg13_lv_nmos[gm] / id
let gain = @n.xa.nsg13_lv_nmos[gm] / (1 / {load} + @n.xa.nsg13_lv_nmos[gds])
let per_l = (@n.xl.nsg13_lv_nmos[ids] / id - 1) / 2e-9
let per_w = (@n.xw.nsg13_lv_nmos[ids] / id - 1) / 4e-9
echo "R $&id $&gmid $&gain $&per_l $&per_w"
.endc
.end
"""
    work = Path(folder) / f"comp_offset_hand_{fingers}x{width}x{length}"
    result = ngspice(work, deck)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("R ")]
    if result.returncode != 0 or len(rows) != 1:
        raise SystemExit(f"operating point failed, see {work / 'run.log'}")
    return [float(value) for value in rows[0]]


def pair_difference(coefficient, fingers, width, length):
    """Sigma of a difference of two sides of `fingers` devices, each drawing coefficient / sqrt(W L)."""
    return coefficient / math.sqrt(width * length) * math.sqrt(2 / fingers)


def estimate(fingers, width, length, folder, sizes=Sizes()):
    nmos, pmos = mismatch_card("nmos"), mismatch_card("pmos")
    current, gm_over_id, gain, per_length, per_width = operating_point(fingers, width, length, sizes.load_ohm, folder)
    spread = math.sqrt(2 / fingers)
    area = width * length
    terms = {
        "threshold": 1e3 * nmos["delvto"] / math.sqrt(area) * spread,
        "mobility": 1e3 * nmos["factuo"] / math.sqrt(area) * spread / gm_over_id,
        "length": 1e3 * abs(per_length) * nmos["dl"] * spread / gm_over_id,
        "width": 1e3 * abs(per_width) * nmos["dw"] * spread / gm_over_id,
    }
    pair = math.sqrt(sum(value**2 for value in terms.values()))
    load = 1e3 * LOAD_DIFFERENCE / gm_over_id
    latch_w, latch_l = sizes.latch_w_um, sizes.latch_l_um
    latch_terms = {
        "latch input": 1e3 * pair_difference(nmos["delvto"], sizes.latch_input, latch_w, latch_l),
        "latch NMOS cross": 1e3 * pair_difference(nmos["delvto"], sizes.latch_cross_n, latch_w, latch_l),
        "latch PMOS cross": 1e3 * pair_difference(pmos["delvto"], sizes.latch_cross_p, latch_w, latch_l),
    }
    latch_at_latch = math.sqrt(sum(value**2 for value in latch_terms.values()))
    latch = latch_at_latch / gain
    total = math.sqrt(pair**2 + load**2 + latch**2)
    return dict(current=current, gm_over_id=gm_over_id, gain=gain, terms=terms, pair=pair, load=load,
                latch_terms=latch_terms, latch_at_latch=latch_at_latch, latch=latch, total=total)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--fingers", type=int, default=4)
    parser.add_argument("--width", type=float, default=4.0, help="finger width, um")
    parser.add_argument("--length", type=float, default=0.26, help="um")
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    result = estimate(args.fingers, args.width, args.length, args.folder)
    print(f"pair {args.fingers} x {args.width} um / {args.length} um a side: {result['current'] * 1e6:.1f} uA, "
          f"gm/Id {result['gm_over_id']:.2f} /V, gain gm x (R || ro) {result['gain']:.2f}")
    print("pair: " + ", ".join(f"{name} {value:.3f} mV" for name, value in result["terms"].items())
          + f"; together {result['pair']:.2f} mV")
    print(f"loads: {result['load']:.2f} mV")
    print("latch, at the latch: " + ", ".join(f"{name} {value:.2f} mV" for name, value in result["latch_terms"].items())
          + f"; together {result['latch_at_latch']:.2f} mV, over the gain {result['latch']:.2f} mV")
    print(f"offset sigma {result['total']:.2f} mV")


if __name__ == "__main__":
    main()
