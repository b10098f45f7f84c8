import math

from luabias.errors import LuabiasError
from luabias.files import read_table

SIZES = "build/sizes.json"

# the noise bench's band
LOW_HZ = 1.0
HIGH_HZ = 31e3


def load(path=SIZES):
    sizes = read_table(path, "JSON", missing="; run luabias size first")
    if not isinstance(sizes, dict):
        raise LuabiasError(f"{path}: not a table of sizes")
    return sizes


def entry(sizes, *keys):
    value = sizes
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise LuabiasError(f"sizes.json has no {'.'.join(keys)}")
        value = value[key]
    return value


def number(sizes, *keys, above=None, least=None):
    """The number at a path of keys, refused when it is missing, not a number or out of bounds."""
    name = ".".join(keys)
    value = entry(sizes, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LuabiasError(f"sizes.json: {name} = {value!r} is not a number")
    if above is not None and value <= above:
        raise LuabiasError(f"sizes.json: {name} = {value!r} must be above {above:g}")
    if least is not None and value < least:
        raise LuabiasError(f"sizes.json: {name} = {value!r} must be at least {least:g}")
    return float(value)


def loop_gain(sizes):
    gain = 10 ** (number(sizes, "amplifier", "gain_db") / 20)
    return gain * number(sizes, "amplifier", "beta", above=0)


def step_uv(sizes, corner):
    """The Cu step at a corner, from the capacitor ratio and the amplifier's loop gain."""
    cu = number(sizes, "cu", "c_ff", corner, above=0) * 1e-15
    cf = number(sizes, "cf", "c_pf", corner, above=0) * 1e-12
    vstep = number(sizes, "vstep_v", above=0)

    # The gain and feedback factor are those of the typical corner, because sizes.json holds no other. Left out are
    # the leak of (OUT - VCM) Cu / (A Cf) a cycle, the residual switch charge and incomplete settling.
    return cu * vstep / cf / (1 + 1 / loop_gain(sizes)) * 1e6


def noise_uvrms(sizes, corner):
    """Input-referred noise of the amplifier from LOW_HZ to HIGH_HZ, which OUT carries with RST high."""
    typical = entry(sizes, "typical_corner")
    if corner != typical:
        raise LuabiasError(f"sizes.json holds the amplifier's operating point at {typical} only, not at {corner}")
    halves = entry(sizes, "amplifier", "netlists", "ota", "pair_halves")
    if not isinstance(halves, list) or not halves:
        raise LuabiasError(f"sizes.json: amplifier.netlists.ota.pair_halves = {halves!r} is not a list of halves")
    gm1 = number(sizes, "amplifier", "gm1_us", above=0) * 1e-6

    # drain current noise of one side: every pair instance and the whole load stack
    densities = {}
    for kind in ("sid_a2_per_hz", "sfl_a2_per_hz"):
        pair = number(sizes, "amplifier", "devices", "pair", kind, least=0)
        load = number(sizes, "amplifier", "devices", "load", kind, least=0)
        densities[kind] = len(halves) * pair + load

    # Both sides count, each at its gm1. Left out are the tail and bias (common mode), the second stage and the
    # class-AB control (divided by the first stage's gain) and the reset switch's own thermal noise.
    thermal = 2 * densities["sid_a2_per_hz"] * (HIGH_HZ - LOW_HZ)
    flicker = 2 * densities["sfl_a2_per_hz"] * math.log(HIGH_HZ / LOW_HZ)
    return math.sqrt((thermal + flicker) / gm1**2) * 1e6
