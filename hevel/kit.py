import functools
import json
import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return path


def tech_json_path() -> Path:
    return kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def layer_file_path() -> Path:
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


@functools.cache
def rules() -> dict:
    path = tech_json_path()
    if not path.is_file():
        raise KitError(f"kit technology parameters not found: {path}")
    return json.loads(path.read_text())["techParams"]


def rule(name: str) -> float:
    """One rule value in um (or um2), by the kit's own key (Mim_c, TV1_d)."""
    table = rules()
    if name not in table:
        raise KitError(f"the kit has no rule named {name!r}")
    value = table[name]
    if not isinstance(value, (int, float)):
        raise KitError(f"kit rule {name!r} is not a number: {value!r}")
    return float(value)


@functools.cache
def layers() -> dict:
    """Layer name with purpose (Metal1.drawing) to (layer, datatype)."""
    path = layer_file_path()
    if not path.is_file():
        raise KitError(f"kit layer properties not found: {path}")
    text = path.read_text()
    table = {}
    for match in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text):
        name = match.group(1).strip()
        table.setdefault(name, (int(match.group(2)), int(match.group(3))))
    return table


def layer(name: str) -> tuple:
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    key = name if "." in name else f"{name}.drawing"
    table = layers()
    if key not in table:
        raise KitError(f"the kit has no layer named {key!r}")
    return table[key]
