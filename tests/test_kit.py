from pathlib import Path

import pytest

from luabias import kit
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator.limits.toml"

CORNER = """
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
"""


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_other_kit_refused():
    with pytest.raises(LuabiasError, match="kit nokit is not supported"):
        kit.root("nokit")
    with pytest.raises(LuabiasError, match="nokit"):
        kit.load_corners(LIMITS, kit="nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LuabiasError, match="PDK_ROOT is not set"):
        kit.root()


def test_missing_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LuabiasError, match="kit folder .* does not exist"):
        kit.root()


def test_corner_sections():
    corners = {corner.name: corner for corner in kit.load_corners(LIMITS)}
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    assert corners["tt"].model_lines() == [
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerRES.lib res_typ",
    ]
    assert corners["ss_hot"].model_lines(mismatch=True) == [
        ".lib cornerMOShv.lib mos_ss_mismatch",
        ".lib cornerCAP.lib cap_wcs_mismatch",
        ".lib cornerRES.lib res_wcs_mismatch",
    ]
    assert corners["ff_cold"].deck_lines(kinds=("mos", "cap")) == [
        ".lib cornerMOShv.lib mos_ff",
        ".lib cornerCAP.lib cap_bcs",
        ".temp -40",
    ]
    assert (corners["ss_hot"].vdd, corners["ss_hot"].temp) == (3.0, 125.0)


@pytest.mark.parametrize(
    "change, message",
    [
        (('process = "tt"', 'process = "xx"'), "has no section mos_xx"),
        (("temp = 27", "temp = 125.1"), "temp 125.1 is outside"),
        (("temp = 27", "temp = -40.1"), "temp -40.1 is outside"),
        (("vdd = 3.3", "vdd = -3.3"), "vdd must be positive"),
        (("vdd = 3.3", 'vdd = "3.3"'), "vdd must be a number"),
        (("vdd = 3.3\n", ""), "missing key vdd"),
        (("temp = 27", 'temp = 27\ncap = "max"'), "cap must be one of"),
        (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "differs"),
        (("[[corner]]", "[corner_list]"), r"no \[\[corner\]\] table"),
        (("[[corner]]", "[[corner"), "not valid TOML"),
    ],
)
def test_bad_corner_refused(tmp_path, change, message):
    old, new = change
    assert old in CORNER
    with pytest.raises(LuabiasError, match=message):
        kit.load_corners(limits_file(tmp_path, CORNER.replace(old, new)))


def test_corner_at_temperature_limits(tmp_path):
    for temp in ("125", "-40"):
        [corner] = kit.load_corners(limits_file(tmp_path, CORNER.replace("temp = 27", f"temp = {temp}")))
        assert corner.temp == float(temp)


def test_duplicate_corner_refused(tmp_path):
    with pytest.raises(LuabiasError, match="corner tt is given twice"):
        kit.load_corners(limits_file(tmp_path, CORNER + CORNER.split("\n", 2)[2]))


def test_missing_limits_file(tmp_path):
    with pytest.raises(LuabiasError, match="no such file"):
        kit.load_corners(tmp_path / "absent.toml")


def test_spiceinit_copy(tmp_path):
    copy = kit.place_spiceinit(tmp_path, extra=["set num_threads=1"])
    text = copy.read_text()
    assert text.startswith(kit.spiceinit().read_text().rstrip("\n"))
    assert text.rstrip().endswith("set num_threads=1")


def test_numbers():
    assert kit.number("0.60u") == pytest.approx(0.6e-6)
    assert kit.number("1.5m") == pytest.approx(1.5e-3)
    assert kit.number("40p") == pytest.approx(40e-12)
    assert kit.number("5625.0") == 5625.0
    with pytest.raises(LuabiasError, match="not a number"):
        kit.number("0.6um2")


def test_tech_values():
    assert kit.tech_value("Mim_g") == 5625.0
    assert kit.tech_value("nmosHV_minL") == pytest.approx(0.45e-6)
    with pytest.raises(LuabiasError, match="has no Nothing_here"):
        kit.tech_value("Nothing_here")
