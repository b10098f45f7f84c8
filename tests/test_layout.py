import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from luabias.errors import LuabiasError
from luabias.layout import draw, gds_path
from luabias.netlist import write_cdac

CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "cdac_sizes.json"

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL = 25
PIN = 2
MIM = (36, 0)

# inner (row, column) to branch, every other inner place is branch 3
PATTERN = {(1, 2): 0, (1, 1): 1, (1, 3): 1, (0, 2): 2, (2, 2): 2, (1, 0): 2, (1, 4): 2}


def expected_cell(row, column):
    if row in (0, 4) or column in (0, 6):
        return "cu_dummy"
    return f"cu_b{PATTERN.get((row - 1, column - 1), 3)}"


def build_with(tmp_path, sizes):
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizes.json").write_text(json.dumps(sizes))
    return build


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("cdac")


def mim_centres(layout, top):
    centres = []
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.startswith("cu_"):
            continue
        region = db.Region(instance.cell.begin_shapes_rec(layout.layer(*MIM))).merged()
        assert region.count() == 1, f"{name} holds {region.count()} MIM shapes"
        box = region.bbox().transformed(instance.trans)
        centres.append((name, box.center().x, box.center().y))
    return centres


def ports(netlist):
    for line in netlist.read_text().splitlines():
        if line.startswith(".subckt cdac "):
            return line.split()[2:]
    raise AssertionError(f"{netlist} has no .subckt cdac line")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    build = build_with(tmp_path_factory.mktemp("layout"), json.loads(SIZES.read_text()))
    path = draw("cdac", build=str(build))
    netlist = write_cdac(json.loads(SIZES.read_text()), build / "netlist" / "cdac.spice", "tests/test_layout.py")
    return path, netlist


def test_writes_the_gds_where_gds_path_says(drawn):
    path, _ = drawn
    assert path == gds_path("cdac", build=str(path.parent.parent))
    assert path.is_file()
    assert (path.parent.parent / "layout" / "devices.gds").is_file()


def test_units_form_the_common_centroid_grid(drawn):
    layout, top = read(drawn[0])
    centres = mim_centres(layout, top)
    assert len(centres) == 35

    xs = sorted({x for _, x, _ in centres})
    ys = sorted({y for _, _, y in centres})
    assert len(xs) == 7 and len(ys) == 5
    steps = {b - a for a, b in zip(xs, xs[1:])} | {b - a for a, b in zip(ys, ys[1:])}
    assert len(steps) == 1, f"more than one pitch: {sorted(steps)}"

    for name, x, y in centres:
        assert name == expected_cell(ys.index(y), xs.index(x))


def test_switch_groups_sit_in_their_rings(drawn):
    layout, top = read(drawn[0])
    names = {instance.cell.name for instance in top.each_inst()}
    assert {"sw_top", "ring_top", "sw_driven", "ring_driven"} <= names

    devices = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("sw_"):
            devices[instance.cell.name] = sum(1 for child in instance.cell.each_inst()
                                              if child.cell.name.startswith("nmos_"))
    assert devices == {"sw_top": 30, "sw_driven": 8}


def test_every_port_and_top_node_is_labelled_on_metal(drawn):
    path, netlist = drawn
    layout, top = read(path)
    labelled = {}
    for metal, number in METALS.items():
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        pins = db.Region(top.shapes(layout.layer(number, PIN)))
        for shape in top.shapes(layout.layer(number, LABEL)).each():
            point = shape.text.trans.disp
            on_metal = metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
            has_pin = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
            labelled[shape.text.string] = (on_metal, has_pin)

    for port in ports(netlist):
        assert port in labelled, f"port {port} has no label in cdac"
        assert labelled[port] == (True, True), f"port {port} is not labelled on metal with a pin"
    for number in range(1, 16):
        assert labelled.get(f"T{number}", (False,))[0], f"T{number} is not labelled on metal"


def test_wider_and_repeated_switches_still_draw(tmp_path):
    sizes = json.loads(SIZES.read_text())
    sizes["switch_top"].update(w_um=1.5, l_um=0.5)
    for driven in sizes["switch_driven"]:
        driven.update(w_um=2.0, count=2)
    layout, top = read(draw("cdac", build=str(build_with(tmp_path, sizes))))
    counts = {instance.cell.name: sum(1 for child in instance.cell.each_inst())
              for instance in top.each_inst() if instance.cell.name.startswith("sw_")}
    assert counts == {"sw_top": 30, "sw_driven": 16}
    assert layout.cell("nmos_w1500_l500") is not None
    assert layout.cell("nmos_w2000_l600") is not None


# bad sizes

def failure(tmp_path, text):
    build = tmp_path / "build"
    build.mkdir(exist_ok=True)
    if text is not None:
        (build / "sizes.json").write_text(text)
    with pytest.raises(LuabiasError) as raised:
        draw("cdac", build=str(build))
    assert not gds_path("cdac", build=str(build)).exists()
    assert not (build / "layout").exists()
    return str(raised.value)


def edited(change):
    sizes = json.loads(SIZES.read_text())
    change(sizes)
    return json.dumps(sizes)


def test_missing_sizes_file_fails(tmp_path):
    assert "sizes.json: no such file" in failure(tmp_path, None)


def test_garbled_sizes_file_fails(tmp_path):
    assert "not valid JSON" in failure(tmp_path, '{"cu": {"w_um": 2.6,')


def test_missing_key_is_named(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes.pop("switch_top")))
    assert "missing key switch_top" in message


def test_missing_driven_width_is_named(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_driven"][2].pop("w_um")))
    assert "switch_driven[2]: missing key w_um" in message


def test_text_for_a_number_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["cu"].update(w_um="2.6u")))
    assert "cu.w_um must be a positive number" in message


def test_zero_count_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_driven"][0].update(count=0)))
    assert "switch_driven[0].count" in message


def test_branch_given_twice_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_driven"][1].update(branch=0)))
    assert "branches 0 to 3 once each" in message


def test_width_off_the_10_nm_grid_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_top"].update(w_um=0.605)))
    assert "switch_top.w_um 0.605 is no multiple of 10 nm" in message


def test_width_just_under_the_kit_minimum_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_driven"][3].update(w_um=0.29)))
    assert "switch_driven[3].w_um 0.29 is outside the kit's 0.3 to 10 um" in message


def test_length_just_over_the_kit_maximum_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["switch_top"].update(l_um=10.01)))
    assert "switch_top.l_um 10.01 is outside" in message


def test_unit_just_over_the_mim_area_limit_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["cu"].update(w_um=75.01, l_um=75.0)))
    assert "exceeds the kit's 5625 um2" in message


def test_narrowest_finger_draws_with_contacts(tmp_path):
    sizes = json.loads(edited(lambda sizes: sizes["switch_top"].update(w_um=0.3)))
    layout, _ = read(draw("cdac", build=str(build_with(tmp_path, sizes))))
    contacts = db.Region(layout.cell("nmos_w300_l600").begin_shapes_rec(layout.layer(6, 0)))
    assert contacts.count() >= 2


def test_other_array_shape_fails(tmp_path):
    message = failure(tmp_path, edited(lambda sizes: sizes["array"].update(columns=4)))
    assert "3 x 5 array with 20 dummies" in message


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    build = build_with(tmp_path, json.loads(SIZES.read_text()))
    with pytest.raises(LuabiasError, match="klayout is not on PATH"):
        draw("cdac", build=str(build))
    assert not gds_path("cdac", build=str(build)).exists()
