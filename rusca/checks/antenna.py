"""Antenna check: the kit's antenna deck on one cell, after matching its devices to the extracted netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from rusca.checks.enclosure import (KINDS, EnclosureError, _flat, _multiplier, _statements, instance, layout_devices,
                                    netlist_counts, read_cell)
from rusca.tech import kit

KIT = "sg13g2"
FIGURE = "violations"
MIM_MODEL = "cap_cmim"
MIM_NAME = re.compile(r"\b" + MIM_MODEL + r"\b")
TIMEOUT_S = 1200
REPORT = "antenna.lyrdb"
LOG = "antenna.log"
OUTPUT = "antenna.out"


class AntennaError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    devices: dict
    violations: dict

    @property
    def total(self):
        return sum(self.violations.values())


def deck_path():
    return kit.klayout_path(KIT) / "tech" / "drc" / "rule_decks" / "antenna.drc"


# Devices

def layout_counts(gds_path, cell=None):
    """(top cell name, fingers of each kind and cap_cmim units) of the layout."""
    try:
        layout, top = read_cell(gds_path, cell)
        devices = layout_devices(layout, top)
        mims = _flat(layout, top, "MIM.drawing").merged()
    except (EnclosureError, kit.KitError) as error:
        raise AntennaError(str(error)) from error
    counts = {kind: sum(device.kind == kind for device in devices) for kind in KINDS}
    counts[MIM_MODEL] = mims.count()
    return top.name, counts


def _mim(number, statement):
    """Units of a cap_cmim instance line, None for any other line."""
    fields = instance(statement)
    if fields is not None:
        positional, parameters = fields
        if len(positional) == 4 and positional[-1].lower() == MIM_MODEL and positional[0][0] in "Xx":
            return _multiplier(parameters.get("m", "1"), "m", number)
    if MIM_NAME.search(statement.lower()):
        raise AntennaError(f"netlist line {number} names {MIM_MODEL} but can't be read: {statement}")
    return None


def netlist_mims(netlist_path, cell=None):
    """cap_cmim units of a flat netlist, in `cell`'s own subcircuit where it has one."""
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AntennaError(f"cannot read netlist {path}: {error}") from error

    subcircuits = set()
    found = []
    owner = None
    try:
        for number, statement in _statements(text):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                owner = words[1].lower() if len(words) > 1 else None
                subcircuits.add(owner)
            elif keyword == ".ends":
                owner = None
            elif not keyword.startswith("."):
                units = _mim(number, statement)
                if units is not None:
                    found.append((owner, units))
    except EnclosureError as error:
        raise AntennaError(str(error)) from error

    wanted = cell.lower() if cell and cell.lower() in subcircuits else None
    return sum(units for owner, units in found if wanted is None or owner == wanted)


def netlist_devices(netlist_path, cell=None):
    """Fingers of each kind and cap_cmim units of the netlist, counted as enclosure counts fingers."""
    try:
        counts = netlist_counts(netlist_path, cell)
    except EnclosureError as error:
        raise AntennaError(str(error)) from error
    counts[MIM_MODEL] = netlist_mims(netlist_path, cell)
    return counts


def _describe(counts):
    return f"{counts['nmos']} nmos and {counts['pmos']} pmos fingers, {counts[MIM_MODEL]} {MIM_MODEL}"


# Deck

def run_deck(gds_path, cell, folder, deck=None, timeout=TIMEOUT_S):
    """Runs the antenna deck on `cell` in `folder` and returns its report's path."""
    try:
        deck = Path(deck) if deck is not None else deck_path()
    except kit.KitError as error:
        raise AntennaError(str(error)) from error
    if not deck.is_file():
        raise AntennaError(f"no antenna deck {deck}")
    folder = Path(folder)
    if not folder.is_dir():
        raise AntennaError(f"no run folder {folder}")
    program = shutil.which("klayout")
    if program is None:
        raise AntennaError("klayout is not on PATH")

    # A report left by an earlier run must never stand in for this one, and the deck appends to its log.
    report = folder / REPORT
    report.unlink(missing_ok=True)
    (folder / LOG).unlink(missing_ok=True)

    # Flat, because deep mode reports a violation inside a subcell once however often the cell is placed.
    variables = {"input": Path(gds_path).resolve(), "topcell": cell, "report": report.resolve(),
                 "log": (folder / LOG).resolve(), "threads": 1, "run_mode": "flat"}
    command = [program, "-b", "-r", str(deck)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the antenna deck ran longer than {timeout} s on {cell}") from None
    except OSError as error:
        raise AntennaError(f"cannot start klayout: {error}") from error
    (folder / OUTPUT).write_text(done.stdout)

    # KLayout exits 0 when the report cannot be saved, so its ERROR lines count as well.
    errors = [line.strip() for line in done.stdout.splitlines() if line.startswith("ERROR")]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else "no message"
        raise AntennaError(f"the antenna deck exited with {done.returncode} on {cell}: {reason}")
    if not report.is_file():
        raise AntennaError(f"the antenna deck wrote no report {report}")
    return report


def _category_name(text):
    """Rule name of an item, which KLayout quotes when the name holds a dot (Ant.b_Metal1)."""
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    return text


def read_report(report_path, cell):
    """Violations of each rule of a KLayout report, in the report's order of rules."""
    path = Path(report_path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"cannot read report {path}: {error}") from error

    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report: its root is <{root.tag}>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"report {path} has no categories or no items")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"report {path} is of cell {root.findtext('top-cell')}, not {cell}")
    counts = {}
    for category in categories:
        name = category.findtext("name")
        if category.tag != "category" or not name:
            raise AntennaError(f"report {path} has a rule without a name")
        if category.find("categories/category") is not None:
            raise AntennaError(f"report {path} nests rule {name}, which the antenna deck never does")
        counts[name] = 0
    if not any(name.startswith("Ant.") for name in counts):
        raise AntennaError(f"report {path} has no antenna rule")

    for item in items:
        if item.tag != "item":
            raise AntennaError(f"report {path} has <{item.tag}> among its items")
        category = _category_name(item.findtext("category") or "")
        if category not in counts:
            raise AntennaError(f"report {path} has an item of unknown rule {category!r}")
        # In flat mode every marker lands in the top cell, so an item elsewhere is a report we don't know.
        if item.findtext("cell") != cell:
            raise AntennaError(f"report {path} has an item in cell {item.findtext('cell')}, not in {cell}")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise AntennaError(f"report {path} has an item of multiplicity {multiplicity!r}")
        counts[category] += int(multiplicity)
    return counts


# Check

def check(gds_path, cell, netlist_path, folder, deck=None, timeout=TIMEOUT_S):
    """Antenna violations of `cell` (None: the single top cell), once its devices match the netlist."""
    name, drawn = layout_counts(gds_path, cell)
    if drawn["nmos"] + drawn["pmos"] == 0:
        raise AntennaError(f"cell {name} holds no transistor, so it has no gate to check")
    listed = netlist_devices(netlist_path, name)
    if drawn != listed:
        raise AntennaError(f"cell {name} draws {_describe(drawn)} but the netlist holds {_describe(listed)}")

    report = run_deck(gds_path, name, folder, deck, timeout)
    return Result(name, drawn, read_report(report, name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rusca.checks.antenna",
                                     description="Run the kit's antenna deck on one cell and count its violations.")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--netlist", help="flat SPICE netlist of the cell (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not netlist:
            raise AntennaError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if folder:
            result = check(args.gds, args.cell, netlist, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="antenna-") as scratch:
                result = check(args.gds, args.cell, netlist, scratch)
    except AntennaError as error:
        print("antenna: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    print(f"antenna: cell {result.cell}, {_describe(result.devices)}, as in the netlist")
    for rule, count in result.violations.items():
        if count:
            print(f"antenna: {rule} {count}")
    # Ant.b to Ant.f add the layers up, so a gate over the limit on Metal1 is counted again at every layer above.
    print(f"{FIGURE} = {result.total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
