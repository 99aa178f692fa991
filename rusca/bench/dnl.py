"""The dnl bench: weights of the sample's extracted CDAC, the SAR loop over a ramp, worst DNL and INL.

    python -m rusca.bench.dnl [--netlist F] [--header F] [--seed N] [--vdd V] [--out DIR]

Each option defaults to the variable that signoff sets ($SIGNOFF_NETLIST, _HEADER, _SEED, _VDD, _DIR).
The loop runs with VREFP at VDD and VREFN at VSS, as the benches drive the core. It writes the weights
and the DNL and INL of every code to DIR.
"""

import argparse
import os
import sys
from pathlib import Path

from .sar_loop import LoopError, linearity
from .weights import TOPS, WeightsError, group_names, weights

STEPS = 64


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WeightsError(f"{what} {text!r} is not a number") from None
    if not value > 0:
        raise WeightsError(f"{what} {value} is not above 0")
    return value


def report(result, found):
    """Weights table and the MSB's systematic error against the rest, in LSB."""
    lines = ["side,group,units,unit_fF,wiring_fF,weight_fF"]
    for side in TOPS:
        for group in group_names(result.bits):
            total = result.groups[(side, group)]
            units = result.unit_farads.get((side, group), 0.0)
            lines.append(f"{side},{group},{result.units.get((side, group), 0)},{units * 1e15:.4f},"
                         f"{(total - units) * 1e15:.4f},{total * 1e15:.4f}")
    for side in TOPS:
        lines.append(f"# {side} top plate to fixed nets {result.fixed[side] * 1e15:.3f} fF, "
                     f"to the other top plate {result.between * 1e15:.4f} fF")
    for side in TOPS:
        msb = result.groups[(side, f"B{result.bits - 1}")]
        rest = sum(result.groups[(side, group)] for group in group_names(result.bits)[1:])
        unit = (msb + rest) / 2**result.bits
        lines.append(f"# {side} MSB minus the rest {(msb - rest) / unit:+.4f} LSB of its own side")
    code, value = found.worst_dnl()
    lines.append(f"# worst DNL {value:+.4f} LSB at code {code}")
    code, value = found.worst_inl()
    lines.append(f"# worst INL {value:+.4f} LSB at code {code}")
    return "\n".join(lines) + "\n"


def codes_table(found):
    lines = ["code,edge_V,dnl_lsb,inl_lsb"]
    for code in range(1, len(found.edges)):
        lines.append(f"{code},{found.edges[code]:.9f},{found.dnl[code]:.5f},{found.inl[code]:.5f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.bench.dnl")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--bits", type=int, default=10)
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "seed", "vdd", "out"):
        if getattr(args, name) is None:
            print(f"dnl: no {name} given and its SIGNOFF_ variable is not set", file=sys.stderr)
            return 2

    try:
        vdd = _number(args.vdd, "VDD")
        result = weights(args.netlist, args.header, args.seed, args.bits)
        found = linearity(result, vrefp=vdd, vrefn=0.0, steps=STEPS)
        out = Path(args.out)
        (out / "weights.csv").write_text(report(result, found))
        (out / "codes.csv").write_text(codes_table(found))
    except (WeightsError, LoopError, OSError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    dnl_code, dnl = found.worst_dnl()
    inl_code, inl = found.worst_inl()
    print(f"worst DNL at code {dnl_code}, worst INL at code {inl_code}")
    print(f"dnl_lsb = {abs(dnl):.4f}")
    print(f"inl_lsb = {abs(inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
