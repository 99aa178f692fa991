"""The trial_settling bench on a copy of an extracted core whose drivers and gating are resized in place.

Takes the run folder that `signoff sim signoff/sar_core.toml trial_settling --corner C` left (its run.sp
and cells.spice) and a variant, "group:ratio" pairs that scale every finger of a group's drivers (9:2
doubles B9's PMOS and NMOS on both sides, 3:7.6/3 scales B3's PMOS by 7.6 and its NMOS by 3, and d
stands for the dummy group), and optionally "g" pairs for the gating ahead of them (the
NAND, the NOR and the inverter of D, "g9:3"). The wiring stays as extracted, so this only ranks
variants; a chosen one is drawn and extracted again before it counts. Each bit runs as its own ngspice
on one thread, in FOLDER/NAME/bBIT, and the figures are printed a bit a line:

    .venv/bin/python benches/study/driver_widths.py RUN build/drivers double 9:2 8:2 7:2 6:2 --bits 8,5,2
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import run_deck

FIGURE = re.compile(r"^(error_b\d_lsb) = (\S+)$", re.MULTILINE)
WIDTH = re.compile(r"\b(w|ad|as)=([0-9.]+)(u|p)?\b")


class StudyError(RuntimeError):
    pass


def ratios(items):
    drivers, gating = {}, {}
    for item in items:
        try:
            group, ratio = item.split(":")
            target = gating if group.startswith("g") else drivers
            pmos, _, nmos = ratio.partition("/")
            group = group.lstrip("g")
            target[group if group == "d" else int(group)] = (float(pmos), float(nmos or pmos))
        except ValueError:
            raise StudyError(f"a change is 'group:ratio' or 'ggroup:ratio', not {item!r}") from None
    return drivers, gating


def role(fields):
    """('driver' or 'gating', group) of a transistor line of the extracted core, or None."""
    nets = [net.lower() for net in fields[1:5]]
    drain, gate, source = nets[0], nets[1], nets[2]
    driver = re.fullmatch(r"[uw][pn](\d)", gate)
    if driver and {drain, source} & {f"b{gate[1]}{driver[1]}"}:
        return "driver", int(driver[1])
    if gate in ("sb", "ss") and {drain, source} & {"bpd", "bnd"}:
        return "driver", "d"
    for net in (drain, source):
        found = re.fullmatch(r"(?:[uw][pn](\d)(?:_m)?|db(\d))", net)
        if found:
            return "gating", int(found[1] or found[2])
    return None


def scaled(line, ratio):
    def scale(match):
        return f"{match[1]}={float(match[2]) * ratio:.6g}{match[3] or ''}"
    return WIDTH.sub(scale, line)


def resized(cells, drivers, gating):
    lines, counts = [], {"driver": 0, "gating": 0}
    for line in cells.splitlines():
        fields = line.split()
        if line[:1] in "Xx" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            found = role(fields)
            if found:
                kind, group = found
                pair = (drivers if kind == "driver" else gating).get(group)
                if pair:
                    ratio = pair[0] if "pmos" in fields[5] else pair[1]
                    line, counts[kind] = scaled(line, ratio), counts[kind] + 1
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def one_bit(deck, bit):
    old = "set bits = ( 9 8 7 6 5 4 3 2 1 0 )"
    if old not in deck:
        raise StudyError(f"the deck has no line {old!r}")
    return deck.replace(old, f"set bits = ( {bit} )").replace("if $#found eq 10", "if $#found eq 1")


def run(work, deck, cells):
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells)
    result = run_deck.ngspice(work, deck)
    found = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1 or re.search(r"(?im)^\s*error\b", result.stdout):
        raise StudyError(f"the run in {work} failed")
    return float(found[0][1])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("name")
    parser.add_argument("changes", nargs="*")
    parser.add_argument("--bits", default="9,8,7,6,5,4,3,2,1,0")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    try:
        drivers, gating = ratios(args.changes)
        cells, counts = resized((args.run / "cells.spice").read_text(), drivers, gating)
        if drivers and not counts["driver"] or gating and not counts["gating"]:
            raise StudyError(f"no device was resized: {counts}")
        deck = (args.run / "run.sp").read_text()
        bits = [int(bit) for bit in args.bits.split(",")]
        with ThreadPoolExecutor(args.jobs) as pool:
            errors = list(pool.map(lambda bit: run(args.folder / args.name / f"b{bit}", one_bit(deck, bit), cells),
                                   bits))
    except (StudyError, OSError) as problem:
        sys.exit(str(problem))
    for bit, error in zip(bits, errors):
        print(f"{args.name} b{bit} {error:+.4f}")
    print(f"{args.name} worst {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    main()
