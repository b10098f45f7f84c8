import json
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from luabias.errors import LuabiasError
from luabias.files import read_table

KIT = "ihp-sg13g2"

# the kit's model temperature range, in degrees C
TEMP_RANGE = (-40.0, 125.0)

SIDE_CORNERS = ("typ", "bcs", "wcs")

KINDS = {str: "a string", float: "a number"}

LIBRARIES = {
    "mos": ("cornerMOShv.lib", "mos_{}"),
    "cap": ("cornerCAP.lib", "cap_{}"),
    "res": ("cornerRES.lib", "res_{}"),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def check_kit(kit):
    if kit != KIT:
        raise LuabiasError(f"kit {kit} is not supported (luabias knows only {KIT})")


def root(kit=KIT):
    check_kit(kit)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LuabiasError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit
    if not folder.is_dir():
        raise LuabiasError(f"kit folder {folder} does not exist")
    return folder


def models(kit=KIT):
    return root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    path = root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise LuabiasError(f"the kit has no {path}")
    return path


def place_spiceinit(folder, kit=KIT, extra=()):
    """Copy the kit's .spiceinit into a run folder, with extra lines appended."""
    text = spiceinit(kit).read_text()
    if extra:
        text = text.rstrip("\n") + "\n\n" + "\n".join(extra) + "\n"
    target = Path(folder) / ".spiceinit"
    target.write_text(text)
    return target


def number(text):
    """A SPICE number such as '0.60u', '1.5m' or '5625.0'."""
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(meg|[fpnumkg])?\s*", str(text), re.I)
    if not match:
        raise LuabiasError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@lru_cache(maxsize=None)
def tech_params(kit=KIT):
    path = root(kit) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as problem:
        raise LuabiasError(f"cannot read techParams from {path}: {problem}") from None


def tech_value(name, kit=KIT):
    params = tech_params(kit)
    if name not in params:
        raise LuabiasError(f"the kit's sg13g2_tech.json has no {name}")
    return number(params[name])


@lru_cache(maxsize=None)
def sections(library, kit=KIT):
    path = models(kit) / library
    try:
        text = path.read_text()
    except OSError as problem:
        raise LuabiasError(f"cannot read {path}: {problem.strerror}") from None
    return frozenset(re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"

    def section(self, kind, mismatch=False):
        library, pattern = LIBRARIES[kind]
        value = {"mos": self.process, "cap": self.cap, "res": self.res}[kind]
        name = pattern.format(value) + ("_mismatch" if mismatch else "")
        return library, name

    def model_lines(self, kinds=("mos", "cap", "res"), mismatch=False, kit=KIT):
        lines = []
        for kind in kinds:
            library, name = self.section(kind, mismatch)
            if name.lower() not in {known.lower() for known in sections(library, kit)}:
                raise LuabiasError(f"corner {self.name}: the kit's {library} has no section {name}")
            lines.append(f".lib {library} {name}")
        return lines

    def deck_lines(self, kinds=("mos", "cap", "res"), mismatch=False, kit=KIT):
        return self.model_lines(kinds, mismatch, kit) + [f".temp {self.temp:g}"]


def load_corners(path, kit=KIT):
    check_kit(kit)
    path = Path(path)
    table = read_table(path, "TOML")

    if table.get("kit", kit) != kit:
        raise LuabiasError(f"{path}: kit {table['kit']} differs from the spec's {kit}")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LuabiasError(f"{path}: no [[corner]] table")

    corners = [corner_from(entry, path, index, kit) for index, entry in enumerate(entries)]
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise LuabiasError(f"{path}: corner {name} is given twice")
    return corners


def corner_from(entry, path, index, kit):
    where = f"{path}: corner {entry.get('name', index + 1) if isinstance(entry, dict) else index + 1}"
    if not isinstance(entry, dict):
        raise LuabiasError(f"{where}: not a table")

    def field(key, kind, default=None):
        if key not in entry:
            if default is None:
                raise LuabiasError(f"{where}: missing key {key}")
            return default
        value = entry[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise LuabiasError(f"{where}: {key} must be {KINDS[kind]}, not {value!r}")
        return value

    corner = Corner(
        name=field("name", str),
        process=field("process", str),
        vdd=field("vdd", float),
        temp=field("temp", float),
        cap=field("cap", str, "typ"),
        res=field("res", str, "typ"),
    )
    if corner.vdd <= 0:
        raise LuabiasError(f"{where}: vdd must be positive, not {corner.vdd:g}")
    low, high = TEMP_RANGE
    if not low <= corner.temp <= high:
        raise LuabiasError(f"{where}: temp {corner.temp:g} is outside the kit's {low:g} to {high:g} C")
    for key in ("cap", "res"):
        if getattr(corner, key) not in SIDE_CORNERS:
            raise LuabiasError(f"{where}: {key} must be one of {', '.join(SIDE_CORNERS)}")
    corner.model_lines(kit=kit)
    return corner


MISMATCH_LIBRARY = "sg13g2_moshv_mismatch.lib"


def mos_mismatch(kit=KIT):
    """Threshold mismatch of one sg13_hv device, in mV um (sigma times the square root of the gate area)."""
    path = models(kit) / MISMATCH_LIBRARY
    try:
        text = path.read_text()
    except OSError as problem:
        raise LuabiasError(f"cannot read {path}: {problem.strerror}") from None
    found = {}
    for device in ("nmos", "pmos"):
        match = re.search(rf"^\s*\.param\s+sg13g2_hv_{device}_delvto_mm\s*=\s*(\S+)", text, re.I | re.M)
        if not match:
            raise LuabiasError(f"{path} has no sg13g2_hv_{device}_delvto_mm")
        found[device] = number(match.group(1)) * 1e3
    return found
