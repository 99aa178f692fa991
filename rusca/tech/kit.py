"""Rule values, layer numbers and file locations read from the installed kit."""

import hashlib
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KITS = {"sg13g2": "ihp-sg13g2", "ihp-sg13g2": "ihp-sg13g2"}


class KitError(RuntimeError):
    pass


def kit_name(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(set(KITS)))
        raise KitError(f"unknown kit {name!r}; rusca knows {known}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    return Path(root)


def kit_path(name, *parts):
    path = pdk_root() / kit_name(name)
    if not path.is_dir():
        raise KitError(f"kit {kit_name(name)} is not installed under {pdk_root()}")
    return path.joinpath(*parts)


def klayout_path(name="sg13g2"):
    return kit_path(name, "libs.tech", "klayout")


# what the kit's PCells are made from: their code and the technology that registers them
PCELL_SOURCES = ["python", "tech/pymacros", "tech/sg13g2.lyt"]


def pcell_digest(name="sg13g2"):
    """Digest of the kit's PCell code and technology, so that a changed kit never reuses a cached variant."""
    return _digest(kit_name(name), klayout_path(name))


@lru_cache(maxsize=None)
def _digest(kit, root):
    digest = hashlib.sha256(kit.encode())
    for source in PCELL_SOURCES:
        path = root / source
        if not path.exists():
            raise KitError(f"the kit has no {path}")
        files = [path] if path.is_file() else sorted(item for item in path.rglob("*")
                                                       if item.is_file() and "__pycache__" not in item.parts)
        for item in files:
            digest.update(str(item.relative_to(root)).encode() + b"\0")
            digest.update(item.read_bytes())
    return digest.hexdigest()[:16]


@lru_cache(maxsize=None)
def rules(name="sg13g2"):
    """Rule values in um, keyed as the kit's PCell library keys them (Mim_c, TM1_b, ...)."""
    path = klayout_path(name) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read rule values from {path}: {error}") from error
    return params


def rule(name, key):
    params = rules(name)
    if key not in params:
        raise KitError(f"the kit's rule table has no {key}")
    return params[key]


@lru_cache(maxsize=None)
def layers(name="sg13g2"):
    """GDS (layer, datatype) by the kit's layer-purpose name, such as 'Metal5.pin'."""
    path = klayout_path(name) / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read layer table {path}: {error}") from error
    table = {}
    for props in tree.getroot().iter("properties"):
        label = props.findtext("name")
        source = props.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if label and match:
            table[label.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"layer table {path} has no Metal1.drawing")
    return table


def layer(name, purpose_name):
    table = layers(name)
    if purpose_name not in table:
        raise KitError(f"the kit's layer table has no {purpose_name}")
    return table[purpose_name]


def model_path(name, filename):
    return kit_path(name, "libs.tech", "ngspice", "models", filename)
