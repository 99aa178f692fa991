"""Kit PCell variants, made in one `klayout -zz` call and cached as GDS plus JSON."""

import hashlib
import json
import os
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from . import kit

SCRIPT = Path(__file__).with_name("pcell_klayout.py")
TIMEOUT = 600


class PCellError(RuntimeError):
    pass


def variant_name(pcell, params, gate_contact=None):
    """Cell name of a variant; `_gc` marks a transistor with our gate contact."""
    parts = [pcell]
    for key in sorted(params):
        value = str(params[key]).replace(".", "p").replace("-", "m")
        parts.append(f"{key}{value}")
    if gate_contact is not None:
        parts.append("gc")
    return "_".join(parts)


def _cached(folder, name, request):
    """The cached record of a variant, or None and the reason it can't be used."""
    meta = folder / f"{name}.json"
    gds = folder / f"{name}.gds"
    if not gds.is_file() or not meta.is_file():
        return None, "no GDS and record"
    # a GDS stream starts with its HEADER record
    with open(gds, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            return None, f"{gds.name} is not a GDS stream"
    try:
        data = json.loads(meta.read_text())
    except ValueError as error:
        return None, f"{meta.name} is not JSON ({error})"
    if not isinstance(data, dict):
        return None, f"{meta.name} is not a record"
    if data.get("request") != request:
        return None, f"{meta.name} was made for another request or kit"
    for key in ("cell", "size", "shapes"):
        if key not in data:
            return None, f"{meta.name} has no {key}"

    # the GDS must hold the record's cell at the record's size
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return None, f"{gds.name} cannot be read ({error})"
    cell = layout.cell(name)
    if cell is None:
        return None, f"{gds.name} has no cell {name}"
    box = cell.bbox()
    if [box.left, box.bottom, box.width(), box.height()] != [0, 0, *data["size"]]:
        return None, f"{gds.name} does not span the size of {meta.name}"
    return data, None


@lru_cache(maxsize=None)
def runner_digest():
    return hashlib.sha256(SCRIPT.read_bytes()).hexdigest()[:16]


def request_of(pcell, params, kit_name="sg13g2", gate_contact=None):
    """The cache key of a variant: the kit, its PCell digest, the library, the PCell, its parameters
    and what our runner adds to it."""
    request = {"kit": kit.kit_name(kit_name), "digest": kit.pcell_digest(kit_name),
               "runner": runner_digest(), "library": kit.rule(kit_name, "libName"), "pcell": pcell,
               "params": dict(params)}
    if gate_contact is not None:
        request["gate_contact"] = gate_contact
    return request


def make(requests, folder, kit_name="sg13g2"):
    """Make every (pcell, params) or (pcell, params, gate contact) variant not yet cached; return
    their JSON records by name.

    Each variant is written as a cell of our own whose origin is the lower left of the
    PCell's bounding box, because laygo2 places a native template by its lower left.
    """
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PCellError(f"cannot make the template folder {folder}: {error}") from error
    records = {}
    missing = []
    for pcell, params, *rest in requests:
        request = request_of(pcell, params, kit_name, *rest)
        name = variant_name(pcell, dict(params), *rest)
        record, _ = _cached(folder, name, request)
        if record is None:
            missing.append({"name": name, "request": request})
        else:
            records[name] = record

    if missing:
        order = folder / "request.json"
        order.write_text(json.dumps({"folder": str(folder.resolve()), "variants": missing}, indent=1))
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path(kit_name)), RUSCA_PCELL_REQUEST=str(order.resolve()))
        # The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
        # name and removes it after loading, so two klayout runs at once would share and delete each
        # other's files; each run gets a temporary folder of its own.
        try:
            with tempfile.TemporaryDirectory(prefix="rusca-klayout-") as scratch:
                env["TMPDIR"] = scratch
                run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=env, cwd=folder,
                                     stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError as error:
            raise PCellError("klayout is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise PCellError(f"klayout did not finish the PCells within {TIMEOUT} s") from error
        (folder / "klayout.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise PCellError(f"klayout failed on the PCells, see {folder / 'klayout.log'}:\n{run.stderr[-2000:]}")

        # An unusable variant is removed, so that no later build takes it for a template.
        unusable = []
        for variant in missing:
            record, reason = _cached(folder, variant["name"], variant["request"])
            if record is None:
                unusable.append(f"{variant['name']}: {reason}")
                for suffix in (".gds", ".json"):
                    (folder / f"{variant['name']}{suffix}").unlink(missing_ok=True)
            else:
                records[variant["name"]] = record
        if unusable:
            raise PCellError(f"klayout wrote no usable variant in {folder}:\n" + "\n".join(unusable))
    return records
