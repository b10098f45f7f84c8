import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from luabias import sim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASE = ROOT / "tests" / "cases" / "phase_edges"
NETLISTS = ROOT / "build" / "netlist"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"

# Cu step and down/up ratio may move this much when P1E and P2E get unequal edges
TOLERANCE = 0.002

EQUAL = ("2n", "2n")
UNEQUAL = (("1n", "5n"), ("5n", "1n"))
EDGES = ".param edge_p1e={phase_edge} edge_p2e={phase_edge}"


def edge_copy(folder, p1e, p2e):
    text = (BENCHES / "phases.inc").read_text()
    if text.count(EDGES) != 1:
        pytest.fail(f"benches/phases.inc no longer holds '{EDGES}' once")
    folder.mkdir(parents=True)
    (folder / "phases.inc").write_text(text.replace(EDGES, f".param edge_p1e={p1e} edge_p2e={p2e}"))
    shutil.copy(NETLISTS / "params.spice", folder)
    shutil.copy(CASE / "edges.sp", folder)
    return folder


def single_gate_copy(folder):
    """The integrator with each TC and TS driven straight from its NAND or NOR gate, as before the buffers."""
    text = (NETLISTS / "integrator.spice").read_text()
    text = re.sub(r"^XM[NP]T[CS]\d_[BD] .*\n", "", text, flags=re.M)
    text = re.sub(r"\bT([CS])(\d)_G\b", r"T\1\2", text)
    folder.mkdir(parents=True)
    (folder / "integrator.spice").write_text(text)
    for cell in ("cdac", "ota", "bias"):
        shutil.copy(NETLISTS / f"{cell}.spice", folder)
    return folder


def figures(root, name, edges, netlists=NETLISTS):
    benches = edge_copy(root / name / "benches", *edges)
    results = sim.simulate("edges", corners="tt", limits=LIMITS, benches=benches, netlists=netlists,
                           build=root / name / "build")
    return results["tt"][0]


def moves(reference, changed):
    """Relative moves of the Cu step and the down/up ratio, in that order."""
    return [changed[name] / reference[name] - 1 for name in ("step_cu_uv", "down_up_ratio")]


def misses(reference, runs):
    found = []
    for edges, changed in runs.items():
        for name, move in zip(("step_cu_uv", "down_up_ratio"), moves(reference, changed)):
            if abs(move) >= TOLERANCE:
                found.append(f"{name} moves {100 * move:+.3f} % with P1E {edges[0]} and P2E {edges[1]}")
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("edges")
    single = single_gate_copy(root / "single_gate")
    jobs = {("buffered", edges): (edges, NETLISTS) for edges in (EQUAL, *UNEQUAL)}
    jobs.update({("single", edges): (edges, single) for edges in (EQUAL, *UNEQUAL)})
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        submitted = {
            key: pool.submit(figures, root, f"{key[0]}_{key[1][0]}_{key[1][1]}", edges, netlists)
            for key, (edges, netlists) in jobs.items()
        }
        return {key: job.result() for key, job in submitted.items()}


def test_case_deck_keeps_the_step_bench_options():
    option = re.compile(r"^option .*$", re.M)
    assert option.findall((CASE / "edges.sp").read_text()) == option.findall((BENCHES / "step.sp").read_text())


def test_unequal_edges_move_the_step_less_than_the_tolerance(runs):
    reference = runs[("buffered", EQUAL)]
    changed = {edges: runs[("buffered", edges)] for edges in UNEQUAL}
    for edges, figures_of in changed.items():
        print(f"P1E {edges[0]}, P2E {edges[1]}: moves " + ", ".join(f"{100 * move:+.3f} %" for move in moves(reference, figures_of)))
    assert misses(reference, changed) == []


def test_single_gate_drivers_fail_the_same_test(runs):
    reference = runs[("single", EQUAL)]
    changed = {edges: runs[("single", edges)] for edges in UNEQUAL}
    found = misses(reference, changed)
    print("\n".join(found))
    assert found


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("figure", ("step_cu_uv", "down_up_ratio"))
def test_tolerance_just_past_its_limit(figure, sign):
    reference = {"step_cu_uv": 75.0, "down_up_ratio": 1.0}
    inside = dict(reference, **{figure: reference[figure] * (1 + sign * 0.00199)})
    outside = dict(reference, **{figure: reference[figure] * (1 + sign * 0.00201)})
    assert misses(reference, {EQUAL: inside}) == []
    assert len(misses(reference, {EQUAL: outside})) == 1


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        misses({"step_cu_uv": 75.0, "down_up_ratio": 1.0}, {EQUAL: {"step_cu_uv": 75.0}})
