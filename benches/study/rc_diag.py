"""Where the settle error of the RC-extracted core comes from: the mid-scale step again, with the wiring
resistors of chosen nets set to 1 mOhm.

Takes the run folder that `signoff sim benches/study/core_rc.toml settle --corner ss_cold` left (its
run.sp and cells.spice), and writes a copy of it under FOLDER/NAME in which the bench's feed resistors are
zero, only the mid-scale step runs, and every resistor whose two nodes belong to the named nets is 1 mOhm.
Runs ngspice there on one thread with the kit's .spiceinit and prints the step's error in LSB:

    .venv/bin/python benches/study/rc_diag.py RUN build/rcdiag topp,topn

Nets are matched by the part of a node name before "__", without regard to case; a net given as b*
takes every bottom-plate net. With no nets the copy runs as it is, the reference.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BOTTOM = re.compile(r"b[pn](\d+|d)")
ERROR = re.compile(r"^error_mid_lsb = (\S+)$", re.MULTILINE)


class DiagError(RuntimeError):
    pass


def picked(node, nets):
    net = node.split("__")[0].lower()
    return net in nets or ("b*" in nets and BOTTOM.fullmatch(net) is not None)


def shorted(cells, nets):
    """The netlist with the resistors inside the nets set to 1 mOhm, and how many there were."""
    lines, count = [], 0
    for line in cells.splitlines():
        fields = line.split()
        if nets and line[:1] in "Rr" and len(fields) == 4 and picked(fields[1], nets) and picked(fields[2], nets):
            fields[3] = "1e-3"
            line, count = " ".join(fields), count + 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def mid_only(deck):
    """The settle deck with its feed resistors at zero and the mid-scale step alone."""
    deck, feeds = re.subn(r"^\.param (rfeed_\w+) = [0-9.]+$", r".param \1 = 0", deck, flags=re.MULTILINE)
    edits = [("set steps = ( 1 0 )", "set steps = ( 0 )"), ("set names = ( fs mid )", "set names = ( mid )"),
             ("if $#found eq 2", "if $#found eq 1"), ("let second = $found[2]", "let second = $found[1]")]
    for old, new in edits:
        if old not in deck:
            raise DiagError(f"the deck has no line {old!r}")
        deck = deck.replace(old, new)
    if not feeds:
        raise DiagError("the deck has no feed resistors")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="the settle run folder of the RC study")
    parser.add_argument("folder", type=Path)
    parser.add_argument("nets", nargs="?", default="", help="comma-separated net names")
    args = parser.parse_args(argv)
    nets = {net.strip().lower() for net in args.nets.split(",") if net.strip()}
    try:
        deck = mid_only((args.run / "run.sp").read_text())
        cells, count = shorted((args.run / "cells.spice").read_text(), nets)
    except OSError as error:
        sys.exit(f"rc_diag: {error}")
    except DiagError as error:
        sys.exit(f"rc_diag: {error}")
    if nets and not count:
        sys.exit(f"rc_diag: no resistor lies inside {', '.join(sorted(nets))}")
    where = args.folder / ("_".join(sorted(nets)).replace("*", "") or "reference")
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck)
    (where / "cells.spice").write_text(cells)
    (where / ".spiceinit").write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=environment, capture_output=True, text=True)
    (where / "run.log").write_text(done.stdout + done.stderr)
    found = ERROR.findall(done.stdout)
    if done.returncode or not found:
        sys.exit(f"rc_diag: ngspice gave no error_mid_lsb in {where / 'run.log'}")
    print(f"{args.nets or 'reference'}: {count} resistors at 1 mOhm, error_mid_lsb = {found[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
