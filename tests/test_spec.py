from pathlib import Path

import pytest

from luabias import cli
from luabias.errors import LuabiasError
from luabias.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "bias_dac.toml"
CASES = ROOT / "tests" / "cases"


def variant(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def refused_without_output(tmp_path, spec, message, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    assert cli.main(["size", str(spec), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert not build.exists()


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
    with pytest.raises(LuabiasError, match="missing key switch.length_um"):
        load(spec)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rows = 3", 'rows = "3"', "cdac.rows must be an integer"),
        ("rows = 3", "rows = 3.0", "cdac.rows must be an integer"),
        ("rows = 3", "rows = true", "cdac.rows must be an integer"),
        ("vstep = 0.25", "vstep = -0.25", "supply.vstep must be positive"),
        ("vstep = 0.25", "vstep = 0", "supply.vstep must be positive"),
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
