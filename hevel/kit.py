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


# MIM MODEL
def model_folder() -> Path:
    return kit_root() / "libs.tech/ngspice/models"


def read_model_file(name: str) -> str:
    path = model_folder() / name
    if not path.is_file():
        raise KitError(f"kit model file not found: {path}")
    return path.read_text()


def spice_number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{what} is {text!r}, not a plain number") from None
    if not value > 0 or value == float("inf"):
        raise KitError(f"{what} is {text!r}, not a positive number")
    return value


def mim_area_capacitance(corner_text: str, section: str = "cap_typ") -> float:
    """cap_carea of one section of cornerCAP.lib, in fF/um2."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", corner_text, re.I | re.M | re.S)
    if match is None:
        raise KitError(f"cornerCAP.lib has no section {section}")
    found = re.findall(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", match.group(1), re.I | re.M)
    if len(found) != 1:
        raise KitError(f"section {section} of cornerCAP.lib sets cap_carea {len(found)} times, not once")
    return spice_number(found[0], f"cap_carea of {section}") * 1e15


def mim_edge_capacitance(model_text: str) -> float:
    """CJSW of cmim_core in capacitors_mod.lib, in fF/um of perimeter."""
    found = re.findall(r"^\s*\.model\s+cmim_core\s+C\s*\(([^)]*)\)", model_text, re.I | re.M)
    if len(found) != 1:
        raise KitError(f"capacitors_mod.lib defines cmim_core {len(found)} times, not once")
    value = re.search(r"\bCJSW\s*=\s*(\S+)", found[0], re.I)
    if value is None:
        raise KitError("cmim_core in capacitors_mod.lib has no CJSW")
    return spice_number(value.group(1), "CJSW of cmim_core") * 1e15


@functools.cache
def mim_model() -> tuple:
    """Area (fF/um2) and edge (fF/um) capacitance of cap_cmim at tt, from the kit's models."""
    return (mim_area_capacitance(read_model_file("cornerCAP.lib")),
            mim_edge_capacitance(read_model_file("capacitors_mod.lib")))
