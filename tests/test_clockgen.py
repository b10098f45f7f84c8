import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from luabias.errors import LuabiasError
from luabias.netlist import write_cell
from luabias.sim import simulate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")

# one ngspice a job; CLOCKGEN_JOBS lowers the count on a shared machine
JOBS = int(os.environ.get("CLOCKGEN_JOBS", "3"))

PORTS = ["VDD", "VSS", "CLK", "RST", "UP", "B0", "B1", "B2", "B3", "P1", "P2", "P1E", "P2E"]
PORTS += ["SEL0", "SEL1", "SEL2", "SEL3", "UPQ", "RSW"]

# sg13_hv gate rating for a gate that swings the full supply
RATED_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

DEVICE = re.compile(r"^X\S+\s+(\S+\s+){4}(\S+)\s+(.*)$")


def render(folder):
    return write_cell("clockgen.spice.j2", {}, Path(folder) / "clockgen.spice", "tests/test_clockgen.py")


def device_misses(text):
    """Lines that break the cell's device rules: kit MOS only, rated length, no multiplier."""
    misses = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*") or line.lower().startswith(".subckt") or line.lower() == ".ends clockgen":
            continue
        match = DEVICE.match(line)
        if not match or match.group(2) not in RATED_LENGTH_UM:
            misses.append(f"not a kit MOS: {line}")
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
        if "m" in values:
            misses.append(f"multiplier: {line}")
        length = float(values.get("l", "0u").rstrip("u"))
        if length < RATED_LENGTH_UM[match.group(2)]:
            misses.append(f"below the gate rating: {line}")
    return misses


# checks over the corners of one bench; each returns the names of the figures that miss

def values(results, name):
    found = []
    for corner, figures in results.items():
        if name not in figures:
            raise LuabiasError(f"corner {corner} printed no {name}")
        for value in figures[name] if isinstance(figures[name], list) else [figures[name]]:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LuabiasError(f"corner {corner}: {name} = {value!r} is not a number")
            found.append(value)
    if not found:
        raise LuabiasError(f"no corner printed {name}")
    return found


def phases_misses(results):
    misses = []
    if min(values(results, "gap_ns")) < 5:
        misses.append("gap_ns")
    if min(values(results, "lead_ns")) < 3:
        misses.append("lead_ns")
    if max(values(results, "edge_ns")) > 5:
        misses.append("edge_ns")
    return misses


def capture_misses(results):
    return ["capture_errors"] if max(values(results, "capture_errors")) != 0 else []


def idle_misses(results):
    misses = []
    if max(values(results, "code0_toggles")) != 0:
        misses.append("code0_toggles")
    if min(values(results, "rst_idle")) != 1:
        misses.append("rst_idle")
    return misses


CHECKS = {"clockgen_phases": phases_misses, "clockgen_capture": capture_misses, "clockgen_idle": idle_misses}


# broken copies of the netlist, each made by replacing text that must be present

def edit(text, pattern, replacement, count):
    edited, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != count:
        raise AssertionError(f"pattern {pattern!r} matched {found} lines, not {count}")
    return edited


def short_delay_chain(text):
    return edit(text, r"^(XM[NP]CLKD_N CLKD_N )CLK_S12 ", r"\1CLK_S4 ", 2)


def late_phase_without_lead(text):
    return edit(text, r"^(XM[NP]PH(\d)L_N PH\dL_N )PH\d_S4 ", r"\1PH\2 ", 4)


def weak_p1_driver(text):
    return edit(text, r"^(XM[NP]PH1L P1 .* l=)\S+ ", r"\g<1>20u ", 2)


def swapped_capture(text):
    text = edit(text, r"^(XM[NP]B1_MI_D \S+ )B1 ", r"\1SWAP ", 2)
    text = edit(text, r"^(XM[NP]B2_MI_D \S+ )B2 ", r"\1B1 ", 2)
    return edit(text, r"^(XM[NP]B1_MI_D \S+ )SWAP ", r"\1B2 ", 2)


def sel0_follows_clock(text):
    return edit(text, r"^(XM[NP]B0_SR_A SEL0 )B0_S1 ", r"\1CK ", 2)


def free_rsw(text):
    return edit(text, r"^(XM[NP]RESET_Q RSW )RESET_Q ", r"\1CKN ", 2)


BROKEN = {
    "gap_ns": ("clockgen_phases", short_delay_chain),
    "lead_ns": ("clockgen_phases", late_phase_without_lead),
    "edge_ns": ("clockgen_phases", weak_p1_driver),
    "capture_errors": ("clockgen_capture", swapped_capture),
    "code0_toggles": ("clockgen_idle", sel0_follows_clock),
    "rst_idle": ("clockgen_idle", free_rsw),
}


def run(netlists, build, corner, bench):
    results = simulate(
        bench, corners=corner, limits=str(LIMITS), benches=str(BENCHES),
        netlists=str(netlists), build=str(build),
    )
    return results[corner][0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every bench on the nominal netlist at three corners and each broken copy at tt, one corner a job."""
    folder = tmp_path_factory.mktemp("clockgen")
    nominal = render(folder / "nominal")
    jobs = {(bench, corner): (nominal.parent, bench) for bench in CHECKS for corner in CORNERS}
    for check, (bench, breaks) in BROKEN.items():
        copy = folder / check / "clockgen.spice"
        copy.parent.mkdir()
        copy.write_text(breaks(nominal.read_text()))
        jobs[(check, "tt")] = (copy.parent, bench)

    # the slow capture runs go first, so that the pool ends together
    order = sorted(jobs, key=lambda job: jobs[job][1] != "clockgen_capture")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {
            (name, corner): pool.submit(run, jobs[(name, corner)][0], folder / "build" / f"{name}_{corner}", corner, jobs[(name, corner)][1])
            for name, corner in order
        }
    results = {}
    for (name, corner), future in futures.items():
        try:
            figures = future.result()
        except LuabiasError as error:
            figures = error
        results.setdefault(name, {})[corner] = figures
    return results


def figures_of(runs, name):
    for corner, figures in runs[name].items():
        if isinstance(figures, LuabiasError):
            pytest.fail(f"{name} at {corner}: {figures}")
    return runs[name]


# netlist

def test_ports_and_devices(tmp_path):
    text = render(tmp_path).read_text()
    header = re.search(r"^\.subckt clockgen (.*)$", text, re.M).group(1).split()
    assert header == PORTS
    assert "written by tests/test_clockgen.py from templates/clockgen.spice.j2" in text
    assert device_misses(text) == []


@pytest.mark.parametrize("line, flagged", [
    ("XMN A B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1", False),
    ("XMN A B VSS VSS sg13_hv_nmos w=0.6u l=0.59u ng=1", True),
    ("XMP A B VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1", False),
    ("XMP A B VDD VDD sg13_hv_pmos w=1.2u l=0.49u ng=1", True),
    ("XMN A B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=2", True),
    ("XMN A B VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1", True),
    ("XINV A B VDD VSS inverter", True),
])
def test_device_rules_just_past_the_limit(line, flagged):
    assert bool(device_misses(line)) is flagged


def test_netlist_without_the_cell_is_refused(tmp_path):
    (tmp_path / "clockgen.spice").write_text(".subckt clockgenx A\n.ends clockgenx\n")
    with pytest.raises(LuabiasError, match="has no .subckt clockgen"):
        run(tmp_path, tmp_path / "build", "tt", "clockgen_phases")


@pytest.mark.parametrize("breaks", [breaks for _, breaks in BROKEN.values()])
def test_broken_copy_changes_the_netlist(tmp_path, breaks):
    text = render(tmp_path).read_text()
    assert breaks(text) != text


# benches

@pytest.mark.parametrize("bench", sorted(CHECKS))
def test_checks_pass_at_every_corner(runs, bench):
    results = figures_of(runs, bench)
    for corner, figures in results.items():
        print(bench, corner, figures)
    assert CHECKS[bench](results) == []


@pytest.mark.parametrize("check", sorted(BROKEN))
def test_broken_copy_fails_its_check(runs, check):
    bench = BROKEN[check][0]
    assert check in CHECKS[bench](figures_of(runs, check))


# check functions

@pytest.mark.parametrize("results, expected", [
    ({"tt": {"gap_ns": 5.0, "lead_ns": 3.0, "edge_ns": 5.0}}, []),
    ({"tt": {"gap_ns": 4.99, "lead_ns": 3.0, "edge_ns": 5.0}}, ["gap_ns"]),
    ({"tt": {"gap_ns": 5.0, "lead_ns": 2.99, "edge_ns": 5.0}}, ["lead_ns"]),
    ({"tt": {"gap_ns": 5.0, "lead_ns": 3.0, "edge_ns": 5.01}}, ["edge_ns"]),
    ({"tt": {"gap_ns": 20.0, "lead_ns": 9.0, "edge_ns": 1.0}, "ss_hot": {"gap_ns": 4.9, "lead_ns": 2.9, "edge_ns": 5.1}},
     ["gap_ns", "lead_ns", "edge_ns"]),
    ({"tt": {"gap_ns": 4.9, "lead_ns": 2.9, "edge_ns": 5.1}, "ss_hot": {"gap_ns": 20.0, "lead_ns": 9.0, "edge_ns": 1.0}},
     ["gap_ns", "lead_ns", "edge_ns"]),
    ({"tt": {"gap_ns": [20.0, 4.9], "lead_ns": [2.9, 9.0], "edge_ns": [1.0, 5.1]}}, ["gap_ns", "lead_ns", "edge_ns"]),
])
def test_phases_limits(results, expected):
    assert phases_misses(results) == expected


@pytest.mark.parametrize("results, expected", [
    ({"tt": {"capture_errors": 0}}, []),
    ({"tt": {"capture_errors": 1}}, ["capture_errors"]),
    ({"tt": {"capture_errors": 0}, "ff_cold": {"capture_errors": 2}}, ["capture_errors"]),
    ({"tt": {"capture_errors": 2}, "ff_cold": {"capture_errors": 0}}, ["capture_errors"]),
])
def test_capture_limit(results, expected):
    assert capture_misses(results) == expected


@pytest.mark.parametrize("results, expected", [
    ({"tt": {"code0_toggles": 0, "rst_idle": 1}}, []),
    ({"tt": {"code0_toggles": 1, "rst_idle": 1}}, ["code0_toggles"]),
    ({"tt": {"code0_toggles": 0, "rst_idle": 0}}, ["rst_idle"]),
    ({"tt": {"code0_toggles": 0, "rst_idle": 1}, "ss_hot": {"code0_toggles": 3, "rst_idle": 0}}, ["code0_toggles", "rst_idle"]),
    ({"tt": {"code0_toggles": 3, "rst_idle": 0}, "ss_hot": {"code0_toggles": 0, "rst_idle": 1}}, ["code0_toggles", "rst_idle"]),
])
def test_idle_limits(results, expected):
    assert idle_misses(results) == expected


@pytest.mark.parametrize("check, results", [
    (phases_misses, {"tt": {"gap_ns": 20.0, "lead_ns": 9.0}}),
    (phases_misses, {"tt": {"gap_ns": float("nan"), "lead_ns": 9.0, "edge_ns": 1.0}}),
    (capture_misses, {"tt": {"capture_errors": "none"}}),
    (capture_misses, {}),
    (idle_misses, {"tt": {"rst_idle": 1}}),
])
def test_missing_or_garbled_figure_fails(check, results):
    with pytest.raises(LuabiasError):
        check(results)
