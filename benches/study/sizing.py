#!/usr/bin/env python3
"""Mirror unit study: ratio error of candidate units at the seven corners, and its estimate from operating points."""

import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_deck import CORNERS, ngspice

# (fingers per unit, finger width um, length um)
NMOS_UNITS = [
    (1, 6, 2), (1, 10, 2), (2, 8, 2),
    (1, 6, 3), (1, 8, 3), (1, 10, 3), (2, 5, 3), (2, 6, 3), (2, 8, 3),
    (1, 10, 4), (2, 8, 4),
]
PMOS_UNITS = [(1, 4, 1), (1, 8, 1), (2, 4, 1.5), (1, 8, 2), (2, 4, 2), (4, 2, 2), (2, 8, 2), (4, 4, 2), (2, 4, 3)]

# Units of each side: nmos_mirror_10_ptap is 1 to 10, pmos_mirror_2_ntap 1 to 2.
RATIO = {"nmos": 10, "pmos": 2}


def replica():
    # Both sides of the pair as one device at the 100 uA tail, gates at 0.6 V,
    # drains 0.3 V below the supply where the rppd loads hold them.
    return [
        "vrep_g rep_g 0 0.6",
        "vrep_d vdd rep_d 0.3",
        "xrep rep_d rep_g rep_tail 0 sg13_lv_nmos w=4u l=0.26u ng=1 m=8",
        "irep rep_tail 0 100u",
    ]


def unit_lines(kind, index, unit):
    fingers, width, length = unit
    ratio = RATIO[kind]
    device = f"w={width}u l={length}u ng=1"
    if kind == "nmos":
        return [
            f"iin{index} 0 g{index} 10u",
            f"xin{index} g{index} g{index} 0 0 sg13_lv_nmos {device} m={fingers}",
            f"eout{index} d{index} 0 rep_tail 0 1",
            f"vout{index} d{index} o{index} 0",
            f"xout{index} o{index} g{index} 0 0 sg13_lv_nmos {device} m={ratio * fingers}",
        ]
    return [
        f"iin{index} g{index} 0 10u",
        f"xin{index} g{index} g{index} vdd vdd sg13_lv_pmos {device} m={fingers}",
        f"vout{index} o{index} d{index} 0",
        f"vhold{index} vdd d{index} 0.3",
        f"xout{index} o{index} g{index} vdd vdd sg13_lv_pmos {device} m={ratio * fingers}",
    ]


def simulate(kind, units, corner, folder):
    process, vdd, temp = CORNERS[corner]
    ratio = RATIO[kind]
    model = "nsg13_lv_nmos" if kind == "nmos" else "nsg13_lv_pmos"
    lines = [f"{kind} mirror units at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vsup vdd 0 {vdd}"]
    lines += replica()
    for index, unit in enumerate(units):
        lines += unit_lines(kind, index, unit)
    lines += [".control", "op"]
    reference = "0" if kind == "nmos" else "v(vdd)"
    for index in range(len(units)):
        diode = f"@n.xin{index}.{model}"
        output = f"@n.xout{index}.{model}"
        lines += [
            f"let error = 100 * (i(vout{index}) / ({ratio} * 10u) - 1)",
            f"let gin = abs({diode}[gds] / {diode}[ids])",
            f"let gout = abs({output}[gds] / {output}[ids])",
            f"let vdiode = abs(v(g{index}) - {reference})",
            f"let vdrain = abs(v(o{index}) - {reference})",
            f'echo "R {index} $&error $&vdiode $&vdrain $&gin $&gout $&{output}[vdss]"',
        ]
    lines += [".endc", ".end"]

    work = Path(folder) / f"sizing_{kind}" / corner
    result = ngspice(work, "\n".join(lines) + "\n")
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("R "):
            fields = line.split()
            rows[int(fields[1])] = [float(value) for value in fields[2:]]
    if result.returncode != 0 or len(rows) != len(units):
        raise RuntimeError(f"{kind} units at {corner} failed, see {work / 'run.log'}")
    return corner, rows


def name(unit):
    fingers, width, length = unit
    return f"{fingers}x{width}u/{length}u"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["nmos", "pmos"])
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    units = NMOS_UNITS if args.kind == "nmos" else PMOS_UNITS
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = dict(pool.map(lambda corner: simulate(args.kind, units, corner, args.folder), CORNERS))

    cells = RATIO[args.kind] + 1
    print(f"ratio error in % ({args.kind}, OUT at "
          + ("the replica pair's source" if args.kind == "nmos" else "VDD - 0.3 V") + ")")
    print(f"{'unit':12} {'gate um2':>8} " + " ".join(f"{corner:>8}" for corner in CORNERS) + f" {'worst':>7}")
    for index, unit in enumerate(units):
        fingers, width, length = unit
        errors = [results[corner][index][0] for corner in CORNERS]
        worst = max(errors, key=abs)
        print(f"{name(unit):12} {cells * fingers * width * length:8.0f} "
              + " ".join(f"{error:8.2f}" for error in errors) + f" {worst:7.2f}")

    print("\nestimate from operating points: -(Vdiode - Vout) x mean of gds/Id at the two drains")
    print(f"{'unit':12} {'corner':8} {'Vdiode':>7} {'Vout':>6} {'gds/Id in':>9} {'out':>6} {'vdsat':>6} "
          f"{'estimate':>8} {'simulated':>9}")
    for index, unit in enumerate(units):
        for corner in CORNERS:
            error, vdiode, vdrain, gin, gout, vdsat = results[corner][index]
            estimate = -100 * (vdiode - vdrain) * (gin + gout) / 2
            print(f"{name(unit):12} {corner:8} {vdiode:7.3f} {vdrain:6.3f} {gin:9.3f} {gout:6.3f} "
                  f"{abs(vdsat):6.3f} {estimate:8.2f} {error:9.2f}")


if __name__ == "__main__":
    main()
