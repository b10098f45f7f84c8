import json
import math
import re
import os
import tempfile
import time
from pathlib import Path

from luabias import kit as kits
from luabias.errors import LuabiasError
from luabias import gmid
from luabias.netlist import BRANCH_UNITS, write_cdac, write_cell
from luabias.progress import duration, say, workers
from luabias.sizing import amplifier, capacitors, demux, resistors, switches
from luabias.sizing.probes import Bench, Probe
from luabias.spec import load

# the width loop stops after this many ngspice rounds
ROUNDS = 4


def check_against_kit(spec, kit):
    limits = [
        ("cdac.max_plate_um2", "Mim_g", "at most", 1.0, "um2"),
        ("feedback.max_plate_pf", "cmim_maxC", "at most", 1e12, "pF"),
        ("switch.length_um", "nmosHV_minL", "at least", 1e6, "um"),
        ("switch.min_width_um", "nmosHV_minW", "at least", 1e6, "um"),
        ("switch.min_width_um", "nmosHV_maxW", "at most", 1e6, "um"),
    ]
    for key, rule, sense, scale, unit in limits:
        limit = kits.tech_value(rule, kit) * scale
        value = spec[key]
        above = sense == "at most" and value > limit * (1 + 1e-9)
        below = sense == "at least" and value < limit * (1 - 1e-9)
        if above or below:
            raise LuabiasError(
                f"{spec.path}: {key} {value:g} must be {sense} {limit:g} {unit} ({rule} in the kit's sg13g2_tech.json)"
            )


def typical_corner(corners):
    for corner in corners:
        if corner.process == "tt" and corner.cap == "typ":
            return corner
    raise LuabiasError("the corner list has no typical corner (process tt with cap typ)")


def check_supply(spec, corners):
    typical = typical_corner(corners)
    vdd = spec["supply.vdd"]
    if abs(vdd - typical.vdd) > 1e-9 * typical.vdd:
        raise LuabiasError(
            f"{spec.path}: supply.vdd {vdd:g} V differs from the {typical.vdd:g} V "
            f"of corner {typical.name} in {spec['corners']}"
        )


def per_corner(figures, name):
    return {corner: values[name] for corner, values in figures.items()}


def driven_ron(figures):
    return {corner: max(values["ron_driven_vref"], values["ron_driven_vcm"]) for corner, values in figures.items()}


def switch_charges(figures, corners, switch):
    total, channel, feedthrough = {}, {}, {}
    for corner in corners:
        values = figures[corner.name]
        overlap = 0.5 * (values[f"overlap_on_{switch}"] + values[f"overlap_off_{switch}"])
        feedthrough[corner.name] = overlap * corner.vdd
        total[corner.name] = values[f"charge_{switch}"]
        channel[corner.name] = total[corner.name] - feedthrough[corner.name]
        if channel[corner.name] <= 0:
            raise LuabiasError(
                f"corner {corner.name}: {switch} switch charge {total[corner.name]:.3g} C "
                f"is below its overlap charge {feedthrough[corner.name]:.3g} C"
            )
    return total, channel, feedthrough


def design(spec, corners, bench, kit, generator):
    typical = typical_corner(corners)
    vstep, vcm, vref = spec["supply.vstep"], spec["supply.vcm"], spec.vref
    plate_limit = spec["cdac.max_plate_um2"]
    length = spec["switch.length_um"]
    min_width = capacitors.grid_up(spec["switch.min_width_um"])
    max_width = kits.tech_value("nmosHV_maxW", kit) * 1e6
    window = switches.settle_window(spec["clock.frequency_hz"], spec["switch.settle_fraction"])
    error = spec["switch.settle_error"]

    # unit capacitor
    side = capacitors.unit_side(spec["cdac.unit_mismatch_pct"], kits.tech_value("cmim_minLW", kit) * 1e6)
    capacitors.check_plate(side, side, plate_limit, "Cu")

    # densities from Cu and the largest plate allowed
    probe_side = capacitors.grid_down(math.sqrt(plate_limit))
    shapes = (("cu", side, side), ("probe", probe_side, probe_side))
    first = bench.measure(Probe(shapes, min_width, min_width, length, vcm, vref))
    area_density, perimeter_density = capacitors.densities(
        (side, side, first[typical.name]["c_cu"]), (probe_side, probe_side, first[typical.name]["c_probe"])
    )

    # feedback capacitor
    cf_target = first[typical.name]["c_cu"] * vstep / (spec["step.target_uv"] * 1e-6)
    plates, plate_side = capacitors.feedback_plates(
        cf_target, area_density, perimeter_density, spec["feedback.max_plate_pf"] * 1e-12, plate_limit
    )

    # switch width from settling, rechecked at the chosen width
    def margins_of(figures):
        taus = switches.time_constants(
            driven_ron(figures), per_corner(figures, "ron_top"), per_corner(figures, "c_cu")
        )
        return taus, switches.margins(taus, window, error)

    width = switches.width(margins_of(first)[1], min_width, min_width, max_width)
    for _ in range(ROUNDS):
        shapes = (("cu", side, side), ("cf", plate_side, plate_side))
        figures = bench.measure(Probe(shapes, width, width, length, vcm, vref))
        taus, margins = margins_of(figures)
        if min(margins.values()) >= 1:
            break
        width = switches.width(margins, width, min_width, max_width)
    switches.check_margins(margins)

    # steps at every corner
    cu = per_corner(figures, "c_cu")
    plate = per_corner(figures, "c_cf")
    cf = {name: plates * value for name, value in plate.items()}
    steps = capacitors.steps_uv(cu, cf, vstep)
    capacitors.check_steps(steps, spec["step.min_uv"], spec["step.max_uv"])

    # switch charge
    top_total, top_channel, top_feedthrough = switch_charges(figures, corners, "top")
    at_vref = switch_charges(figures, corners, "driven_vref")[0]
    at_vcm = switch_charges(figures, corners, "driven_vcm")[0]
    driven_charge = {name: max(at_vref[name], at_vcm[name]) for name in cu}
    unit_charge = {name: value * vstep for name, value in cu.items()}

    def fc(values):
        return {name: round6(value * 1e15) for name, value in values.items()}

    worst_corner, worst_margin = capacitors.least(margins)
    rows, columns = spec["cdac.rows"], spec["cdac.columns"]
    return {
        "generator": generator,
        "kit": kit,
        "corners": [corner.name for corner in corners],
        "typical_corner": typical.name,
        "vref_v": round6(vref),
        "vcm_v": round6(vcm),
        "vstep_v": round6(vstep),
        "array": {"rows": rows, "columns": columns, "dummies": spec.dummies, "units": spec.units},
        "cu": {
            "w_um": side,
            "l_um": side,
            "area_um2": round6(side * side),
            "perimeter_um": round6(4 * side),
            "mismatch_pct": round6(capacitors.unit_mismatch_pct(side, side)),
            "c_ff": fc(cu),
        },
        "cf": {
            "plates": plates,
            "w_um": plate_side,
            "l_um": plate_side,
            "plate_area_um2": round6(plate_side * plate_side),
            "target_pf": round6(cf_target * 1e12),
            "plate_c_pf": {name: round6(value * 1e12) for name, value in plate.items()},
            "c_pf": {name: round6(value * 1e12) for name, value in cf.items()},
        },
        "mim": {"area_f_per_um2": area_density, "perimeter_f_per_um": perimeter_density},
        "step_uv": {name: round6(value) for name, value in steps.items()},
        "switch_top": {
            "w_um": width,
            "l_um": length,
            "ron_ohm": {name: round6(value) for name, value in per_corner(figures, "ron_top").items()},
            "charge_fc": fc(top_total),
            "channel_fc": fc(top_channel),
            "feedthrough_fc": fc(top_feedthrough),
        },
        "switch_driven": [
            {
                "branch": branch,
                "units": len(units),
                "w_um": width,
                "l_um": length,
                "count": len(units),
                "ron_ohm": {name: round6(value / len(units)) for name, value in driven_ron(figures).items()},
                "charge_fc": {name: round6(value * len(units) * 1e15) for name, value in driven_charge.items()},
            }
            for branch, units in sorted(BRANCH_UNITS.items())
        ],
        "settling": {
            "window_ns": round6(window * 1e9),
            "error": error,
            "time_constant_ps": {name: round6(value * 1e12) for name, value in taus.items()},
            "margin": {name: round6(value) for name, value in margins.items()},
            "worst_corner": worst_corner,
            "worst_margin": round6(worst_margin),
        },
        "unit_charge_fc": fc(unit_charge),
    }


def round6(value):
    return float(f"{value:.6g}")


def enforced_limits(spec, kit):
    """Limits that the sizing enforces, as the table prints them."""
    return {
        "vdd_v": spec["supply.vdd"],
        "mismatch_pct": spec["cdac.unit_mismatch_pct"],
        "plate_um2": spec["cdac.max_plate_um2"],
        "plate_pf": spec["feedback.max_plate_pf"],
        "min_width_um": capacitors.grid_up(spec["switch.min_width_um"]),
        "max_width_um": kits.tech_value("nmosHV_maxW", kit) * 1e6,
        "min_step_uv": spec["step.min_uv"],
        "max_step_uv": spec["step.max_uv"],
        "min_margin": 1.0,
        "pair_sigma_mv": spec["amplifier.pair_sigma_mv"],
        "load_sigma_mv": spec["amplifier.load_sigma_mv"],
        "demux8": {
            "max_plate_um2": spec["demux8.max_plate_um2"],
            "settle_margin": spec["demux8.settle_margin"],
            "max_edge_ns": spec["demux8.max_edge_ns"],
            "max_pedestal_uv": spec["demux8.max_pedestal_uv"],
        },
    }


# figures are rounded to six digits, so a verdict allows for that rounding
def verdict(value, low=None, high=None):
    inside = (low is None or value >= low * (1 - 1e-6)) and (high is None or value <= high * (1 + 1e-6))
    return "ok" if inside else "fails"


def table(sizes, limits):
    cu, cf, top = sizes["cu"], sizes["cf"], sizes["switch_top"]
    settling = sizes["settling"]
    driven = {entry["branch"]: entry for entry in sizes["switch_driven"]}
    low, high = limits["min_step_uv"], limits["max_step_uv"]
    plate_corner, plate_pf = capacitors.greatest(cf["plate_c_pf"])
    width_low, width_high = limits["min_width_um"], limits["max_width_um"]
    lines = [
        f"Cu {cu['w_um']:g} x {cu['l_um']:g} um, mismatch sigma {cu['mismatch_pct']:.3f} % "
        f"(at most {limits['mismatch_pct']:g} %, {verdict(cu['mismatch_pct'], high=limits['mismatch_pct'])})",
        f"Cf {cf['plates']} plates of {cf['w_um']:g} x {cf['l_um']:g} um, "
        f"{cf['plate_area_um2']:.0f} um2 each (at most {limits['plate_um2']:g} um2, "
        f"{verdict(cf['plate_area_um2'], high=limits['plate_um2'])}), "
        f"{plate_pf:.3f} pF each at {plate_corner} (at most {limits['plate_pf']:g} pF, "
        f"{verdict(plate_pf, high=limits['plate_pf'])})",
        f"VREF {sizes['vref_v']:g} V (at most VDD {limits['vdd_v']:g} V, {verdict(sizes['vref_v'], high=limits['vdd_v'])}), "
        f"VCM {sizes['vcm_v']:g} V, Vstep {sizes['vstep_v']:g} V",
        f"switches sg13_hv_nmos W/L {top['w_um']:g}/{top['l_um']:g} um "
        f"(W {width_low:g} to {width_high:g} um, {verdict(top['w_um'], width_low, width_high)}), "
        f"one top-plate pair per unit, driven switches repeated once per unit",
        f"settling in {settling['window_ns']:g} ns to {settling['error']:g}: "
        f"worst margin {settling['worst_margin']:.0f} at {settling['worst_corner']} "
        f"(at least {limits['min_margin']:g}, {verdict(settling['worst_margin'], low=limits['min_margin'])})",
        "switch charge (Q sw) of one top-plate switch against one unit's charge (Q unit); the step bench "
        "measures what is left of it",
        "",
        f"{'corner':<9}{'Cu':>8}{'Cf':>8}{'step':>9}{'':<6}{'Ron top':>9}{'Ron drv':>9}"
        f"{'Q sw':>9}{'channel':>9}{'Q unit':>8}",
        f"{'':<9}{'fF':>8}{'pF':>8}{'uV':>9}{'':<6}{'Ohm':>9}{'Ohm':>9}"
        f"{'fC':>9}{'fC':>9}{'fC':>8}",
        f"{'limit':<9}{'':>8}{'':>8}{f'{low:g} to {high:g}':>9}",
    ]
    for name in sizes["corners"]:
        step = sizes["step_uv"][name]
        lines.append(
            f"{name:<9}{cu['c_ff'][name]:>8.3f}{cf['c_pf'][name]:>8.3f}{step:>9.2f} {verdict(step, low, high):<5}"
            f"{top['ron_ohm'][name]:>9.0f}{driven[0]['ron_ohm'][name]:>9.0f}"
            f"{top['charge_fc'][name]:>9.3f}{top['channel_fc'][name]:>9.3f}"
            f"{sizes['unit_charge_fc'][name]:>8.3f}"
        )
    if "amplifier" in sizes:
        lines += ["", *amplifier_table(sizes["amplifier"], sizes["typical_corner"], limits)]
    if "demux8" in sizes:
        lines += ["", *demux.table(sizes["demux8"], limits["demux8"])]
    return "\n".join(lines)


AMPLIFIER_ROWS = (
    ("pair", "input pair, one of two a side"),
    ("load", "mirror load"),
    ("out_n", "output NMOS"),
    ("out_p", "output PMOS"),
    ("float_n", "floating NMOS"),
    ("float_p", "floating PMOS"),
    ("unit_n", "NMOS bias unit"),
    ("unit_p", "PMOS bias unit"),
)


def amplifier_table(amp, typical, limits):
    offsets = amp["offset_sigma_mv"]
    bounded = {"pair": limits["pair_sigma_mv"], "load": limits["load_sigma_mv"]}

    def offset(name):
        if name not in bounded:
            return f"{name} {offsets[name]:.2f}"
        return f"{name} {offsets[name]:.2f} (at most {bounded[name]:g}, {verdict(offsets[name], high=bounded[name])})"

    lines = [
        f"amplifier at {typical}: gm1 {amp['gm1_us']:.2f} uS, Cm {amp['cm_pf']:.2f} pF, Rz {amp['rz_kohm']:.2f} kOhm, "
        f"output gm {amp['gm_out_us']:.0f} uS at {amp['quiescent_ua']:.0f} uA, feedback factor {amp['beta']:.3f}",
        f"bias core {amp['core_ua']:.2f} uA with {amp['core_ohm'] / 1e3:.1f} kOhm, "
        f"predicted supply {amp['supply_ua']:.1f} uA, gain {amp['gain_db']:.0f} dB",
        "offset sigma (mV): " + ", ".join(offset(name) for name in offsets),
        "predicted loop: "
        + ", ".join(f"{load} {figures['ugb_khz']:.0f} kHz {figures['pm_deg']:.0f} deg" for load, figures in amp["loop"].items()),
        "",
        f"{'device':<32}{'W':>8}{'L':>7}{'ng':>4}{'stack':>6}{'ID':>8}{'gm/ID':>7}{'VGS':>7}",
        f"{'':<32}{'um':>8}{'um':>7}{'':>4}{'':>6}{'uA':>8}{'1/V':>7}{'V':>7}",
    ]
    for name, label in AMPLIFIER_ROWS:
        device = amp["devices"][name]
        lines.append(
            f"{label:<32}{device['w_total_um']:>8.2f}{device['l_um']:>7.2f}{device['fingers']:>4}{device['series']:>6}"
            f"{device['id_ua']:>8.2f}{device['gm_id']:>7.1f}{device['vgs_v']:>7.3f}"
        )
    return lines


def size_amplifier(spec, corners, sizes, build, runs, kit, jobs=None):
    typical = typical_corner(corners)
    grid = gmid.Grid.from_spec(spec)
    tables = gmid.tables(corners, grid, build=Path(build), kit=kit, workers=jobs)
    width = spec["amplifier.rppd_w_um"]
    minimum = kits.tech_value("rppd_minW", kit) * 1e6
    if width < minimum * (1 - 1e-9):
        raise LuabiasError(f"{spec.path}: amplifier.rppd_w_um {width:g} is below the kit's rppd_minW {minimum:g} um")
    started = time.monotonic()
    say(f"rppd probe at {typical.name}: started")
    resistor = resistors.probe(typical, width, Path(runs) / "rppd", kit)
    say(f"rppd probe at {typical.name}: done in {duration(time.monotonic() - started)}")
    resistor.update({"w_um": width, "min_l_um": kits.tech_value("rppd_minL", kit) * 1e6})
    cdac = {
        "cf_f": sizes["cf"]["c_pf"][typical.name] * 1e-12,
        "cin_f": spec.units * sizes["cu"]["c_ff"][typical.name] * 1e-15,
    }
    densities = (sizes["mim"]["area_f_per_um2"], sizes["mim"]["perimeter_f_per_um"])
    max_finger = {device: kits.tech_value(f"{device}HV_maxW", kit) * 1e6 for device in ("nmos", "pmos")}
    result = amplifier.design(spec, tables, typical, cdac, densities, resistor, kits.mos_mismatch(kit), max_finger)
    result["rppd"] = {key: round6(value) for key, value in resistor.items()}
    return result


def size_demux(spec, corners, sizes, runs, kit, generator, jobs=None):
    densities = (sizes["mim"]["area_f_per_um2"], sizes["mim"]["perimeter_f_per_um"])
    fingers = (
        max(kits.tech_value("nmosHV_minW", kit), kits.tech_value("pmosHV_minW", kit)) * 1e6,
        min(kits.tech_value("nmosHV_maxW", kit), kits.tech_value("pmosHV_maxW", kit)) * 1e6,
    )
    probe = demux.Probe(corners, Path(runs) / "demux8", kit, jobs)
    return demux.design(spec, corners, probe, densities, fingers, generator)


CELL_TEMPLATES = {
    "ota": "ota.spice.j2",
    "bias": "bias.spice.j2",
    "clockgen": "clockgen.spice.j2",
    "integrator": "integrator.spice.j2",
    "demux8": "demux8.spice.j2",
    "bias_dac": "bias_dac.spice.j2",
}


def cell_contexts(sizes):
    cf = sizes["cf"]
    return {
        "ota": sizes["amplifier"]["netlists"]["ota"],
        "bias": sizes["amplifier"]["netlists"]["bias"],
        "clockgen": {},
        "integrator": {
            "cf": {"plates": cf["plates"], "w_um": cf["w_um"], "l_um": cf["l_um"]},
            "reset": sizes["reset"],
        },
        "demux8": demux.netlist_context(sizes["demux8"]),
        "bias_dac": {},
    }


# the offset study of the integrator: an ideal source of this many mV in series with the amplifier's input
STUDY_OFFSETS_MV = (3.0, -3.0)


def study_folder(build, offset_mv):
    sign = "plus" if offset_mv > 0 else "minus"
    return Path(build) / "study" / f"offset_{sign}{abs(offset_mv):g}mv"


def write(sizes, build, generator, with_sizes=True):
    build = Path(build)
    sizes_path = build / "sizes.json"
    netlists = build / "netlist"
    contexts = cell_contexts(sizes)

    # every file is finished beside its target before any is replaced, sizes.json last
    temporaries = {}

    def beside(path):
        temporaries[path] = path.parent / f".{path.name}.tmp"
        return temporaries[path]

    try:
        write_cdac(sizes, beside(netlists / "cdac.spice"), generator)
        for cell, template in CELL_TEMPLATES.items():
            write_cell(template, contexts[cell], beside(netlists / f"{cell}.spice"), generator)

        # offset study, each a folder that luabias sim can take as --netlists
        for offset in STUDY_OFFSETS_MV:
            folder = study_folder(build, offset)
            for cell in ("cdac", *CELL_TEMPLATES):
                if cell not in ("integrator", "demux8", "bias_dac"):
                    text = temporaries[netlists / f"{cell}.spice"].read_text()
                    write_text(text, beside(folder / f"{cell}.spice"))
            context = dict(contexts["integrator"], input_offset_mv=f"{offset:g}")
            write_cell(CELL_TEMPLATES["integrator"], context, beside(folder / "integrator.spice"), generator)

        write_text(bench_parameters(sizes, generator), beside(netlists / PARAMETERS))
        if with_sizes:
            write_text(json.dumps(sizes, indent=2) + "\n", beside(sizes_path))
        for path, temporary in temporaries.items():
            os.replace(temporary, path)
    finally:
        for temporary in temporaries.values():
            temporary.unlink(missing_ok=True)
    return sizes_path, netlists


# read by the benches through .include ../build/netlist/params.spice
PARAMETERS = "params.spice"


def bench_parameters(sizes, generator):
    bench = sizes["bench"]
    values = {
        "vcm_level": f"{bench['vcm_v']:g}",
        "vref_level": f"{bench['vref_v']:g}",
        "clock_period": f"{bench['period_us']:g}u",
        "bus_load": f"{bench['load_pf']:g}p",
        "dac_step": f"{bench['step_uv']:g}u",
    }
    lines = [
        "* bench parameters from the design inputs",
        f"* written by {generator}",
        *(f".param {name}={value}" for name, value in values.items()),
    ]
    return "\n".join(lines) + "\n"


def read_bench_parameters(path):
    """The .param values of a parameter file that bench_parameters wrote, as numbers."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LuabiasError(f"no {path}; run luabias size first") from None
    return {name.lower(): kits.number(value) for name, value in re.findall(r"^\.param\s+(\w+)=(\S+)", text, re.M)}


def write_text(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def size(spec_path, build="build", jobs=None):
    workers(jobs)
    spec = load(spec_path)
    kit = spec["kit"]
    kits.root(kit)
    check_against_kit(spec, kit)
    corners = kits.load_corners(spec["corners"], kit)
    check_supply(spec, corners)
    generator = f"luabias size {spec_path}"

    with tempfile.TemporaryDirectory(prefix="luabias-size-") as runs:
        sizes = design(spec, corners, Bench(corners, runs, kit, jobs), kit, generator)
        sizes["amplifier"] = size_amplifier(spec, corners, sizes, build, runs, kit, jobs)
        sizes["reset"] = {"w_um": spec["reset.w_um"], "l_um": spec["reset.l_um"]}
        sizes["bench"] = {
            "vcm_v": round6(spec["supply.vcm"]),
            "vref_v": round6(spec.vref),
            "period_us": round6(1e6 / spec["clock.frequency_hz"]),
            "load_pf": round6(spec["bus.load_pf"]),
            "step_uv": sizes["step_uv"][sizes["typical_corner"]],
        }
        sizes["demux8"] = size_demux(spec, corners, sizes, runs, kit, generator, jobs)

    text = table(sizes, enforced_limits(spec, kit))
    sizes_path, netlist_path = write(sizes, build, generator)
    print(text)
    print(f"\nwrote {sizes_path} and the netlists in {netlist_path}")
    return sizes


def rewrite(build="build"):
    """Write the netlists and bench parameters again from build/sizes.json, without sizing."""
    path = Path(build) / "sizes.json"
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise LuabiasError(f"no {path}; run luabias size first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise LuabiasError(f"cannot read {path}: {problem}") from None
    if not isinstance(sizes, dict) or "generator" not in sizes:
        raise LuabiasError(f"{path} does not name the command that wrote it")
    try:
        written, netlists = write(sizes, build, sizes["generator"], with_sizes=False)
    except KeyError as missing:
        raise LuabiasError(f"{path} has no {missing}; run luabias size again") from None
    print(f"wrote the netlists in {netlists} from {written}")

