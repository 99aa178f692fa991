#!/usr/bin/env python3
"""Hand checks of the CDAC's sampling network: the mid-scale settle at ss_cold and the hold drift at ff_hot."""

import argparse
import math
import re
import sys
from pathlib import Path

from run_deck import CORNERS, ngspice

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rusca.blocks.cdac import NMOS, PMOS, Sizes, _controls, _top_switches, _Writer, input_width_um, split  # noqa: E402
from rusca.netlist import Circuit, to_spice  # noqa: E402
from rusca.prims.cap_array import plan  # noqa: E402
from rusca.sizing import unit_capacitor  # noqa: E402

BITS = 10
VCM = 0.6
SOURCE_OHM = 50.0
ACROSS_V = 1e-3
LENGTH_UM = 0.13

# timing of benches/settle.sp and benches/hold.sp
START_S = 3e-9
EDGE_S = 100e-12
WINDOW_S = 15.38e-9
EARLY_S = 0.3e-9
CYCLE_S = 7.69e-9
TOP_FALLS_S = START_S + WINDOW_S - EARLY_S

# cornerCAP.lib section that the signoff runs take with each process
CAPACITORS = {"ss": "cap_wcs", "ff": "cap_bcs"}

# a 10 um sg13_lv_nmos, the usual probe: gate at VCM + VDD for its on-resistance, plate at -0.06 V for its leakage
REFERENCE_UM = 10.0
REFERENCE_PLATE_V = -0.06

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# Arithmetic

def trial_patterns(code, bits=BITS):
    """D of each trial of a conversion that ends in `code`: bits above the trial's bit as in the code,
    the trial's bit high, the bits below low."""
    return [(code >> bit << bit) | 1 << bit for bit in range(bits - 1, -1, -1)]


def plate_levels(pattern, vin_p, vin_n, vref, weights, dummy=1, vcm=VCM):
    """Top-plate levels (P, N) with the bottom plates on `pattern`; weights are units of bits MSB first."""
    bits = len(weights)
    total = sum(weights) + dummy
    raised = sum(weight for index, weight in enumerate(weights) if pattern >> (bits - 1 - index) & 1)
    top_p = vcm - vin_p + raised * vref / total
    top_n = vcm - vin_n + (total - raised) * vref / total
    return top_p, top_n


def conversion(code, vin_p, vin_n, vref, weights, dummy=1, vcm=VCM):
    """(pattern, top P, top N) of each trial of a conversion that ends in `code`."""
    return [(pattern, *plate_levels(pattern, vin_p, vin_n, vref, weights, dummy, vcm))
            for pattern in trial_patterns(code, len(weights))]


def settle_error_lsb(step_v, lsb_v, time_s, tau_s):
    return step_v / lsb_v * math.exp(-time_s / tau_s)


def drift_lsb(currents, cycle_s, capacitance_f, lsb_v):
    """Drift of V(TOPN) - V(TOPP) from (into P, into N) plate currents, one pair a trial."""
    return sum(into_n - into_p for into_p, into_n in currents) * cycle_s / capacitance_f / lsb_v


def figures(text, names):
    """Values of `name = value` lines; each name must appear once with a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise RuntimeError(f"ngspice gave {len(values)} values of {name}, expected one")
        try:
            number = float(values[0])
        except ValueError:
            raise RuntimeError(f"ngspice gave {name} = {values[0]!r}") from None
        if not math.isfinite(number):
            raise RuntimeError(f"ngspice gave {name} = {values[0]!r}")
        result[name] = number
    return result


# Decks

def head(corner, title):
    process, vdd, temp = CORNERS[corner]
    return [f"{title} at {corner}", f".lib cornerMOSlv.lib mos_{process}",
            f".lib cornerCAP.lib {CAPACITORS.get(process, 'cap_typ')}", f".temp {temp}", f"vsup vdd 0 {vdd}"]


def fingers(name, model, drain, gate, source, body, width_um, length_um=LENGTH_UM):
    """One kit device a finger, split as the CDAC draws it."""
    count, each = split(width_um, name)
    return [f"x{name}_f{index} {drain} {gate} {source} {body} {model} w={each:g}u l={length_um:g}u ng=1 m=1"
            for index in range(count)]


def unit_lines(side_um):
    """Deck and control lines of a unit capacitor on 1 V at 1 MHz; its current gives the corner's unit."""
    deck = ["vunit unit 0 dc 0 ac 1", f"xunit unit 0 cap_cmim w={side_um:g}u l={side_um:g}u m=1"]
    control = ["ac lin 1 1meg 1meg", "let unit_f = mag(i(vunit)) / (2 * pi * 1e6)", 'echo "unit_f = $&unit_f"']
    return deck, control


def run(name, text, folder, names):
    work = Path(folder) / "cdac_hand" / name
    result = ngspice(work, text)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b", result.stdout + result.stderr):
        raise RuntimeError(f"{name} failed, see {work / 'run.log'}")
    try:
        return figures(result.stdout, names)
    except RuntimeError as error:
        raise RuntimeError(f"{name}: {error}, see {work / 'run.log'}") from None


def boost(sizes, units, corner, folder):
    """Level of BG at the end of the window, and the times at which BG and the input gates' controls
    first reach 90 % of their swing."""
    _, vdd, _ = CORNERS[corner]
    cell = Circuit("boost", ["VDD", "VSS", "VCM", "SAMPLE", "SAMPLE_TOP", "TOPP", "TOPN", "MID", "BG", "SS", "SB"])
    put = _Writer(cell, sizes)
    _controls(put, sizes)
    _top_switches(put, sizes)

    # the controls loaded by every input gate of both sides, each with its channel at MID
    for side in "PN":
        for group, count in units.items():
            width = input_width_um(count, sizes)
            put.mos(f"G{side}{group}_N", NMOS, "MID", "SS", "MID", "VSS", width, sizes.input_l_um)
            put.mos(f"G{side}{group}_P", PMOS, "MID", "SB", "MID", "VDD", width, sizes.input_l_um)

    # top plates held at VCM, the level of the on-resistance runs
    high_s = WINDOW_S - EDGE_S - EARLY_S
    lines = head(corner, "bootstrapped gate and input gate controls") + [
        to_spice(cell, "benches/study/cdac_hand.py"),
        f"vcm vcm 0 {VCM}", f"vtopp topp 0 {VCM}", f"vtopn topn 0 {VCM}", f"vmid mid 0 {vdd / 2}",
        f"vsample_top sample_top 0 pulse(0 {vdd} {START_S} {EDGE_S} {EDGE_S} {high_s} 1)",
        f"vsample sample 0 pulse(0 {vdd} {START_S} {EDGE_S} {EDGE_S} {WINDOW_S - EDGE_S} 1)",
        "xboost vdd 0 vcm sample sample_top topp topn mid bg ss sb boost",
        ".control", f"tran 10p {TOP_FALLS_S}",
        f"meas tran level find v(bg) at={TOP_FALLS_S - EDGE_S}",
        "let target = 0.9 * level",
        "meas tran reached when v(bg)=$&target rise=1",
        f"meas tran ss_on when v(ss)={0.9 * vdd} rise=1",
        f"meas tran sb_on when v(sb)={0.1 * vdd} fall=1",
        'echo "gate_v = $&level"', 'echo "on_s = $&reached"', 'echo "ss_s = $&ss_on"', 'echo "sb_s = $&sb_on"',
        ".endc", ".end"]
    return run(f"boost_{corner}", "\n".join(lines) + "\n", folder, ["gate_v", "on_s", "ss_s", "sb_s"])


def on_resistance(sizes, units, side_um, gate_v, corner, folder):
    """Input gates of every group at VREFP/2 and the VCM switch at `gate_v`, 1 mV across each."""
    _, vdd, _ = CORNERS[corner]
    level = vdd / 2
    lines = head(corner, "on-resistance") + [
        f"vlevel level 0 {level}", f"va a level {ACROSS_V / 2}", f"vb level b {ACROSS_V / 2}",
        f"vcm vcm 0 {VCM}", f"vca ca vcm {ACROSS_V / 2}", f"vcb vcm cb {ACROSS_V / 2}",
        f"vboost boost 0 {gate_v}", f"vfull full 0 {VCM + vdd}"]
    control = ["op"]
    names = []

    # input gates, each device of each group on its own meter
    for group, count in units.items():
        width = input_width_um(count, sizes)
        for kind, model, gate, body in (("n", NMOS, "vdd", "0"), ("p", PMOS, "0", "vdd")):
            lines += [f"v{group}_{kind} a d{group}_{kind} 0",
                      *fingers(f"{group}_{kind}", model, f"d{group}_{kind}", gate, "b", body, width, sizes.input_l_um)]
            control += [f"let g_{group}_{kind} = i(v{group}_{kind}) / {ACROSS_V}",
                        f'echo "g_{group}_{kind} = $&g_{group}_{kind}"']
            names.append(f"g_{group}_{kind}")

    # VCM switch, and the 10 um device with its gate at VCM + VDD
    lines += ["vswitch ca dswitch 0", *fingers("switch", NMOS, "dswitch", "boost", "cb", "0", sizes.vcm_w_um,
                                               sizes.vcm_l_um),
              "vreference ca dreference 0", *fingers("reference", NMOS, "dreference", "full", "cb", "0", REFERENCE_UM)]
    for name in ("switch", "reference"):
        control += [f"let g_{name} = i(v{name}) / {ACROSS_V}", f'echo "g_{name} = $&g_{name}"']
        names.append(f"g_{name}")

    unit, measure = unit_lines(side_um)
    lines += unit
    control += measure
    text = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    return run(f"on_{corner}", text, folder, names + ["unit_f"])


def leakage(sizes, plates, side_um, corner, folder):
    """Current into each plate level from the off VCM switch (gate at 0 V, the other end on VCM)."""
    lines = head(corner, "off VCM switch") + [f"vcm vcm 0 {VCM}"]
    control = ["op"]
    names = []
    for index, level in enumerate(plates):
        lines += [f"vplate{index} plate{index} 0 {level:.9g}",
                  *fingers(f"switch{index}", NMOS, f"plate{index}", "0", "vcm", "0", sizes.vcm_w_um, sizes.vcm_l_um)]
        names.append(f"i_plate{index}")
    lines += [f"vreference reference 0 {REFERENCE_PLATE_V}",
              *fingers("reference", NMOS, "reference", "0", "vcm", "0", REFERENCE_UM)]
    names.append("i_reference")

    # a source's current is the current into its positive node, so into the plate
    for name in names:
        control += [f"let {name} = i(v{name[2:]})", f'echo "{name} = $&{name}"']
    unit, measure = unit_lines(side_um)
    lines += unit
    control += measure
    text = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    return run(f"leak_{corner}", text, folder, names + ["unit_f"])


# Checks

def settle(sizes, units, side_um, gate_v, folder, corner="ss_cold"):
    process, vdd, temp = CORNERS[corner]
    vref = vdd
    lsb = 2 * vref / 2**BITS
    total = sum(units.values())

    timing = boost(sizes, units, corner, folder)
    if gate_v is None:
        gate_v, source = timing["gate_v"], "measured by a transient of the bootstrap"
    else:
        source = "given"

    # The window starts once BG is at 90 % of its level and the input gates' controls are within 10 % of
    # their rails, not at the edges of SAMPLE and SAMPLE_TOP: the bootstrap takes over a nanosecond to
    # lift BG at ss_cold, and the input gates turn on slowly on purpose.
    start_s = max(timing["on_s"], timing["ss_s"], timing["sb_s"])
    time_s = TOP_FALLS_S - start_s
    device = on_resistance(sizes, units, side_um, gate_v, corner, folder)
    capacitance = total * device["unit_f"]

    print(f"Settling of the mid-scale step at {corner} ({process}, {vdd} V, {temp} C)")
    print(f"  unit {device['unit_f'] * 1e15:.4g} fF ({CAPACITORS.get(process, 'cap_typ')}), "
          f"{total} units, C = {capacitance * 1e12:.4g} pF a side")
    print(f"  input gates at {vdd / 2:g} V, 1 mV across, NMOS gate at {vdd} V, PMOS gate at 0 V")
    print("  group  units  width um    NMOS ohm    PMOS ohm    gate ohm   R*C ns")
    side_n = side_p = 0.0
    for group, count in units.items():
        conductance_n, conductance_p = device[f"g_{group}_n"], device[f"g_{group}_p"]
        side_n += conductance_n
        side_p += conductance_p
        resistance = 1 / (conductance_n + conductance_p)
        print(f"  {group:<5}{count:>7}{input_width_um(count, sizes):>10.4g}{1 / conductance_n:>12.4g}"
              f"{1 / conductance_p:>12.4g}{resistance:>12.4g}{resistance * count * device['unit_f'] * 1e9:>9.3g}")
    resistance_in = 1 / (side_n + side_p)
    print(f"  whole side: NMOS {1 / side_n:.4g} ohm, PMOS {1 / side_p:.4g} ohm, gates {resistance_in:.4g} ohm")

    resistance_top = 1 / device["g_switch"]
    print(f"  BG {gate_v:.4g} V ({source}), VCM + {(gate_v - VCM) / vdd:.3f} VDD")
    print(f"  VCM switch {sizes.vcm_w_um:g} um / {sizes.vcm_l_um:g} um at {VCM} V: {resistance_top:.4g} ohm, "
          f"{resistance_top * sizes.vcm_w_um:.4g} ohm um")
    print(f"  {REFERENCE_UM:g} um device with its gate at VCM + VDD = {VCM + vdd:g} V: "
          f"{1 / device['g_reference']:.4g} ohm")
    loop = 2 * (SOURCE_OHM + resistance_in + resistance_top)
    tau = loop * capacitance / 2
    step = vref
    print(f"  loop 2 x ({SOURCE_OHM:g} + {resistance_in:.4g} + {resistance_top:.4g}) = {loop:.4g} ohm on C/2")
    print(f"  BG at 90 % {(timing['on_s'] - START_S) * 1e9:.3g} ns after SAMPLE_TOP rises, SS "
          f"{(timing['ss_s'] - START_S) * 1e9:.3g} ns and SB {(timing['sb_s'] - START_S) * 1e9:.3g} ns after "
          f"SAMPLE, T = {time_s * 1e9:.4g} ns to SAMPLE_TOP's fall")
    print(f"  step {step:g} V differential ({step / lsb:.0f} LSB of {lsb * 1e3:.4g} mV)")
    error = settle_error_lsb(step, lsb, time_s, tau)
    print(f"tau_ns = {tau * 1e9:.4g}")
    print(f"error_lsb = {error:.4g}")
    return tau, error


def hold(sizes, units, side_um, folder, corner="ff_hot"):
    process, vdd, temp = CORNERS[corner]
    vref = vdd
    lsb = 2 * vref / 2**BITS
    weights = [count for group, count in units.items() if group != "BD"]
    dummy = units["BD"]
    codes = {"pos": (2**BITS - 1, vdd, 0.0), "neg": (0, 0.0, vdd)}
    trials = {name: conversion(code, vin_p, vin_n, vref, weights, dummy)
              for name, (code, vin_p, vin_n) in codes.items()}

    plates = [level for rows in trials.values() for _, top_p, top_n in rows for level in (top_p, top_n)]
    device = leakage(sizes, plates, side_um, corner, folder)
    capacitance = sum(units.values()) * device["unit_f"]
    currents = iter(device[f"i_plate{index}"] for index in range(len(plates)))

    print(f"Hold drift at {corner} ({process}, {vdd} V, {temp} C)")
    print(f"  unit {device['unit_f'] * 1e15:.4g} fF ({CAPACITORS.get(process, 'cap_typ')}), "
          f"C = {capacitance * 1e12:.4g} pF a side, LSB {lsb * 1e3:.4g} mV, {CYCLE_S * 1e9:g} ns a trial")
    print(f"  VCM switch {sizes.vcm_w_um:g} um / {sizes.vcm_l_um:g} um, gate at 0 V, one end on VCM {VCM} V")
    drifts = {}
    for name, (code, vin_p, vin_n) in codes.items():
        print(f"  code {code} (VINP {vin_p:g} V, VINN {vin_n:g} V); current into each plate, "
              "drift of V(TOPN) - V(TOPP)")
        print("  trial  D[9:0]        low plate V  high plate V   into low nA  into high nA  drift LSB")
        pairs = []
        for trial, (pattern, top_p, top_n) in enumerate(trials[name], 1):
            into_p, into_n = next(currents), next(currents)
            pairs.append((into_p, into_n))
            (low_side, low, into_low), (high_side, high, into_high) = sorted(
                [("P", top_p, into_p), ("N", top_n, into_n)], key=lambda item: item[1])
            step = drift_lsb([(into_p, into_n)], CYCLE_S, capacitance, lsb)
            print(f"  {trial:>5}  {pattern:010b}  {low_side} {low:>9.4f}  {high_side} {high:>10.4f}"
                  f"{into_low * 1e9:>14.4g}{into_high * 1e9:>14.4g}{step:>11.4g}")
        drifts[name] = drift_lsb(pairs, CYCLE_S, capacitance, lsb)

    first = trials["pos"][0][1]
    print(f"  into a plate at {first:.4g} V: {device['i_plate0'] / sizes.vcm_w_um * 1e9:.4g} nA/um; "
          f"{REFERENCE_UM:g} um device at {REFERENCE_PLATE_V:g} V: "
          f"{device['i_reference'] / REFERENCE_UM * 1e9:.4g} nA/um")
    for name, value in drifts.items():
        print(f"drift_{name}_lsb = {value:.4g}")
    print(f"drift_lsb = {max(abs(value) for value in drifts.values()):.4g}")
    return drifts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcm-w", type=float, default=Sizes.vcm_w_um, help="VCM switch width in um")
    parser.add_argument("--input-msb", type=float, default=Sizes.input_msb_um,
                        help="width in um of each device of the MSB group's input gate")
    parser.add_argument("--gate-v", type=float,
                        help="boosted gate level in V; by default a transient of the bootstrap measures it")
    parser.add_argument("--folder", default="/tmp/bench-study/runs")
    args = parser.parse_args()

    sizes = Sizes(vcm_w_um=args.vcm_w, input_msb_um=args.input_msb)
    table = plan(BITS)
    units = {group: table.count(group) for group in table.groups()}
    side_um = unit_capacitor(bits=BITS).side_um
    try:
        settle(sizes, units, side_um, args.gate_v, args.folder)
        print()
        hold(sizes, units, side_um, args.folder)
    except RuntimeError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
