import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from luabias.checks.integrator import FLIP_FAULT, check_integrator
from luabias.checks.ota import RING_FAULT
from luabias.errors import LuabiasError
from synthetic_integrator import write_integrator
from synthetic_ota import write_ota

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
BUILT = ROOT / "build"

LINES = ["integrator SUM wiring", "integrator ota wiring", "integrator ota centroid", "integrator ota guard ring"]


def netlists(gds):
    return Path(gds).parent.parent / "netlist"


def failure(gds, folder=None):
    with pytest.raises(LuabiasError) as raised:
        check_integrator(gds, folder or netlists(gds))
    return str(raised.value)


def passes(gds, capsys, folder=None):
    check_integrator(gds, folder or netlists(gds))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == LINES
    assert all(": pass" in line for line in lines)
    return lines


def flip(root):
    subprocess.run([sys.executable, str(FAULTS / "flip_cf.py")], cwd=root, check=True, capture_output=True)


# built layout

def test_built_layout_passes(capsys):
    lines = passes(BUILT / "gds" / "integrator.gds", capsys, BUILT / "netlist")
    assert lines[0].endswith("pass, 5 Cf top plates, 0 bottom plates, 15 TS switch diffusions in cdac, "
                             "1 MRST diffusion, 4 INN gates in ota")


def test_built_layout_with_a_flipped_plate_fails(tmp_path):
    gds = tmp_path / "build" / "gds" / "integrator.gds"
    gds.parent.mkdir(parents=True)
    shutil.copy(BUILT / "gds" / "integrator.gds", gds)
    flip(tmp_path)
    message = failure(gds, BUILT / "netlist")
    assert f"um has {FLIP_FAULT}" in message
    assert "SUM reaches 4 MIM top plates of Cf, expected 5" in message
    assert "SUM reaches 1 Metal5 bottom plate of Cf, expected 0" in message


# synthetic layouts

def test_clean_layout_passes(tmp_path, capsys):
    lines = passes(write_integrator(tmp_path), capsys)
    assert lines[0].endswith("pass, 5 Cf top plates, 0 bottom plates, 2 TS switch diffusions in cdac, "
                             "1 MRST diffusion, 4 INN gates in ota")


def test_flipped_plate_fails(tmp_path):
    gds = write_integrator(tmp_path)
    flip(tmp_path)
    message = failure(gds)
    assert f"the Cf MIM at (101.800, 45.000) um has {FLIP_FAULT}" in message
    assert "SUM reaches 4 MIM top plates of Cf, expected 5 (off SUM: (101.800, 45.000) um)" in message


@pytest.mark.parametrize("fault, says", [
    ("bottom", "SUM reaches 5 Metal5 bottom plates of Cf, expected 0"),
    ("bottom", "SUM reaches the OUT label of integrator at (52.000, 40.000) um"),
    ("unit bottom", f"the cdac MIM at (65.250, 9.250) um has {FLIP_FAULT}"),
    ("unit bottom", "SUM reaches 1 Metal5 bottom plate of cdac, expected 0 (at (65.250, 9.250) um)"),
    ("unit top", "SUM reaches 1 MIM top plate of cdac, expected 0 (at (65.250, 9.250) um)"),
    ("missing plate", "SUM reaches 4 MIM top plates of Cf, expected 5 (off SUM: (101.800, 45.000) um)"),
    ("driver gate", "SUM reaches 1 gate of integrator_drivers, expected 0 (at (91.500, 2.500) um)"),
    ("switch gate", "SUM reaches 1 gate of cdac, expected 0 (at (53.500, 2.500) um)"),
    ("switch gate", "SUM reaches the TS0 label of cdac at (53.500, 4.400) um"),
    ("tap", "SUM contacts 1 diffusion with no gate beside it (at (51.500, -1.000) um)"),
    ("no sum label", "no SUM label in integrator"),
    ("stray sum label", "the SUM label at (45.000, 70.000) um lies on no TopMetal1 shape"),
])
def test_sum_wiring_faults(tmp_path, capsys, fault, says):
    assert says in failure(write_integrator(tmp_path, faults=[fault]))
    assert capsys.readouterr().out.splitlines()[0].startswith("integrator SUM wiring: FAIL")


@pytest.mark.parametrize("counts, says", [
    ({"cf": 6}, "SUM reaches 5 MIM top plates of Cf, expected 6"),
    ({"cf": 4}, "SUM reaches 5 MIM top plates of Cf, expected 4"),
    ({"switches": 3}, "SUM reaches 2 diffusions of cdac, expected 3"),
    ({"switches": 1}, "SUM reaches 2 diffusions of cdac, expected 1"),
    ({"inn_devices": 3}, "SUM reaches 4 gates of ota, expected 6"),
    ({"inn_devices": 1}, "SUM reaches 4 gates of ota, expected 2"),
])
def test_counts_come_from_the_netlists(tmp_path, counts, says):
    assert says in failure(write_integrator(tmp_path, netlist=counts))


def test_switch_on_another_gate_fails(tmp_path):
    message = failure(write_integrator(tmp_path, gates=("TS0", "TC0")))
    assert "the switch at (59.500, 2.500) um in cdac beside SUM has its gate on TC0, not on TS0 and TS1" in message


# amplifier in place

def test_gate_drawn_into_the_pair_ring_fails(tmp_path, capsys):
    message = failure(write_integrator(tmp_path, faults=["gate in ring"]))
    assert f"{RING_FAULT} (the closest closed n-tap ring around them also encloses 1 gate partly in NWell or pSD)" \
        in message
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("integrator SUM wiring: pass")
    assert lines[3].startswith("integrator ota guard ring: FAIL")


@pytest.mark.parametrize("position", [1, 2])
def test_moved_pair_device_fails_in_place(tmp_path, position):
    message = failure(write_integrator(tmp_path, ota_changes={"moves": {position: (0.010, 0.0)}}))
    assert "the INN and INP gate centroids are 0.0050 um apart (limit 0.0010 um)" in message


def test_amplifier_missing_fails(tmp_path):
    gds = write_integrator(tmp_path)
    shutil.copy(write_ota(tmp_path / "other" / "ota.gds", top="integrator"), gds)
    message = failure(gds)
    assert "integrator places 0 instances of ota, expected 1" in message


# unreadable input

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "build" / "gds" / "integrator.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "integrator.gds"
    path.write_text("integrator layout\n")
    assert "not a GDS file" in failure(path)


def test_truncated_file(tmp_path):
    gds = write_integrator(tmp_path)
    gds.write_bytes(gds.read_bytes()[:600])
    assert "cannot read the GDS" in failure(gds)


def test_missing_top_cell(tmp_path):
    gds = write_integrator(tmp_path)
    shutil.copy(write_ota(tmp_path / "other" / "ota.gds"), gds)
    assert "no cell 'integrator'" in failure(gds)


def test_missing_netlist(tmp_path):
    gds = write_integrator(tmp_path)
    (netlists(gds) / "cdac.spice").unlink()
    assert "cannot read" in failure(gds)


def test_flip_needs_its_target(tmp_path):
    script = [sys.executable, str(FAULTS / "flip_cf.py")]
    run = subprocess.run(script, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr

    gds = write_integrator(tmp_path)
    shutil.copy(write_ota(tmp_path / "other" / "ota.gds", top="integrator"), gds)
    run = subprocess.run(script, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "integrator places 0 Cf plates" in run.stderr
