import re
import shutil
from pathlib import Path

import pytest

from luabias import cli, kit, size
from luabias.errors import LuabiasError
from luabias.files import read_table
from luabias.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "bias_dac.toml"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CASES = ROOT / "tests" / "cases"


def variant(folder, old="", new="", corners=LIMITS):
    text = SPEC.read_text()
    assert old in text
    text = text.replace(old, new, 1)
    text = re.sub(r"^corners = .*$", f'corners = "{Path(corners).as_posix()}"', text, count=1, flags=re.M)
    path = folder / "spec.toml"
    path.write_text(text)
    return path


def contents(folder):
    return {path.relative_to(folder): path.is_file() and path.read_bytes() for path in folder.rglob("*")}


def refused_without_output(tmp_path, spec, message, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    (build / "netlist").mkdir(parents=True)
    (build / "sizes.json").write_text("{}\n")
    (build / "netlist" / "cdac.spice").write_text("* earlier cdac\n")
    before = contents(build)
    assert cli.main(["size", str(spec), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert contents(build) == before


def test_python_version():
    required = read_table(ROOT / "pyproject.toml", "TOML")["project"]["requires-python"]
    match = re.fullmatch(r">=\s*(\d+)\.(\d+)", required)
    assert match and (int(match[1]), int(match[2])) >= (3, 11)


def test_design_inputs():
    spec = load(SPEC)
    assert spec["kit"] == "ihp-sg13g2"
    assert spec["cdac.rows"] * spec["cdac.columns"] == spec.units == 15
    assert spec.dummies == 20
    assert spec.vref == pytest.approx(0.65)


def test_missing_file(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "absent.toml"
    with pytest.raises(LuabiasError, match="absent.toml: no such file"):
        load(spec)
    refused_without_output(tmp_path, spec, "no such file", capsys, monkeypatch)


def test_garbled(tmp_path, capsys, monkeypatch):
    spec = CASES / "spec_garbled.toml"
    with pytest.raises(LuabiasError, match="spec_garbled.toml: not valid TOML"):
        load(spec)
    refused_without_output(tmp_path, spec, "not valid TOML", capsys, monkeypatch)


def test_missing_key(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "rows = 3\n", "")
    with pytest.raises(LuabiasError, match="spec.toml: missing key cdac.rows"):
        load(spec)
    refused_without_output(tmp_path, spec, "missing key cdac.rows", capsys, monkeypatch)


def test_missing_table(tmp_path):
    spec = variant(tmp_path, "[switch]", "[switches]")
    with pytest.raises(LuabiasError, match=r"spec.toml: no \[switch\] table"):
        load(spec)


def without_amplifier(folder, instead=""):
    path = variant(folder)
    text, count = re.subn(r"^\[amplifier\]\n(?:(?!\[).*\n)*", "", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(instead + text)
    return path


def test_missing_amplifier_table(tmp_path, capsys, monkeypatch):
    spec = without_amplifier(tmp_path)
    with pytest.raises(LuabiasError, match=r"spec.toml: no \[amplifier\] table$"):
        load(spec)
    refused_without_output(tmp_path, spec, "spec.toml: no [amplifier] table", capsys, monkeypatch)


def test_amplifier_not_a_table(tmp_path):
    with pytest.raises(LuabiasError, match="spec.toml: amplifier must be a table, not 3"):
        load(without_amplifier(tmp_path, "amplifier = 3\n"))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rows = 3", 'rows = "3"', "cdac.rows must be an integer"),
        ("rows = 3", "rows = 3.0", "cdac.rows must be an integer"),
        ("rows = 3", "rows = true", "cdac.rows must be an integer"),
        ("vstep = 0.25", "vstep = -0.25", "supply.vstep must be positive"),
        ("vstep = 0.25", "vstep = 0", "supply.vstep must be positive"),
        ("vcm = 0.40", "vcm = 0", "supply.vcm must be positive"),
        ("frequency_hz = 62.5e3", 'frequency_hz = "62.5k"', "clock.frequency_hz must be a number"),
        ('kit = "ihp-sg13g2"', "kit = 13", "kit must be a string"),
        ("settle_error = 1e-6", "settle_error = 1", "switch.settle_error must lie between 0 and 1"),
        ("settle_fraction = 0.25", "settle_fraction = 1.01", "settle_fraction must be above 0 and at most 1"),
        ("columns = 5", "columns = 4", "need 15 units"),
    ],
)
def test_bad_value(tmp_path, old, new, message):
    with pytest.raises(LuabiasError, match=message):
        load(variant(tmp_path, old, new))


@pytest.mark.parametrize("target, accepted", [(59.9, False), (60.0, True), (90.0, True), (90.1, False)])
def test_step_target_window(tmp_path, target, accepted):
    spec = variant(tmp_path, "target_uv = 75.0", f"target_uv = {target}")
    if accepted:
        assert load(spec)["step.target_uv"] == target
    else:
        with pytest.raises(LuabiasError, match=f"step.target_uv {target:g} is outside"):
            load(spec)


def test_plate_limit_over_kit_rule(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "max_plate_um2 = 5600.0", "max_plate_um2 = 5626.0")
    message = "cdac.max_plate_um2 5626 must be at most 5625 um2 (Mim_g"
    refused_without_output(tmp_path, spec, message, capsys, monkeypatch)


def test_switch_length_under_kit_minimum(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "length_um = 0.6", "length_um = 0.44")
    refused_without_output(tmp_path, spec, "switch.length_um 0.44 must be at least 0.45 um (nmosHV_minL", capsys, monkeypatch)


def test_other_kit(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    refused_without_output(tmp_path, spec, "kit nokit is not supported", capsys, monkeypatch)


@pytest.mark.parametrize("vcm, accepted", [(3.05, True), (3.06, False)])
def test_vref_within_supply(tmp_path, vcm, accepted):
    spec = variant(tmp_path, "vcm = 0.40", f"vcm = {vcm}")
    if accepted:
        assert load(spec).vref == pytest.approx(3.3)
    else:
        with pytest.raises(LuabiasError, match=r"VREF \(supply.vcm \+ supply.vstep\) 3.31 V is above supply.vdd 3.3 V$"):
            load(spec)


@pytest.mark.parametrize(
    "vcm, message",
    [
        (3.3, "VREF (supply.vcm + supply.vstep) 3.55 V is above supply.vdd 3.3 V"),
        (3.31, "supply.vcm 3.31 V is above supply.vdd 3.3 V"),
    ],
)
def test_vcm_within_supply(tmp_path, vcm, message):
    with pytest.raises(LuabiasError, match=re.escape(message)):
        load(variant(tmp_path, "vcm = 0.40", f"vcm = {vcm}"))


def test_vref_above_supply_refused(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "vcm = 0.40", "vcm = 3.2")
    refused_without_output(tmp_path, spec, "VREF (supply.vcm + supply.vstep) 3.45 V is above supply.vdd 3.3 V", capsys, monkeypatch)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("max_uv = 90.0\n", "max_uv = 90.0\nmax_uvv = 95.0\n", "unknown key max_uvv in [step]"),
        ("max_uv = 90.0", "max_uV = 90.0", "missing key step.max_uv"),
        ("[clock]", "[clocks]\nfrequency_hz = 62.5e3\n\n[clock]", "unknown section [clocks]"),
        ("[supply]", "vref = 0.65\n\n[supply]", "unknown key vref at the top level"),
        ("[reset]", "[reset.extra]\nw_um = 1.0\n\n[reset]", "unknown key extra in [reset]"),
    ],
)
def test_unknown_key(tmp_path, old, new, message):
    with pytest.raises(LuabiasError, match=re.escape(message)):
        load(variant(tmp_path, old, new))


def test_unknown_key_refused(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "settle_error = 1e-6\n", "settle_error = 1e-6\nsettle_margin = 2.0\n")
    refused_without_output(tmp_path, spec, "spec.toml: unknown key settle_margin in [switch]", capsys, monkeypatch)


def test_missing_corners_file(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, corners="absent.limits.toml")
    message = f"spec.toml: corners absent.limits.toml names no file (looked for {tmp_path / 'absent.limits.toml'})"
    refused_without_output(tmp_path, spec, message, capsys, monkeypatch)


def test_corners_beside_spec(tmp_path, monkeypatch):
    design = tmp_path / "design"
    (design / "limits").mkdir(parents=True)
    shutil.copy(LIMITS, design / "limits" / "corners.toml")
    spec = variant(design, corners="limits/corners.toml")
    monkeypatch.chdir(tmp_path)
    corners = load(spec)["corners"]
    assert corners == design / "limits" / "corners.toml"
    assert [corner.name for corner in kit.load_corners(corners)] == ["tt", "ss_hot", "ff_cold"]
    assert load(variant(design))["corners"] == LIMITS


@pytest.mark.parametrize("vdd, accepted", [(3.2, False), (3.3, True), (3.4, False)])
def test_supply_against_typical_corner(tmp_path, vdd, accepted):
    spec = load(variant(tmp_path, "vdd = 3.3", f"vdd = {vdd}"))
    corners = kit.load_corners(spec["corners"])
    if accepted:
        size.check_supply(spec, corners)
    else:
        with pytest.raises(LuabiasError, match=f"supply.vdd {vdd:g} V differs from the 3.3 V of corner tt in {LIMITS}$"):
            size.check_supply(spec, corners)


def test_supply_mismatch_refused(tmp_path, capsys, monkeypatch):
    spec = variant(tmp_path, "vdd = 3.3", "vdd = 3.2")
    refused_without_output(tmp_path, spec, "supply.vdd 3.2 V differs from the 3.3 V of corner tt", capsys, monkeypatch)
