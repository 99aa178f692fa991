#!/usr/bin/env python3
"""Transmission gate study: on-resistance over the level at the seven corners, and off leakage."""

import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_deck import CORNERS, ngspice

# name: (total width um, fingers, length um), the same for the NMOS and the PMOS
GATES = {
    "unit": (1, 1, 0.13),
    "unit_w1p5": (1.5, 1, 0.13),
    "unit_w2": (2, 1, 0.13),
    "unit_w3": (3, 1, 0.13),
    "unit_l0p2": (1, 1, 0.2),
    "unit_l0p3": (1, 1, 0.3),
    "unit_l0p5": (1, 1, 0.5),
    "msb_w56": (56, 7, 0.13),
    "msb_w70": (70, 7, 0.13),
    "msb_w80": (80, 8, 0.13),
    "msb_w84": (84, 12, 0.13),
}

LEAKERS = ["unit", "unit_l0p2", "unit_l0p3", "unit_l0p5", "unit_w2", "msb_w70"]

# name: (A, B) in volts, gate off
LEAK_CASES = {
    "a_high": (1.1, 0.0),
    "b_high": (0.0, 1.1),
    "vcm_low": (-0.06, 0.6),
    "vcm_high": (1.26, 0.6),
    "equaliser": (-0.06, 1.26),
}

# top plates during a full-scale conversion: 0.6 V plus or minus VDD / 2, halved at every bit
CYCLE_NS = 7.69
PLATE_PF = 2.2
LSB_MV = 2.34

ROW = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


def gate(name, a, b, on, vdd):
    width, fingers, length = GATES[name]
    enable, disable = (vdd, 0) if on else (0, vdd)
    device = f"w={width}u l={length}u ng={fingers} m=1"
    return [
        f"xn_{a} {a} en_{a} {b} 0 sg13_lv_nmos {device}",
        f"xp_{a} {a} enb_{a} {b} vdd sg13_lv_pmos {device}",
        f"ven_{a} en_{a} 0 {enable}",
        f"venb_{a} enb_{a} 0 {disable}",
    ]


def simulate(title, corner, lines, control, folder):
    process, vdd, temp = CORNERS[corner]
    deck = [title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f"vsup vdd 0 {vdd}"]
    deck += lines + [".control"] + control + [".endc", ".end"]
    work = Path(folder) / title.split()[0] / corner
    result = ngspice(work, "\n".join(deck) + "\n")
    figures = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|failed", result.stdout + result.stderr):
        raise SystemExit(f"{title} at {corner} failed, see {work / 'run.log'}")
    return figures


def on_resistance(corner, folder):
    vdd = CORNERS[corner][1]
    lines = ["vlevel level 0 0"]
    control = [f"dc vlevel 0 {vdd} {vdd / 100}"]
    for name in GATES:
        a, b = f"a_{name}", f"b_{name}"
        lines += [f"va_{name} {a} level 0.5m", f"vb_{name} level {b} 0.5m"]
        lines += gate(name, a, b, True, vdd)
        control += [
            f"let r_{name} = (v({a}) - v({b})) / -i(va_{name})",
            f"meas dc ron_{name} max r_{name}",
            f"meas dc level_{name} max_at r_{name}",
            f"meas dc rmid_{name} find r_{name} at={vdd / 2}",
            f"meas dc rlow_{name} find r_{name} at=0",
            f"meas dc rhigh_{name} find r_{name} at={vdd}",
        ]
    figures = simulate(f"tg_ron at {corner}", corner, lines, control, folder)
    return {name: {key: figures[f"{key}_{name}"] for key in ("ron", "level", "rmid", "rlow", "rhigh")}
            for name in GATES}


def leakage(corner, folder):
    vdd = CORNERS[corner][1]
    lines, control = [], ["op"]
    for name in LEAKERS:
        for case, (level_a, level_b) in LEAK_CASES.items():
            tag = f"{name}_{case}"
            a, b = f"a_{tag}", f"b_{tag}"
            lines += [f"va_{tag} {a} 0 {level_a}", f"vb_{tag} {b} 0 {level_b}"]
            lines += gate(name, a, b, False, vdd)
            control += [f"let ia_{tag} = -1e9 * i(va_{tag})", f"let ib_{tag} = -1e9 * i(vb_{tag})",
                        f'echo "ia_{tag} = $&ia_{tag}"', f'echo "ib_{tag} = $&ib_{tag}"']
    figures = simulate(f"tg_leak at {corner}", corner, lines, control, folder)
    return {(name, case): (figures[f"ia_{name}_{case}"], figures[f"ib_{name}_{case}"])
            for name in LEAKERS for case in LEAK_CASES}


def hold(corner, folder):
    vdd = CORNERS[corner][1]
    lines, control = [], ["op"]
    for name in LEAKERS:
        for bit in range(10):
            residue = vdd / 2 / 2 ** bit
            levels = {"vcmp": (0.6 + residue, 0.6), "vcmn": (0.6 - residue, 0.6), "eq": (0.6 + residue, 0.6 - residue)}
            for role, (level_a, level_b) in levels.items():
                tag = f"{name}_{role}_{bit}"
                a, b = f"a_{tag}", f"b_{tag}"
                lines += [f"va_{tag} {a} 0 {level_a}", f"vb_{tag} {b} 0 {level_b}"]
                lines += gate(name, a, b, False, vdd)
                control += [f"let ia_{tag} = -1e9 * i(va_{tag})", f'echo "ia_{tag} = $&ia_{tag}"']
                if role == "eq":
                    control += [f"let ib_{tag} = -1e9 * i(vb_{tag})", f'echo "ib_{tag} = $&ib_{tag}"']
    figures = simulate(f"tg_hold at {corner}", corner, lines, control, folder)
    drifts = {}
    for name in LEAKERS:
        # currents leaving each plate summed over the bits, one-unit VCM gates and a one-unit equaliser
        vcm = sum(figures[f"ia_{name}_vcmp_{bit}"] - figures[f"ia_{name}_vcmn_{bit}"] for bit in range(10))
        equaliser = sum(figures[f"ia_{name}_eq_{bit}"] - figures[f"ib_{name}_eq_{bit}"] for bit in range(10))
        first = figures[f"ia_{name}_vcmp_0"] - figures[f"ia_{name}_vcmn_0"]
        first += figures[f"ia_{name}_eq_0"] - figures[f"ib_{name}_eq_0"]
        scale = CYCLE_NS / PLATE_PF / LSB_MV * 1e-3
        drifts[name] = (vcm * scale, equaliser * scale, first * scale * 10)
    return drifts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    parser.add_argument("--leak-corners", default="ff_hot,tt")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    with ThreadPoolExecutor(args.jobs) as pool:
        resistances = dict(zip(CORNERS, pool.map(lambda corner: on_resistance(corner, args.folder), CORNERS)))
        leak_corners = args.leak_corners.split(",")
        leaks = dict(zip(leak_corners, pool.map(lambda corner: leakage(corner, args.folder), leak_corners)))
        drifts = dict(zip(leak_corners, pool.map(lambda corner: hold(corner, args.folder), leak_corners)))

    print("worst on-resistance (Ohm) and its level (V), 1 mV across")
    print("gate        " + "".join(f"{corner:>18}" for corner in CORNERS))
    for name in GATES:
        cells = [f"{resistances[corner][name]['ron']:>11.4g} @{resistances[corner][name]['level']:.3f}"
                 for corner in CORNERS]
        print(f"{name:<12}" + "".join(f"{cell:>18}" for cell in cells))

    print("\non-resistance (Ohm) at 0, VDD/2 and VDD")
    for name in GATES:
        print(f"{name:<12}" + "".join(
            f"  {corner} {resistances[corner][name]['rlow']:.4g}/{resistances[corner][name]['rmid']:.4g}/"
            f"{resistances[corner][name]['rhigh']:.4g}" for corner in CORNERS))

    for corner in leak_corners:
        print(f"\noff current (nA) into A / into B at {corner}, gate off")
        print("gate        " + "".join(f"{case:>24}" for case in LEAK_CASES))
        for name in LEAKERS:
            cells = [f"{leaks[corner][name, case][0]:.3g} / {leaks[corner][name, case][1]:.3g}" for case in LEAK_CASES]
            print(f"{name:<12}" + "".join(f"{cell:>24}" for cell in cells))


    for corner in leak_corners:
        print(f"\nloss of differential top-plate voltage (LSB of {LSB_MV} mV) over a full-scale conversion at {corner}")
        print("gate          VCM gates    equaliser     total   first-bit levels held for ten bits")
        for name in LEAKERS:
            vcm, equaliser, static = drifts[corner][name]
            print(f"{name:<12}{vcm:>11.3g} {equaliser:>12.3g} {vcm + equaliser:>9.3g} {static:>9.3g}")


if __name__ == "__main__":
    main()
