"""Largest voltage across any two of gate, drain and source of the DUT's transistors over a bench's raw files."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
GROUND = {"0", "gnd"}
DUT = "xdut"
PAIRS = (("Vgs", "gate", "source"), ("Vgd", "gate", "drain"), ("Vds", "drain", "source"))
DEPTH = 20


class VoltageError(ValueError):
    """The run can't be judged: a file, a line or a vector is missing or garbled."""


@dataclass(frozen=True)
class Plot:
    names: list
    kinds: list
    values: np.ndarray

    def voltages(self):
        """{node: column}, for vectors named either v(node) or node."""
        columns = {}
        for column, (name, kind) in enumerate(zip(self.names, self.kinds)):
            if kind == "voltage":
                match = re.fullmatch(r"v\((.+)\)", name)
                columns.setdefault(match[1] if match else name, column)
        return columns


@dataclass(frozen=True)
class Device:
    """A transistor with the raw-file names of its nodes; None is ground."""
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Peak:
    volts: float
    device: Device
    pair: tuple
    place: str
    time: float


# raw files

def read_raw(path):
    """The plots of an ngspice raw file, binary or ascii, real data only."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise VoltageError(f"can't read {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path.name)
        plots.append(plot)
    if not plots:
        raise VoltageError(f"{path.name} is empty")
    return plots


def _read_plot(data, position, name):
    header, variables, listing = {}, [], False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise VoltageError(f"{name} ends inside a header, before Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not header and not line.startswith("Title:"):
            raise VoltageError(f"{name} is not an ngspice raw file: a plot starts with {line[:40]!r}, not Title:")
        if line in ("Binary:", "Values:"):
            break
        if listing and line[:1] in (" ", "\t"):
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise VoltageError(f"{name} has a garbled header line {line[:60]!r}")
        header[key.strip().lower()] = value.strip()
        listing = key.strip().lower() == "variables"

    count, points = _whole(header, "no. variables", name), _whole(header, "no. points", name)
    flags = header.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise VoltageError(f"{name} holds {' '.join(flags) or 'unflagged'} data, not real transient data")
    if "unpadded" in flags or "dimensions" in header:
        raise VoltageError(f"{name} has unpadded or multi-dimensional vectors, which this reader does not take")
    if len(variables) != count:
        raise VoltageError(f"{name} lists {len(variables)} variables, but its header says {count}")
    for index, fields in enumerate(variables):
        if len(fields) < 3 or fields[0] != str(index) or any(field.startswith("dims=") for field in fields[3:]):
            raise VoltageError(f"{name} has a garbled variable line {' '.join(fields)[:60]!r}")
    names, kinds = [fields[1].lower() for fields in variables], [fields[2].lower() for fields in variables]
    if not names or names[0] != "time":
        raise VoltageError(f"{name} is not a transient: its scale is {names[0] if names else 'missing'}, not time")
    if points < 1:
        raise VoltageError(f"{name} has no points")

    if line == "Binary:":
        values, position = _binary(data, position, count, points, name)
    else:
        values, position = _ascii(data, position, count, points, name)
    if position < len(data) and not data.startswith(b"Title:", position):
        raise VoltageError(f"{name} has garbled data after its last point")
    return Plot(names, kinds, values), position


def _whole(header, key, name):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise VoltageError(f"{name} has no whole number after {key.capitalize()}:") from None


def _binary(data, position, count, points, name):
    size = 8 * count * points
    if len(data) - position < size:
        raise VoltageError(f"{name} is truncated: {len(data) - position} bytes of data where {points} points need {size}")
    values = np.frombuffer(data, "<f8", count * points, position).reshape(points, count)
    return values, position + size


def _ascii(data, position, count, points, name):
    # Points are an index line and one value a line; the next plot, if any, starts at column 0 with Title:.
    text = data[position:].decode("latin-1")
    start = re.search(r"(?m)^Title:", text)
    block = text[:start.start()] if start else text
    words = block.split()
    if len(words) < points * (count + 1):
        raise VoltageError(f"{name} is truncated: {len(words)} numbers where {points} points need {points * (count + 1)}")
    if len(words) > points * (count + 1):
        raise VoltageError(f"{name} has {len(words) - points * (count + 1)} numbers more than its {points} points")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(index != str(number) for number, index in enumerate(table[:, 0])):
        raise VoltageError(f"{name} has a garbled point index in its Values: section")
    try:
        values = np.array(table[:, 1:], dtype=float)
    except ValueError:
        raise VoltageError(f"{name} has a value that is not a number") from None
    return values, position + len(block.encode("latin-1"))


# netlists

def statements(text, title=False):
    """Token lists of a SPICE text: continuations joined, comments dropped, the title skipped if asked."""
    lines = text.splitlines()[1:] if title else text.splitlines()
    joined = []
    for line in lines:
        line = re.split(r"\s(?:\$|;|//)", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise VoltageError(f"a continuation line {line[:40]!r} has no line before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    result = []
    for line in joined:
        # spaces inside {...}, '...' and around = would split one parameter into several tokens
        line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line)
        result.append(re.sub(r"\s*=\s*", "=", line).split())
    return result


def _read_text(path):
    try:
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise VoltageError(f"can't read {path}: {error.strerror}") from None


def dut_line(path):
    """Nets (lower case, None for ground) and subcircuit name of the deck's top-level xdut line."""
    found, inside = [], None
    for tokens in statements(_read_text(path), title=True):
        head = tokens[0].lower()
        if head in (".subckt", ".control"):
            inside = head
        elif head in (".ends", ".endc"):
            inside = None
        elif inside is None and head == DUT:
            found.append(tokens)
    if not found:
        raise VoltageError(f"{path} has no {DUT} line")
    if len(found) > 1:
        raise VoltageError(f"{path} has {len(found)} {DUT} lines")
    words = _words(found[0])
    if len(words) < 3:
        raise VoltageError(f"the {DUT} line of {path} has no nets")
    return [_net(word) for word in words[1:-1]], words[-1].lower()


def _words(tokens):
    return [token for token in tokens if "=" not in token and token.lower() != "params:"]


def _net(word):
    return None if word.lower() in GROUND else word.lower()


def subcircuits(path, found=None, depth=0):
    """{name: (ports, body)} of a netlist and the files it includes. The first definition of a name is kept, as ngspice does."""
    found = {} if found is None else found
    if depth > DEPTH:
        raise VoltageError(f"{path} includes itself")
    current = None
    for tokens in statements(_read_text(path)):
        head = tokens[0].lower()
        if head == ".subckt":
            if current:
                raise VoltageError(f"{path} defines .subckt {tokens[1] if len(tokens) > 1 else ''} inside {current[0]}")
            if len(tokens) < 2:
                raise VoltageError(f"{path} has a .subckt line without a name")
            current = (tokens[1].lower(), [word.lower() for word in _words(tokens[2:])], [])
        elif head == ".ends":
            if not current:
                raise VoltageError(f"{path} has an .ends without a .subckt")
            found.setdefault(current[0], current[1:])
            current = None
        elif head in (".include", ".inc") and not current and len(tokens) > 1:
            subcircuits(Path(path).parent / tokens[1].strip("\"'"), found, depth + 1)
        elif current:
            current[2].append(tokens)
    if current:
        raise VoltageError(f"{path} has no .ends for .subckt {current[0]}")
    return found


def devices(cells, name, nets, prefix=DUT, depth=0):
    """The transistors of subcircuit `name` placed as `prefix` on `nets`, through any subcircuits of `cells` inside it."""
    if name not in cells:
        raise VoltageError(f"subcircuit {name} is not in the cells")
    ports, body = cells[name]
    if len(ports) != len(nets):
        raise VoltageError(f"{prefix} has {len(nets)} nets, but subcircuit {name} has {len(ports)} ports")
    if depth > DEPTH:
        raise VoltageError(f"subcircuit {name} holds itself")
    mapping = dict(zip(ports, nets))

    def node(word):
        word = word.lower()
        if word in mapping:
            return mapping[word]
        return None if word in GROUND else f"{prefix}.{word}"

    found = []
    for tokens in body:
        if not tokens[0].lower().startswith("x"):
            continue
        words = _words(tokens)
        model = words[-1].lower()
        if model in MOS_MODELS:
            if len(words) != 6:
                raise VoltageError(f"{tokens[0]} in subcircuit {name} has {len(words) - 2} nodes, not drain, gate, source and bulk")
            drain, gate, source = map(node, words[1:4])
            found.append(Device(f"{prefix}.{tokens[0]}", model, drain, gate, source))
        elif model in cells:
            found += devices(cells, model, [node(word) for word in words[1:-1]], f"{prefix}.{tokens[0].lower()}", depth + 1)
    return found


# figures

def peak(transistors, raw_files):
    """The largest |Vgs|, |Vgd| or |Vds| of any transistor at any point of any raw file."""
    worst = None
    for path in raw_files:
        plots = read_raw(path)
        for number, plot in enumerate(plots, 1):
            place = path.name if len(plots) == 1 else f"{path.name} (plot {number})"
            _check_finite(plot, place)
            columns = plot.voltages()
            missing = {}
            for device in transistors:
                for terminal in ("drain", "gate", "source"):
                    node = getattr(device, terminal)
                    if node is not None and node not in columns:
                        missing.setdefault(node, f"{terminal} of {device.name}")
            if missing:
                listed = ", ".join(f"{node} ({use})" for node, use in list(missing.items())[:3])
                more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
                raise VoltageError(f"{place} has no vector of node {listed}{more}")

            zero = np.zeros(len(plot.values))

            def trace(node):
                return zero if node is None else plot.values[:, columns[node]]

            for device in transistors:
                for pair in PAIRS:
                    difference = np.abs(trace(getattr(device, pair[1])) - trace(getattr(device, pair[2])))
                    index = int(np.argmax(difference))
                    if worst is None or difference[index] > worst.volts:
                        worst = Peak(float(difference[index]), device, pair, place, float(plot.values[index, 0]))
    return worst


def _check_finite(plot, place):
    bad = ~np.isfinite(plot.values)
    if bad.any():
        point, column = map(int, np.argwhere(bad)[0])
        raise VoltageError(f"{place} holds {plot.values[point, column]} in {plot.names[column]} at point {point}")


def judge(folder):
    """The worst Peak of the run in `folder`, after every check that the run can be judged."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise VoltageError(f"{folder} has no run.sp")
    nets, name = dut_line(deck)
    cells = subcircuits(folder / "cells.spice")
    transistors = devices(cells, name, nets)
    if not transistors:
        raise VoltageError(f"subcircuit {name} holds no {' or '.join(sorted(MOS_MODELS))} device")

    raw_files = sorted(folder.glob("*.raw"))
    if not raw_files:
        raise VoltageError(f"{folder} has no raw file")
    # The run's folder is kept from one run to the next, so a raw file older than the deck is left from an
    # earlier run and would be judged in place of this one.
    stale = [path.name for path in raw_files if path.stat().st_mtime_ns < deck.stat().st_mtime_ns]
    if stale:
        raise VoltageError(f"{', '.join(stale)} {'is' if len(stale) == 1 else 'are'} older than run.sp, so not from this run")
    return peak(transistors, raw_files)


def _environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise VoltageError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise VoltageError(f"SIGNOFF_DIR {folder} is not a folder")
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise VoltageError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise VoltageError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise VoltageError(f"SIGNOFF_VDD {text!r} is not a positive number")
    return Path(folder), vdd


def describe(worst):
    """The plain line naming the worst device. It holds no '=', so the log does not take it for a figure."""
    label, first, second = worst.pair
    device = worst.device
    return (f"worst: |{label}| of {device.name} ({device.model}) is {worst.volts:.6f} V, "
            f"{first} at {getattr(device, first) or 'ground'} and {second} at {getattr(device, second) or 'ground'}, "
            f"in {worst.place} at {worst.time * 1e9:.4f} ns")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m rusca.bench.device_voltage (reads SIGNOFF_DIR and SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        folder, vdd = _environment()
        worst = judge(folder)
    except VoltageError as error:
        corner = os.environ.get("SIGNOFF_CORNER")
        print(f"device_voltage{f' at {corner}' if corner else ''}: {error}", file=sys.stderr)
        return 1
    print(f"vmax_ratio = {worst.volts / vdd:.6f}")
    print(f"vmax_v = {worst.volts:.6f}")
    print(describe(worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
