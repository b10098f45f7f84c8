import math
from pathlib import Path

from luabias.errors import LuabiasError
from luabias.files import read_table
from luabias.kit import tech_value

CELLS = ("cdac", "ota", "bias", "demux8", "clockgen", "integrator")


def gds_path(cell, build="build"):
    return Path(build) / "gds" / f"{cell}.gds"


def sizes_path(build="build"):
    return Path(build) / "sizes.json"


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LuabiasError(f"{where} must be a positive number, not {value!r}")
    return value


def field(table, key, where):
    if not isinstance(table, dict):
        raise LuabiasError(f"{where} must be a table")
    if key not in table:
        raise LuabiasError(f"{where}: missing key {key}")
    return table[key]


def dimension(table, key, where, low, high):
    """A drawn size in um, in the kit's range and on twice its grid, so that its centre is on the grid."""
    value = positive(field(table, key, where), f"{where}.{key}")
    step = 2 * tech_value("grid")
    if abs(value / step - round(value / step)) > 1e-6:
        raise LuabiasError(f"{where}.{key} {value:g} is no multiple of {step * 1000:g} nm")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise LuabiasError(f"{where}.{key} {value:g} is outside the kit's {low:g} to {high:g} um")
    return value


def check_mos(device, where):
    dimension(device, "w_um", where, tech_value("nmosHV_minW") * 1e6, tech_value("nmosHV_maxW") * 1e6)
    dimension(device, "l_um", where, tech_value("nmosHV_minL") * 1e6, tech_value("nmosHV_maxL") * 1e6)


def check_unit(cu, where):
    smallest = tech_value("cmim_minLW") * 1e6
    width = dimension(cu, "w_um", where, smallest, math.inf)
    length = dimension(cu, "l_um", where, smallest, math.inf)
    largest = tech_value("Mim_g")
    if width * length > largest:
        raise LuabiasError(f"{where}: a {width:g} x {length:g} um unit exceeds the kit's {largest:g} um2 MIM plate")


def load_sizes(path):
    path = Path(path)
    sizes = read_table(path, "JSON", " (run luabias size first)")

    where = str(path)
    array = field(sizes, "array", where)
    shape = (field(array, "rows", f"{where}: array"), field(array, "columns", f"{where}: array"),
             field(array, "dummies", f"{where}: array"))
    if shape != (3, 5, 20):
        raise LuabiasError(f"{where}: the layout draws a 3 x 5 array with 20 dummies, not {shape}")
    check_unit(field(sizes, "cu", where), f"{where}: cu")
    check_mos(field(sizes, "switch_top", where), f"{where}: switch_top")

    driven = field(sizes, "switch_driven", where)
    if not isinstance(driven, list):
        raise LuabiasError(f"{where}: switch_driven must be a list")
    branches = []
    for index, device in enumerate(driven):
        name = f"{where}: switch_driven[{index}]"
        check_mos(device, name)
        branches.append(field(device, "branch", name))
        count = field(device, "count", name)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LuabiasError(f"{name}.count must be a whole number of at least 1, not {count!r}")
    if sorted(branches) != [0, 1, 2, 3]:
        raise LuabiasError(f"{where}: switch_driven must hold branches 0 to 3 once each, not {branches}")
    return sizes


def draw(cell, build="build"):
    if cell not in CELLS:
        raise LuabiasError(f"no layout for cell '{cell}'")
    path = gds_path(cell, build)
    # a failed run must not leave an older layout behind for signoff to judge
    path.unlink(missing_ok=True)
    if cell == "cdac":
        from luabias.layout.cdac import draw_cdac
        from luabias.layout.devices import build_devices

        sizes = load_sizes(sizes_path(build))
        devices = build_devices(sizes, build)
        library = draw_cdac(sizes, devices)
    elif cell == "demux8":
        from luabias.layout.demux8 import draw_demux8

        library = draw_demux8(build)
    elif cell == "clockgen":
        from luabias.layout.logic import draw_clockgen

        library = draw_clockgen(build)
    elif cell == "integrator":
        from luabias.layout.integrator import draw_integrator

        library = draw_integrator(build)
    else:
        from luabias.layout.amplifier import draw_amplifier_cell

        library = draw_amplifier_cell(cell, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".gds.partial")
    library.write_gds(str(partial))
    partial.replace(path)
    return path
