#!/usr/bin/env python3
"""Wiring capacitance in fF of chosen nets of a netlist Magic extracted: total, to the side's top plate, to VSS."""

import argparse
import re
import sys
from pathlib import Path

from rusca.sizing import SizingError, si_value

BOTTOM_PLATE = re.compile(r"b([pn])(\d+|d)")
COLUMNS = ["net", "total_fF", "to_top_fF", "to_vss_fF"]


class WiringError(RuntimeError):
    pass


def farads(text):
    try:
        return si_value(text)
    except SizingError:
        raise ValueError(f"{text!r} is no number") from None


def statements(text):
    """(line number, tokens) of each statement, continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError(f"line {number} continues nothing")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def read(path):
    """Capacitors as (net, net, farads) and every net the netlist mentions, names in lower case."""
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise WiringError(f"can't read {path}: {error.strerror}") from None
    capacitors, mentioned, subcircuit = [], set(), False
    for number, tokens in statements(text):
        kind = tokens[0].lower()
        if kind == ".subckt":
            subcircuit = True
            mentioned.update(token.lower() for token in tokens[2:] if "=" not in token)
        elif kind.startswith("c"):
            if len(tokens) != 4:
                raise WiringError(f"{path} line {number}: a capacitor has 4 fields, not {len(tokens)}")
            try:
                value = farads(tokens[3])
            except ValueError as error:
                raise WiringError(f"{path} line {number}: capacitance {error}") from None
            first, second = tokens[1].lower(), tokens[2].lower()
            capacitors.append((first, second, value))
            mentioned.update((first, second))
        elif not kind.startswith("."):
            # the last positional field of a device line is its model
            positional = [token for token in tokens[1:] if "=" not in token]
            mentioned.update(token.lower() for token in positional[:-1])
    if not subcircuit:
        raise WiringError(f"{path} has no .subckt")
    return capacitors, mentioned


def top_plate(net):
    """TOPP for a bottom plate of the P side, TOPN for one of the N side, None for any other net."""
    match = BOTTOM_PLATE.fullmatch(net)
    return f"top{match[1]}" if match else None


def wiring(path, nets):
    """(net, total, to top plate, to VSS) in fF of each net; to top plate is None for a net without one."""
    capacitors, mentioned = read(path)
    rows = []
    for name in nets:
        net = name.lower()
        if net not in mentioned:
            raise WiringError(f"no line of {path} mentions {name}")
        top = top_plate(net)
        total = to_top = to_vss = 0.0
        for first, second, value in capacitors:
            if net not in (first, second):
                continue
            other = second if first == net else first
            total += value
            if other == top:
                to_top += value
            if other == "vss":
                to_vss += value
        rows.append((name, total * 1e15, to_top * 1e15 if top else None, to_vss * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", help="net names, matched without regard to case")
    parser.add_argument("--csv", action="store_true", help="print CSV with a header line")
    args = parser.parse_args(argv)

    try:
        rows = wiring(args.netlist, args.nets)
    except WiringError as error:
        sys.exit(str(error))
    table = [COLUMNS] + [[name, *("" if value is None else f"{value:.3f}" for value in figures)]
                         for name, *figures in rows]
    if args.csv:
        for row in table:
            print(",".join(row))
        return
    widths = [max(len(row[column]) for row in table) for column in range(len(COLUMNS))]
    for row in table:
        print("  ".join([row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]))


if __name__ == "__main__":
    main()
