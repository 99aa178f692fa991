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
import sys
from pathlib import Path

from offset_hand import mismatch_card, operating_point, pair_terms

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rusca.blocks.comparator import Sizes  # noqa: E402

# difference of the two load resistors, from res_hand.py (Transmission gate and load resistors, Load resistors)
LOAD_DIFFERENCE = 0.00524


def pair_difference(coefficient, fingers, width, length):
    """Sigma of a difference of two sides of `fingers` devices, each drawing coefficient / sqrt(W L)."""
    return coefficient / math.sqrt(width * length) * math.sqrt(2 / fingers)


def estimate(fingers, width, length, folder, sizes=Sizes()):
    nmos, pmos = mismatch_card("nmos"), mismatch_card("pmos")
    current, gm_over_id, gds_over_id, per_length, per_width = operating_point(folder, fingers, width, length)
    # the preamplifier's gain gm x (R || ro)
    gain = gm_over_id / (1 / (sizes.load_ohm * current) + gds_over_id)
    terms = pair_terms(nmos, fingers, width, length, gm_over_id, per_length, per_width)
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
