import json
import math
import re
from pathlib import Path

import pytest

from luabias import cli, kit, sim
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"

BOLTZMANN = 1.380649e-23

# integrator feedback in the benches
CF = 32.6e-12
CS = 0.3e-12
BETA = CF / (CF + CS)
LOADS = {"100p": 100e-12, "150p": 150e-12, "300p": 300e-12}

# ota_settle drives SUM from 0.4 V to 0.2909 V through CS, and ota_gain steps OUT in 0.1 V
DRIVE_STEP = 0.4 - 0.2909
GAIN_LEVELS = [0.4 + 0.1 * index for index in range(26)]
SUPPLY_LEVELS = (0.4, 1.65, 2.9)

# ota_startup ramps VDD over 10 us and averages NB over 90 to 100 us
RAMP_S = 10e-6
AVERAGE_FROM_S = 90e-6
AVERAGE_TO_S = 100e-6


def parameters(case, cell="ota"):
    text = (CASES / case / f"{cell}.spice").read_text()
    header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I).group(1)
    return {name.lower(): kit.number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


def corner(name):
    return next(entry for entry in kit.load_corners(LIMITS) if entry.name == name)


def simulate(bench, case, build, corners="tt"):
    results = sim.simulate(
        bench, corners=corners, limits=LIMITS, benches=BENCHES, netlists=CASES / case, build=build
    )
    return {name: samples[0] for name, samples in results.items()}


def figures(bench, case, build):
    return simulate(bench, case, build)["tt"]


def fails(bench, case, build, capsys):
    arguments = [
        "sim", bench, "--corners", "tt", "--limits", str(LIMITS), "--benches", str(BENCHES),
        "--netlists", str(CASES / case), "--build", str(build),
    ]
    assert cli.main(arguments) == 1
    assert not (build / "sim" / bench / "results.json").exists()
    return capsys.readouterr().err


def bias_current(case, vdd):
    divider = parameters(case, "bias")
    return vdd / (divider["rtop"] + divider["rmid"] + divider["rbottom"])


# ota_loop

def loop_crossing(a0, f1, f2):
    """Unity crossing in kHz and phase margin in degrees of A0 beta / ((1 + s/p1)(1 + s/p2))."""
    # |loop|^2 = 1 is a quadratic in f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - (a0 * BETA) ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))
    return crossing / 1e3, margin


def test_loop_two_poles(tmp_path):
    given = parameters("ideal_loop")
    ugb, margin = loop_crossing(given["a0"], given["f1"], given["f2"])
    printed = figures("ota_loop", "ideal_loop", tmp_path)
    for load in LOADS:
        assert printed[f"ugb{load}_khz"] == pytest.approx(ugb, rel=0.01)
        assert printed[f"pm{load}_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_load_sets_second_pole(tmp_path):
    given = parameters("ideal_loop_ro")
    printed = figures("ota_loop", "ideal_loop_ro", tmp_path)
    for load, capacitance in LOADS.items():
        ugb, margin = loop_crossing(given["a0"], given["f1"], 1 / (2 * math.pi * given["ro"] * capacitance))
        assert printed[f"ugb{load}_khz"] == pytest.approx(ugb, rel=0.01)
        assert printed[f"pm{load}_deg"] == pytest.approx(margin, abs=0.5)


# ota_gain

@pytest.mark.parametrize("case, least", [("ideal_gain_top", 2.9), ("ideal_gain_bottom", 0.4)])
def test_gain_across_range(tmp_path, case, least):
    given = parameters(case)

    def gain_db(level):
        return 20 * math.log10(given["a0"] * (1 - ((level - given["centre"]) / given["swing"]) ** 2))

    assert min(GAIN_LEVELS, key=gain_db) == pytest.approx(least)
    printed = figures("ota_gain", case, tmp_path)
    assert printed["gain_mid_db"] == pytest.approx(gain_db(1.65), abs=0.1)
    assert printed["gain_min_db"] == pytest.approx(gain_db(least), abs=0.1)


# ota_settle

def test_settle_step(tmp_path):
    given = parameters("ideal_settle")
    step_mv = DRIVE_STEP * CS / CF / (1 + 1 / (given["a0"] * BETA)) * 1e3
    printed = figures("ota_settle", "ideal_settle", tmp_path)
    for load in LOADS:
        assert printed[f"step_{load}_mv"] == pytest.approx(step_mv, rel=1e-3)


def test_settle_time(tmp_path):
    given = parameters("ideal_settle")
    settle_us = math.log(1000) * given["tau"] / (1 + given["a0"] * BETA) * 1e6
    printed = figures("ota_settle", "ideal_settle", tmp_path)
    for load in LOADS:
        assert printed[f"settle_{load}_us"] == pytest.approx(settle_us, abs=0.02)


def test_settle_time_follows_load(tmp_path):
    given = parameters("ideal_settle_gm")
    series = CF * CS / (CF + CS)
    printed = figures("ota_settle", "ideal_settle_gm", tmp_path)
    for load, capacitance in LOADS.items():
        total = capacitance + series
        constant = total / (given["gm"] * BETA)

        # OUT first jumps against the step through CF, so the error starts above the step
        settle_us = constant * math.log(1000 * (1 + CF * series / (CS * total))) * 1e6

        # rounding final to 1 uV moves the figure by up to 0.7 time constants, which test_settle_time catches
        assert printed[f"settle_{load}_us"] == pytest.approx(settle_us, rel=0.15)


# ota_offset

@pytest.mark.parametrize("case", ["ideal_offset_pos", "ideal_offset_neg"])
def test_offset_sign(tmp_path, case):
    given = parameters(case)
    printed = figures("ota_offset", case, tmp_path)
    assert printed["offset_mv"] == pytest.approx(given["vos"] * 1e3, abs=0.01)


# ota_noise

def resistor_noise_uv(resistance, corner_name):
    kelvin = corner(corner_name).temp + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance * (31e3 - 1)) * 1e6


def test_noise_of_input_resistor(tmp_path):
    resistance = parameters("ideal_noise")["rin"]
    printed = simulate("ota_noise", "ideal_noise", tmp_path, corners="tt,ss_hot")

    # 10 % takes in the sweep that ends at 28.2 kHz, which test_noise_band catches
    for name, corner_figures in printed.items():
        assert corner_figures["noise_uvrms"] == pytest.approx(resistor_noise_uv(resistance, name), rel=0.1)


def test_noise_band(tmp_path):
    resistance = parameters("ideal_noise")["rin"]
    printed = figures("ota_noise", "ideal_noise", tmp_path)
    assert printed["noise_uvrms"] == pytest.approx(resistor_noise_uv(resistance, "tt"), rel=0.01)


# ota_supply

@pytest.mark.parametrize("case", ["ideal_supply_rising", "ideal_supply_falling"])
def test_supply_greatest_level(tmp_path, case):
    given = parameters(case)
    vdd = corner("tt").vdd

    def supply_ua(level):
        return (given["idd"] + given["slope"] * level + bias_current(case, vdd)) * 1e6

    printed = figures("ota_supply", case, tmp_path)
    assert printed["idd_mid_ua"] == pytest.approx(supply_ua(1.65), rel=1e-3)
    assert printed["idd_ua"] == pytest.approx(max(map(supply_ua, SUPPLY_LEVELS)), rel=1e-3)


# ota_drive

def test_drive_limits(tmp_path):
    given = parameters("ideal_drive")
    assert given["source"] != given["sink"]
    printed = figures("ota_drive", "ideal_drive", tmp_path)
    assert printed["source_ua"] == pytest.approx(given["source"] * 1e6, rel=1e-3)
    assert printed["sink_ua"] == pytest.approx(given["sink"] * 1e6, rel=1e-3)


# ota_startup

def test_startup_through_rc(tmp_path):
    given = parameters("ideal_startup_rc", "bias")
    vdd = corner("tt").vdd
    final = vdd * given["rbottom"] / (given["rtop"] + given["rbottom"])
    constant = given["cnb"] * given["rtop"] * given["rbottom"] / (given["rtop"] + given["rbottom"])

    # after the ramp, final - NB = final k exp(-t / constant)
    lag = constant / RAMP_S * (math.exp(RAMP_S / constant) - 1)
    reached = constant * math.log(10 * lag)
    assert reached > RAMP_S
    error = final * lag * constant / (AVERAGE_TO_S - AVERAGE_FROM_S) * (
        math.exp(-AVERAGE_FROM_S / constant) - math.exp(-AVERAGE_TO_S / constant)
    )
    ratio = (vdd - final + error) / given["rtop"] / (vdd / (given["rtop"] + given["rbottom"]))

    printed = figures("ota_startup", "ideal_startup_rc", tmp_path)
    assert printed["startup_us"] == pytest.approx(reached * 1e6, abs=0.02)
    assert printed["startup_error_mv"] == pytest.approx(error * 1e3, rel=0.01)
    assert printed["startup_idd_ratio"] == pytest.approx(ratio, abs=1e-5)


def test_startup_never_started(tmp_path):
    vdd = corner("tt").vdd
    printed = figures("ota_startup", "ideal_startup_stuck", tmp_path)
    assert printed["startup_error_mv"] == pytest.approx(vdd / 2 * 1e3, rel=0.01)


# runs that must fail

def test_quiescent_needs_kit_devices(tmp_path, capsys):
    assert "no such device" in fails("ota_quiescent", "ideal_supply_rising", tmp_path, capsys)


def test_missing_figure_fails(tmp_path, capsys):
    assert "crossing" in fails("ota_loop", "ideal_loop_low", tmp_path, capsys)


def test_garbled_netlist_fails(tmp_path, capsys):
    assert "syntax error" in fails("ota_gain", "ideal_garbled", tmp_path, capsys)


# switch_mismatch: 40 top-plate switches, 50 mV across; the sizing's probe gives the switch's Ron at tt
SWITCH_VDS = 0.05


def test_switch_mismatch_has_no_spread_without_mismatch(tmp_path):
    printed = sim.simulate("switch_mismatch", corners="tt", limits=LIMITS, benches=BENCHES,
                           netlists=ROOT / "build" / "netlist", build=tmp_path)["tt"][0]
    ron = json.loads((ROOT / "build" / "sizes.json").read_text())["switch_top"]["ron_ohm"]["tt"]
    assert printed["sigma_pct"] == pytest.approx(0, abs=1e-6)
    assert printed["current_ua"] == pytest.approx(SWITCH_VDS / ron * 1e6, rel=0.03)


def test_switch_mismatch_spread_against_the_kit_parameters(tmp_path):
    # threshold 7 mV um over the root of 0.36 um2 at about 2 V of overdrive, mobility 0.5 % um, W and L 3 nm:
    # about 1.2 % of the on-current; 40 draws read it within a factor of 2
    printed = sim.simulate("switch_mismatch", corners="tt", mc=1, limits=LIMITS, benches=BENCHES,
                           netlists=ROOT / "build" / "netlist", build=tmp_path)["tt"][0]
    assert 0.6 < printed["sigma_pct"] < 2.4
