from pathlib import Path

import gdstk
import pytest

from luabias.checks.common import read_layout, top_cell
from luabias.checks.demux8 import Demux
from luabias.errors import LuabiasError
from luabias.layout import draw
from luabias.layout.demux8 import PORTS, DemuxPlan
from luabias.layout.rules import LABEL_DATATYPE, LAYERS, rule

NETLIST = Path(__file__).resolve().parent / "cases" / "demux8_netlist" / "demux8.spice"


def netlist(folder, old=None, new=None):
    text = NETLIST.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / "netlist" / "demux8.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("demux8")
    netlist(folder)
    return draw("demux8", folder)


@pytest.fixture(scope="module")
def library(gds):
    return gdstk.read_gds(str(gds), unit=1e-6)


def top(library):
    return [cell for cell in library.top_level() if cell.name == "demux8"][0]


def test_every_port_is_labelled_on_metal_in_the_top_cell(library):
    cell = top(library)
    metal4 = LAYERS["Metal4"]
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)
    assert all((label.layer, label.texttype) == (metal4[0], LABEL_DATATYPE) for label in cell.labels)
    shapes = cell.get_polygons(layer=metal4[0], datatype=metal4[1], depth=0)
    for label in cell.labels:
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in shapes), label.text


def test_channels_stand_side_by_side_with_their_own_rings(library):
    cell = top(library)
    channels = sorted((reference for reference in cell.references if reference.cell.name.startswith("channel")),
                      key=lambda reference: reference.origin[0])
    assert [reference.cell.name for reference in channels] == [f"channel{k}" for k in range(8)]
    for left, right in zip(channels, channels[1:]):
        assert left.bounding_box()[1][0] < right.bounding_box()[0][0]
    for k, reference in enumerate(channels):
        names = {item.cell.name for item in reference.cell.references}
        assert {f"ring_nmos{k}", f"ring_pmos{k}", f"dev_MSWN{k}", f"dev_MDMN{k}", f"cap_CH{k}_0"} <= names
        assert not reference.cell.labels


def test_hold_and_bus_tracks_lie_between_supplies(gds):
    layout = read_layout(gds)
    demux = Demux(layout, top_cell(layout, "demux8", gds))
    assert not demux.trace()
    metal3 = demux.wiring.layers["Metal3"]
    supplies = demux.nets["VSS"]["Metal3"] + demux.nets["VDD"]["Metal3"]
    for net in ["BUS", *(f"H{k}" for k in range(8))]:
        own = demux.nets[net]["Metal3"]
        neighbours = (own.sized(0, rule("Mn_b") + 20, 2) & metal3) - own - supplies
        assert neighbours.is_empty(), net


def test_a_netlist_without_dummies_draws_without_them(tmp_path):
    path = netlist(tmp_path, "XMDMN3 H3 G3N H3 VSS sg13_hv_nmos w=2u l=0.6u ng=1\n", "")
    plan = DemuxPlan(path)
    rows = plan.channel_rows(3)
    assert [element.name for element in rows[0].elements] == ["MINV3N", "MBUF3N", "MSWN3"]
    assert [element.name for element in rows[1].elements] == ["MINV3P", "MBUF3P", "MSWP3", "MDMP3"]


def test_ports_in_another_order_are_refused(tmp_path):
    path = netlist(tmp_path, "VDD VSS BUS", "VSS VDD BUS")
    with pytest.raises(LuabiasError, match="the layout draws VDD VSS BUS S0"):
        DemuxPlan(path)


def test_a_device_the_rows_leave_out_is_refused(tmp_path):
    path = netlist(tmp_path, ".ends demux8", "XMEXTRA H0 G0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1\n.ends demux8")
    with pytest.raises(LuabiasError, match="the layout leaves out MEXTRA"):
        draw("demux8", tmp_path)


def test_a_missing_driver_is_refused(tmp_path):
    netlist(tmp_path, "XMBUF5P ", "XMBUF5Q ")
    with pytest.raises(LuabiasError, match="no instance MBUF5P"):
        draw("demux8", tmp_path)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(LuabiasError, match="run luabias size first"):
        draw("demux8", tmp_path)
