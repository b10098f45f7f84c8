import json
import os
import re
import threading
import time
from pathlib import Path

import pytest

from luabias import cli, gmid, kit, ngspice
from luabias import size as size_module
from luabias.errors import LuabiasError
from luabias.netlist import BRANCH_UNITS
from luabias.size import size, table
from luabias.sizing import capacitors, demux, switches
from luabias.sizing.probes import Bench, Probe
from luabias.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "bias_dac.toml"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
TABLE_CASE = ROOT / "tests" / "cases" / "size_table.json"

# cmim_core in the kit's capacitors_mod.lib: CJ = cap_carea (1.5 fF/um2 at cap_typ, 0.9x at bcs, 1.1x at wcs),
# CJSW = 40 aF/um, TC1 = 3.6e-6, TC2 = 2e-9, TNOM = 27
AREA_FF = {"typ": 1.5, "bcs": 1.35, "wcs": 1.65}
PERIMETER_FF = 0.04


def mim_ff(w_um, l_um, cap, temp):
    delta = temp - 27
    return (AREA_FF[cap] * w_um * l_um + PERIMETER_FF * 2 * (w_um + l_um)) * (1 + 3.6e-6 * delta + 2e-9 * delta**2)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("size") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return size("spec/bias_dac.toml", build=str(build)), build


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in kit.load_corners(LIMITS)}


@pytest.fixture(scope="module")
def probed(corners, tmp_path_factory):
    probe = Probe((("plan", 2.6, 2.6), ("oblong", 10.0, 40.0)), 0.6, 1.2, 0.6, 0.40, 0.65)
    bench = Bench(list(corners.values()), tmp_path_factory.mktemp("probe"), kit.KIT)
    return bench.measure(probe)


# full run


def test_files_written(sized):
    sizes, build = sized
    written = json.loads((build / "sizes.json").read_text())
    assert written == sizes
    assert written["generator"] == "luabias size spec/bias_dac.toml"
    example = {"generator", "kit", "array", "cu", "switch_top", "switch_driven"}
    assert example <= set(written)
    assert written["array"] == {"rows": 3, "columns": 5, "dummies": 20, "units": 15}
    assert [entry["units"] for entry in written["switch_driven"]] == [len(BRANCH_UNITS[b]) for b in range(4)]

    netlist = (build / "netlist" / "cdac.spice").read_text()
    assert "written by luabias size spec/bias_dac.toml" in netlist
    assert netlist.count(" cap_cmim ") == 35
    assert netlist.count(" sg13_hv_nmos ") == 2 * 15 + 2 * 15
    assert not list(build.rglob(".*.tmp"))


def test_steps(sized):
    sizes, _ = sized
    for corner, step in sizes["step_uv"].items():
        assert 60 <= step <= 90
        recomputed = sizes["cu"]["c_ff"][corner] * 1e-15 * sizes["vstep_v"] / (sizes["cf"]["c_pf"][corner] * 1e-12)
        assert step == pytest.approx(recomputed * 1e6, rel=1e-4)
    assert sizes["step_uv"]["tt"] == pytest.approx(75.0, rel=5e-3)
    assert sizes["vref_v"] - sizes["vcm_v"] == pytest.approx(sizes["vstep_v"])


def test_unit_against_model_parameters(sized, corners):
    cu = sized[0]["cu"]
    assert cu["mismatch_pct"] <= 0.4
    for name, corner in corners.items():
        assert cu["c_ff"][name] == pytest.approx(mim_ff(cu["w_um"], cu["l_um"], corner.cap, corner.temp), rel=1e-3)


def test_feedback_plates(sized, corners):
    cf = sized[0]["cf"]
    assert cf["w_um"] * cf["l_um"] <= 5600
    for name, corner in corners.items():
        plate = mim_ff(cf["w_um"], cf["l_um"], corner.cap, corner.temp) / 1000
        assert cf["plate_c_pf"][name] == pytest.approx(plate, rel=1e-3)
        assert cf["plate_c_pf"][name] <= 8.0
        assert cf["c_pf"][name] == pytest.approx(cf["plates"] * cf["plate_c_pf"][name], rel=1e-5)


def test_switch_settling(sized):
    sizes, _ = sized
    assert sizes["switch_top"]["w_um"] >= 0.6
    assert sizes["settling"]["worst_margin"] >= 1
    assert sizes["settling"]["worst_margin"] == min(sizes["settling"]["margin"].values())


def test_corner_step_outside_window(tmp_path, monkeypatch, capsys):
    text = SPEC.read_text().replace("min_uv = 60.0\nmax_uv = 90.0", "min_uv = 74.9\nmax_uv = 75.1")
    text = re.sub(r"^corners = .*$", f'corners = "{LIMITS.as_posix()}"', text, count=1, flags=re.M)
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", str(spec), "--build", str(tmp_path / "build")]) == 1
    assert "Cu step outside 74.9 to 75.1 uV at" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# printed table

TABLE_LIMITS = {
    "vdd_v": 3.3,
    "mismatch_pct": 0.4,
    "plate_um2": 5600.0,
    "plate_pf": 8.0,
    "min_width_um": 0.6,
    "max_width_um": 10.0,
    "min_step_uv": 60.0,
    "max_step_uv": 90.0,
    "min_margin": 1.0,
    "pair_sigma_mv": 0.5,
    "load_sigma_mv": 0.5,
}


@pytest.mark.parametrize("step, verdict", [(90.0, "ok"), (90.01, "fails"), (60.0, "ok"), (59.99, "fails")])
def test_table_step_verdict(step, verdict):
    sizes = json.loads(TABLE_CASE.read_text())
    sizes["step_uv"]["ss_hot"] = step
    rows = {words[0]: words for words in map(str.split, table(sizes, TABLE_LIMITS).splitlines()) if words}
    assert rows["fF"] == ["fF", "pF", "uV", "Ohm", "Ohm", "fC", "fC", "fC"]
    assert rows["limit"] == ["limit", "60", "to", "90"]
    assert rows["tt"][3:5] == ["75.00", "ok"]
    assert rows["ss_hot"][3:5] == [f"{step:.2f}", verdict]


def test_table_limits_beside_figures():
    sizes = json.loads(TABLE_CASE.read_text())
    sizes["amplifier"]["offset_sigma_mv"]["load"] = 0.51
    text = table(sizes, TABLE_LIMITS)
    assert "mismatch sigma 0.400 % (at most 0.4 %, ok)" in text
    assert "7.170 pF each at ss_hot (at most 8 pF, ok)" in text
    assert "W/L 0.6/0.6 um (W 0.6 to 10 um, ok)" in text
    assert "worst margin 976 at ss_hot (at least 1, ok)" in text
    assert "VREF 0.65 V (at most VDD 3.3 V, ok)" in text
    assert "pair 0.46 (at most 0.5, ok), load 0.51 (at most 0.5, fails), floating 0.26" in text


# ngspice figures against the model and a direct operating point


def test_plan_unit_reads_kit_value(probed, corners):
    assert probed["tt"]["c_plan"] == pytest.approx(10.556e-15, rel=1e-4)
    for name, corner in corners.items():
        assert probed[name]["c_oblong"] * 1e15 == pytest.approx(mim_ff(10, 40, corner.cap, corner.temp), rel=1e-3)


def test_on_resistance_against_operating_point(probed, corners, tmp_path):
    corner = corners["tt"]
    deck = "\n".join(
        [
            "* switch operating point",
            *corner.deck_lines(kinds=("mos",)),
            f"Vg g 0 {corner.vdd}",
            "Vs s 0 0.40",
            "Vd d 0 0.40",
            "XM1 d g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1",
            ".control",
            "op",
            "let ron = 1 / @n.xm1.nsg13_hv_nmos[gds]",
            "let cox = @n.xm1.nsg13_hv_nmos[lp_cox]",
            "let overdrive = @n.xm1.nsg13_hv_nmos[vgs] - @n.xm1.nsg13_hv_nmos[vth]",
            "print ron cox overdrive",
            ".endc",
            ".end",
            "",
        ]
    )
    point = ngspice.run(deck, tmp_path, ["ron", "cox", "overdrive"])
    assert probed["tt"]["ron_top"] == pytest.approx(point["ron"], rel=0.02)

    # channel charge near Cox (VGS - VT), total charge less the overlap charge
    overlap = 0.5 * (probed["tt"]["overlap_on_top"] + probed["tt"]["overlap_off_top"]) * corner.vdd
    channel = probed["tt"]["charge_top"] - overlap
    assert channel == pytest.approx(point["cox"] * point["overdrive"], rel=0.25)


def test_wider_switch_conducts_better(probed):
    for values in probed.values():
        assert values["ron_driven_vcm"] < values["ron_top"] / 1.5
        assert values["ron_driven_vref"] > values["ron_driven_vcm"]


# limits the sizing enforces


def test_plate_limit():
    assert capacitors.check_plate(5600, 1, 5600) == 5600
    assert capacitors.check_plate(70, 80, 5600) == 5600
    with pytest.raises(LuabiasError, match="5601 um2, over the 5600 um2"):
        capacitors.check_plate(5601, 1, 5600)
    with pytest.raises(LuabiasError, match="over the 5600 um2"):
        capacitors.check_plate(74.84, 74.84, 5600)


def test_feedback_plate_count():
    area, perimeter = 1.5e-15, 4e-17
    largest = capacitors.square_value(capacitors.grid_down(74.83), area, perimeter)
    assert capacitors.feedback_plates(16.0e-12, area, perimeter, 8e-12, 5600)[0] == 2
    assert capacitors.feedback_plates(16.1e-12, area, perimeter, 8e-12, 5600)[0] == 3
    count, side = capacitors.feedback_plates(2 * largest, area, perimeter, 9e-12, 5600)
    assert count == 2 and side * side <= 5600
    count, side = capacitors.feedback_plates(2 * largest * 1.001, area, perimeter, 9e-12, 5600)
    assert count == 3 and side * side <= 5600


def test_densities():
    area, perimeter = 1.5e-15, 4e-17

    def shape(w, l):
        return (w, l, area * w * l + perimeter * 2 * (w + l))

    assert capacitors.densities(shape(2.5, 2.5), shape(74.8, 74.8)) == pytest.approx((area, perimeter))
    with pytest.raises(LuabiasError, match="cannot separate"):
        capacitors.densities(shape(3, 3), shape(3, 3))


def test_unit_side():
    assert capacitors.unit_side(0.4, 1.14) == 2.5
    assert capacitors.unit_side(0.399, 1.14) == 2.51
    assert capacitors.unit_side(5.0, 1.14) == 1.14


def test_step_window():
    capacitors.check_steps({"tt": 75.0, "ss_hot": 60.0, "ff_cold": 90.0}, 60, 90)
    with pytest.raises(LuabiasError, match="at ff_cold 90.01 uV"):
        capacitors.check_steps({"tt": 75.0, "ff_cold": 90.01}, 60, 90)
    with pytest.raises(LuabiasError, match="at ss_hot 59.99 uV$"):
        capacitors.check_steps({"ss_hot": 59.99, "tt": 75.0}, 60, 90)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest(order):
    values = dict(list({"a": 70.0, "b": 80.0}.items())[::order])
    assert capacitors.least(values) == ("a", 70.0)
    assert capacitors.greatest(values) == ("b", 80.0)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_width(order):
    def both(pairs):
        return dict(list(pairs.items())[::order])

    assert switches.width(both({"a": 1.0, "b": 3.0}), 0.6, 0.6, 10) == 0.6
    assert switches.width(both({"a": 0.99, "b": 3.0}), 0.6, 0.6, 10) == 0.61
    assert switches.width(both({"a": 2.0, "b": 0.5}), 0.6, 0.6, 10) == 1.2
    assert switches.width(both({"a": 0.06, "b": 1.0}), 0.6, 0.6, 10) == 10
    with pytest.raises(LuabiasError, match="over the kit's 10 um"):
        switches.width(both({"a": 0.0599, "b": 1.0}), 0.6, 0.6, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_margin(order):
    switches.check_margins(dict(list({"a": 1.0, "b": 5.0}.items())[::order]))
    with pytest.raises(LuabiasError, match="margin below 1 at a 0.999$"):
        switches.check_margins(dict(list({"a": 0.999, "b": 5.0}.items())[::order]))


def test_margin_arithmetic():
    taus = switches.time_constants({"tt": 6e3}, {"tt": 4e3}, {"tt": 10e-15})
    assert taus["tt"] == pytest.approx(100e-12)
    window = switches.settle_window(62.5e3, 0.25)
    assert window == pytest.approx(2e-6)
    margin = switches.margins(taus, window, 1e-6)["tt"]
    assert margin == pytest.approx(2e-6 / (13.8155 * 100e-12), rel=1e-4)


def test_unit_charge_in_sizes(sized):
    sizes, _ = sized
    for corner, charge in sizes["unit_charge_fc"].items():
        assert charge == pytest.approx(sizes["cu"]["c_ff"][corner] * sizes["vstep_v"], rel=1e-5)
    assert "residual" not in sizes


# bench parameters and netlists written again

def test_bench_parameters_written(sized):
    sizes, build = sized
    text = (build / "netlist" / "params.spice").read_text()
    assert "written by luabias size spec/bias_dac.toml" in text
    assert ".param vcm_level=0.4\n" in text and ".param vref_level=0.65\n" in text
    assert ".param clock_period=16u\n" in text and ".param bus_load=150p\n" in text
    assert f".param dac_step={sizes['step_uv'][sizes['typical_corner']]:g}u\n" in text


def test_changed_inputs_reach_the_parameters():
    bench = {"vcm_v": 0.3, "vref_v": 0.55, "period_us": 20.0, "load_pf": 100.0, "step_uv": 60.5}
    text = size_module.bench_parameters({"bench": bench}, "test")
    assert ".param vcm_level=0.3\n" in text and ".param vref_level=0.55\n" in text
    assert ".param clock_period=20u\n" in text and ".param bus_load=100p\n" in text
    assert ".param dac_step=60.5u\n" in text


def test_netlists_written_again_without_sizing(sized, tmp_path):
    sizes, build = sized
    copy = tmp_path / "build"
    copy.mkdir()
    (copy / "sizes.json").write_text((build / "sizes.json").read_text())
    os.utime(copy / "sizes.json", (1e9, 1e9))
    size_module.rewrite(copy)
    for name in ("cdac", "integrator", "clockgen", "params"):
        assert (copy / "netlist" / f"{name}.spice").read_text() == (build / "netlist" / f"{name}.spice").read_text()
    assert (copy / "sizes.json").stat().st_mtime == 1e9


@pytest.mark.parametrize(
    "text, message",
    [(None, "no .*sizes.json; run luabias size first"), ("{garbled", "cannot read"), ("{}", "does not name"),
     ('{"generator": "x"}', "has no '\\w+'; run luabias size again")],
)
def test_rewrite_refuses_bad_sizes(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sizes.json").write_text(text)
    with pytest.raises(LuabiasError, match=message):
        size_module.rewrite(tmp_path)
    assert not (tmp_path / "netlist").exists()


def test_bench_parameters_read_back(tmp_path):
    path = tmp_path / "params.spice"
    bench = {"vcm_v": 0.3, "vref_v": 0.55, "period_us": 20.0, "load_pf": 100.0, "step_uv": 60.5}
    path.write_text(size_module.bench_parameters({"bench": bench}, "test"))
    given = size_module.read_bench_parameters(path)
    assert given == pytest.approx({"vcm_level": 0.3, "vref_level": 0.55, "clock_period": 20e-6, "bus_load": 100e-12,
                                   "dac_step": 60.5e-6})
    with pytest.raises(LuabiasError, match="no .*nothere.spice; run luabias size first"):
        size_module.read_bench_parameters(tmp_path / "nothere.spice")


# progress and jobs

@pytest.mark.parametrize("jobs", ["0", "-3", "abc", "2.5"])
def test_jobs_refused_before_sizing(tmp_path, monkeypatch, capsys, jobs):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizes.json").write_text("{}\n")
    assert cli.main(["size", "spec/bias_dac.toml", "--build", str(build), "--jobs", jobs]) == 1
    captured = capsys.readouterr()
    assert captured.err.strip() == f"luabias size: --jobs must be a whole number of at least 1, not {jobs}"
    assert captured.out == ""
    assert [path.name for path in build.iterdir()] == ["sizes.json"] and (build / "sizes.json").read_text() == "{}\n"


def without_times(text):
    return [re.sub(r" in [0-9.]+ s$", "", line) for line in text.splitlines()]


def test_probe_corners_one_at_a_time(corners, tmp_path, capsys):
    bench = Bench([corners["tt"], corners["ff_cold"]], tmp_path, kit.KIT, jobs=1)
    probe = Probe((("cu", 5.0, 5.0),), 0.6, 0.6, 0.6, 0.40, 0.65)
    bench.measure(probe)
    bench.measure(probe)
    assert without_times(capsys.readouterr().err) == [
        "capacitor and switch probe 1 at tt (corner 1 of 2): started",
        "capacitor and switch probe 1 at tt (corner 1 of 2): done",
        "capacitor and switch probe 1 at ff_cold (corner 2 of 2): started",
        "capacitor and switch probe 1 at ff_cold (corner 2 of 2): done",
    ]


class Overlap:
    """Counts how many calls run at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0

    def __call__(self, result):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.2)
        with self.lock:
            self.running -= 1
        return result


@pytest.mark.parametrize("jobs, most", [(1, 1), (2, 2)])
def test_demux_probe_jobs(corners, tmp_path, monkeypatch, capsys, jobs, most):
    overlap = Overlap()
    monkeypatch.setattr(demux.Probe, "corner", lambda self, corner, *rest: overlap(corner.name))
    probe = demux.Probe(list(corners.values()), tmp_path, kit.KIT, jobs)
    assert probe.measure(None, None, None, None, None) == {name: name for name in corners}
    assert overlap.most == most
    lines = without_times(capsys.readouterr().err)
    assert sorted(lines) == sorted(
        f"demux8 probe 1 at {name} (corner {index} of 3): {state}"
        for index, name in enumerate(corners, start=1) for state in ("started", "done")
    )


@pytest.mark.parametrize("jobs, most", [(1, 1), (2, 2)])
def test_gmid_sweeps_jobs(corners, tmp_path, monkeypatch, capsys, jobs, most):
    overlap = Overlap()
    monkeypatch.setattr(gmid, "sweep", lambda device, corner, grid, folder, kit: overlap((device, corner.name)))
    monkeypatch.setattr(gmid, "save", lambda table, path, key: None)
    chosen = [corners["tt"], corners["ss_hot"]]
    found = gmid.tables(chosen, gmid.Grid.from_spec(load(SPEC)), build=tmp_path, workers=jobs)
    assert found == {(device, name): (device, name) for name in ("tt", "ss_hot") for device in gmid.DEVICES}
    assert overlap.most == most
    lines = without_times(capsys.readouterr().err)
    assert lines[0] == f"gm/ID tables: 4 to sweep, 0 read from the cache in {tmp_path / 'gmid'}"
    assert sorted(lines[1:]) == sorted(
        f"gm/ID sweep {index} of 4, {device} at {name}: {state}"
        for index, (name, device) in enumerate(((n, d) for n in ("tt", "ss_hot") for d in gmid.DEVICES), start=1)
        for state in ("started", "done")
    )
    if jobs == 1:
        assert lines[1:3] == ["gm/ID sweep 1 of 4, nmos at tt: started", "gm/ID sweep 1 of 4, nmos at tt: done"]
