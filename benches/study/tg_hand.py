#!/usr/bin/env python3
"""Hand estimate of a transmission gate's on-resistance from each device alone, against the whole gate."""

import argparse
import re
from pathlib import Path

from run_deck import CORNERS, ngspice

GATES = {"unit": (1, 1, 0.13), "msb_w70": (70, 7, 0.13)}
DRAIN_MV = 1.0


def simulate(corner, level, folder):
    process, vdd, temp = CORNERS[corner]
    lines = [f"gate devices at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vsup vdd 0 {vdd}", f"vlevel level 0 {level}", f"vdrain drain level {DRAIN_MV}m",
             f"vhalf_a a level {DRAIN_MV / 2}m", f"vhalf_b level b {DRAIN_MV / 2}m"]
    control = ["op"]
    for name, (width, fingers, length) in GATES.items():
        device = f"w={width}u l={length}u ng={fingers} m=1"

        # each device alone, source on the level and drain 1 mV above it
        lines += [f"vn_{name} drain dn_{name} 0", f"xn_{name} dn_{name} vdd level 0 sg13_lv_nmos {device}",
                  f"vp_{name} drain dp_{name} 0", f"xp_{name} dp_{name} 0 level vdd sg13_lv_pmos {device}"]

        # the whole gate, 1 mV split about the level
        lines += [f"vt_{name} a at_{name} 0", f"xtn_{name} at_{name} vdd b 0 sg13_lv_nmos {device}",
                  f"xtp_{name} at_{name} 0 b vdd sg13_lv_pmos {device}"]
        control += [f"let gn_{name} = i(vn_{name}) / {DRAIN_MV}m", f"let gp_{name} = i(vp_{name}) / {DRAIN_MV}m",
                    f"let gt_{name} = i(vt_{name}) / {DRAIN_MV}m",
                    f'echo "R {name} $&gn_{name} $&gp_{name} $&gt_{name}"']
    work = Path(folder) / "tg_hand" / f"{corner}_{level}"
    result = ngspice(work, "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n")
    rows = {line.split()[1]: [float(value) for value in line.split()[2:]]
            for line in result.stdout.splitlines() if line.startswith("R ")}
    if result.returncode != 0 or set(rows) != set(GATES) or re.search(r"(?im)^\s*error\b", result.stderr):
        raise SystemExit(f"operating point failed, see {work / 'run.log'}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=float, default=0.6)
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    rows = simulate(args.corner, args.level, args.folder)
    print(f"{args.corner}, level {args.level} V, {DRAIN_MV} mV across")
    print("gate        NMOS alone   PMOS alone   parallel   whole gate   ratio")
    for name, (nmos, pmos, whole) in rows.items():
        parallel = 1 / (nmos + pmos)
        print(f"{name:<10}{1 / nmos:>11.4g}{1 / pmos:>13.4g}{parallel:>11.4g}{1 / whole:>13.4g}"
              f"{parallel * whole:>8.3f}")


if __name__ == "__main__":
    main()
