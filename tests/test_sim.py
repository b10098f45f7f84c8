import json
import os
import re
import stat
import time
from pathlib import Path

import pytest

from luabias import cli, progress, sim
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = CASES / "sim_benches"
NETLISTS = CASES / "sim_netlist"
LIMITS_CASES = CASES / "sim_limits"
LIMITS = LIMITS_CASES / "sim_pair.limits.toml"
PARAMS_LIMITS = LIMITS_CASES / "sim_params.limits.toml"
FIGURES = ["mismatch_pct", "r_kohm", "i_vt", "c_ff"]


def options(build, **changes):
    chosen = dict(limits=LIMITS, benches=BENCHES, netlists=NETLISTS, build=build, corners="tt")
    chosen.update(changes)
    return chosen


def arguments(build, bench="sim_pair", *extra):
    return [
        "sim", bench, "--limits", str(LIMITS), "--benches", str(BENCHES), "--netlists", str(NETLISTS),
        "--build", str(build), *extra,
    ]


def results(build, bench="sim_pair"):
    return json.loads((build / "sim" / bench / "results.json").read_text())


def samples(build, seed, count=3):
    sim.simulate("sim_pair", **options(build, mc=count, seed=seed))
    return results(build)["corners"]["tt"]["samples"]


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{folder}:/usr/bin:/bin"}


# runs of the real kit

def test_nominal_two_corners(tmp_path, capsys):
    assert cli.main(arguments(tmp_path, "sim_pair", "--corners", "tt,ff_cold")) == 0
    printed = capsys.readouterr().out
    header = next(line for line in printed.splitlines() if line.startswith("figure"))
    assert header.split() == ["figure", "unit", "tt", "ff_cold", "limit"]
    assert "c_ff" in printed and "results.json" in printed

    report = results(tmp_path)
    assert report["bench"] == "sim_pair" and report["mc"] == 0 and report["seed"] == sim.DEFAULT_SEED
    assert list(report["corners"]) == ["tt", "ff_cold"]
    for corner in report["corners"].values():
        assert len(corner["samples"]) == 1
        assert list(corner["samples"][0]) == FIGURES
        assert corner["samples"][0]["mismatch_pct"] == 0
    tt, ff = (report["corners"][name]["samples"][0] for name in ("tt", "ff_cold"))
    assert ff["r_kohm"] < tt["r_kohm"] and ff["c_ff"] < tt["c_ff"]

    deck = (tmp_path / "sim" / "sim_pair" / "ff_cold" / "run.sp").read_text()
    assert ".lib cornerMOShv.lib mos_ff\n" in deck and ".temp -40\n" in deck and "mc_source" not in deck
    assert deck.count(".include ") == 2


def test_included_file_is_read_in(tmp_path):
    sim.simulate("sim_include", **options(tmp_path))
    assert results(tmp_path, "sim_include")["corners"]["tt"]["samples"][0]["gate_v"] == pytest.approx(1.25)
    deck = (tmp_path / "sim" / "sim_include" / "tt" / "run.sp").read_text()
    assert ".param gate_level=1.25" in deck and "sim_gate.inc" not in deck


def test_same_seed_same_samples(tmp_path):
    first = samples(tmp_path / "first", 11)
    again = samples(tmp_path / "again", 11)
    other = samples(tmp_path / "other", 12)
    assert first == again
    for name in FIGURES:
        assert len({sample[name] for sample in first}) == 3
        assert [sample[name] for sample in first] != [sample[name] for sample in other]

    deck = (tmp_path / "first" / "sim" / "sim_pair" / "tt" / "run.sp").read_text()
    assert "mos_tt_mismatch" in deck and "cap_typ_mismatch" in deck and "res_typ_mismatch" in deck
    assert deck.count("mc_source") == 3 and "setseed 11" in deck


def test_reset_runs_without_mismatch(tmp_path):
    assert list(sim.simulate("sim_reset", **options(tmp_path))["tt"][0]) == FIGURES


def test_mismatch_summary(tmp_path, capsys):
    sim.simulate("sim_pair", **options(tmp_path, mc=3, corners="tt,ss"))
    assert "sigma" in capsys.readouterr().out
    report = results(tmp_path)
    assert list(report["corners"]) == ["tt", "ss_hot"]
    summary = report["corners"]["ss_hot"]["summary"]["c_ff"]
    values = [sample["c_ff"] for sample in report["corners"]["ss_hot"]["samples"]]
    assert summary["min"] == min(values) and summary["max"] == max(values) and summary["sigma"] > 0


def test_garbled_deck(tmp_path):
    with pytest.raises(LuabiasError, match="corner tt: ngspice reported: .*rbad r.*not a valid resistor"):
        sim.simulate("sim_garbled", **options(tmp_path))
    assert not (tmp_path / "sim" / "sim_garbled" / "results.json").exists()


def test_failed_measure(tmp_path):
    stale = tmp_path / "sim" / "sim_measure" / "results.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    with pytest.raises(LuabiasError, match="corner tt: ngspice reported: Error: measure +f_never.*no results written"):
        sim.simulate("sim_measure", **options(tmp_path))
    assert not (tmp_path / "sim" / "sim_measure" / "results.json").exists()


def test_failed_measure_names_its_sample(tmp_path):
    sim.simulate("sim_late", **options(tmp_path, mc=3))
    with pytest.raises(LuabiasError, match="corner tt, sample 4 of 5: .*f_never"):
        sim.simulate("sim_late", **options(tmp_path, mc=5))
    assert not (tmp_path / "sim" / "sim_late" / "results.json").exists()


@pytest.mark.parametrize("corners, odd", [("tt,ff_cold", "ff_cold"), ("ff_cold,tt", "tt")])
def test_corners_print_other_figures(tmp_path, corners, odd):
    with pytest.raises(LuabiasError, match=f"corner {odd} printed .*, unlike corner"):
        sim.simulate("sim_spread", **options(tmp_path, corners=corners))
    assert not (tmp_path / "sim" / "sim_spread" / "results.json").exists()


# refused before a run

def test_missing_ngspice(tmp_path):
    with pytest.raises(LuabiasError, match="ngspice is not on PATH"):
        sim.simulate("sim_pair", base_environment={"PATH": str(tmp_path / "empty")}, **options(tmp_path / "build"))
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize(
    "bench, extra, message",
    [
        ("sim_pair", ["--corners", "tt,nocorner"], "unknown corner nocorner"),
        ("sim_pair", ["--corners", "tt,tt"], "corner tt is given twice"),
        ("sim_pair", ["--corners", "tt,"], "empty name"),
        ("sim_nothere", [], "no bench .*sim_nothere.sp; .*sim_benches has sim_garbled, sim_include, .*, sim_pair, "),
        ("../sim_pair", [], "not a plain name"),
        ("sim_pair", ["--mc", "-1"], "--mc must be"),
        ("sim_pair", ["--mc", str(sim.MAX_SAMPLES + 1)], "--mc must be"),
        ("sim_pair", ["--mc", "two"], "--mc must be a whole number from 0 to 1000, not two"),
        ("sim_pair", ["--mc", "1.5"], "--mc must be"),
        ("sim_pair", ["--seed", "0"], "--seed must be"),
        ("sim_pair", ["--seed", "abc"], "--seed must be a whole number from 1 to 2147483647, not abc"),
        ("sim_pair", ["--jobs", "0"], "--jobs must be a whole number of at least 1, not 0"),
        ("sim_pair", ["--jobs", "-2"], "--jobs must be a whole number of at least 1, not -2"),
        ("sim_pair", ["--jobs", "abc"], "--jobs must be a whole number of at least 1, not abc"),
        ("sim_other", [], "bench sim_other tests cell sim_passive, which .*sim_pair.limits.toml does not cover "
         r"\(it covers sim_missing, sim_pair\)"),
        ("sim_lib", [], r"sim_lib.sp:2: .lib is not allowed"),
        ("sim_orphan", [], "instantiates sim_missing, .*run luabias size first"),
        ("sim_reset", ["--mc", "2"], "'reset' parses the circuit again"),
        ("sim_pair", ["--limits", str(CASES / "nothere.toml")], "nothere.toml: no such file"),
        ("sim_include_missing", [], r"sim_include_missing.sp:2: no file .*sim_nothere.inc"),
        ("sim_include_self", [], r"sim_include_self.sp:2: sim_include_self.sp includes itself"),
        ("sim_include_models", [], r"sim_include_models.sp:2: .*cornerMOShv.lib is a model file"),
        ("sim_include_control", [], r"sim_control.inc: '.control' is not allowed in an included file"),
    ],
)
def test_refused_before_anything_is_written(tmp_path, capsys, bench, extra, message):
    kept = tmp_path / "sim" / bench.split("/")[-1]
    (kept / "tt").mkdir(parents=True)
    (kept / "tt" / "run.log").write_text("earlier run\n")
    (kept / "results.json").write_text("{}\n")

    assert cli.main(arguments(tmp_path, bench, *extra)) == 1
    error = capsys.readouterr().err
    assert error.startswith("luabias sim: ") and len(error.strip().splitlines()) == 1
    assert re.search(message, error)
    assert (kept / "tt" / "run.log").read_text() == "earlier run\n"
    assert (kept / "results.json").read_text() == "{}\n"


def test_time_out(tmp_path):
    environment = fake_ngspice(tmp_path, "exec sleep 30")
    with pytest.raises(LuabiasError, match="corner tt: ngspice did not finish within 1 s"):
        sim.simulate("sim_pair", timeout=1, base_environment=environment, **options(tmp_path / "build"))


def test_exit_status(tmp_path):
    environment = fake_ngspice(tmp_path, 'echo "luabias_sample = 1" > run.log; exit 3')
    with pytest.raises(LuabiasError, match="corner tt: ngspice failed with exit status 3"):
        sim.simulate("sim_pair", base_environment=environment, **options(tmp_path / "build"))


# corners and decks

def test_corner_by_process_and_params(tmp_path):
    checked = sim.plan("sim_pair", **options(tmp_path, limits=PARAMS_LIMITS, corners="typ_b,typ_a"))
    assert [corner.name for corner in checked.corners] == ["typ_b", "typ_a"]
    deck = sim.compose(checked, checked.corners[1])
    assert ".param vdd=3.3\n.param vbias=1.1\n.param cload=150p\n.temp 27\n" in deck
    assert ".param vbias" not in sim.compose(checked, checked.corners[0])

    with pytest.raises(LuabiasError, match="process tt names 2 corners"):
        sim.plan("sim_pair", **options(tmp_path, limits=PARAMS_LIMITS, corners="tt"))
    assert [corner.name for corner in sim.plan("sim_pair", **options(tmp_path, corners="ff")).corners] == ["ff_cold"]
    assert not tmp_path.joinpath("sim").exists()


def test_mismatch_deck(tmp_path):
    checked = sim.plan("sim_pair", **options(tmp_path, mc=3, seed=5))
    lines = sim.compose(checked, checked.corners[0]).splitlines()
    control = lines[lines.index(".control"):]
    assert control[:3] == [".control", "setseed 5", "mc_source"]
    assert [line for line in control if line.startswith("echo")] == [f"echo luabias_sample = {n}" for n in (1, 2, 3)]
    assert control.count("print c_ff") == 3 and control.count("destroy all") == 2
    assert lines[-2:] == [".endc", ".end"]


# reading the log

def log(*samples, tail="Note: Simulation executed from .control section"):
    lines = []
    for number, text in enumerate(samples, start=1):
        lines += ["Circuit: * bench of the error amplifier", *text.splitlines(), f"luabias_sample = {number}"]
    return "\n".join(lines + [tail]) + "\n"


TITLE = "* Bench of the error amplifier"


def test_samples_are_split_at_markers():
    text = log("a = 1\nb = 2 at= 3e-6", "b = 4\na = 3")
    assert sim.read_samples(0, text, "", 2, TITLE) == [{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}]


@pytest.mark.parametrize(
    "text, count, sample, message",
    [
        (log("a = 1", "b = 2"), 2, 2, "no figure a, which sample 1 printed"),
        (log("a = 1", "a = 2\nb = 3"), 2, 2, "figure b, which sample 1 did not print"),
        (log("a = 1", "Warning: singular matrix: check node t\na = 2"), 2, 2, "singular matrix"),
        (log("a = 1\n meas tran t1 when v(x)=5 failed!"), 1, 1, "failed!"),
        (log("a = 1", "a = 2"), 3, None, "finished 2 of 3 samples"),
        (log("a = 1x"), 1, 1, "a = 1x is not a number"),
        (log("a = nan"), 1, 1, "not finite"),
        (log("a = 1, 2"), 1, 1, "cannot read the line"),
        (log("a = 1\nid_0.9_ua = 6.7"), 1, 1, "cannot read the line 'id_0.9_ua = 6.7'"),
        (log("v(out) = 1"), 1, 1, "no figure"),
        (log("a = 1", tail="late = 2"), 1, None, "after the last sample"),
    ],
)
def test_bad_logs(text, count, sample, message):
    with pytest.raises(sim.SampleError, match=message) as caught:
        sim.read_samples(0, text, "", count, TITLE)
    assert caught.value.sample == sample


def test_figure_printed_in_a_loop():
    text = log("a = 2 from= 0 to= 1\nb = 1\na = 4 from= 1 to= 2", "a = 6\nb = 3")
    results = sim.read_samples(0, text, "", 2, TITLE)
    assert results == [{"a": [2.0, 4.0], "b": 1.0}, {"a": 6.0, "b": 3.0}]
    assert sim.summarize(results)["a"] == {"mean": 4.0, "sigma": 2.0, "min": 2.0, "max": 6.0}
    assert sim.shown([4.0, 2.0]) == "2 to 4 (2 values)"


def test_console_trouble_and_exit_status():
    with pytest.raises(sim.SampleError, match="Error: cannot open"):
        sim.read_samples(0, log("a = 1"), "Error: cannot open run.log", 1, TITLE)
    with pytest.raises(sim.SampleError, match="exit status 1") as caught:
        sim.read_samples(1, log("a = 1"), "", 2, TITLE)
    assert caught.value.sample == 2


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_summary(values):
    summary = sim.summarize([{"x": value} for value in values])["x"]
    assert summary == {"mean": 2.0, "sigma": 1.0, "min": 1.0, "max": 3.0}
    assert sim.summarize([{"x": 4.0}])["x"]["sigma"] is None


# figures with their units and limits

def line_of(printed, name):
    return next(line for line in printed.splitlines() if line.split()[:1] == [name])


def test_limits_beside_figures(tmp_path, capsys):
    assert cli.main(arguments(tmp_path, "sim_pair", "--corners", "tt")) == 0
    printed = capsys.readouterr().out
    assert "title    sim_pair: switch current mismatch, MIM unit and rppd resistance" in printed
    assert line_of(printed, "tt").split() == ["tt", "tt", "3.3", "V", "27", "C", "typ", "typ"]
    assert line_of(printed, "c_ff").endswith("min 15 fF (c_ff_low); max 25 fF (c_ff_high)")
    assert line_of(printed, "c_ff").split()[1] == "fF"
    assert line_of(printed, "mismatch_pct").endswith("min -0.5, max 0.5 % of I2 (mismatch)")
    assert line_of(printed, "r_kohm").endswith("max 2.5 kOhm (resistance, stretch, at vdd = 3.3)")
    assert line_of(printed, "i_vt").split()[1] == "unknown" and len(line_of(printed, "i_vt").split()) == 3
    assert "row leakage names sim_pair.leak_na, which the bench did not print" in printed
    assert "gate" not in printed
    assert printed.count(sim.VERDICT) == 1
    assert not re.search(r"\b(ok|fails?|pass(es)?)\b", printed.replace(sim.VERDICT, ""))

    report = results(tmp_path)
    assert report["title"] == "* sim_pair: switch current mismatch, MIM unit and rppd resistance"
    assert report["cell"] == "sim_pair" and report["verdict"] == sim.VERDICT
    assert report["condition_units"] == {"vdd": "V", "temp": "C"}
    figures = report["figures"]
    assert {name: figures[name]["unit"] for name in FIGURES} == {
        "mismatch_pct": "% of I2", "r_kohm": "kOhm", "i_vt": None, "c_ff": "fF"
    }
    assert figures["r_kohm"]["unit_from"] == "limits row" and figures["i_vt"]["unit_from"] is None
    assert [(row["name"], row["min"], row["max"]) for row in figures["c_ff"]["limits"]] == [
        ("c_ff_low", 15, None), ("c_ff_high", None, 25)
    ]
    assert figures["r_kohm"]["limits"][0]["at"] == {"vdd": 3.3} and figures["r_kohm"]["limits"][0]["stretch"]
    assert report["rows_not_printed"] == ["leakage"]


def test_mismatch_table_keeps_units_and_limits(tmp_path, capsys):
    sim.simulate("sim_pair", **options(tmp_path, mc=2))
    printed = capsys.readouterr().out
    assert next(line for line in printed.splitlines() if line.startswith("figure")).split() == [
        "figure", "unit", "corner", "mean", "sigma", "min", "max", "limit"
    ]
    assert "samples  2 mismatch samples a corner, seed 11" in printed
    assert line_of(printed, "c_ff").endswith("(c_ff_high)") and line_of(printed, "c_ff").split()[1:3] == ["fF", "tt"]


def test_bench_without_rows_says_so(tmp_path, capsys):
    sim.simulate("sim_pair", **options(tmp_path, limits=PARAMS_LIMITS, corners="typ_a"))
    printed = capsys.readouterr().out
    assert f"no row of {PARAMS_LIMITS} names a figure of bench sim_pair" in printed
    assert "limit" not in next(line for line in printed.splitlines() if line.startswith("figure"))
    assert line_of(printed, "typ_a").endswith("vbias=1.1 cload=150p")


@pytest.mark.parametrize(
    "name, unit",
    [
        ("pedestal_uv", "uV"), ("offset_mv", "mV"), ("range_v", "V"), ("gap_ns", "ns"), ("settle_100p_us", "us"),
        ("idd_ua", "uA"), ("c_ff", "fF"), ("load_pf", "pF"), ("gain_mid_db", "dB"), ("pm150p_deg", "deg"),
        ("ugb_khz", "kHz"), ("pole_mhz", "MHz"), ("r_kohm", "kOhm"), ("noise_uvrms", "uVrms"),
        ("droop_uv_per_s", "uV/s"), ("area_um2", "um2"), ("mismatch_pct", "%"),
        ("deviation_steps", "steps"), ("refresh_s_per_v", "s/V"), ("held_after_v", "V"),
        ("ratio_min", None), ("i_vt", None), ("uv", None),
    ],
)
def test_unit_from_name(name, unit):
    assert sim.figure_unit(name, ()) == (unit, "figure name" if unit else None)


def row(**given):
    fields = dict(name="r", bench="b", figure="x_uv", low=None, high=None, unit="uV", cell="c", stretch=False,
                  at={}, samples=None, statistic=None)
    return sim.Row(**{**fields, **given})


@pytest.mark.parametrize(
    "given, shown",
    [
        (dict(low=2.5), "min 2.5 uV (r)"),
        (dict(high=100), "max 100 uV (r)"),
        (dict(low=0.97, high=1.03, unit="step_down / step_up"), "min 0.97, max 1.03 step_down / step_up (r)"),
        (dict(high=1e-6, unit=None), "max 1e-06 (r)"),
        (dict(stretch=True), "no limit (r, stretch)"),
        (dict(high=1, samples=40, statistic="sigma"), "max 1 uV (r, sigma of 40 samples)"),
        (dict(low=0.9, samples=40, at={"vdd": 3.3}), "min 0.9 uV (r, at vdd = 3.3, 40 samples)"),
    ],
)
def test_row_limit_as_written(given, shown):
    assert row(**given).limit() == shown


def test_unit_of_a_row_before_the_name():
    assert sim.figure_unit("x_uv", (row(unit="uV rms"),)) == ("uV rms", "limits row")
    assert sim.figure_unit("x_uv", (row(unit=None),)) == ("uV", "figure name")
    assert sim.figure_unit("y_uv", (row(unit="V"),)) == ("uV", "figure name")


@pytest.mark.parametrize(
    "entry, message",
    [
        ('figure = "c_ff"', r"\[\[spec\]\] bad: figure must be BENCH.NAME, not 'c_ff'"),
        ('figure = "sim_pair.c_ff"\nmax = "50"', r"\[\[spec\]\] bad: max must be a number, not '50'"),
        ('figure = "sim_pair.c_ff"\nmin = true', r"\[\[spec\]\] bad: min must be a number"),
        ('figure = "sim_pair.c_ff"\nunit = 3', r"\[\[spec\]\] bad: unit must be a string"),
        ('figure = "sim_pair.c_ff"\nat = 3.3', r"\[\[spec\]\] bad: at must be a table"),
    ],
)
def test_garbled_row(tmp_path, entry, message):
    limits = tmp_path / "bad.limits.toml"
    limits.write_text(LIMITS.read_text() + f'\n[[spec]]\nname = "bad"\ncell = "sim_pair"\n{entry}\n')
    with pytest.raises(LuabiasError, match=message):
        sim.plan("sim_pair", **options(tmp_path / "build", limits=limits))


# picking the limits file by the bench's cell

def test_limits_of_the_benchs_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    checked = sim.plan("pedestal", benches="benches", netlists=CASES / "ideal_demux8", build=tmp_path)
    assert checked.bench.cell == "demux8" and checked.limits == Path("signoff/demux8.limits.toml")
    assert [corner.name for corner in checked.corners] == ["tt", "ss_hot", "ff_cold"]
    assert [row.name for row in checked.rows] == ["pedestal"]
    assert "--limits signoff/demux8.limits.toml" in checked.command

    # ota has no row of the integrator's limits, and is covered through the [library] of signoff/integrator.toml
    ota = sim.read_bench("ota_gain", "benches")
    assert sim.pick_limits(ota) == Path("signoff/integrator.limits.toml")
    assert sim.pick_limits(sim.read_bench("sim_orphan", BENCHES), LIMITS_CASES) == LIMITS


def test_limits_file_of_another_cell_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    kept = tmp_path / "sim" / "pedestal" / "results.json"
    kept.parent.mkdir(parents=True)
    kept.write_text("{}\n")
    given = ["sim", "pedestal", "--limits", "signoff/integrator.limits.toml", "--corners", "tt",
             "--netlists", str(CASES / "ideal_demux8"), "--build", str(tmp_path)]
    assert cli.main(given) == 1
    error = capsys.readouterr().err
    assert error.startswith("luabias sim: bench pedestal tests cell demux8, which signoff/integrator.limits.toml "
                            "does not cover (it covers bias, cdac, clockgen, integrator, ota)")
    assert len(error.strip().splitlines()) == 1
    assert kept.read_text() == "{}\n"


def test_cell_in_no_limits_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    kept = tmp_path / "sim" / "sim_other" / "results.json"
    kept.parent.mkdir(parents=True)
    kept.write_text("{}\n")
    given = ["sim", "sim_other", "--benches", str(BENCHES), "--netlists", str(NETLISTS), "--build", str(tmp_path)]
    assert cli.main(given) == 1
    error = capsys.readouterr().err
    assert error.strip() == (
        "luabias sim: bench sim_other tests cell sim_passive, which none of signoff/bias_dac.limits.toml, "
        "signoff/demux8.limits.toml and signoff/integrator.limits.toml covers; give --limits"
    )
    assert kept.read_text() == "{}\n"


def test_cell_in_two_limits_files(tmp_path):
    with pytest.raises(LuabiasError, match=r"cell sim_pair, which .*sim_pair.limits.toml and .*sim_params.limits.toml "
                       "each cover; give --limits with one of them"):
        sim.plan("sim_pair", **options(tmp_path, limits=None, limits_folder=LIMITS_CASES))


def test_bench_without_a_cell_needs_limits(tmp_path):
    switches = sim.read_bench("switch_mismatch", ROOT / "benches")
    assert switches.cell is None
    with pytest.raises(LuabiasError, match="switch_mismatch.sp has no xdut instance, .*; give --limits"):
        sim.pick_limits(switches, ROOT / "signoff")


def test_folder_without_limits_files(tmp_path):
    with pytest.raises(LuabiasError, match="holds no \\*.limits.toml to pick from"):
        sim.plan("sim_pair", **options(tmp_path, limits=None, limits_folder=tmp_path))


@pytest.mark.parametrize(
    "config, message",
    [
        ('include = "nothere.limits.toml"', "include nothere.limits.toml names no file"),
        ('include = "config.toml"', "config.toml includes itself"),
        ('include = 3', "include must be a file name or a list of them"),
        ('include = "sim_pair.limits.toml"\n[library]\ncells = "sim_pair"', r"\[library\] cells must be a list"),
    ],
)
def test_garbled_configuration(tmp_path, config, message):
    limits = tmp_path / "sim_pair.limits.toml"
    limits.write_text(LIMITS.read_text())
    (tmp_path / "config.toml").write_text(config + "\n")
    with pytest.raises(LuabiasError, match=message):
        sim.plan("sim_pair", **options(tmp_path / "build", limits=limits))


# progress and jobs

def test_progress_of_each_corner_and_sample(tmp_path, capsys):
    sim.simulate("sim_pair", jobs=1, **options(tmp_path, mc=2, corners="tt,ff_cold"))
    lines = [re.sub(r" (in|after) [0-9.]+ s$", "", line) for line in capsys.readouterr().err.splitlines()]
    assert lines == [
        "bench sim_pair: 2 corners, 2 samples each, at most 1 at once",
        "tt (corner 1 of 2): started, 2 samples",
        "tt: sample 1 of 2 done",
        "tt: sample 2 of 2 done",
        "tt (corner 1 of 2): done",
        "ff_cold (corner 2 of 2): started, 2 samples",
        "ff_cold: sample 1 of 2 done",
        "ff_cold: sample 2 of 2 done",
        "ff_cold (corner 2 of 2): done",
    ]


def test_progress_of_a_failed_corner(tmp_path, capsys):
    with pytest.raises(LuabiasError):
        sim.simulate("sim_measure", **options(tmp_path))
    assert re.fullmatch(r"tt \(corner 1 of 1\): failed after [0-9.]+ s", capsys.readouterr().err.splitlines()[-1])


def test_samples_reported_while_ngspice_runs(tmp_path):
    environment = fake_ngspice(
        tmp_path, 'echo "luabias_sample = 1" > run.log; sleep 1; echo "luabias_sample = 2" >> run.log'
    )
    reported = []
    sim.run_ngspice("* deck\n", tmp_path / "run", 1, 10, environment, str(tmp_path / "bin" / "ngspice"),
                    lambda sample: sample and reported.append((sample, time.monotonic())))
    finished = time.monotonic()
    assert [sample for sample, _ in reported] == [1, 2]
    assert finished - reported[0][1] > 0.5


def test_jobs_default_to_the_cores():
    assert progress.workers(None) == (os.cpu_count() or 1)
    assert progress.workers(3) == 3
    for bad in (0, -1, "abc", 1.5, True):
        with pytest.raises(LuabiasError, match="--jobs must be a whole number of at least 1"):
            progress.workers(bad)
    assert [progress.whole(text) for text in ("12", " 3", "-2", "abc", "1.5", "1_000")] == [
        12, 3, -2, "abc", "1.5", "1_000"
    ]


def test_long_corner_says_it_still_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "HEARTBEAT_S", 0.4)
    environment = fake_ngspice(tmp_path, "sleep 1.5; echo 'x = 1' > run.log; echo 'luabias_sample = 1' >> run.log")
    sim.simulate("sim_pair", base_environment=environment, **options(tmp_path / "build"))
    lines = capsys.readouterr().err.splitlines()
    running = [line for line in lines if re.fullmatch(r"tt \(corner 1 of 1\): running for [0-9.]+ s", line)]
    assert len(running) >= 2
    assert lines.index(running[0]) > lines.index("tt (corner 1 of 1): started")
