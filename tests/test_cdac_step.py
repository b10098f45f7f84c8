import re
from pathlib import Path

import pytest

from luabias import kit, sim
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CASE = ROOT / "tests" / "cases" / "ideal_cdac"

# the bench's own target for an ideal cdac
TOLERANCE = 0.005

COUPLING = "0.5f"
PLATE_COUPLING = "2f"


def bench_value(pattern):
    match = re.search(pattern, (BENCHES / "cdac_step.sp").read_text(), re.M | re.I)
    if not match:
        pytest.fail(f"benches/cdac_step.sp has no line matching {pattern}")
    return kit.number(match.group(1))


def netlist_values(pattern):
    match = re.search(pattern, (CASE / "cdac.spice").read_text(), re.M | re.I)
    return {name.lower(): kit.number(value) for name, value in re.findall(r"(\w+)=(\S+)", match.group(1))}


def feedback_capacitance():
    return bench_value(r"^cf\s+\S+\s+\S+\s+(\S+)\s*$")


def amplifier_gain():
    return bench_value(r"^eamp\s+(?:\S+\s+){4}(\S+)\s*$")


def unit_capacitance():
    return netlist_values(r"^\.subckt\s+cdac\s+(.*)$")["cu"]


def opening_level():
    model = netlist_values(r"^\.model\s+switch\s+sw\s+(.*)$")
    return model["vt"] - model["vh"]


def step_uv():
    swing = bench_value(r"^vvref\s+\S+\s+\S+\s+(\S+)\s*$") - bench_value(r"^vvcm\s+\S+\s+\S+\s+(\S+)\s*$")
    return unit_capacitance() * swing / feedback_capacitance() * 1e6


def planted(folder, element):
    text = (CASE / "cdac.spice").read_text()
    if text.count(".ends cdac") != 1:
        pytest.fail("the ideal cdac no longer holds '.ends cdac' once")
    folder.mkdir()
    (folder / "cdac.spice").write_text(text.replace(".ends cdac", f"{element}\n.ends cdac"))
    return folder


def step_figures(build, netlists=CASE, benches=BENCHES):
    results = sim.simulate(
        "cdac_step", corners="tt", limits=LIMITS, benches=benches, netlists=netlists, build=build
    )
    return results["tt"][0]


def test_unit_step():
    assert step_uv() == pytest.approx(75.01, abs=0.005)


def test_bench_holds_an_ideal_cdac(tmp_path):
    printed = step_figures(tmp_path)

    assert printed["step1_up_uv"] == pytest.approx(step_uv(), rel=TOLERANCE)
    assert printed["step1_down_uv"] == pytest.approx(printed["step1_up_uv"], rel=TOLERANCE)
    for name in ("down_up_ratio", "ratio15_up", "ratio15_down"):
        assert printed[name] == pytest.approx(1, rel=TOLERANCE)
    assert abs(printed["drift_pct"]) < 1

    # with a feedback factor within 0.5 % of 1, the gain of 1e3 takes 0.1 % off the step
    assert printed["step1_up_uv"] == pytest.approx(step_uv() / (1 + 1 / amplifier_gain()), rel=1e-4)


# only the part of a TC or TS edge below vt - vh reaches SUM, so C (vt - vh) a cycle adds to up on TC and to down on TS
@pytest.mark.parametrize("line, sense", [("TC0", 1), ("TS0", -1)])
def test_top_coupling_tilts_the_steps(tmp_path, line, sense):
    netlists = planted(tmp_path / "netlist", f"cplant T1 {line} {COUPLING}")
    printed = step_figures(tmp_path / "build", netlists)
    expected = 2 * kit.number(COUPLING) * opening_level() / feedback_capacitance() * 1e6

    assert (printed["down_up_ratio"] - 1) * sense < 0
    shift = (printed["step1_up_uv"] - printed["step1_down_uv"]) * sense
    assert expected / 2 < shift < expected * 2


# the coupling adds to the unit's Cu
def test_plate_coupling_raises_code_15(tmp_path):
    netlists = planted(tmp_path / "netlist", f"cplant T8 D3 {PLATE_COUPLING}")
    printed = step_figures(tmp_path / "build", netlists)
    expected = kit.number(PLATE_COUPLING) / (15 * unit_capacitance())

    for name in ("ratio15_up", "ratio15_down"):
        assert printed[name] > 1
        assert expected / 2 < printed[name] - 1 < expected * 2


def test_missing_port_fails(tmp_path):
    text = (CASE / "cdac.spice").read_text()
    header = re.search(r"^\.subckt\s+cdac\s.*$", text, re.M | re.I).group(0)
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "cdac.spice").write_text(text.replace(header, header.replace(" TS3", "")))

    with pytest.raises(LuabiasError, match="ngspice reported"):
        step_figures(tmp_path / "build", netlists)


def test_bench_without_transient_fails(tmp_path):
    text = (BENCHES / "cdac_step.sp").read_text()
    if text.count("tran 10n 253u 0 50n") != 1:
        pytest.fail("benches/cdac_step.sp no longer holds its tran line once")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "cdac_step.sp").write_text(text.replace("tran 10n 253u 0 50n", ""))

    with pytest.raises(LuabiasError, match="ngspice reported"):
        step_figures(tmp_path / "build", benches=benches)
