"""Guard-ring check: every transistor finger of a cell inside a closed tap ring of its own kind."""

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from rusca.tech import kit

KIT = "sg13g2"
FIGURE = "unguarded_devices"
GDS_HEADER = b"\x00\x06\x00\x02"
KINDS = ("nmos", "pmos")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}
MODEL_NAME = re.compile(r"\b(" + "|".join(MODELS) + r")\b")
PARAMETER = re.compile(r"([A-Za-z_][\w.]*)=(\S+)")


class EnclosureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    x_um: float
    y_um: float
    guarded: bool


@dataclass
class Result:
    cell: str
    devices: list
    netlist_counts: dict

    @property
    def unguarded(self):
        return [device for device in self.devices if not device.guarded]

    @property
    def layout_counts(self):
        counts = Counter(device.kind for device in self.devices)
        return {kind: counts[kind] for kind in KINDS}


# Layout

def read_cell(gds_path, cell_name=None):
    """The layout of `gds_path` and its cell `cell_name`, or its single top cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise EnclosureError(f"no GDS file {path}")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise EnclosureError(f"cannot read {path}: {error}") from error
    if header != GDS_HEADER:
        raise EnclosureError(f"{path} is not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EnclosureError(f"cannot read {path}: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise EnclosureError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise EnclosureError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise EnclosureError(f"{path} has several top cells ({names}), so a cell must be named")
    return layout, tops[0]


def _flat(layout, cell, purpose_name):
    number, datatype = kit.layer(KIT, purpose_name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _holes(taps):
    region = kdb.Region()
    for polygon in taps.each_merged():
        for hole in range(polygon.holes()):
            region.insert(kdb.Polygon(list(polygon.each_point_hole(hole))))
    return region


def layout_devices(layout, cell):
    """Every finger of `cell`, sorted by kind and position, and whether a ring of its kind guards it."""
    activ = _flat(layout, cell, "Activ.drawing")
    poly = _flat(layout, cell, "GatPoly.drawing")
    implant = _flat(layout, cell, "pSD.drawing")
    well = _flat(layout, cell, "NWell.drawing")

    gates = (poly & activ).merged()
    taps = activ - gates
    ptap = (taps & implant) - well
    ntap = (taps - implant) & well

    # A PMOS ring only counts where NWell fills its hole, else the hole is partly substrate.
    ptap_holes = _holes(ptap)
    ntap_holes = kdb.Region()
    for hole in _holes(ntap).each():
        if (kdb.Region(hole) - well).is_empty():
            ntap_holes.insert(hole)

    devices = []
    for kind, fingers, holes in (("nmos", gates.not_overlapping(well), ptap_holes),
                                 ("pmos", gates.overlapping(well), ntap_holes)):
        guarded = set(fingers.inside(holes).each())
        for finger in fingers.each():
            center = finger.bbox().center()
            devices.append(Device(kind, round(center.x * layout.dbu, 4), round(center.y * layout.dbu, 4),
                                  finger in guarded))
    devices.sort(key=lambda device: (device.kind, device.x_um, device.y_um))
    return devices


# Netlist

def _statements(text):
    """(line number, text) of each statement, continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise EnclosureError(f"netlist line {number} continues nothing")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([number, line])
    return statements


def _multiplier(value, name, number):
    try:
        count = float(value)
    except ValueError:
        raise EnclosureError(f"netlist line {number}: {name}={value} is not a number") from None
    if count < 1 or count != int(count):
        raise EnclosureError(f"netlist line {number}: {name}={value} is not a whole count")
    return int(count)


def instance(statement):
    """(positional fields, {parameter: value}) of an instance line whose fields are names, then
    name=value pairs; None for a line of any other shape."""
    positional = []
    parameters = {}
    for token in statement.split():
        if "=" in token:
            match = PARAMETER.fullmatch(token)
            if match is None:
                return None
            parameters[match.group(1).lower()] = match.group(2)
        elif parameters:
            return None
        else:
            positional.append(token)
    return positional, parameters


def _device(number, statement):
    """(kind, fingers) of a MOS instance line, None for any other line."""
    fields = instance(statement)
    if fields is not None:
        positional, parameters = fields
        model = positional[-1].lower() if len(positional) > 1 else None
        if model in MODELS and len(positional) == 6 and positional[0][0] in "XxMm":
            fingers = (_multiplier(parameters.get("m", "1"), "m", number)
                       * _multiplier(parameters.get("ng", "1"), "ng", number))
            return MODELS[model], fingers
    if MODEL_NAME.search(statement.lower()):
        raise EnclosureError(f"netlist line {number} names a MOS model but can't be read: {statement}")
    return None


def netlist_counts(netlist_path, cell=None, own=False):
    """Fingers of each kind in a flat netlist, in `cell`'s own subcircuit where it has one.

    With `own`, the netlist must hold that subcircuit, as one netlist of several cells does.
    """
    path = Path(netlist_path)
    if not path.is_file():
        raise EnclosureError(f"no netlist file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnclosureError(f"cannot read netlist {path}: {error}") from error

    subcircuits = set()
    found = []
    calls = []
    owner = None
    for number, statement in _statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise EnclosureError(f"netlist line {number}: .subckt without a name")
            owner = words[1].lower()
            subcircuits.add(owner)
        elif keyword == ".ends":
            owner = None
        elif keyword in (".include", ".inc", ".lib"):
            raise EnclosureError(f"netlist line {number} reads another file, which this check does not follow")
        elif keyword.startswith("."):
            continue
        else:
            device = _device(number, statement)
            if device is not None:
                found.append((owner, *device))
            elif keyword.startswith("x"):
                calls.append((number, statement))

    # A call of a subcircuit of the same file hides devices that a flat count would miss.
    for number, statement in calls:
        words = [word.lower() for word in statement.split() if "=" not in word]
        if words and words[-1] in subcircuits:
            raise EnclosureError(f"netlist line {number} calls subcircuit {words[-1]}, so the netlist is not flat")

    wanted = cell.lower() if cell and cell.lower() in subcircuits else None
    if own and wanted is None:
        raise EnclosureError(f"the netlist has no subcircuit {cell}")
    counts = {kind: 0 for kind in KINDS}
    for owner, kind, fingers in found:
        if wanted is None or owner == wanted:
            counts[kind] += fingers
    return counts


# Check

def check(gds_path, cell, netlist_path, own=False):
    """Guard-ring result of `cell` (None: the single top cell) against its flat netlist."""
    try:
        layout, top = read_cell(gds_path, cell)
        devices = layout_devices(layout, top)
    except kit.KitError as error:
        raise EnclosureError(str(error)) from error
    if not devices:
        raise EnclosureError(f"cell {top.name} holds no transistor")
    counts = netlist_counts(netlist_path, top.name, own)
    result = Result(top.name, devices, counts)
    if result.layout_counts != counts:
        drawn = ", ".join(f"{result.layout_counts[kind]} {kind}" for kind in KINDS)
        listed = ", ".join(f"{counts[kind]} {kind}" for kind in KINDS)
        raise EnclosureError(f"cell {top.name} draws {drawn} fingers but the netlist holds {listed}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.checks.enclosure",
                                     description="Count the transistors that no closed guard ring of their kind encloses.")
    parser.add_argument("gds", nargs="+", help="layouts in GDS, one cell each; several need one netlist of all")
    parser.add_argument("--cell", help="cell to check in a single GDS (default: its single top cell)")
    parser.add_argument("--netlist", help="flat SPICE netlist of the cells (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    results = []
    try:
        if not netlist:
            raise EnclosureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if args.cell and len(args.gds) > 1:
            raise EnclosureError("--cell picks a cell of one GDS, and several were given")
        for gds in args.gds:
            results.append(check(gds, args.cell, netlist, own=len(args.gds) > 1))
    except EnclosureError as error:
        print("enclosure: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    for result in results:
        drawn = result.layout_counts
        print(f"enclosure: cell {result.cell}, {drawn['nmos']} nmos and {drawn['pmos']} pmos fingers, "
              f"{len(result.unguarded)} unguarded", file=sys.stderr)
        for device in result.unguarded:
            print(f"  unguarded {device.kind} at ({device.x_um:.3f}, {device.y_um:.3f}) um", file=sys.stderr)
    print(f"{FIGURE} = {sum(len(result.unguarded) for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
