#!/usr/bin/env python3
"""Hand estimate of an rppd pair's value over the corners and its mismatch sigma, from the kit's model card."""

import argparse
import math
import re

from run_deck import CORNERS, KIT, RESISTORS

MODELS = KIT / "libs.tech/ngspice/models"
TARGET_OHM = 6000.0
NOMINAL_C = 27.0


def number(text, name):
    match = re.search(rf"^\+?\s*\.?(?:param\s+)?{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if match is None:
        raise SystemExit(f"no {name} in the kit's rppd card")
    return float(match.group(1))


def card():
    text = (MODELS / "resistors_mod_mismatch.lib").read_text()
    start = text.index(".subckt rppd")
    rppd = text[start:text.index(".ends rppd", start)]
    values = {name: number(rppd, name) for name in
              ("rzspec", "xw", "tc1", "tc2", "tc1rc", "dfinf", "dp", "smm_rsh", "smm_w", "smm_l")}
    widen = re.search(r"weff=w\+([0-9.eE+-]+)", rppd)
    if widen is None:
        raise SystemExit("no weff in the kit's rppd card")
    values["widen_um"] = float(widen.group(1)) * 1e6

    corners = (MODELS / "cornerRES.lib").read_text()
    values["rsh"] = {}
    for section in set(RESISTORS.values()):
        block = re.search(rf"\.LIB res_{section}\n(.*?)\.ENDL", corners, re.DOTALL)
        if block is None:
            raise SystemExit(f"no res_{section} in cornerRES.lib")
        values["rsh"][section] = number(block.group(1), "rsh_rppd")
    return values


def segment(values, width_um, length_um, section, temp):
    # The instance gets w + 0.006 um, and the model adds xw again for the current path.
    drawn_w = width_um + values["widen_um"]
    body = values["rsh"][section] * length_um / (drawn_w + values["xw"])
    body *= 1 - values["dfinf"] * math.sqrt(values["dp"])
    contact = values["rzspec"] / (width_um * 1e-6)
    delta = temp - NOMINAL_C
    body *= 1 + values["tc1"] * delta + values["tc2"] * delta ** 2
    contacts = 2 * contact * (1 + values["tc1rc"] * delta)

    # r3_cmc with sw_mman: rsh, w and l each move by their own draw, scaled on the instance's w and l
    sigma_rsh = 0.01 * values["smm_rsh"] / math.sqrt(length_um * drawn_w)
    sigma_w = values["smm_w"] / math.sqrt(length_um) / (drawn_w + values["xw"])
    sigma_l = values["smm_l"] / math.sqrt(drawn_w) / length_um
    return body, contacts, math.sqrt(sigma_rsh ** 2 + sigma_w ** 2 + sigma_l ** 2)


def resistor(values, width_um, length_um, segments, section, temp):
    body, contacts, sigma = segment(values, width_um, length_um / segments, section, temp)
    value = segments * (body + contacts)
    return value, math.sqrt(segments) * body * sigma / value


def length_for(values, width_um, segments):
    low, high = 1.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        if resistor(values, width_um, middle, segments, "typ", NOMINAL_C)[0] < TARGET_OHM:
            low = middle
        else:
            high = middle
    return round(low, 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--widths", default="1,2", help="resistor widths in um")
    parser.add_argument("--segments", type=int, default=1, help="straight segments in series a resistor")
    parser.add_argument("--length", type=float, help="total length in um, else the length for 6 kOhm at tt")
    args = parser.parse_args()

    values = card()
    for width in (float(text) for text in args.widths.split(",")):
        length = args.length or length_for(values, width, args.segments)
        print(f"w {width} um, {args.segments} segment(s), {length} um in all")
        for corner, (_, _, temp) in CORNERS.items():
            value, _ = resistor(values, width, length, args.segments, RESISTORS[corner], temp)
            print(f"  {corner:<8} res_{RESISTORS[corner]:<4} {temp:>5} C  {value:8.1f} Ohm")
        _, sigma = resistor(values, width, length, args.segments, "typ", NOMINAL_C)
        pair = 100 * math.sqrt(2) * sigma
        print(f"  sigma of one resistor {100 * sigma:.3f} %, of (R_A - R_B) / R_mean {pair:.3f} %")


if __name__ == "__main__":
    main()
