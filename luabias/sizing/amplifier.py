import math
from dataclasses import dataclass

from luabias.errors import LuabiasError
from luabias.sizing.capacitors import check_plate, grid_nearest, square_side, square_value

# width rounding, um
WIDTH_GRID_UM = 0.01

# the core resistor is solved by fixed-point steps, at most this many
CORE_ROUNDS = 40

# sg13_hv keeps its 3.3 V gate rating only from these lengths up (SG13G2 Process Specification, 2.4 and 2.5)
RATED_LENGTH_UM = {"nmos": 0.6, "pmos": 0.5}

# devices whose gate swings the whole supply: spec key of the length, device type
FULL_SWING = (
    ("amplifier.out_n_l_um", "nmos"),
    ("amplifier.out_p_l_um", "pmos"),
    ("amplifier.start_l_um", "nmos"),
    ("amplifier.pull_l_um", "pmos"),
    ("reset.l_um", "nmos"),
)


def check_ratings(spec):
    for key, device in FULL_SWING:
        length = spec[key]
        if length < RATED_LENGTH_UM[device] * (1 - 1e-9):
            raise LuabiasError(
                f"{spec.path}: {key} {length:g} um is below the {RATED_LENGTH_UM[device]:g} um "
                f"that sg13_hv_{device} needs for a gate swing of the whole supply"
            )


@dataclass
class Device:
    kind: str
    finger_w_um: float
    l_um: float
    fingers: int = 1
    series: int = 1
    current: float = 0.0
    vgs: float = 0.0
    gm: float = 0.0
    gds: float = 0.0
    cgg: float = 0.0
    sid: float = 0.0
    sfl: float = 0.0

    @property
    def w_total_um(self):
        return round(self.finger_w_um * self.fingers, 6)

    @property
    def area_um2(self):
        return self.w_total_um * self.l_um * self.series

    def netlist(self):
        return {
            "kind": self.kind,
            "w_total_um": self.w_total_um,
            "finger_w_um": self.finger_w_um,
            "l_um": self.l_um,
            "fingers": self.fingers,
            "series": self.series,
        }

    def report(self):
        found = self.netlist()
        found.update(
            {
                "area_um2": round6(self.area_um2),
                "id_ua": round6(self.current * 1e6),
                "vgs_v": round6(self.vgs),
                "gm_us": round6(self.gm * 1e6),
                "gm_id": round6(self.gm / self.current) if self.current else 0.0,
                "gds_ns": round6(self.gds * 1e9),
                "cgg_ff": round6(self.cgg * 1e15),
                "sid_a2_per_hz": float(f"{self.sid:.6g}"),
                "sfl_a2_per_hz": float(f"{self.sfl:.6g}"),
            }
        )
        return found


def round6(value):
    return float(f"{value:.6g}")


def width_up(value):
    return round(math.ceil(value / WIDTH_GRID_UM - 1e-9) * WIDTH_GRID_UM, 6)


def bias_point(table, gm_id, l_um, vds, vsb, series):
    """VGS and the per-um current of a stack of `series` devices of l_um at a gm/ID.

    The stack is taken as one device of l_um carrying series times the current, which is the
    long-channel equivalence of a stack with a common gate."""
    vgs = table.vgs_for_gm_id(gm_id, l_um, min(vds, table.vds[-1]), vsb)
    density = table.lookup("ids", l_um, vgs, vds, vsb) / table.width_um
    return vgs, density / series


def at_gm_id(table, kind, gm_id, l_um, current, vds, vsb=0.0, series=1, fingers=1, max_finger_um=None):
    vgs, density = bias_point(table, gm_id, l_um, vds, vsb, series)
    width = current / density
    if max_finger_um:
        fingers = max(fingers, math.ceil(width / fingers / max_finger_um - 1e-9) * fingers)
    finger = width_up(width / fingers)
    return characterised(table, Device(kind, finger, l_um, fingers, series), current, vds, vsb)


def characterised(table, device, current, vds, vsb=0.0):
    """Fill in the operating point of a drawn device at a current."""
    scale = device.w_total_um / table.width_um
    density = current * device.series / device.w_total_um
    vgs = table.vgs_for_current(density, device.l_um, vds, vsb)
    point = table.point(device.l_um, vgs, vds, vsb)
    device.current = current
    device.vgs = vgs
    device.gm = point["gm"] * scale / device.series
    device.gds = point["gds"] * scale / device.series
    device.cgg = point["cgg"] * scale * device.series
    device.sid = point["sid"] * scale / device.series
    # the stand-in carries series times the gm on 1/series of the gate area, so its flicker is series^3 too high
    device.sfl = point["sfl"] * scale / device.series**3
    return device


def units(unit, count):
    """count unit devices drawn as fingers of one instance."""
    return Device(unit.kind, unit.finger_w_um, unit.l_um, unit.fingers * count, unit.series)


def pair_area(avt_mv_um, sigma_mv):
    """Gate area of each side for a pair difference of sigma_mv, from a single-device coefficient."""
    return 2 * (avt_mv_um / sigma_mv) ** 2


def smallest_stack(table, kind, gm_id, current, vds, area_um2, lengths, max_series, max_finger_um):
    """The stack (length on the grid, series count) of least area that holds area_um2."""
    best = None
    for series in range(1, max_series + 1):
        for length in lengths:
            device = at_gm_id(table, kind, gm_id, length, current, vds, series=series, max_finger_um=max_finger_um)
            if device.area_um2 >= area_um2 and (best is None or device.area_um2 < best.area_um2):
                best = device
    if best is None:
        raise LuabiasError(
            f"no {kind} stack of up to {max_series} devices reaches {area_um2:.4g} um2 at gm/ID {gm_id:g} /V"
        )
    return best


def resistor_length(target_ohm, head_ohm, sheet_ohm_per_um, max_segment_um, min_length_um):
    """Equal rppd segments in series: (segments, segment length um)."""
    segments = 1
    while True:
        length = (target_ohm / segments - head_ohm) / sheet_ohm_per_um
        if length <= max_segment_um:
            break
        segments += 1
    if length < min_length_um:
        raise LuabiasError(
            f"rppd of {target_ohm:.4g} Ohm needs a segment of {length:.3g} um, below the kit's {min_length_um:g} um"
        )
    return segments, grid_nearest(length)


def plate_side(value_f, area_density, perimeter_density, max_plate_um2, what):
    side = grid_nearest(square_side(value_f, area_density, perimeter_density))
    check_plate(side, side, max_plate_um2, what)
    return side


def core_resistance(nmos, diode, degenerated, current, vdd):
    """R of the constant-gm core, where the diode and the K-times wider device meet: I R = VGS1 - VGS2."""
    diode_vgs = characterised(nmos, diode, current, vds=0.5 * vdd).vgs
    characterised(nmos, diode, current, vds=diode_vgs)
    resistance = 0.0
    for _ in range(CORE_ROUNDS):
        source = current * resistance
        wide = characterised(nmos, degenerated, current, vds=0.5 * vdd - source, vsb=source)
        updated = (diode.vgs - wide.vgs) / current
        if updated <= 0:
            raise LuabiasError(
                f"bias core: the wide device needs {wide.vgs:.3f} V against {diode.vgs:.3f} V of the diode, "
                "so no resistor sets the current"
            )
        if abs(updated - resistance) < 1e-6 * updated:
            return updated
        resistance = updated
    raise LuabiasError(f"bias core: the resistor did not settle in {CORE_ROUNDS} rounds")


def loop_figures(gm1, beta, cm, gm_out, c_gate, rz, load, pole_y):
    """Crossover (Hz) and phase margin (degrees) of the two-stage loop with its zero and the X and Y poles."""
    p2 = gm_out * cm / (c_gate * load + cm * (c_gate + load))
    zero = 1 / (cm * (rz - 1 / gm_out))
    p3 = 1 / (rz * c_gate)

    def magnitude(omega):
        return (
            gm1 * beta / (omega * cm)
            * math.hypot(1, omega / zero)
            / math.hypot(1, omega / p2)
            / math.hypot(1, omega / p3)
            / math.hypot(1, omega / pole_y)
        )

    low, high = 2 * math.pi, 2 * math.pi * 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    phase = 90 - math.degrees(
        math.atan(omega / p2) - math.atan(omega / zero) + math.atan(omega / p3) + math.atan(omega / pole_y)
    )
    return omega / (2 * math.pi), phase, p2 / (2 * math.pi)


def design(spec, tables, typical, cdac, densities, resistor, mismatch, max_finger_um):
    """Amplifier and bias sizes at the typical corner, with the predicted loop and offset."""
    check_ratings(spec)
    nmos, pmos = tables[("nmos", typical.name)], tables[("pmos", typical.name)]
    vdd, vcm = typical.vdd, spec["supply.vcm"]
    area_density, perimeter_density = densities
    max_plate = spec["cdac.max_plate_um2"]
    amp = lambda key: spec[f"amplifier.{key}"]

    # unit current sources of the bias mirrors
    unit_current = amp("unit_ua") * 1e-6
    unit_n = at_gm_id(
        nmos, "nmos", amp("unit_gm_id"), amp("unit_l_um"), unit_current, 1.0,
        series=amp("unit_n_series"), max_finger_um=max_finger_um["nmos"],
    )
    unit_p = at_gm_id(
        pmos, "pmos", amp("unit_gm_id"), amp("unit_l_um"), unit_current, 1.0,
        series=amp("unit_p_series"), max_finger_um=max_finger_um["pmos"],
    )

    def unit_count(current_ua, what):
        count = current_ua / amp("unit_ua")
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise LuabiasError(f"{spec.path}: amplifier.{what} must be a whole number of amplifier.unit_ua")
        return round(count)

    # bias core
    core_units = unit_count(amp("core_ua"), "core_ua")
    core_current = core_units * unit_current
    core_n = units(unit_n, core_units)
    core_k = units(unit_n, core_units * amp("core_ratio"))
    core_p = units(unit_p, core_units)
    core_ohm = core_resistance(nmos, core_n, core_k, core_current, vdd)
    characterised(pmos, core_p, core_current, vds=vdd - 1.0)
    core_segments, core_segment_um = resistor_length(
        core_ohm, resistor["head_ohm"], resistor["sheet_ohm_per_um"], amp("segment_max_um"), resistor["min_l_um"]
    )

    # input pair, two instances a side
    side_current = amp("tail_ua") * 1e-6 / 2
    pair_area_um2 = pair_area(mismatch["pmos"], amp("pair_sigma_mv"))
    pair_side = None
    for length in pmos.lengths_um:
        candidate = at_gm_id(
            pmos, "pmos", amp("pair_gm_id"), float(length), side_current, amp("pair_vds"),
            fingers=2, max_finger_um=max_finger_um["pmos"],
        )
        if candidate.area_um2 >= pair_area_um2:
            pair_side = candidate
            break
    if pair_side is None:
        raise LuabiasError(f"no input pair length on the grid reaches {pair_area_um2:.4g} um2 a side")
    pair = Device("pmos", pair_side.finger_w_um, pair_side.l_um, pair_side.fingers // 2)
    characterised(pmos, pair, side_current / 2, amp("pair_vds"))
    gm1 = 2 * pair.gm

    # mirror load, long enough that its mismatch stays in budget
    ratio = amp("load_gm_id") / (gm1 / side_current)
    load_area = pair_area(mismatch["nmos"] * ratio, amp("load_sigma_mv"))
    load = smallest_stack(
        nmos, "nmos", amp("load_gm_id"), side_current, amp("load_vds"), load_area,
        [float(length) for length in nmos.lengths_um], amp("max_series"), max_finger_um["nmos"],
    )

    # compensation from the crossover in the integrator's feedback
    cf = cdac["cf_f"]
    c_sum = cdac["cin_f"] + 2 * pair.cgg
    beta = cf / (cf + c_sum)
    cm = gm1 * beta / (2 * math.pi * amp("ugb_khz") * 1e3)
    plates = amp("cm_plates")
    cm_side = plate_side(cm / plates, area_density, perimeter_density, max_plate, "Cm plate")
    cm_drawn = plates * square_value(cm_side, area_density, perimeter_density)

    # class-AB output, each finger a copy of its replica
    replica_current = amp("replica_ua") * 1e-6
    fingers = round(amp("quiescent_ua") / amp("replica_ua"))
    quiescent = fingers * replica_current
    out_n = at_gm_id(nmos, "nmos", amp("out_n_gm_id"), amp("out_n_l_um"), quiescent, vdd / 2, fingers=fingers)
    out_p = at_gm_id(pmos, "pmos", amp("out_p_gm_id"), amp("out_p_l_um"), quiescent, vdd / 2, fingers=fingers)
    replica_out_n = Device("nmos", out_n.finger_w_um, out_n.l_um)
    replica_out_p = Device("pmos", out_p.finger_w_um, out_p.l_um)

    # floating control, half the floating current in each device at rest
    float_current = unit_count(amp("float_ua"), "float_ua") * unit_current
    replica_units = unit_count(amp("replica_ua"), "replica_ua")
    float_n = at_gm_id(nmos, "nmos", amp("float_gm_id"), amp("float_l_um"), float_current / 2, vdd / 2, vsb=0.6)
    float_p = at_gm_id(pmos, "pmos", amp("float_gm_id"), amp("float_l_um"), float_current / 2, vdd / 2, vsb=0.6)
    replica_fingers = round(2 * replica_current / float_current)
    replica_float_n = Device("nmos", float_n.finger_w_um, float_n.l_um, replica_fingers)
    replica_float_p = Device("pmos", float_p.finger_w_um, float_p.l_um, replica_fingers)

    # Rz puts the zero a set factor above the crossover
    gm_out = out_n.gm + out_p.gm
    rz = 1 / gm_out + 1 / (2 * math.pi * amp("zero_ratio") * amp("ugb_khz") * 1e3 * cm_drawn)
    rz_segments, rz_segment_um = resistor_length(
        rz, resistor["head_ohm"], resistor["sheet_ohm_per_um"], amp("segment_max_um"), resistor["min_l_um"]
    )
    rz_drawn = rz_segments * (resistor["head_ohm"] + resistor["sheet_ohm_per_um"] * rz_segment_um)

    # predictions at the typical corner
    c_gate = out_n.cgg + out_p.cgg
    pole_y = float_p.gm / out_p.cgg
    loops = {}
    for load_pf in amp("loads_pf"):
        crossover, margin, p2 = loop_figures(gm1, beta, cm_drawn, gm_out, c_gate, rz_drawn, load_pf * 1e-12, pole_y)
        loops[f"{load_pf:g}p"] = {"ugb_khz": round6(crossover / 1e3), "pm_deg": round6(margin), "p2_khz": round6(p2 / 1e3)}

    sigma_pair = math.sqrt(2) * mismatch["pmos"] / math.sqrt(pair_side.area_um2)
    sigma_load = math.sqrt(2) * mismatch["nmos"] / math.sqrt(load.area_um2) * load.gm / gm1
    # a floating source against the core diode it copies
    spread_n = mismatch["nmos"] / math.sqrt(unit_n.area_um2) * math.sqrt(1 + 1 / core_units) * 1e-3
    spread_p = mismatch["pmos"] / math.sqrt(unit_p.area_um2) * math.sqrt(1 + 1 / core_units) * 1e-3
    sigma_float = math.hypot(unit_n.gm * spread_n, unit_p.gm * spread_p) * (float_current / unit_current) / gm1 * 1e3
    offset_sigma = math.sqrt(sigma_pair**2 + sigma_load**2 + sigma_float**2)

    gain_first = gm1 / 2 / (pair.gds * 2 + load.gds)
    gain_second = gm_out / (out_n.gds + out_p.gds)
    start_units = amp("start_units")
    pull = Device("pmos", amp("pull_w_um"), amp("pull_l_um"), 1, amp("pull_series"))
    pull_current = (
        pmos.lookup("ids", pull.l_um, pmos.vgs[-1], pmos.vds[-1], 0.0) * pull.w_total_um / pmos.width_um / pull.series
    )
    supply = (
        2 * core_current + amp("tail_ua") * 1e-6 + float_current + 2 * replica_current + quiescent + pull_current
    )

    netlists = {
        "ota": {
            "tail": units(unit_p, unit_count(amp("tail_ua"), "tail_ua")).netlist(),
            "pair": pair.netlist(),
            "pair_halves": ["A", "B"],
            "load": load.netlist(),
            "out_n": out_n.netlist(),
            "out_p": out_p.netlist(),
            "float_n": float_n.netlist(),
            "float_p": float_p.netlist(),
            "unit_n": units(unit_n, unit_count(amp("float_ua"), "float_ua")).netlist(),
            "unit_p": units(unit_p, unit_count(amp("float_ua"), "float_ua")).netlist(),
            "replica_unit_n": units(unit_n, replica_units).netlist(),
            "replica_unit_p": units(unit_p, replica_units).netlist(),
            "replica_float_n": replica_float_n.netlist(),
            "replica_float_p": replica_float_p.netlist(),
            "replica_out_n": replica_out_n.netlist(),
            "replica_out_p": replica_out_p.netlist(),
            "rz": {"segments": rz_segments, "w_um": resistor["w_um"], "l_um": rz_segment_um},
            "cm": {"plates": plates, "w_um": cm_side, "l_um": cm_side},
        },
        "bias": {
            "core_n": core_n.netlist(),
            "core_k": core_k.netlist(),
            "core_p": core_p.netlist(),
            "resistor": {"segments": core_segments, "w_um": resistor["w_um"], "l_um": core_segment_um},
            "start": Device("nmos", amp("start_w_um"), amp("start_l_um")).netlist(),
            "pull": pull.netlist(),
            "sense": units(unit_n, start_units).netlist(),
        },
    }
    return {
        "netlists": netlists,
        "devices": {
            name: device.report()
            for name, device in (
                ("unit_n", unit_n), ("unit_p", unit_p), ("core_n", core_n), ("core_k", core_k), ("core_p", core_p),
                ("pair", pair), ("load", load), ("out_n", out_n), ("out_p", out_p),
                ("float_n", float_n), ("float_p", float_p),
            )
        },
        "core_ohm": round6(core_ohm),
        "core_ua": round6(core_current * 1e6),
        "gm1_us": round6(gm1 * 1e6),
        "gm_out_us": round6(gm_out * 1e6),
        "beta": round6(beta),
        "c_sum_pf": round6(c_sum * 1e12),
        "cm_pf": round6(cm_drawn * 1e12),
        "rz_kohm": round6(rz_drawn / 1e3),
        "quiescent_ua": round6(quiescent * 1e6),
        "supply_ua": round6(supply * 1e6),
        "pull_ua": round6(pull_current * 1e6),
        "gain_db": round6(20 * math.log10(gain_first * gain_second)),
        "loop": loops,
        "offset_sigma_mv": {
            "pair": round6(sigma_pair),
            "load": round6(sigma_load),
            "floating": round6(sigma_float),
            "total": round6(offset_sigma),
        },
        "vcm_v": vcm,
    }
