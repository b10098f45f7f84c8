import re
from pathlib import Path

import gdstk
import pytest

from luabias.checks.demux8 import check_demux8
from luabias.errors import LuabiasError
from luabias.layout import draw

NETLIST = Path(__file__).resolve().parent / "cases" / "demux8_netlist" / "demux8.spice"

# one fault a channel, so one drawing serves every case; channels 0, 1 and 7 stay clean
CHANGES = [
    ("XMDMN1 H1 G1N H1 VSS sg13_hv_nmos w=2u", "XMDMN1 H1 G1N H1 VSS sg13_hv_nmos w=2.005u"),
    ("XMDMN2 H2 G2N H2 VSS sg13_hv_nmos w=2u", "XMDMN2 H2 G2N H2 VSS sg13_hv_nmos w=2.01u"),
    ("XMDMN3 H3 G3N H3 VSS sg13_hv_nmos w=2u", "XMDMN3 H3 G3N H3 VSS sg13_hv_nmos w=4u"),
    ("XMDMN4 H4 G4N H4", "XMDMN4 H4 G4 H4"),
    ("XMDMP5 H5 G5 H5 VDD sg13_hv_pmos w=4u l=0.5u ng=1\n", ""),
    ("XMDMP6 H6 G6 H6 VDD sg13_hv_pmos w=4u", "XMDMP6 H6 G6 H6 VDD sg13_hv_pmos w=3.99u"),
]


def drawn(folder, changes=()):
    text = NETLIST.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    (folder / "netlist").mkdir(parents=True)
    (folder / "netlist" / "demux8.spice").write_text(text)
    return draw("demux8", folder)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    path = drawn(tmp_path_factory.mktemp("faulty"), CHANGES)
    with pytest.raises(LuabiasError) as raised:
        check_demux8(path)
    return str(raised.value)


def failure(path):
    with pytest.raises(LuabiasError) as raised:
        check_demux8(path)
    return str(raised.value)


# clean layout

def test_clean_layout_passes(clean, capsys):
    check_demux8(clean)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["demux8 wiring", "demux8 dummies", "demux8 guard rings"]
    assert all(": pass" in line for line in lines)
    assert "19 ports labelled and apart, 64 devices" in lines[0]
    assert "16 groups (NMOS in p-tap, PMOS in n-tap), each in a closed ring of its own" in lines[2]


# dummies

def test_dummy_one_grid_step_wide_of_half_passes(faulty):
    assert "channel 1" not in faulty
    assert "channel 0" not in faulty and "channel 7" not in faulty


@pytest.mark.parametrize("says", [
    "the NMOS dummies of channel 2 are 2.0100 um wide, half the 4.0000 um switch is 2.0000 um",
    "the PMOS dummies of channel 6 are 3.9900 um wide, half the 8.0000 um switch is 4.0000 um",
])
def test_dummy_just_past_half_width_fails(faulty, says):
    assert says in faulty


def test_dummy_at_full_width_fails(faulty):
    assert "the NMOS dummies of channel 3 are 4.0000 um wide, half the 4.0000 um switch is 2.0000 um" in faulty


def test_dummy_on_the_switch_gate_net_fails(faulty):
    assert re.search(r"the NMOS dummy of channel 4 at \([-0-9.]+, [-0-9.]+\) um shares the NMOS switch's gate net",
                     faulty)


def test_missing_dummy_fails(faulty):
    assert "channel 5 has no PMOS dummy on H5" in faulty
    assert "channel 5 NMOS" not in faulty


# guard rings

def without_ring(source, target, ring, outer=False):
    library = gdstk.read_gds(str(source), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    holders = [cell for cell in library.cells if any(reference.cell.name == ring for reference in cell.references)]
    assert holders
    for cell in holders:
        cell.remove(*[reference for reference in cell.references if reference.cell.name == ring])
    if outer:
        # a p-tap ring around the whole cell, clear of every NWell
        (x0, y0), (x1, y1) = cells["demux8"].bounding_box()
        x0, y0, x1, y1 = x0 - 3, y0 - 3, x1 + 3, y1 + 3
        for layer in (1, 8, 14):
            for side in ((x0, y0, x1, y0 + 1), (x0, y1 - 1, x1, y1), (x0, y0, x0 + 1, y1), (x1 - 1, y0, x1, y1)):
                cells["demux8"].add(gdstk.rectangle(side[:2], side[2:], layer=layer))
        cells["demux8"].add(gdstk.rectangle((x0 + 0.4, y0 + 0.4), (x0 + 0.56, y0 + 0.56), layer=6))
    library.write_gds(str(target))
    return target


def test_group_without_its_own_ring_fails(clean, tmp_path):
    message = failure(without_ring(clean, tmp_path / "demux8.gds", "ring_nmos2"))
    assert "channel 2 NMOS is not enclosed by a closed p-tap ring" in message
    assert "channel 2 PMOS" not in message


def test_group_without_its_own_ring_fails_inside_an_outer_ring(clean, tmp_path):
    message = failure(without_ring(clean, tmp_path / "demux8.gds", "ring_nmos2", outer=True))
    assert ("channel 2 NMOS is not enclosed by a closed p-tap ring of its own, the nearest one around it also "
            "encloses channel 0 NMOS") in message
    assert "channel 3 PMOS" in message
    assert "channel 1 NMOS is not" not in message


def test_pmos_group_without_its_ring_fails(clean, tmp_path):
    message = failure(without_ring(clean, tmp_path / "demux8.gds", "ring_pmos6"))
    assert "channel 6 PMOS is not enclosed by a closed n-tap ring" in message


# unreadable input

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "demux8.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "demux8.gds"
    path.write_text("demux8 layout\n")
    assert "not a GDS file" in failure(path)


def test_truncated_file(clean, tmp_path):
    path = tmp_path / "demux8.gds"
    path.write_bytes(clean.read_bytes()[:2000])
    assert "cannot read the GDS" in failure(path)


def test_missing_label(clean, tmp_path):
    def remove(top):
        top.remove(*[label for label in top.labels if label.text == "H3"])

    assert "no label for port H3" in failure(edited(clean, tmp_path / "demux8.gds", remove))


def edited(source, target, change):
    library = gdstk.read_gds(str(source), unit=1e-6)
    change([cell for cell in library.cells if cell.name == "demux8"][0])
    library.write_gds(str(target))
    return target


def test_label_off_metal(clean, tmp_path):
    def move(top):
        label = [label for label in top.labels if label.text == "H3"][0]
        label.origin = (label.origin[0], label.origin[1] - 50)

    assert re.search(r"the H3 label at \([-0-9.]+, [-0-9.]+\) um lies on no Metal4 shape",
                     failure(edited(clean, tmp_path / "demux8.gds", move)))


def test_joined_ports(clean, tmp_path):
    def join(top):
        points = {label.text: label.origin for label in top.labels}
        top.add(gdstk.rectangle(points["S0"], points["H0"], layer=50))

    assert "ports S0 and H0 are joined by wiring" in failure(edited(clean, tmp_path / "demux8.gds", join))


def test_device_of_no_channel(clean, tmp_path):
    def stray(top):
        # a bare NMOS gate far below the cell, on no net
        top.add(gdstk.rectangle((10, -30), (14, -29), layer=1), gdstk.rectangle((11.8, -31), (12.4, -28), layer=5))

    assert "the NMOS device at (12.000, -29.500) um belongs to no channel" in failure(
        edited(clean, tmp_path / "demux8.gds", stray))
