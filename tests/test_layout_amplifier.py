from pathlib import Path

import gdstk
import pytest

from luabias.errors import LuabiasError
from luabias.layout import analog
from luabias.layout.amplifier import PORTS, Plan, interleave, ota_rows
from luabias.layout.rules import LABEL_DATATYPE, LAYERS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def built(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return gdstk.read_gds(str(path), unit=1e-6)


@pytest.mark.parametrize("cell", ["ota", "bias"])
def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    library = built(cell)
    top = [item for item in library.top_level() if item.name == cell]
    assert len(top) == 1
    metal4 = LAYERS["Metal4"]
    labels = {label.text for label in top[0].labels if (label.layer, label.texttype) == (metal4[0], LABEL_DATATYPE)}
    assert labels == set(PORTS[cell])
    # each label sits on Metal4
    shapes = top[0].get_polygons(layer=metal4[0], datatype=metal4[1])
    for label in top[0].labels:
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in shapes), label.text


def netlist_copy(tmp_path, cell, old, new):
    text = (BUILD / "netlist" / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_ports_in_another_order_are_refused(tmp_path):
    path = netlist_copy(tmp_path, "ota", ".subckt ota VDD VSS INP INN", ".subckt ota VDD VSS INN INP")
    with pytest.raises(LuabiasError, match="the layout draws VDD VSS INP INN OUT PB NB"):
        Plan("ota", path)


def test_a_device_the_rows_leave_out_is_refused(tmp_path):
    path = netlist_copy(tmp_path, "ota", ".ends ota", "XMEXTRA OUT X VSS VSS sg13_hv_nmos w=1u l=1u ng=1\n.ends ota")
    plan = Plan("ota", path)
    ota_rows(plan)
    with pytest.raises(LuabiasError, match="the layout leaves out MEXTRA"):
        plan.check_all_placed()


def test_a_missing_device_is_refused(tmp_path):
    path = netlist_copy(tmp_path, "ota", "XMIN2B ", "XMIN2C ")
    with pytest.raises(LuabiasError, match="no instance MIN2B"):
        ota_rows(Plan("ota", path))


def test_a_netlist_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(LuabiasError, match="has no complete .subckt ota"):
        Plan("ota", path)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(LuabiasError, match="run luabias size first"):
        Plan("ota", tmp_path / "absent.spice")


def test_stacks_are_interleaved_in_both_orders():
    assert interleave(["a0", "a1", "a2"], ["b0", "b1", "b2"]) == ["a0", "b0", "b1", "a1", "a2", "b2"]


def test_sizes_read_with_and_without_the_unit():
    assert analog.micron("0.5u") == pytest.approx(0.5)
    assert analog.micron("5e-07") == pytest.approx(0.5)
    with pytest.raises(LuabiasError, match="cannot read the size"):
        analog.micron("half")
