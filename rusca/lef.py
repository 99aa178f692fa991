"""LEF abstracts of our GDS cells, written by Magic with the kit's set-up."""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from rusca.tech import kit as kits

SCRIPT = Path(__file__).parent / "magic" / "lef.tcl"
MAGIC_TIMEOUT = 900
LOG_TAIL = 20

# Names go to Magic in a Tcl list and come back in LEF, so they may carry
# neither list nor LEF syntax.
NAME = re.compile(r'[^\s{}\\";#]+')

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")

# Pins of a cell without a table
# Our primitives are analog parts, so every port but the supplies is ANALOG.
SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
OTHER = ("INOUT", "ANALOG")


class LefError(RuntimeError):
    pass


@dataclass
class Macro:
    name: str
    size: tuple = None
    origin: tuple = (0.0, 0.0)
    macro_class: str = None
    pins: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def magicrc(kit="sg13g2"):
    path = kits.kit_path(kit, "libs.tech", "magic", f"{kits.kit_name(kit)}.magicrc")
    if not path.is_file():
        raise kits.KitError(f"the kit has no Magic start-up file {path}")
    return path


def write_lef(gds, cell, lef, workdir, ports=None, pins=None, kit="sg13g2"):
    """Write the LEF abstract of `cell` in `gds` to `lef`, pins in the order of `ports`.

    `pins` gives every port of the cell its DIRECTION and USE, as {port: (direction, use)} with
    a direction of INPUT, OUTPUT or INOUT and a use of SIGNAL, ANALOG, POWER or GROUND, in either
    case, for example {"VDD": ("INOUT", "POWER"), "CLK": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "ANALOG")}.
    It must name exactly the ports of the cell. Without a table, the supplies take their row of
    SUPPLIES and every other port is OTHER, INOUT ANALOG. A block hands its table to `write_views`
    as `extra["pins"]`.
    """
    gds = Path(gds).resolve()
    lef = Path(lef).resolve()

    # Inputs
    if not gds.is_file():
        raise LefError(f"GDS file {gds} does not exist")
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise LefError(f"cell name {cell!r} is empty or has blanks, braces or quotes")
    if ports is not None:
        ports = list(ports)
        if not ports:
            raise LefError("the port order is empty")
        for name in ports:
            if not isinstance(name, str) or not NAME.fullmatch(name):
                raise LefError(f"port name {name!r} is empty or has blanks, braces or quotes")
        if len(set(ports)) != len(ports):
            raise LefError(f"the port order {ports} names a port twice")
    if pins is not None:
        pins = _table(pins)
        if ports is not None:
            _check_cover(pins, ports, cell)
    rcfile = magicrc(kit)
    magic = shutil.which("magic")
    if magic is None:
        raise LefError("magic is not on PATH")
    if not SCRIPT.is_file():
        raise LefError(f"Magic script {SCRIPT} is missing")

    # One folder a run
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    safe = re.sub(r"[^\w.-]", "_", cell)
    run = Path(tempfile.mkdtemp(prefix=f"lef_{safe}_", dir=workdir)).resolve()

    # Magic in batch
    # TMPDIR points any temporary file of Magic's into the run folder.
    env = dict(
        os.environ,
        RUSCA_LEF_GDS=str(gds),
        RUSCA_LEF_CELL=cell,
        RUSCA_LEF_PORTS=" ".join(ports or []),
        RUSCA_LEF_PINS=_tcl_table(SUPPLIES if pins is None else pins),
        RUSCA_LEF_OTHER=" ".join(OTHER).lower() if pins is None else "",
        TMPDIR=str(run),
    )
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        result = subprocess.run(
            command,
            cwd=run,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            timeout=MAGIC_TIMEOUT,
        )
    except subprocess.TimeoutExpired as error:
        raise LefError(f"Magic did not finish the LEF of {cell} in {MAGIC_TIMEOUT} s (run folder {run})") from error
    log = run / "magic.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LefError(
            f"Magic exited with {result.returncode} writing the LEF of {cell} from {gds}:\n"
            + _tail(result.stdout)
        )

    # Check what Magic wrote
    order = re.findall(r"^rusca-lef port: (\S+)$", result.stdout, re.MULTILINE)
    if not order:
        raise LefError(f"Magic reported no ports for {cell}; see {log}\n" + _tail(result.stdout))
    if ports is not None and order != ports:
        raise LefError(f"Magic reported ports {order} for {cell}, expected {ports}")
    if pins is not None:
        _check_cover(pins, order, cell)
    written = run / f"{cell}.lef"
    if not written.is_file():
        raise LefError(f"Magic wrote no {written.name}; see {log}\n" + _tail(result.stdout))
    macro = read_macro(written, cell)
    if macro.macro_class != "BLOCK":
        raise LefError(f"{written} has CLASS {macro.macro_class}, expected BLOCK")
    if list(macro.pins) != order:
        raise LefError(f"{written} has pins {list(macro.pins)}, Magic reported ports {order}")
    empty = [name for name, rects in macro.pins.items() if not rects]
    if empty:
        raise LefError(f"{written} has pins without metal: {empty}")

    # Direction and use
    wrong = []
    for name in order:
        wanted = SUPPLIES.get(name, OTHER) if pins is None else pins[name]
        found = (macro.directions.get(name), macro.uses.get(name))
        if found != wanted:
            wrong.append(f"{name} has DIRECTION {found[0] or 'none'} and USE {found[1] or 'none'}, "
                         f"expected {wanted[0]} and {wanted[1]}")
    if wrong:
        raise LefError(f"{written} has pins of the wrong kind: " + "; ".join(wrong))

    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(f"# {cell}, written by rusca.lef through Magic from {gds.name}\n" + written.read_text())
    return lef


def _table(pins):
    try:
        items = list(pins.items())
    except AttributeError as error:
        raise LefError(f"the pin table must map each port to (direction, use), not {pins!r}") from error
    table = {}
    for name, kind in items:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LefError(f"pin name {name!r} is empty or has blanks, braces or quotes")
        if not isinstance(kind, (tuple, list)) or len(kind) != 2 or not all(isinstance(word, str) for word in kind):
            raise LefError(f"pin {name} needs (direction, use), not {kind!r}")
        direction, use = (word.upper() for word in kind)
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name} has direction {kind[0]!r}, not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name} has use {kind[1]!r}, not one of {', '.join(USES)}")
        table[name] = (direction, use)
    return table


def _check_cover(pins, ports, cell):
    unknown = [name for name in pins if name not in ports]
    if unknown:
        raise LefError(f"the pin table names ports that {cell} lacks: {', '.join(unknown)}")
    missing = [name for name in ports if name not in pins]
    if missing:
        raise LefError(f"ports of {cell} missing from the pin table: {', '.join(missing)}")


def _tcl_table(pins):
    return " ".join(f"{name} {{{direction.lower()} {use.lower()}}}" for name, (direction, use) in pins.items())


def _tail(text):
    lines = text.rstrip().splitlines()
    return "\n".join(lines[-LOG_TAIL:])


def read_pins(lef, macro=None):
    """Pins of a LEF macro as {name: [(layer, x1, y1, x2, y2), ...]}, and its (width, height).

    Coordinates are as the file has them, in the cell's own frame, with ORIGIN not applied.
    """
    found = read_macro(lef, macro)
    return found.pins, found.size


def read_macro(lef, macro=None):
    """The one MACRO of a LEF file, or the one named `macro`."""
    path = Path(lef)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read LEF {path}: {error}") from error

    macros = _parse(path, text)
    if not macros:
        raise LefError(f"{path} has no MACRO")
    if macro is None:
        if len(macros) != 1:
            raise LefError(f"{path} has {len(macros)} macros, name the one to read")
        found = macros[0]
    else:
        named = [item for item in macros if item.name == macro]
        if not named:
            raise LefError(f"{path} has no MACRO {macro} (macros: {[item.name for item in macros]})")
        found = named[0]
    if found.size is None:
        raise LefError(f"MACRO {found.name} in {path} has no SIZE")
    return found


def _parse(path, text):
    macros = []
    macro = None
    pin = None
    block = None
    rects = None
    layer = None

    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = (path, number, raw)
        keyword = words[0].upper()
        body = words[1:-1] if words[-1] == ";" else None

        # Outside any macro
        if macro is None:
            if keyword == "MACRO":
                if len(words) != 2:
                    _fail(where, "expected MACRO <name>")
                macro = Macro(words[1])
            continue

        # Port and obstruction geometry
        if block is not None:
            if keyword == "END" and len(words) == 1:
                block = None
                rects = None
                layer = None
            elif keyword == "LAYER" and body:
                layer = body[0]
            elif keyword == "RECT" and body:
                if body[0].upper() == "MASK":
                    body = body[2:]
                if layer is None:
                    _fail(where, "RECT before LAYER")
                x1, y1, x2, y2 = _numbers(where, body, 4)
                rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif keyword == "CLASS" and block == "PORT" and body:
                pass
            else:
                _fail(where, f"only LAYER and RECT are read in {block}")
            continue

        # Inside a pin
        if pin is not None:
            if keyword == "PORT" and len(words) == 1:
                block = "PORT"
                rects = macro.pins[pin]
            elif keyword == "END":
                if words[1:] != [pin]:
                    _fail(where, f"expected END {pin}")
                pin = None
            elif body is None:
                _fail(where, "statement without ';'")
            elif keyword == "DIRECTION":
                macro.directions[pin] = " ".join(body).upper()
            elif keyword == "USE":
                macro.uses[pin] = " ".join(body).upper()
            continue

        # Inside the macro
        if keyword == "PIN":
            if len(words) != 2:
                _fail(where, "expected PIN <name>")
            pin = words[1]
            if pin in macro.pins:
                _fail(where, f"pin {pin} appears twice")
            macro.pins[pin] = []
        elif keyword == "OBS" and len(words) == 1:
            block = "OBS"
            rects = macro.obstructions
        elif keyword == "END":
            if words[1:] != [macro.name]:
                _fail(where, f"expected END {macro.name}")
            macros.append(macro)
            macro = None
        elif body is None:
            _fail(where, "statement without ';'")
        elif keyword == "SIZE":
            if len(body) != 3 or body[1].upper() != "BY":
                _fail(where, "expected SIZE <width> BY <height> ;")
            macro.size = _numbers(where, [body[0], body[2]], 2)
        elif keyword == "ORIGIN":
            macro.origin = _numbers(where, body, 2)
        elif keyword == "CLASS":
            macro.macro_class = " ".join(body)

    if macro is not None:
        raise LefError(f"{path} ends inside MACRO {macro.name}")
    return macros


def _fail(where, reason):
    path, number, raw = where
    raise LefError(f"{path} line {number}: {reason}: {raw.strip()}")


def _numbers(where, values, count):
    if len(values) != count:
        _fail(where, f"expected {count} numbers")
    try:
        return tuple(float(value) for value in values)
    except ValueError:
        _fail(where, "expected numbers")
