from pathlib import Path

from luabias.errors import LuabiasError
from luabias.files import read_table

POSITIVE = "positive"
ASCENDING = "ascending"
FRACTION = "fraction"
BELOW_ONE = "below one"

KINDS = {str: "a string", int: "an integer", float: "a number", list: "a list of numbers"}

# dotted key, type, rule
KEYS = [
    ("kit", str, None),
    ("corners", str, None),
    ("supply.vdd", float, POSITIVE),
    ("supply.vcm", float, POSITIVE),
    ("supply.vstep", float, POSITIVE),
    ("clock.frequency_hz", float, POSITIVE),
    ("bus.load_pf", float, POSITIVE),
    ("step.target_uv", float, POSITIVE),
    ("step.min_uv", float, POSITIVE),
    ("step.max_uv", float, POSITIVE),
    ("cdac.bits", int, POSITIVE),
    ("cdac.rows", int, POSITIVE),
    ("cdac.columns", int, POSITIVE),
    ("cdac.unit_mismatch_pct", float, POSITIVE),
    ("cdac.max_plate_um2", float, POSITIVE),
    ("feedback.max_plate_pf", float, POSITIVE),
    ("switch.length_um", float, POSITIVE),
    ("switch.min_width_um", float, POSITIVE),
    ("switch.settle_fraction", float, FRACTION),
    ("switch.settle_error", float, BELOW_ONE),
    ("reset.w_um", float, POSITIVE),
    ("reset.l_um", float, POSITIVE),
    ("gmid.width_um", float, POSITIVE),
    ("gmid.nmos_lengths_um", list, ASCENDING),
    ("gmid.pmos_lengths_um", list, ASCENDING),
    ("gmid.vgs_step", float, POSITIVE),
    ("gmid.vds_step", float, POSITIVE),
    ("gmid.vsb_step", float, POSITIVE),
    ("gmid.vmax", float, POSITIVE),
    ("amplifier.ugb_khz", float, POSITIVE),
    ("amplifier.loads_pf", list, ASCENDING),
    ("amplifier.tail_ua", float, POSITIVE),
    ("amplifier.unit_ua", float, POSITIVE),
    ("amplifier.unit_gm_id", float, POSITIVE),
    ("amplifier.unit_l_um", float, POSITIVE),
    ("amplifier.unit_n_series", int, POSITIVE),
    ("amplifier.unit_p_series", int, POSITIVE),
    ("amplifier.core_ua", float, POSITIVE),
    ("amplifier.core_ratio", int, POSITIVE),
    ("amplifier.pair_gm_id", float, POSITIVE),
    ("amplifier.pair_vds", float, POSITIVE),
    ("amplifier.pair_sigma_mv", float, POSITIVE),
    ("amplifier.load_gm_id", float, POSITIVE),
    ("amplifier.load_vds", float, POSITIVE),
    ("amplifier.load_sigma_mv", float, POSITIVE),
    ("amplifier.max_series", int, POSITIVE),
    ("amplifier.cm_plates", int, POSITIVE),
    ("amplifier.replica_ua", float, POSITIVE),
    ("amplifier.quiescent_ua", float, POSITIVE),
    ("amplifier.out_n_gm_id", float, POSITIVE),
    ("amplifier.out_n_l_um", float, POSITIVE),
    ("amplifier.out_p_gm_id", float, POSITIVE),
    ("amplifier.out_p_l_um", float, POSITIVE),
    ("amplifier.float_ua", float, POSITIVE),
    ("amplifier.float_gm_id", float, POSITIVE),
    ("amplifier.float_l_um", float, POSITIVE),
    ("amplifier.zero_ratio", float, POSITIVE),
    ("amplifier.rppd_w_um", float, POSITIVE),
    ("amplifier.segment_max_um", float, POSITIVE),
    ("amplifier.start_w_um", float, POSITIVE),
    ("amplifier.start_l_um", float, POSITIVE),
    ("amplifier.pull_w_um", float, POSITIVE),
    ("amplifier.pull_l_um", float, POSITIVE),
    ("amplifier.pull_series", int, POSITIVE),
    ("amplifier.start_units", int, POSITIVE),
    ("demux8.hold_pf", float, POSITIVE),
    ("demux8.plates", int, POSITIVE),
    ("demux8.max_plate_um2", float, POSITIVE),
    ("demux8.levels_v", list, ASCENDING),
    ("demux8.bus_step_v", float, POSITIVE),
    ("demux8.settle_error_uv", float, POSITIVE),
    ("demux8.settle_margin", float, POSITIVE),
    ("demux8.switch_n_w_um", float, POSITIVE),
    ("demux8.switch_n_l_um", float, POSITIVE),
    ("demux8.switch_p_l_um", float, POSITIVE),
    ("demux8.switch_p_ratio", float, POSITIVE),
    ("demux8.driver_n_w_um", float, POSITIVE),
    ("demux8.driver_n_l_um", float, POSITIVE),
    ("demux8.driver_p_w_um", float, POSITIVE),
    ("demux8.driver_p_l_um", float, POSITIVE),
    ("demux8.max_edge_ns", float, POSITIVE),
    ("demux8.max_pedestal_uv", float, POSITIVE),
]

KNOWN = {key for key, _, _ in KEYS}
SECTIONS = {key.split(".")[0] for key in KNOWN if "." in key}


class Spec:
    """Design inputs read from a spec file, looked up by dotted key."""

    def __init__(self, path, values):
        self.path = Path(path)
        self.values = values

    def __getitem__(self, key):
        return self.values[key]

    @property
    def vref(self):
        return self["supply.vcm"] + self["supply.vstep"]

    @property
    def units(self):
        return 2 ** self["cdac.bits"] - 1

    @property
    def dummies(self):
        rows, columns = self["cdac.rows"], self["cdac.columns"]
        return (rows + 2) * (columns + 2) - rows * columns


def lookup(table, key):
    value = table
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            return None, False
        value = value[part]
    return value, True


def checked(name, key, value, kind, rule):
    if kind is list:
        return checked_list(name, key, value, rule)
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise LuabiasError(f"{name}: {key} must be {KINDS[kind]}, not {value!r}")
    if rule == POSITIVE and not value > 0:
        raise LuabiasError(f"{name}: {key} must be positive, not {value}")
    if rule == FRACTION and not 0 < value <= 1:
        raise LuabiasError(f"{name}: {key} must be above 0 and at most 1, not {value}")
    if rule == BELOW_ONE and not 0 < value < 1:
        raise LuabiasError(f"{name}: {key} must lie between 0 and 1, not {value}")
    return value


def checked_list(name, key, value, rule):
    if not isinstance(value, list) or not value:
        raise LuabiasError(f"{name}: {key} must be {KINDS[list]}, not {value!r}")
    numbers = [checked(name, key, item, float, POSITIVE) for item in value]
    if rule == ASCENDING and any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise LuabiasError(f"{name}: {key} must rise from one entry to the next, not {value}")
    return tuple(numbers)


def check_known(name, table):
    for top, value in table.items():
        if top in KNOWN:
            continue
        if isinstance(value, dict) and top not in SECTIONS:
            raise LuabiasError(f"{name}: unknown section [{top}]")
        if top not in SECTIONS:
            raise LuabiasError(f"{name}: unknown key {top} at the top level")
        for key in value:
            if f"{top}.{key}" not in KNOWN:
                raise LuabiasError(f"{name}: unknown key {key} in [{top}]")


def check_supply(name, spec):
    vdd = spec["supply.vdd"]
    for key, value in (("supply.vcm", spec["supply.vcm"]), ("VREF (supply.vcm + supply.vstep)", spec.vref)):
        if value > vdd * (1 + 1e-9):
            raise LuabiasError(f"{name}: {key} {value:g} V is above supply.vdd {vdd:g} V")


def corners_path(name, path, value):
    corners = Path(value)
    if not corners.is_absolute():
        corners = path.parent / corners
    if not corners.is_file():
        raise LuabiasError(f"{name}: corners {value} names no file (looked for {corners})")
    return corners


def load(path):
    path = Path(path)
    name = str(path)
    table = read_table(path, "TOML")

    values = {}
    for key, kind, rule in KEYS:
        section = key.split(".")[0] if "." in key else None
        if section and section not in table:
            raise LuabiasError(f"{name}: no [{section}] table")
        if section and not isinstance(table[section], dict):
            raise LuabiasError(f"{name}: {section} must be a table, not {table[section]!r}")
        value, found = lookup(table, key)
        if not found:
            raise LuabiasError(f"{name}: missing key {key}")
        values[key] = checked(name, key, value, kind, rule)
    check_known(name, table)
    spec = Spec(path, values)

    if not spec["step.min_uv"] <= spec["step.target_uv"] <= spec["step.max_uv"]:
        raise LuabiasError(
            f"{name}: step.target_uv {spec['step.target_uv']:g} is outside "
            f"step.min_uv {spec['step.min_uv']:g} to step.max_uv {spec['step.max_uv']:g}"
        )
    if spec["cdac.rows"] * spec["cdac.columns"] != spec.units:
        raise LuabiasError(
            f"{name}: cdac.rows x cdac.columns is {spec['cdac.rows'] * spec['cdac.columns']}, "
            f"but {spec['cdac.bits']} bits need {spec.units} units"
        )
    check_supply(name, spec)

    # a relative corners path is taken from the spec's own folder
    values["corners"] = corners_path(name, path, values["corners"])
    return spec
