import re
import shutil
from pathlib import Path

import pytest

from luabias import kit, sim
from luabias.size import read_bench_parameters

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CASE = ROOT / "tests" / "cases" / "ideal_integrator"
PARAMETERS = ROOT / "build" / "netlist" / "params.spice"


def vstep():
    """VREF - VCM in the step bench, from the parameters that luabias size writes."""
    given = read_bench_parameters(PARAMETERS)
    return given["vref_level"] - given["vcm_level"]

# the bench's own target for an ideal integrator
TOLERANCE = 0.005

LOOSE = (("reltol=1e-4", "reltol=1e-3"),)


def capacitor_step_uv():
    text = (CASE / "integrator.spice").read_text()
    header = re.search(r"^\.subckt\s+integrator\s+(.*)$", text, re.M | re.I).group(1)
    given = {name.lower(): kit.number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}
    return given["cu"] * vstep() / given["cf"] * 1e6


def bench_copy(folder, *edits):
    text = (BENCHES / "step.sp").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            pytest.fail(f"benches/step.sp no longer holds '{old}' once")
        text = text.replace(old, new)
    folder.mkdir()
    (folder / "step.sp").write_text(text)

    # the deck's includes, where it looks for them
    shutil.copy(BENCHES / "phases.inc", folder)
    (folder.parent / "build" / "netlist").mkdir(parents=True)
    shutil.copy(PARAMETERS, folder.parent / "build" / "netlist")
    return folder


def step_figures(build, benches=BENCHES, bench="step", netlists=CASE):
    results = sim.simulate(
        bench, corners="tt", limits=LIMITS, benches=benches, netlists=netlists, build=build
    )
    return results["tt"][0]


def check_precision(printed):
    expected = capacitor_step_uv()
    assert printed["step_cu_uv"] == pytest.approx(expected, rel=TOLERANCE)
    assert printed["ratio_min"] == pytest.approx(1, rel=TOLERANCE)
    assert printed["ratio_max"] == pytest.approx(1, rel=TOLERANCE)
    assert printed["down_up_ratio"] == pytest.approx(1, rel=TOLERANCE)
    assert abs(printed["drift_pct"]) < 1


def test_capacitor_ratio():
    assert capacitor_step_uv() == pytest.approx(75.00, abs=0.005)


def test_bench_holds_an_ideal_integrator(tmp_path):
    check_precision(step_figures(tmp_path))


# the feasibility deck read 17 % high with reltol = 1e-3, which is why the bench tightens it
@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="ideal elements are linear along the charge path and read 74.99 uV at reltol = 1e-3",
)
def test_loose_tolerance_misreads_the_step(tmp_path):
    benches = bench_copy(tmp_path / "benches", *LOOSE)
    printed = step_figures(tmp_path / "build", benches)
    assert abs(printed["step_cu_uv"] / capacitor_step_uv() - 1) > TOLERANCE


def test_sum_offset_is_out_over_the_gain(tmp_path):
    # the ideal amplifier holds SUM at VCM - OUT / a0, with OUT still at its starting 1.65 V in cycle 1
    text = (CASE / "integrator.spice").read_text()
    gain = kit.number(re.search(r"\ba0=(\S+)", text).group(1))
    assert step_figures(tmp_path)["sum_offset_mv"] == pytest.approx(-1.65 / gain * 1e3, rel=0.02)


def test_short_bench_holds_an_ideal_integrator(tmp_path):
    printed = step_figures(tmp_path, bench="step_short")
    assert printed["step_cu_uv"] == pytest.approx(capacitor_step_uv(), rel=TOLERANCE)
    assert printed["second_step_uv"] == pytest.approx(capacitor_step_uv(), rel=TOLERANCE)


def test_short_bench_reads_a_halved_feedback(tmp_path):
    # Cf at half its value doubles the step, which the short bench must read so that step_cu_short fails
    case = tmp_path / "case"
    case.mkdir()
    text = (CASE / "integrator.spice").read_text()
    cf = re.search(r"\bcf=(\S+)", text, re.I).group(1)
    case.joinpath("integrator.spice").write_text(text.replace(f"cf={cf}", f"cf={kit.number(cf) / 2:g}", 1))
    printed = step_figures(tmp_path / "build", bench="step_short", netlists=case)
    assert printed["step_cu_uv"] == pytest.approx(2 * capacitor_step_uv(), rel=TOLERANCE)
