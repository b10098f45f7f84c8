import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from luabias import ngspice
from luabias.errors import LuabiasError
from luabias.progress import duration, say, workers
from luabias.netlist import render
from luabias.sizing.amplifier import RATED_LENGTH_UM
from luabias.sizing.capacitors import check_plate, grid_nearest, grid_up, square_side

# the width loop stops after this many ngspice rounds
ROUNDS = 4

# dummies are half the switch width, so switch widths sit on twice the 10 nm grid
WIDTH_GRID_UM = 0.02

LEVEL_STEP_V = 0.05
DELTA_V = 1e-3
RAMP_S = 1e-6
AC_HZ = 1e6

# the edge deck closes channel 0 at EDGE_START_S and opens it EDGE_HOLD_S later, with 10 ps input edges
EDGE_START_S = 5e-9
EDGE_HOLD_S = 40e-9
EDGE_STOP_S = 100e-9
INPUT_EDGE_S = 10e-12

# device, model, state before the channel opens, share of its charge that lands on the hold node
SWITCH_DEVICES = (
    ("switch_n", "nmos", "on", 0.5),
    ("switch_p", "pmos", "on", 0.5),
    ("dummy_n", "nmos", "off", 1.0),
    ("dummy_p", "pmos", "off", 1.0),
)

# widest switch that the sizing tries, in fingers of the kit's widest finger
MAX_FINGERS = 8

# driver edges scale about as 1/W, so a slow driver grows by the excess and a fifth more
DRIVER_SPARE = 1.2

DRIVER_EDGES = ("gate_rise", "gate_fall", "gate_n_rise", "gate_n_fall")


def levels(low_v, high_v, step_v=LEVEL_STEP_V):
    count = round((high_v - low_v) / step_v)
    return [round(low_v + index * step_v, 6) for index in range(count + 1)]


def level_name(level):
    return f"{level:g}"


def settle_periods(step_v, error_v):
    return math.log(step_v / error_v)


def settle_margin(ron_ohm, hold_f, period_s, step_v, error_v):
    """How many times the time to settle step_v to error_v through ron_ohm fits into one period."""
    return period_s / (settle_periods(step_v, error_v) * ron_ohm * hold_f)


def check_lengths(spec):
    for key, device in (
        ("demux8.switch_n_l_um", "nmos"),
        ("demux8.switch_p_l_um", "pmos"),
        ("demux8.driver_n_l_um", "nmos"),
        ("demux8.driver_p_l_um", "pmos"),
    ):
        if spec[key] < RATED_LENGTH_UM[device] * (1 - 1e-9):
            raise LuabiasError(
                f"{spec.path}: {key} {spec[key]:g} um is below the {RATED_LENGTH_UM[device]:g} um "
                f"that sg13_hv_{device} needs for a gate swing of the whole supply"
            )


def plate_side(hold_f, plates, area_density, perimeter_density, limit_um2):
    side = grid_nearest(square_side(hold_f / plates, area_density, perimeter_density))
    check_plate(side, side, limit_um2, "hold plate")
    return side


def fingers(width_um, max_finger_um):
    return math.ceil(width_um / max_finger_um * (1 - 1e-9))


def device(width_um, length_um, max_finger_um, min_finger_um, name):
    count = fingers(width_um, max_finger_um)
    if width_um / count < min_finger_um * (1 - 1e-9):
        raise LuabiasError(
            f"demux8 {name} fingers of {width_um / count:g} um are narrower than the kit's {min_finger_um:g} um"
        )
    return {"w_um": round(width_um, 6), "l_um": length_um, "fingers": count}


def devices(switch_n_um, ratio, driver_scale, spec, min_finger_um, max_finger_um):
    switch_p_um = grid_up(switch_n_um * ratio, WIDTH_GRID_UM)
    driver_n_um = grid_up(spec["demux8.driver_n_w_um"] * driver_scale)
    driver_p_um = grid_up(spec["demux8.driver_p_w_um"] * driver_scale)
    ln, lp = spec["demux8.switch_n_l_um"], spec["demux8.switch_p_l_um"]
    shapes = {
        "switch_n": (switch_n_um, ln),
        "switch_p": (switch_p_um, lp),
        "dummy_n": (round(switch_n_um / 2, 6), ln),
        "dummy_p": (round(switch_p_um / 2, 6), lp),
        "driver_n": (driver_n_um, spec["demux8.driver_n_l_um"]),
        "driver_p": (driver_p_um, spec["demux8.driver_p_l_um"]),
    }
    return {
        name: device(width, length, max_finger_um, min_finger_um, name) for name, (width, length) in shapes.items()
    }


def width_for(margins, width_um, required, min_width_um, max_width_um):
    """Switch width that brings the worst margin to the required one, scaling on-resistance as 1/W."""
    worst = min(margins.values())
    chosen = max(grid_up(min_width_um, WIDTH_GRID_UM), grid_up(width_um * required / worst, WIDTH_GRID_UM))
    if chosen > max_width_um * (1 + 1e-9):
        raise LuabiasError(f"demux8 switch width {chosen:g} um to settle in time is over {max_width_um:g} um")
    return chosen


def check_margins(margins, required):
    short = [f"{corner} {value:.3g}" for corner, value in margins.items() if value < required * (1 - 1e-6)]
    if short:
        raise LuabiasError(f"demux8 switches settle with a margin below {required:g} at {', '.join(short)}")


def check_edges(edges_ns, limit_ns):
    slow = [f"{corner} {value:.3g} ns" for corner, value in edges_ns.items() if value > limit_ns * (1 + 1e-6)]
    if slow:
        raise LuabiasError(f"demux8 gate edges slower than {limit_ns:g} ns at {', '.join(slow)}")


def pedestal_uv(charges_fc, hold_pf):
    """Hold-node step from each device's charge, the main switches giving half of theirs to the hold node."""
    share = {name: part for name, _, _, part in SWITCH_DEVICES}
    return sum(share[name] * charge for name, charge in charges_fc.items()) / hold_pf * 1e3


# probe deck

def netlist_context(sizes):
    return {"demux8": sizes}


def mos_line(name, drain, gate, source, kind, shape, body):
    return (
        f"X{name} {drain} {gate} {source} {body} sg13_hv_{kind} "
        f"w={shape['w_um']:g}u l={shape['l_um']:g}u ng={shape['fingers']}"
    )


def device_deck(shapes, plate, sweep, pedestal_levels, corner):
    vdd = corner.vdd
    lines = [
        f"* luabias size: demux8 switch and hold plate figures at corner {corner.name}",
        *corner.deck_lines(kinds=("mos", "cap")),
        ".options reltol=1e-5 abstol=1e-16 chgtol=1e-20",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* hold plate on its own ac source",
        "vplate plate 0 dc 0 ac 1",
        f"xplate plate 0 cap_cmim w={plate:g}u l={plate:g}u",
        "",
        "* on-resistance of the transmission gate, 1 mV across, bodies at vss and vdd",
    ]
    for index, level in enumerate(sweep):
        lines += [
            f"vrd{index} rd{index} 0 {level + DELTA_V:.6g}",
            f"vrs{index} rs{index} 0 {level:.6g}",
            mos_line(f"RN{index}", f"rd{index}", "vdd", f"rs{index}", "nmos", shapes["switch_n"], "0"),
            mos_line(f"RP{index}", f"rd{index}", "0", f"rs{index}", "pmos", shapes["switch_p"], "vdd"),
        ]

    lines += [
        "",
        "* charge that each device gives both its terminals while its gate ramps",
        f"vrampdown rampdown 0 pwl(0 {vdd:g} {RAMP_S:g} 0)",
        f"vrampup rampup 0 pwl(0 0 {RAMP_S:g} {vdd:g})",
    ]
    for name, kind, start, _ in SWITCH_DEVICES:
        gate_high_first = (kind == "nmos") == (start == "on")
        gate = "rampdown" if gate_high_first else "rampup"
        body = "0" if kind == "nmos" else "vdd"
        for index, level in enumerate(pedestal_levels):
            node = f"{name}_{index}"
            lines += [
                f"vq{node}_d q{node}_d 0 {level:.6g}",
                f"vq{node}_s q{node}_s 0 {level:.6g}",
                mos_line(f"Q{node}", f"q{node}_d", gate, f"q{node}_s", kind, shapes[name], body),
            ]

    control = [".control", "op"]
    for index in range(len(sweep)):
        control += [f"let ron_{index} = {DELTA_V:g} / (-i(vrd{index}))", f"print ron_{index}"]
    control += [
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let c_plate = -imag(i(vplate)) / (2 * pi * {AC_HZ:g})",
        "print c_plate",
        f"tran {RAMP_S / 500:g} {RAMP_S:g}",
    ]
    for name, *_ in SWITCH_DEVICES:
        for index in range(len(pedestal_levels)):
            node = f"{name}_{index}"
            control += [
                f"meas tran qs_{node} integ i(vq{node}_s) from=0 to={RAMP_S:g}",
                f"meas tran qd_{node} integ i(vq{node}_d) from=0 to={RAMP_S:g}",
                f"let charge_{node} = qs_{node} + qd_{node}",
                f"print charge_{node}",
            ]
    return "\n".join(lines + ["", *control, ".endc", ".end", ""])


def edge_deck(corner, cell_text):
    vdd = corner.vdd
    high, low = 0.9 * vdd, 0.1 * vdd
    lines = [
        f"* luabias size: demux8 gate edges at corner {corner.name}",
        *corner.deck_lines(kinds=("mos", "cap")),
        f"vdd vdd 0 {vdd:g}",
        "",
        "* channel 0 of the cell, its bus and hold node held at mid-range",
        cell_text.rstrip(),
        f"vedge s0 0 pwl(0 0 {EDGE_START_S:g} 0 {EDGE_START_S + INPUT_EDGE_S:g} {vdd:g} "
        f"{EDGE_START_S + EDGE_HOLD_S:g} {vdd:g} {EDGE_START_S + EDGE_HOLD_S + INPUT_EDGE_S:g} 0)",
        f"vbus bus 0 {vdd / 2:g}",
        f"vhold h0 0 {vdd / 2:g}",
        "xcell vdd 0 bus s0 0 0 0 0 0 0 0 h0 h1 h2 h3 h4 h5 h6 h7 demux8",
        *[f"rhold{k} h{k} 0 1g" for k in range(1, 8)],
    ]
    control = [
        ".control",
        f"tran 1p {EDGE_STOP_S:g}",
        f"meas tran gate_rise trig v(xcell.g0) val={low:g} rise=1 targ v(xcell.g0) val={high:g} rise=1",
        f"meas tran gate_fall trig v(xcell.g0) val={high:g} fall=1 targ v(xcell.g0) val={low:g} fall=1",
        f"meas tran gate_n_rise trig v(xcell.g0n) val={low:g} rise=1 targ v(xcell.g0n) val={high:g} rise=1",
        f"meas tran gate_n_fall trig v(xcell.g0n) val={high:g} fall=1 targ v(xcell.g0n) val={low:g} fall=1",
        "print " + " ".join(DRIVER_EDGES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines + [""] + control)


def figure_names(sweep, pedestal_levels):
    names = [f"ron_{index}" for index in range(len(sweep))] + ["c_plate"]
    return names + [f"charge_{name}_{index}" for name, *_ in SWITCH_DEVICES for index in range(len(pedestal_levels))]


class Probe:
    """Runs the demux8 device and edge decks, at most jobs corners at once and each in its own run folder."""

    def __init__(self, corners, folder, kit, jobs=None):
        self.corners = corners
        self.folder = Path(folder)
        self.kit = kit
        self.jobs = workers(jobs)
        self.rounds = 0

    def timed(self, corner, *arguments):
        count = f"corner {self.corners.index(corner) + 1} of {len(self.corners)}"
        where = f"demux8 probe {self.rounds} at {corner.name} ({count})"
        started = time.monotonic()
        say(f"{where}: started")
        figures = self.corner(corner, *arguments)
        say(f"{where}: done in {duration(time.monotonic() - started)}")
        return figures

    def corner(self, corner, shapes, plate, sweep, pedestal_levels, cell_text, deck_name):
        folder = self.folder / corner.name
        names = figure_names(sweep, pedestal_levels)
        deck = device_deck(shapes, plate, sweep, pedestal_levels, corner)
        values = ngspice.run(deck, folder, names, deck=f"{deck_name}_devices.sp", kit=self.kit)
        deck = edge_deck(corner, cell_text)
        values.update(ngspice.run(deck, folder, DRIVER_EDGES, deck=f"{deck_name}_edges.sp", kit=self.kit))
        for name in [*names, *DRIVER_EDGES]:
            if (name.startswith("ron_") or name in DRIVER_EDGES or name == "c_plate") and not values[name] > 0:
                raise LuabiasError(f"corner {corner.name}: demux8 {name} = {values[name]:g} is not positive")
        ron = [values[f"ron_{index}"] for index in range(len(sweep))]
        worst = max(range(len(sweep)), key=ron.__getitem__)
        charges = {
            level_name(level): {
                name: values[f"charge_{name}_{index}"] * 1e15 for name, *_ in SWITCH_DEVICES
            }
            for index, level in enumerate(pedestal_levels)
        }
        return {
            "ron_ohm": ron[worst],
            "ron_level_v": sweep[worst],
            "plate_f": values["c_plate"],
            "charge_fc": charges,
            "edges_ns": {name: values[name] * 1e9 for name in DRIVER_EDGES},
        }

    def measure(self, shapes, plate, sweep, pedestal_levels, cell_text):
        self.rounds += 1
        deck_name = f"demux8_{self.rounds}"
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(self.corners))) as pool:
            jobs = {
                corner.name: pool.submit(
                    self.timed, corner, shapes, plate, sweep, pedestal_levels, cell_text, deck_name
                )
                for corner in self.corners
            }
            return {name: job.result() for name, job in jobs.items()}


def cell_text(shapes, plate, plates, generator):
    sizes = {"devices": shapes, "plate": {"count": plates, "w_um": plate, "l_um": plate}}
    return render("demux8.spice.j2", dict(netlist_context(sizes), generator=generator))


def design(spec, corners, probe, densities, kit_limits, generator):
    """Sizes of the demux8 cell, with their figures at every corner."""
    check_lengths(spec)
    hold_f = spec["demux8.hold_pf"] * 1e-12
    plates = spec["demux8.plates"]
    period = 1 / spec["clock.frequency_hz"]
    step_v = spec["demux8.bus_step_v"]
    error_v = spec["demux8.settle_error_uv"] * 1e-6
    required = spec["demux8.settle_margin"]
    edge_limit = spec["demux8.max_edge_ns"]
    ratio = spec["demux8.switch_p_ratio"]
    pedestal_levels = list(spec["demux8.levels_v"])
    sweep = levels(pedestal_levels[0], pedestal_levels[-1])
    min_finger, max_finger = kit_limits

    plate = plate_side(hold_f, plates, *densities, spec["demux8.max_plate_um2"])

    # switch and driver widths, rechecked at the chosen sizes
    width = grid_up(max(spec["demux8.switch_n_w_um"], 2 * min_finger), WIDTH_GRID_UM)
    scale = 1.0
    for _ in range(ROUNDS):
        shapes = devices(width, ratio, scale, spec, min_finger, max_finger)
        figures = probe.measure(shapes, plate, sweep, pedestal_levels, cell_text(shapes, plate, plates, generator))
        hold = {name: plates * values["plate_f"] for name, values in figures.items()}
        margins = {
            name: settle_margin(values["ron_ohm"], hold[name], period, step_v, error_v)
            for name, values in figures.items()
        }
        edges = {name: max(values["edges_ns"].values()) for name, values in figures.items()}
        slowest = max(edges.values())
        if min(margins.values()) >= required * (1 - 1e-6) and slowest <= edge_limit * (1 + 1e-6):
            break
        if min(margins.values()) < required * (1 - 1e-6):
            width = width_for(margins, width, required, 2 * min_finger, max_finger * MAX_FINGERS)
        if slowest > edge_limit * (1 + 1e-6):
            scale *= slowest / edge_limit * DRIVER_SPARE
    check_margins(margins, required)
    check_edges(edges, edge_limit)

    pedestal = {
        name: {
            level: round6(pedestal_uv(charges, hold[name] * 1e12)) for level, charges in values["charge_fc"].items()
        }
        for name, values in figures.items()
    }
    periods = settle_periods(step_v, error_v)
    return {
        "corners": [corner.name for corner in corners],
        "devices": shapes,
        "plate": {
            "count": plates,
            "w_um": plate,
            "l_um": plate,
            "area_um2": round6(plate * plate),
            "c_pf": {name: round6(values["plate_f"] * 1e12) for name, values in figures.items()},
        },
        "hold_pf": {name: round6(value * 1e12) for name, value in hold.items()},
        "ron_ohm": {name: round6(values["ron_ohm"]) for name, values in figures.items()},
        "ron_level_v": {name: values["ron_level_v"] for name, values in figures.items()},
        "settling": {
            "period_us": round6(period * 1e6),
            "step_v": step_v,
            "error_uv": spec["demux8.settle_error_uv"],
            "time_constants": round6(periods),
            "settle_us": {
                name: round6(periods * figures[name]["ron_ohm"] * hold[name] * 1e6) for name in figures
            },
            "margin": {name: round6(value) for name, value in margins.items()},
            "required_margin": required,
        },
        "edge_ns": {name: round6(value) for name, value in edges.items()},
        "edges_ns": {
            name: {edge: round6(value) for edge, value in values["edges_ns"].items()} for name, values in figures.items()
        },
        "charge_fc": {
            name: {
                level: {part: round6(value) for part, value in charges.items()}
                for level, charges in values["charge_fc"].items()
            }
            for name, values in figures.items()
        },
        "pedestal_uv": pedestal,
    }


def round6(value):
    return float(f"{value:.6g}")


def table(sizes, limits):
    shapes = sizes["devices"]
    plate = sizes["plate"]
    settling = sizes["settling"]
    margin_limit, edge_limit, pedestal_limit = limits["settle_margin"], limits["max_edge_ns"], limits["max_pedestal_uv"]
    levels_shown = list(next(iter(sizes["pedestal_uv"].values())))

    def shape(name):
        entry = shapes[name]
        return f"{entry['w_um']:g}/{entry['l_um']:g} um ng={entry['fingers']}"

    lines = [
        f"demux8 switches sg13_hv_nmos {shape('switch_n')} and sg13_hv_pmos {shape('switch_p')}, "
        f"dummies {shape('dummy_n')} and {shape('dummy_p')}",
        f"demux8 drivers sg13_hv_nmos {shape('driver_n')} and sg13_hv_pmos {shape('driver_p')}",
        f"demux8 hold {plate['count']} plates of {plate['w_um']:g} x {plate['l_um']:g} um, "
        f"{plate['area_um2']:.0f} um2 each (at most {limits['max_plate_um2']:g} um2, "
        f"{verdict(plate['area_um2'], high=limits['max_plate_um2'])})",
        f"settling {settling['step_v']:g} V to {settling['error_uv']:g} uV takes {settling['time_constants']:.2f} "
        f"time constants of the largest Ron, against a period of {settling['period_us']:g} us",
        "",
        f"{'corner':<9}{'hold':>8}{'Ron max':>9}{'at':>6}{'margin':>8}{'':<6}{'edge':>7}{'':<6}"
        + "".join(f"{'ped ' + level:>11}" for level in levels_shown),
        f"{'':<9}{'pF':>8}{'kOhm':>9}{'V':>6}{'':>8}{'':<6}{'ns':>7}{'':<6}" + "".join(f"{'uV':>11}" for _ in levels_shown),
        f"{'limit':<9}{'':>8}{'':>9}{'':>6}{f'>= {margin_limit:g}':>8}{'':<6}{f'<= {edge_limit:g}':>7}{'':<6}"
        + "".join(f"{f'<= {pedestal_limit:g}':>11}" for _ in levels_shown),
    ]
    for name in sizes["corners"]:
        margin, edge = settling["margin"][name], sizes["edge_ns"][name]
        pedestal = sizes["pedestal_uv"][name]
        worst = max(abs(value) for value in pedestal.values())
        lines.append(
            f"{name:<9}{sizes['hold_pf'][name]:>8.3f}{sizes['ron_ohm'][name] / 1e3:>9.2f}"
            f"{sizes['ron_level_v'][name]:>6.2f}{margin:>8.2f} {verdict(margin, low=margin_limit):<5}"
            f"{edge:>7.2f} {verdict(edge, high=edge_limit):<5}"
            + "".join(f"{pedestal[level]:>11.2f}" for level in levels_shown)
            + f" {verdict(worst, high=pedestal_limit)}"
        )
    return lines


# figures are rounded to six digits, so a verdict allows for that rounding
def verdict(value, low=None, high=None):
    inside = (low is None or value >= low * (1 - 1e-6)) and (high is None or value <= high * (1 + 1e-6))
    return "ok" if inside else "fails"
