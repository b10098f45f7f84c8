from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from luabias.errors import LuabiasError
from luabias.layout import draw
from luabias.layout.analog import DeviceLibrary, read_subckt, requests
from luabias.layout.devices import build_library
from luabias.layout.logic import CLOCKGEN_PORTS, draw_logic
from luabias.layout.rules import LABEL_DATATYPE, LAYERS

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "clockgen_netlist" / "clockgen.spice"
DRIVERS = CASES / "integrator_drivers.spice"


def netlist(folder, old=None, new=None):
    text = NETLIST.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / "netlist" / "clockgen.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clockgen")
    netlist(folder)
    return draw("clockgen", folder)


@pytest.fixture(scope="module")
def layout(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def devices(layout, top):
    return [instance for instance in top.each_inst() if instance.cell.name.startswith("dev_")]


def rings(layout, top):
    found = []
    for instance in top.each_inst():
        if instance.cell.name.startswith("ring_"):
            activ = region(layout, instance.cell, "Activ").merged()
            assert activ.count() == 1 and activ[0].holes() == 1, f"{instance.cell.name} is not a closed ring"
            hole = db.Region(activ.bbox()) - activ
            found.append((instance.cell, hole.transformed(instance.trans)))
    return found


def test_every_port_is_labelled_on_metal_in_the_top_cell(layout):
    top = layout.top_cell()
    assert top.name == "clockgen"
    metal4 = db.Region(top.shapes(layout.layer(*LAYERS["Metal4"])))
    labels = {}
    for shape in top.shapes(layout.layer(LAYERS["Metal4"][0], LABEL_DATATYPE)).each():
        point = shape.text.trans.disp
        labels[shape.text.string] = not metal4.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    assert labels == {port: True for port in CLOCKGEN_PORTS}


def test_every_port_column_is_free_above_and_below_its_label(layout):
    top = layout.top_cell()
    metal4 = db.Region(top.shapes(layout.layer(*LAYERS["Metal4"])))
    box = top.bbox()
    for shape in top.shapes(layout.layer(LAYERS["Metal4"][0], LABEL_DATATYPE)).each():
        x = shape.text.trans.disp.x
        column = metal4.interacting(db.Region(db.Box(x - 1, box.bottom, x + 1, box.top))).merged()
        assert column.count() == 1, shape.text.string


def test_every_device_is_drawn_once(layout):
    top = layout.top_cell()
    _, instances = read_subckt(NETLIST, "clockgen")
    drawn = Counter(instance.cell.name.removeprefix("dev_clockgen_") for instance in devices(layout, top))
    assert drawn == Counter(instance.name for instance in instances)
    for instance in devices(layout, top):
        children = [child.cell.name for child in instance.cell.each_inst()]
        assert len(children) == 1 and children[0].split("_")[0] in ("nmos", "pmos"), instance.cell.name


def test_each_row_sits_in_a_closed_ring_of_its_own_kind(layout):
    top = layout.top_cell()
    found = rings(layout, top)
    kinds = Counter("p" if not region(layout, cell, "pSD").is_empty() else "n" for cell, _ in found)
    assert kinds["p"] == kinds["n"] >= 2
    well = region(layout, top, "NWell").merged()
    for instance in devices(layout, top):
        box = db.Region(instance.bbox())
        holders = [cell for cell, hole in found if (box - hole).is_empty()]
        assert len(holders) == 1, instance.cell.name
        p_ring = not region(layout, holders[0], "pSD").is_empty()
        assert p_ring == instance.cell.name.startswith("dev_clockgen_MN"), instance.cell.name
        assert (box - well).is_empty() != p_ring, instance.cell.name


def test_the_integrator_drivers_draw_with_their_wide_devices(tmp_path):
    ports, instances = read_subckt(DRIVERS, "drivers")
    library = DeviceLibrary(build_library(requests(instances), tmp_path, "drivers_devices", "tests"))
    top = draw_logic("drivers", ports, instances, library)
    assert sorted(label.text for label in top.labels) == sorted(ports)
    names = Counter(reference.cell.name for reference in top.references if reference.cell.name.startswith("dev_"))
    assert names == Counter(f"dev_drivers_{instance.name}" for instance in instances)
    assert {"nmos_w4800_l600_ng8", "pmos_w9600_l500_ng8"} <= {cell.name for cell in top.dependencies(True)}


def test_a_device_that_is_not_sg13_hv_is_refused(tmp_path):
    netlist(tmp_path, "XMNCLKN CLKN CLK VSS VSS sg13_hv_nmos", "XMNCLKN CLKN CLK VSS VSS sg13_lv_nmos")
    with pytest.raises(LuabiasError, match="MNCLKN: sg13_lv_nmos is not an sg13_hv device"):
        draw("clockgen", tmp_path)


def test_a_port_that_reaches_no_device_is_refused():
    ports, instances = read_subckt(NETLIST, "clockgen")
    kept = [instance for instance in instances if instance.name not in ("MNRESET_Q", "MPRESET_Q")]
    with pytest.raises(LuabiasError, match="clockgen: port RSW reaches no device"):
        draw_logic("clockgen", ports, kept, None)


def test_a_bulk_off_its_supply_is_refused():
    ports, instances = read_subckt(NETLIST, "clockgen")
    instances[1].nodes[3] = "VSS"
    with pytest.raises(LuabiasError, match="MPCLKN has its bulk on VSS, not on VDD"):
        draw_logic("clockgen", ports, instances, None)


def test_ports_in_another_order_are_refused(tmp_path):
    netlist(tmp_path, ".subckt clockgen VDD VSS CLK", ".subckt clockgen VSS VDD CLK")
    with pytest.raises(LuabiasError, match="the layout draws VDD VSS CLK RST"):
        draw("clockgen", tmp_path)
