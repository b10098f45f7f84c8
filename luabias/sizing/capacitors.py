import math

from luabias.errors import LuabiasError

# capacitors_mod_mismatch.lib in the kit's ngspice models scales each cap_cmim by
# 1 + (agauss(1, 0.01, 1) - 1) / sqrt(w l / 1 um2), so one unit has sigma(dC/C) = 1 % um / sqrt(area)
MISMATCH_PCT_UM = 1.0

# sizes sit on twice the 5 nm manufacturing grid, so a centred shape keeps its edges on grid
GRID_UM = 0.01


def grid_up(value, grid=GRID_UM):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def grid_down(value, grid=GRID_UM):
    return round(math.floor(value / grid + 1e-6) * grid, 6)


def grid_nearest(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 6)


def unit_mismatch_pct(w_um, l_um):
    return MISMATCH_PCT_UM / math.sqrt(w_um * l_um)


def unit_side(mismatch_pct, minimum_um):
    """Side of the smallest square unit whose mismatch sigma is at most mismatch_pct."""
    return max(grid_up(MISMATCH_PCT_UM / mismatch_pct), grid_up(minimum_um))


def check_plate(w_um, l_um, limit_um2, what="cap_cmim plate"):
    area = w_um * l_um
    if area > limit_um2 * (1 + 1e-9):
        raise LuabiasError(
            f"{what} of {w_um:g} x {l_um:g} um is {area:.6g} um2, "
            f"over the {limit_um2:g} um2 allowed for one cap_cmim (rule MIM.g)"
        )
    return area


def densities(first, second):
    """Area (F/um2) and perimeter (F/um) densities from two measured (w_um, l_um, c_f) shapes."""
    (w1, l1, c1), (w2, l2, c2) = first, second
    a1, p1 = w1 * l1, 2 * (w1 + l1)
    a2, p2 = w2 * l2, 2 * (w2 + l2)
    determinant = a1 * p2 - a2 * p1
    if abs(determinant) < 1e-9 * a1 * p2:
        raise LuabiasError("capacitor probes of one shape cannot separate area and perimeter")
    area = (c1 * p2 - c2 * p1) / determinant
    perimeter = (a1 * c2 - a2 * c1) / determinant
    if area <= 0:
        raise LuabiasError(f"capacitor probes give a non-positive area density {area:g} F/um2")
    return area, perimeter


def square_value(side_um, area_density, perimeter_density):
    return area_density * side_um**2 + perimeter_density * 4 * side_um


def square_side(value_f, area_density, perimeter_density):
    a, b = area_density, 4 * perimeter_density
    return (-b + math.sqrt(b * b + 4 * a * value_f)) / (2 * a)


def feedback_plates(cf_f, area_density, perimeter_density, max_plate_f, max_plate_um2):
    """Equal square plates for Cf, each within both plate limits: (count, side_um)."""
    side_limit = grid_down(math.sqrt(max_plate_um2))
    largest = min(max_plate_f, square_value(side_limit, area_density, perimeter_density))
    count = math.ceil(cf_f / largest * (1 - 1e-9))

    side = grid_nearest(square_side(cf_f / count, area_density, perimeter_density))
    while side > side_limit or square_value(side, area_density, perimeter_density) > max_plate_f:
        side = round(side - GRID_UM, 6)
    check_plate(side, side, max_plate_um2, "Cf plate")
    return count, side


def steps_uv(cu_f, cf_f, vstep):
    return {corner: cu_f[corner] * vstep / cf_f[corner] * 1e6 for corner in cu_f}


def least(values):
    corner = min(values, key=values.get)
    return corner, values[corner]


def greatest(values):
    corner = max(values, key=values.get)
    return corner, values[corner]


def check_steps(steps, low_uv, high_uv):
    outside = [f"{corner} {value:.2f} uV" for corner, value in steps.items() if not low_uv <= value <= high_uv]
    if outside:
        raise LuabiasError(f"Cu step outside {low_uv:g} to {high_uv:g} uV at {', '.join(outside)}")
