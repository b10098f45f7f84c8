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

PORTS = ["VDD", "VSS", "CLK", "RST", "UP", "B0", "B1", "B2", "B3"]
PORTS += [f"{kind}{branch}" for branch in range(4) for kind in ("DR", "DC", "TC", "TS")] + ["RSW"]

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


def check_misses(figures):
    misses = []
    if figures["nonoverlap_ns"] < 5:
        misses.append("nonoverlap")
    if figures["early_lead_ns"] < 3:
        misses.append("early_lead")
    if figures["code0_toggles"] != 0:
        misses.append("code0_toggles")
    if figures["rst_idle"] != 1:
        misses.append("rst_idle")
    if figures["logic_errors"] != 0:
        misses.append("logic")
    return misses


def run(netlists, build, corners, bench="clockgen_phases"):
    results = simulate(
        bench, corners=corners, limits=str(LIMITS), benches=str(BENCHES),
        netlists=str(netlists), build=str(build),
    )
    return {corner: samples[0] for corner, samples in results.items()}


# broken copies of the netlist, each made by replacing text that must be present

def tie_early_to_late(text):
    text = edit(text, r"^(XM[NP]TC\d_B \S+ )PH1E_N ", r"\1PH1L_N ", 8)
    text = edit(text, r"^(XM[NP]TS\d_B \S+ )PH2E_N ", r"\1PH2L_N ", 8)
    inverters = "".join(
        f"XMNBROKEN{phase} PH{phase}L_N PH{phase}L VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1\n"
        f"XMPBROKEN{phase} PH{phase}L_N PH{phase}L VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1\n"
        for phase in (1, 2)
    )
    return edit(text, r"^\.ends clockgen", inverters + ".ends clockgen", 1)


def drop_clock_delay(text):
    text = edit(text, r"^(XM[NP]PH1_B \S+ )CLKD_N ", r"\1CLKN ", 2)
    return edit(text, r"^(XM[NP]PH2_B \S+ )CLKD ", r"\1CLKP ", 2)


def select_branch0(text):
    return edit(text, r"^(XM[NP]TC0_A \S+ )SEL0 ", r"\1VDD ", 2)


def free_rsw(text):
    return edit(text, r"^(XM[NP]RESET_Q RSW )RESET_Q ", r"\1CKN ", 2)


def edit(text, pattern, replacement, count):
    edited, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != count:
        raise AssertionError(f"pattern {pattern!r} matched {found} lines, not {count}")
    return edited


BROKEN = {
    "early_lead": tie_early_to_late,
    "nonoverlap": drop_clock_delay,
    "code0_toggles": select_branch0,
    "rst_idle": free_rsw,
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both benches on the nominal netlist at three corners and on every broken copy at tt, side by side."""
    folder = tmp_path_factory.mktemp("clockgen")
    nominal = render(folder / "nominal")
    jobs = {
        "nominal": (nominal.parent, "tt,ss_hot,ff_cold", "clockgen_phases"),
        "nominal idle": (nominal.parent, "tt,ss_hot,ff_cold", "clockgen_idle"),
    }
    for check, breaks in BROKEN.items():
        copy = folder / check / "clockgen.spice"
        copy.parent.mkdir()
        copy.write_text(breaks(nominal.read_text()))
        jobs[check] = (copy.parent, "tt", "clockgen_phases")
    jobs["rst_idle idle"] = (folder / "rst_idle", "tt", "clockgen_idle")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {
            name: pool.submit(run, netlists, folder / "build" / name.replace(" ", "_"), corners, bench)
            for name, (netlists, corners, bench) in jobs.items()
        }
    results = {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except LuabiasError as error:
            results[name] = error
    return results


def figures_of(runs, name):
    if isinstance(runs[name], LuabiasError):
        pytest.fail(f"{name}: {runs[name]}")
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
        run(tmp_path, tmp_path / "build", "tt")


# bench

def test_checks_pass_at_every_corner(runs):
    for corner, figures in figures_of(runs, "nominal").items():
        print(corner, {name: figures[name] for name in ("nonoverlap_ns", "early_lead_ns", "idd_ua")})
        assert check_misses(figures) == [], corner


def test_reset_state_at_every_static_input(runs):
    for corner, figures in figures_of(runs, "nominal idle").items():
        print(corner, figures)
        assert figures["rst_idle"] == 1, corner


@pytest.mark.parametrize("check", sorted(BROKEN))
def test_broken_copy_fails_its_check(runs, check):
    assert check in check_misses(figures_of(runs, check)["tt"])


def test_free_rsw_fails_the_idle_bench(runs):
    assert figures_of(runs, "rst_idle idle")["tt"]["rst_idle"] == 0


@pytest.mark.parametrize("figures, expected", [
    ({"nonoverlap_ns": 5.0, "early_lead_ns": 3.0, "code0_toggles": 0, "rst_idle": 1, "logic_errors": 0}, []),
    ({"nonoverlap_ns": 4.99, "early_lead_ns": 3.0, "code0_toggles": 0, "rst_idle": 1, "logic_errors": 0}, ["nonoverlap"]),
    ({"nonoverlap_ns": 5.0, "early_lead_ns": 2.99, "code0_toggles": 1, "rst_idle": 0, "logic_errors": 2},
     ["early_lead", "code0_toggles", "rst_idle", "logic"]),
])
def test_check_limits(figures, expected):
    assert check_misses(figures) == expected
