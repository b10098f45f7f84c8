import json
import os
import re
import stat
from pathlib import Path

import pytest

from luabias import cli, sim
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = CASES / "sim_benches"
NETLISTS = CASES / "sim_netlist"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
PARAMS_LIMITS = CASES / "sim_params.limits.toml"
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
    assert printed.splitlines()[0].split() == ["figure", "tt", "ff_cold"]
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
        ("sim_nothere", [], "no bench .*sim_nothere.sp"),
        ("../sim_pair", [], "not a plain name"),
        ("sim_pair", ["--mc", "-1"], "--mc must be"),
        ("sim_pair", ["--mc", str(sim.MAX_SAMPLES + 1)], "--mc must be"),
        ("sim_pair", ["--seed", "0"], "--seed must be"),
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
