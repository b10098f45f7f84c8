import json
import math
from pathlib import Path

import pytest

from luabias import kit as kits
from luabias.errors import LuabiasError
from luabias.sim import simulate
from luabias.sizing import amplifier, resistors

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNERS = kits.load_corners(ROOT / "signoff" / "integrator.limits.toml")
TYPICAL = CORNERS[0]


class SquareLaw:
    """A long-channel table: ids = k (W/L) (vgs - vt)^2 / 2 at a width of 10 um."""

    width_um = 10.0
    lengths_um = (1.0, 2.0, 4.0)
    vds = (0.0, 3.3)

    def __init__(self, k=100e-6, vt=0.5):
        self.k, self.vt = k, vt

    def ids(self, l_um, vgs):
        return self.k * self.width_um / l_um * max(vgs - self.vt, 0.0) ** 2 / 2

    def vgs_for_gm_id(self, gm_id, l_um, vds, vsb):
        return self.vt + 2 / gm_id

    def vgs_for_current(self, id_per_width, l_um, vds, vsb):
        return self.vt + math.sqrt(2 * id_per_width * l_um / self.k)

    def lookup(self, name, l_um, vgs, vds, vsb):
        assert name == "ids"
        return self.ids(l_um, vgs)

    def point(self, l_um, vgs, vds, vsb):
        ids = self.ids(l_um, vgs)
        return {"ids": ids, "gm": 2 * ids / (vgs - self.vt), "gds": ids / 20, "cgg": 1e-15, "sid": 0.0, "sfl": 0.0}


# rppd segments

def test_one_segment_up_to_the_limit():
    assert amplifier.resistor_length(140 + 500 * 20, 140, 500, 20, 0.5) == (1, 20.0)


def test_two_segments_just_past_the_limit():
    segments, length = amplifier.resistor_length(140 + 500 * 20.02, 140, 500, 20, 0.5)
    assert segments == 2
    assert 2 * (140 + 500 * length) == pytest.approx(140 + 500 * 20.02, rel=1e-3)


def test_segment_below_the_kit_minimum_is_refused():
    with pytest.raises(LuabiasError, match="below the kit's 0.5 um"):
        amplifier.resistor_length(140 + 500 * 0.49, 140, 500, 20, 0.5)


# device sizing on a square-law table

def test_width_from_gm_id_meets_the_current():
    table = SquareLaw()
    device = amplifier.at_gm_id(table, "nmos", 10.0, 2.0, 1e-6, 1.0)
    assert device.gm == pytest.approx(10e-6, rel=1e-3)
    assert device.current == 1e-6
    # square law: W/L = 2 I / (k vov^2) with vov = 2 / (gm/ID)
    assert device.w_total_um == pytest.approx(2.0 * 2 * 1e-6 / (100e-6 * 0.2**2), abs=0.01)


def test_fingers_split_a_wide_device():
    device = amplifier.at_gm_id(SquareLaw(), "nmos", 10.0, 2.0, 25e-6, 1.0, fingers=2, max_finger_um=10.0)
    assert device.fingers == 4
    assert device.finger_w_um <= 10.0


def test_stack_of_least_area_is_chosen():
    table = SquareLaw()
    needed = 40.0
    best = amplifier.smallest_stack(table, "nmos", 10.0, 1e-6, 1.0, needed, table.lengths_um, 3, 10.0)
    assert best.area_um2 >= needed
    for series in range(1, 4):
        for length in table.lengths_um:
            other = amplifier.at_gm_id(table, "nmos", 10.0, length, 1e-6, 1.0, series=series)
            if other.area_um2 >= needed:
                assert other.area_um2 >= best.area_um2


def test_stack_out_of_reach_is_refused():
    table = SquareLaw()
    with pytest.raises(LuabiasError, match="no nmos stack of up to 2 devices"):
        amplifier.smallest_stack(table, "nmos", 10.0, 1e-6, 1.0, 1e6, table.lengths_um, 2, 10.0)


def test_pair_area_from_the_single_device_coefficient():
    # sqrt(2) 4.5 mV um over sqrt(162 um2) is 0.5 mV
    assert amplifier.pair_area(4.5, 0.5) == pytest.approx(162.0)


# gate ratings

class Spec(dict):
    path = Path("spec.toml")


def rated_spec(**lengths):
    values = {"amplifier.out_n_l_um": 0.6, "amplifier.out_p_l_um": 0.5, "amplifier.start_l_um": 0.6,
              "amplifier.pull_l_um": 10.0, "reset.l_um": 0.6}
    values.update({key.replace("__", "."): value for key, value in lengths.items()})
    return Spec(values)


def test_rated_lengths_pass():
    amplifier.check_ratings(rated_spec())


@pytest.mark.parametrize("key, length", [
    ("amplifier__out_n_l_um", 0.59), ("amplifier__out_p_l_um", 0.49), ("amplifier__start_l_um", 0.59),
    ("amplifier__pull_l_um", 0.49), ("reset__l_um", 0.59),
])
def test_length_just_below_the_rating_is_refused(key, length):
    with pytest.raises(LuabiasError, match=f"{key.replace('__', '.')} {length:g} um is below"):
        amplifier.check_ratings(rated_spec(**{key: length}))


# loop prediction against the two-pole solution

def test_loop_figures_of_two_poles():
    gm1, cm, gm_out, load = 10e-6, 10e-12, 1e-3, 100e-12
    crossover, margin, p2 = amplifier.loop_figures(gm1, 1.0, cm, gm_out, 1e-18, 1 / gm_out * (1 + 1e-9), load, 1e15)
    p2_expected = gm_out / load
    assert p2 == pytest.approx(p2_expected / (2 * math.pi), rel=1e-3)
    # |gm1/(w cm)| / sqrt(1 + (w/p2)^2) = 1
    omega = 2 * math.pi * crossover
    assert gm1 / (omega * cm) / math.hypot(1, omega / p2_expected) == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega / p2_expected)), abs=0.01)


def test_heavier_load_lowers_the_margin():
    arguments = (10e-6, 1.0, 10e-12, 1e-3, 0.5e-12, 5e3)
    light = amplifier.loop_figures(*arguments, 100e-12, 1e8)[1]
    heavy = amplifier.loop_figures(*arguments, 300e-12, 1e8)[1]
    assert heavy < light


# kit inputs

def test_mismatch_coefficients_of_the_kit():
    assert kits.mos_mismatch() == {"nmos": pytest.approx(7.0), "pmos": pytest.approx(4.5)}


def test_mismatch_of_another_kit_is_refused():
    with pytest.raises(LuabiasError, match="kit nokit is not supported"):
        kits.mos_mismatch("nokit")


def test_mismatch_library_without_the_parameter(tmp_path, monkeypatch):
    (tmp_path / kits.MISMATCH_LIBRARY).write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    monkeypatch.setattr(kits, "models", lambda kit=kits.KIT: tmp_path)
    with pytest.raises(LuabiasError, match="has no sg13g2_hv_pmos_delvto_mm"):
        kits.mos_mismatch()


def test_rppd_probe_against_the_sheet_resistance(tmp_path):
    # the kit gives rppd 250 Ohm per square (rppd_rspec); at 0.5 um that is about 500 Ohm per um
    figures = resistors.probe(TYPICAL, 0.5, tmp_path, kits.KIT)
    squares_per_um = 1 / 0.5
    assert figures["sheet_ohm_per_um"] / squares_per_um == pytest.approx(kits.tech_value("rppd_rspec"), rel=0.05)
    assert 0 < figures["head_ohm"] < 500


# sizing against the ac bench

def sizes():
    path = BUILD / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return json.loads(path.read_text())["amplifier"]


def test_predicted_loop_against_the_ac_bench(tmp_path):
    predicted = sizes()["loop"]
    results = simulate("ota_loop", corners="tt", netlists=str(BUILD / "netlist"), build=str(tmp_path))
    figures = results["tt"][0]
    misses = []
    for load, expected in predicted.items():
        ugb = figures[f"ugb{load}_khz"]
        margin = figures[f"pm{load}_deg"]
        print(f"{load}: ugb {expected['ugb_khz']:.1f} predicted, {ugb:.1f} simulated; "
              f"margin {expected['pm_deg']:.1f} predicted, {margin:.1f} simulated")
        if abs(ugb / expected["ugb_khz"] - 1) > 0.1:
            misses.append(f"{load} ugb")
        if abs(margin - expected["pm_deg"]) > 8:
            misses.append(f"{load} margin")
    assert not misses
