import subprocess
import sys
from pathlib import Path

import pytest

from luabias.checks.ota import RING_FAULT, check_ota
from luabias.errors import LuabiasError
from synthetic_ota import write_ota

FAULTS = Path(__file__).resolve().parent / "faults"


def failure(path):
    with pytest.raises(LuabiasError) as raised:
        check_ota(path)
    return str(raised.value)


def passes(path, capsys):
    check_ota(path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["ota wiring", "ota centroid", "ota guard ring"]
    assert all(": pass" in line for line in lines)
    return lines


# clean layout

def test_clean_layout_passes(tmp_path, capsys):
    lines = passes(write_ota(tmp_path / "ota.gds"), capsys)
    assert "INN 4 gates, INP 4 gates, PB 2 gates, NB 2 gates, VDD VSS OUT labelled" in lines[0]
    assert "INN 2 groups at (12.7800, 0.5000) um, INP 2 groups at (12.7800, 0.5000) um, 0.0000 um apart" in lines[1]
    assert "8 INN and INP gates and 4 dummy gates inside one closed n-tap ring" in lines[2]


def test_ring_pair_nested_inside_an_outer_ring_passes(tmp_path, capsys):
    passes(write_ota(tmp_path / "ota.gds", outer_ring=True, nested=True), capsys)


# centroid

def test_pair_in_order_inn_inn_inp_inp_fails(tmp_path):
    message = failure(write_ota(tmp_path / "ota.gds", order=("INN", "INN", "INP", "INP")))
    assert "the INN and INP gate centroids are 9.0000 um apart (limit 0.0010 um)" in message


# one gate group of two moved by d moves its side's centroid by d / 2
@pytest.mark.parametrize("position", [1, 2])
@pytest.mark.parametrize("shift, apart", [
    ((0.0, 0.0), None),
    ((0.002, 0.0), None),
    ((0.003, 0.0), "0.0015"),
    ((0.010, 0.0), "0.0050"),
    ((0.0, -0.010), "0.0050"),
])
def test_moved_unit(tmp_path, capsys, position, shift, apart):
    path = write_ota(tmp_path / "ota.gds", moves={position: shift})
    if apart is None:
        passes(path, capsys)
    else:
        assert f"centroids are {apart} um apart" in failure(path)


# rewired gates

@pytest.mark.parametrize("change, says", [
    ({"wiring": ("INN", "INN", "INP", "INP")}, "centroids are 9.0000 um apart"),
    ({"dummies": ("INN", None)}, "centroids are 3.7500 um apart"),
    ({"wiring": ("INN", "INP", None, "INN")}, "INP has 1 PMOS gate group, at least 2 are needed"),
    ({"wiring": ("INN", "INP", "INP", None)}, "INN has 1 PMOS gate group, at least 2 are needed"),
    ({"wiring": ("INN", ("INP", "INN"), "INP", "INN")}, "ports INP and INN are joined by wiring"),
    ({"others": {"sink": None}}, "port NB reaches no gate"),
])
def test_rewired_gate_fails(tmp_path, change, says):
    assert says in failure(write_ota(tmp_path / "ota.gds", **change))


def test_wiring_not_cell_names_decides(tmp_path, capsys):
    path = write_ota(tmp_path / "ota.gds", order=("INN", "INN", "INP", "INP"), wiring=("INN", "INP", "INP", "INN"))
    passes(path, capsys)


def test_pair_without_psd_is_no_pmos(tmp_path):
    message = failure(write_ota(tmp_path / "ota.gds", psd=False))
    assert "INN reaches 4 gates not wholly in pSD and NWell, around (12.780, 0.500) um" in message
    assert "INN has 0 PMOS gate groups" in message


# guard ring

@pytest.mark.parametrize("change, says", [
    ({"ring": None}, f"{RING_FAULT} (no closed n-tap ring encloses all of them)"),
    ({"ring": "open"}, f"{RING_FAULT} (no closed n-tap ring encloses all of them)"),
    ({"ring": None, "outer_ring": True},
     f"{RING_FAULT} (the closest closed n-tap ring around them also encloses 4 NMOS gates, "
     "2 PMOS gates on PB, 2 PMOS gates off the pair's row)"),
    ({"ring": "open", "outer_ring": True}, "also encloses 4 NMOS gates"),
    ({"dummies": (None, "PB")}, "also encloses 2 PMOS gates on PB)"),
    ({"ring": "metal open"}, "the n-tap ring around the INN and INP gates has no closed Metal1 over it"),
    ({"ring": "bare"}, "the n-tap ring around the INN and INP gates has no Cont"),
])
def test_guard_ring_faults(tmp_path, change, says):
    assert says in failure(write_ota(tmp_path / "ota.gds", **change))


# labels and unreadable input

@pytest.mark.parametrize("change, says", [
    ({"missing_labels": {"INP"}}, "no label for port INP"),
    ({"missing_labels": {"VDD"}}, "no label for port VDD"),
    ({"stray_labels": {"INN"}}, "the INN label at (33.000, 24.200) um lies on no Metal3 shape"),
    ({"stray_labels": {"INP"}}, "the INP label at (-0.700, 25.200) um lies on no Metal4 shape"),
])
def test_label_faults(tmp_path, capsys, change, says):
    assert says in failure(write_ota(tmp_path / "ota.gds", **change))
    assert capsys.readouterr().out.splitlines()[0].startswith("ota wiring: FAIL")


def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "ota.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "ota.gds"
    path.write_text("ota layout\n")
    assert "not a GDS file" in failure(path)


def test_truncated_file(tmp_path):
    path = write_ota(tmp_path / "ota.gds")
    path.write_bytes(path.read_bytes()[:600])
    assert "cannot read the GDS" in failure(path)


def test_missing_top_cell(tmp_path):
    assert "no cell 'ota'" in failure(write_ota(tmp_path / "ota.gds", top="ota_old"))


# planted fault

@pytest.mark.parametrize("change", [{}, {"outer_ring": True}, {"outer_ring": True, "nested": True}])
def test_delete_pair_ring_fails_the_check(tmp_path, change):
    gds = write_ota(tmp_path / "build" / "gds" / "ota.gds", **change)
    check_ota(gds)

    subprocess.run([sys.executable, str(FAULTS / "delete_pair_ring.py")], cwd=tmp_path, check=True)
    assert RING_FAULT in failure(gds)


def test_delete_pair_ring_needs_its_target(tmp_path):
    script = [sys.executable, str(FAULTS / "delete_pair_ring.py")]
    run = subprocess.run(script, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr

    write_ota(tmp_path / "build" / "gds" / "ota.gds", ring=None, outer_ring=True)
    run = subprocess.run(script, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "ota has no instance of ring_pair" in run.stderr
