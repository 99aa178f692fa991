#!/usr/bin/env python3
"""The preamplifier's operating point at each corner, and a hand estimate of its input-referred thermal noise
at tt beside the .noise figure of comp_noise."""

import argparse
import math
import re
from pathlib import Path

from run_deck import CORNERS, ngspice, run, wrap

BOLTZMANN = 1.380649e-23
DECK = Path(__file__).resolve().parents[1] / "comp_noise.sp"

# rppd end capacitance: area and perimeter terms and head length of the kit's model
RPPD_AREA = 90e-18
RPPD_PERIMETER = 25e-18
RPPD_HEAD_UM = 0.86


def on_output(cells, net="DP"):
    """Devices of the comparator with a terminal on one preamplifier output."""
    devices = []
    for line in Path(cells).read_text().splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("X"):
            continue
        if parts[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and net in parts[1:3]:
            role = "drain" if parts[1] == net else "gate"
            devices.append((parts[0].lower(), role, parts[5]))
        elif parts[4] == "rppd" and net in parts[1:3]:
            sizes = dict(item.split("=") for item in parts[5:])
            devices.append((parts[0].lower(), "resistor", sizes))
    return devices


def operating_point(cells, devices, folder, corner="tt"):
    # The noise bench's own circuit, with an op in place of its analyses.
    circuit = DECK.read_text().split(".control")[0]
    lines = [".control", "op", 'echo "S $&v(vdd) $&v(xdut.dp)"']
    for name, role, model in devices:
        if role == "resistor":
            continue
        device = f"@n.xdut.{name}.n{model}"
        keys = ["ids", "gm", "gds", "sid", "fknee", "cdd", "cjd", "cgdol"] if role == "drain" else \
            ["cgg", "cgsol", "cgdol"]
        lines.append(f'echo "D {name} {role} ' + " ".join(f"$&{device}[{key}]" for key in keys) + '"')
    work = Path(folder) / "comp_hand" / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / "op.sp").write_text(circuit + "\n".join(lines + [".endc", ".end"]) + "\n")
    result = ngspice(work, wrap(work / "op.sp", [cells], corner, None))
    supply = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("S ")]
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("D ")]
    if result.returncode != 0 or len(supply) != 1 or not rows:
        raise SystemExit(f"operating point failed, see {work / 'run.log'}")
    return [float(value) for value in supply[0]], rows


def band_noise(cells, start, folder):
    """noise_uV of comp_noise at tt, integrated from `start` to 100 GHz."""
    text = DECK.read_text()
    deck = Path(folder) / f"comp_noise_from_{start:.3g}.sp"
    deck.write_text(re.sub(r"dec 20 100 100g", f"dec 20 {start:.4g} 100g", text))
    return run(str(deck), [cells], "tt", None, folder)["noise_uV"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="?", default="build/spice/comparator.spice")
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    devices = on_output(args.cells)

    # the pair side at every corner
    print("corner   Id uA  gm mS  gm/Id 1/V  R kOhm  gain  DP V")
    for corner in CORNERS:
        (supply, output), rows = operating_point(args.cells, devices, args.folder, corner)
        ids = sum(float(values[0]) for _, role, *values in rows if role == "drain")
        gm_side = sum(float(values[1]) for _, role, *values in rows if role == "drain")
        gds_side = sum(float(values[2]) for _, role, *values in rows if role == "drain")
        load = (supply - output) / ids
        gain_side = gm_side / (1 / load + gds_side)
        print(f"{corner:8s} {ids * 1e6:5.1f}  {gm_side * 1e3:5.3f}  {gm_side / ids:9.1f}  {load / 1e3:6.2f}  "
              f"{gain_side:4.2f}  {output:.3f}")

    (supply, output), rows = operating_point(args.cells, devices, args.folder)
    # pair side and the capacitance of every device on DP
    current = gm = gds = thermal = knee = 0.0
    capacitance = 0.0
    for name, role, *values in rows:
        values = [float(value) for value in values]
        if role == "drain":
            ids, gm_one, gds_one, sid, fknee, *caps = values
            current, gm, gds, thermal = current + ids, gm + gm_one, gds + gds_one, thermal + sid
            knee = max(knee, fknee)
        else:
            caps = values
        capacitance += sum(caps)
    for name, role, sizes in devices:
        if role == "resistor":
            width = float(sizes["w"].rstrip("u"))
            length = float(sizes["l"].rstrip("u"))
            capacitance += (RPPD_AREA * 0.5 * (length + RPPD_HEAD_UM) * width
                            + RPPD_PERIMETER * (length + RPPD_HEAD_UM + width))

    temperature = 300.15
    kt = BOLTZMANN * temperature
    load = (supply - output) / current
    resistance = 1 / (1 / load + gds)
    gamma = thermal / (4 * kt * gm)
    gain = gm * resistance
    hand = math.sqrt(2 * kt / capacitance * (1 + gamma * gain) / gain**2)

    print(f"pair side {current * 1e6:.1f} uA, gm {gm * 1e3:.3f} mS, gamma {gamma:.2f}, "
          f"flicker corner {knee / 1e6:.2f} MHz")
    print(f"load {load / 1e3:.2f} kOhm, with ro {resistance / 1e3:.2f} kOhm, gain {gain:.2f}, "
          f"output capacitance {capacitance * 1e15:.1f} fF")
    print(f"hand thermal noise {hand * 1e6:.1f} uV")
    print(f".noise above the flicker corner {band_noise(args.cells, knee, args.folder):.1f} uV, "
          f"from 100 Hz {band_noise(args.cells, 100, args.folder):.1f} uV")


if __name__ == "__main__":
    main()
