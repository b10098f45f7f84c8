import math

from luabias.errors import LuabiasError
from luabias.sizing.capacitors import grid_up


def settle_window(frequency_hz, fraction):
    return fraction / (2 * frequency_hz)


def time_constants(ron_driven, ron_top, cu_f):
    """Per corner, the unit's charging time constant through its driven and top-plate switches in series."""
    return {corner: (ron_driven[corner] + ron_top[corner]) * cu_f[corner] for corner in cu_f}


def margins(taus, window_s, error):
    periods = math.log(1 / error)
    return {corner: window_s / (periods * tau) for corner, tau in taus.items()}


def width(margins_at, width_at_um, min_width_um, max_width_um):
    """Switch width that brings the worst margin to at least 1, scaling on-resistance as 1/W."""
    worst = min(margins_at.values())
    chosen = max(grid_up(min_width_um), grid_up(width_at_um / worst))
    if chosen > max_width_um * (1 + 1e-9):
        raise LuabiasError(
            f"switch width {chosen:g} um to settle in time is over the kit's {max_width_um:g} um for one finger"
        )
    return chosen


def check_margins(margins_at):
    short = [f"{corner} {value:.3g}" for corner, value in margins_at.items() if value < 1]
    if short:
        raise LuabiasError(f"switches do not settle in time, margin below 1 at {', '.join(short)}")

