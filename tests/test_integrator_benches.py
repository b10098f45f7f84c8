import math
import re
import shutil
from pathlib import Path

import pytest

from luabias import kit, sim
from luabias.errors import LuabiasError
from luabias.size import read_bench_parameters

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
PARAMETERS = ROOT / "build" / "netlist" / "params.spice"


# VREF - VCM, the clock period and the mid-scale level in the benches
BENCH = read_bench_parameters(PARAMETERS)
VSTEP = BENCH["vref_level"] - BENCH["vcm_level"]
PERIOD_US = BENCH["clock_period"] * 1e6
MID = 1.65

# the benches' own target for an ideal integrator
TOLERANCE = 0.005

# settle
SETTLE_CODE = 15
LOADS = ("100p", "150p", "300p")
BAND = 1e-3

# the late phase 2, which moves the driven plates, crosses half supply 13.6 ns after the half period
PHASE_OPENS_US = 0.0136
SETTLE_END_US = PERIOD_US / 2 - 0.1

# range
RANGE_CODE = 8
CLAMP_MOVE = 0.2

# ramp
RAMP_STEPS = 100
BOW_PER_V = 8

# the feedback capacitance becomes cf (1 - BOW_PER_V v) with v = OUT - SUM, its extra charge drawn through 1 pF
# across a copy of v^2, so charge is conserved
BOW = f"""bsquare square VSS v = v(OUT,SUM) * v(OUT,SUM)
csquare square sense 1p
vsense sense VSS 0
fbow OUT SUM vsense {{-cf * {BOW_PER_V} / 2 / 1p}}
"""


def parameters(folder):
    text = (Path(folder) / "integrator.spice").read_text()
    header = re.search(r"^\.subckt\s+integrator\s+(.*)$", text, re.M | re.I).group(1)
    return {name.lower(): kit.number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


def case_copy(folder, case, *edits):
    text = (CASES / case / "integrator.spice").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            pytest.fail(f"tests/cases/{case}/integrator.spice no longer holds '{old}' once")
        text = text.replace(old, new)
    folder.mkdir()
    (folder / "integrator.spice").write_text(text)
    return folder


def bench_copy(folder, bench, text, phases=None):
    """A benches folder holding one deck, with its includes where the deck looks for them."""
    benches = folder / "benches"
    benches.mkdir()
    (benches / f"{bench}.sp").write_text(text)
    (benches / "phases.inc").write_text(phases or (BENCHES / "phases.inc").read_text())
    (folder / "build" / "netlist").mkdir(parents=True)
    shutil.copy(PARAMETERS, folder / "build" / "netlist")
    return benches


def figures(bench, netlists, build, benches=BENCHES):
    results = sim.simulate(
        bench, corners="tt", limits=LIMITS, benches=benches, netlists=netlists, build=build
    )
    return results["tt"][0]


def unit_step_uv(given):
    return given["cu"] * VSTEP / given["cf"] * 1e6


# settle

def settle_constant_us(given):
    feedback = given["cf"] / (given["cf"] + SETTLE_CODE * given["cu"])
    return given["tau"] / (1 + given["a0"] * feedback) * 1e6


def settle_us(constant):
    # the band is taken around OUT at 32.9 us, which a slow loop has not quite reached
    tail = math.exp(-(SETTLE_END_US - PHASE_OPENS_US) / constant)
    return PHASE_OPENS_US - constant * math.log(BAND + (1 - BAND) * tail)


def test_settle_ideal_integrator(tmp_path):
    given = parameters(CASES / "ideal_integrator")
    printed = figures("settle", CASES / "ideal_integrator", tmp_path)
    for load in LOADS:
        assert printed[f"packet_{load}_uv"] == pytest.approx(SETTLE_CODE * unit_step_uv(given), rel=TOLERANCE)
        assert printed[f"settle_{load}_us"] == pytest.approx(PHASE_OPENS_US, abs=0.005)


@pytest.mark.parametrize("tau", ["40m", "80m"])
def test_settle_one_pole(tmp_path, tau):
    netlists = case_copy(tmp_path / "netlist", "ideal_integrator_pole", ("tau=40m", f"tau={tau}"))
    given = parameters(netlists)
    constant = settle_constant_us(given)
    packet = SETTLE_CODE * unit_step_uv(given)

    # 1 / (a0 beta) and SUM sitting 1.65 V / a0 below VCM take 7.6e-5 off the packet
    feedback = given["cf"] / (given["cf"] + SETTLE_CODE * given["cu"])
    corrected = packet * (1 - MID / (given["a0"] * VSTEP)) / (1 + 1 / (given["a0"] * feedback))

    printed = figures("settle", netlists, tmp_path / "build")
    for load in LOADS:
        assert printed[f"packet_{load}_uv"] == pytest.approx(packet, rel=TOLERANCE)
        assert printed[f"packet_{load}_uv"] == pytest.approx(corrected, rel=1e-4)
        assert printed[f"settle_{load}_us"] == pytest.approx(settle_us(constant), rel=0.02)
        assert printed[f"settle_{load}_us"] == pytest.approx(printed["settle_150p_us"], rel=0.002)


# supply

@pytest.mark.parametrize("running, reset", [("30u", "20u"), ("20u", "30u")])
def test_supply_larger_mean(tmp_path, running, reset):
    netlists = case_copy(
        tmp_path / "netlist", "ideal_integrator_supply", ("irun=30u ireset=20u", f"irun={running} ireset={reset}")
    )
    given = parameters(netlists)
    printed = figures("supply", netlists, tmp_path / "build")
    assert printed["idd_running_ua"] == pytest.approx(given["irun"] * 1e6, rel=TOLERANCE)
    assert printed["idd_reset_ua"] == pytest.approx(given["ireset"] * 1e6, rel=TOLERANCE)
    assert printed["idd_ua"] == pytest.approx(max(given["irun"], given["ireset"]) * 1e6, rel=TOLERANCE)


# range

def clamp_levels(given):
    """Levels at which the local step has fallen by 5 %, from the clamps."""
    packet = RANGE_CODE * unit_step_uv(given) * 1e-6

    # OUT stands one packet above the level at the first sample and four above it at the last, and the tanh
    # leaves a gain of about 20, a 5 % loss, at 0.13 mV from either clamp
    return given["low"] - packet, given["high"] - 4 * packet


@pytest.fixture(scope="module")
def clamped(tmp_path_factory):
    return figures("range", CASES / "ideal_integrator_clamp", tmp_path_factory.mktemp("range"))


def test_range_ends_at_clamps(clamped):
    given = parameters(CASES / "ideal_integrator_clamp")
    bottom, top = clamp_levels(given)

    # the bisection keeps the end that passed, within 10 mV inside the level found
    assert bottom - 0.001 < clamped["range_low_v"] < bottom + 0.01
    assert top - 0.01 < clamped["range_high_v"] < top + 0.001
    assert clamped["range_v"] == pytest.approx(clamped["range_high_v"] - clamped["range_low_v"], abs=1e-5)
    assert clamped["range_step_uv"] == pytest.approx(RANGE_CODE * unit_step_uv(given), rel=TOLERANCE)


@pytest.mark.parametrize("old, new, figure, sense", [
    ("low=0.3", "low=0.5", "range_low_v", 1),
    ("high=3.0", "high=2.8", "range_high_v", -1),
])
def test_range_follows_clamp(tmp_path, clamped, old, new, figure, sense):
    netlists = case_copy(tmp_path / "netlist", "ideal_integrator_clamp", (old, new))
    printed = figures("range", netlists, tmp_path / "build")
    other = "range_high_v" if figure == "range_low_v" else "range_low_v"

    assert printed[figure] - clamped[figure] == pytest.approx(sense * CLAMP_MOVE, abs=0.01)
    assert printed[other] == pytest.approx(clamped[other], abs=0.01)
    assert printed["range_v"] - clamped["range_v"] == pytest.approx(-CLAMP_MOVE, abs=0.01)


# ramp

@pytest.fixture(scope="module")
def ramp_ideal(tmp_path_factory):
    return figures("ramp", CASES / "ideal_integrator", tmp_path_factory.mktemp("ramp"))


def test_ramp_ideal_integrator(ramp_ideal):
    given = parameters(CASES / "ideal_integrator")
    assert ramp_ideal["ramp_step_uv"] == pytest.approx(unit_step_uv(given), rel=5e-4)
    assert ramp_ideal["deviation_steps"] < 0.05


def test_ramp_bowed_step(tmp_path, ramp_ideal):
    netlists = case_copy(tmp_path / "netlist", "ideal_integrator", (".ends integrator", BOW + ".ends integrator"))
    step = unit_step_uv(parameters(netlists)) * 1e-6

    # the feedback capacitance falls by BOW_PER_V a volt across it, so OUT bows by BOW_PER_V (n step)^2 / 2, and the
    # line through a parabola over n = 0 to N leaves N^2 / 6 of its coefficient at the ends
    estimate = BOW_PER_V * step * RAMP_STEPS**2 / 12

    printed = figures("ramp", netlists, tmp_path / "build")
    assert printed["ramp_step_uv"] > ramp_ideal["ramp_step_uv"]
    assert estimate / 2 < printed["deviation_steps"] < estimate * 2


# stop

# the leaks act from the code edge of the stop or the reversal, 6 ns into its cycle, to the sample taken 0.2 us
# before phase 2 of the next cycle
LEAK_WINDOW_S = 1.5 * PERIOD_US * 1e-6 - 0.2e-6 - 6e-9

# currents into SUM after the stop (code 0, UPQ low) and while stepping up at code 1
LEAKS = """bstopleak VSS SUM i = {stop} * (1 - v(select0,VSS)) * (1 - v(select1,VSS)) * (1 - v(select2,VSS))
+ * (1 - v(select3,VSS)) * (1 - v(upward,VSS))
breversalleak VSS SUM i = {reversal} * v(select0,VSS) * v(upward,VSS)
"""


def leaky_case(folder, stop_steps, reversal_steps):
    """A copy of the ideal integrator whose leaks give the stop and reversal errors asked for."""
    given = parameters(CASES / "ideal_integrator")
    charge = given["cu"] * VSTEP
    period = PERIOD_US * 1e-6

    # the up leak also enters the reference step, so both errors are divided by 1 plus its steps a cycle
    ratio = (LEAK_WINDOW_S - period) / period
    steps_a_cycle = reversal_steps / (ratio - reversal_steps)
    reversal = -steps_a_cycle * charge / period
    stop = -stop_steps * charge * (1 + steps_a_cycle) / LEAK_WINDOW_S
    leaks = LEAKS.format(stop=f"{stop:.6e}", reversal=f"{reversal:.6e}")
    return case_copy(folder, "ideal_integrator", (".ends integrator", leaks + ".ends integrator"))


def test_stop_ideal_integrator(tmp_path):
    given = parameters(CASES / "ideal_integrator")
    printed = figures("stop", CASES / "ideal_integrator", tmp_path)
    assert printed["step_cu_uv"] == pytest.approx(unit_step_uv(given), rel=TOLERANCE)
    assert abs(printed["stop_error_steps"]) < 0.01
    assert abs(printed["reversal_error_steps"]) < 0.01
    assert printed["error_steps"] < 0.01


@pytest.mark.parametrize("steps", [0.55, 0.45])
def test_stop_leak_at_limit(tmp_path, steps):
    netlists = leaky_case(tmp_path / "netlist", -steps, 0)
    printed = figures("stop", netlists, tmp_path / "build")
    assert printed["stop_error_steps"] == pytest.approx(-steps, abs=0.01)
    assert printed["error_steps"] == pytest.approx(steps, abs=0.01)
    assert (printed["error_steps"] > 0.5) == (steps > 0.5)


@pytest.mark.parametrize("stop, reversal", [(-0.3, -0.1), (-0.1, -0.3)])
def test_stop_larger_error(tmp_path, stop, reversal):
    netlists = leaky_case(tmp_path / "netlist", stop, reversal)
    printed = figures("stop", netlists, tmp_path / "build")
    assert printed["stop_error_steps"] == pytest.approx(stop, abs=0.01)
    assert printed["reversal_error_steps"] == pytest.approx(reversal, abs=0.01)
    larger = "stop_error_steps" if abs(stop) > abs(reversal) else "reversal_error_steps"
    assert printed["error_steps"] == pytest.approx(abs(printed[larger]), rel=1e-6)


def test_stop_sees_early_code(tmp_path):
    # code and direction change 10 ns before the cycle, while the late phase 2 still drives the plates and the
    # top plates still sit on SUM, so the reversal takes the last down packet back
    phases = (BENCHES / "phases.inc").read_text()
    early, count = re.subn(r"^\.param code_at=.*$", ".param code_at={first - 10n}", phases, flags=re.M)
    assert count == 1
    benches = bench_copy(tmp_path, "stop", (BENCHES / "stop.sp").read_text(), early)

    printed = figures("stop", CASES / "ideal_integrator", tmp_path / "build", benches)
    assert printed["reversal_error_steps"] == pytest.approx(1, abs=0.01)
    assert printed["error_steps"] > 0.5


# garbled decks

@pytest.mark.parametrize("bench, case", [
    ("settle", "ideal_integrator_pole"),
    ("supply", "ideal_integrator_supply"),
    ("range", "ideal_integrator_clamp"),
    ("ramp", "ideal_integrator"),
    ("stop", "ideal_integrator"),
])
def test_bench_without_tran_fails(tmp_path, bench, case):
    text = (BENCHES / f"{bench}.sp").read_text()
    garbled, count = re.subn(r"^\.tran\s.*\n", "", text, flags=re.M)
    assert count == 1
    benches = bench_copy(tmp_path, bench, garbled)

    with pytest.raises(LuabiasError, match="ngspice reported"):
        figures(bench, CASES / case, tmp_path / "build", benches)
    assert not (tmp_path / "build" / "sim" / bench / "results.json").exists()
