import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from luabias.checks import check_cell
from luabias.errors import LuabiasError
from luabias.layout import draw, gds_path
from luabias.netlist import write_cdac

CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
SIZES = CASES / "cdac_sizes.json"

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL = 25
PIN = 2
MIM = (36, 0)
ACTIV = (1, 0)
PSD = (14, 0)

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


# layout checks on the drawn cdac

def edited_gds(drawn, tmp_path, edit):
    """The drawn cdac after edit(layout, top), written to tmp_path, and what edit returned."""
    layout, top = read(drawn[0])
    result = edit(layout, top)
    path = tmp_path / "cdac.gds"
    layout.write(str(path))
    return path, result


def check_failure(path):
    with pytest.raises(LuabiasError) as raised:
        check_cell("cdac", path)
    return str(raised.value)


def unit_at(layout, top, row, column):
    """Instance and MIM box of the unit at a (row, column) of the 5 x 7 grid."""
    units = []
    for instance in top.each_inst():
        region = db.Region(instance.cell.begin_shapes_rec(layout.layer(*MIM)))
        if not region.is_empty():
            units.append((instance, region.bbox().transformed(instance.trans)))
    xs = sorted({box.left for _, box in units})
    ys = sorted({box.bottom for _, box in units})
    return next((instance, box) for instance, box in units if (box.left, box.bottom) == (xs[column], ys[row]))


def centre(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def rewire(layout, top, cut, strap):
    """Cut the branch 3 unit at row 1 column 2 from its driven trunk, strap it to its branch 2 neighbour, or both."""
    metal5 = layout.layer(METALS["Metal5"], 0)
    unit, box = unit_at(layout, top, 1, 2)
    _, neighbour = unit_at(layout, top, 1, 3)
    if cut:
        wires = [shape for shape in top.shapes(metal5).each() if shape.bbox().overlaps(box)]
        assert len(wires) == 1
        top.shapes(metal5).erase(wires[0])
    if strap:
        top.shapes(metal5).insert(db.Box(box.right - 200, box.bottom, neighbour.left + 200, box.bottom + 300))
    return f"{unit.cell.name} at {centre(box)}"


def test_drawn_layout_passes_the_checks(drawn, capsys):
    check_cell("cdac", drawn[0])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["cdac wiring", "cdac centroid", "cdac dummy ring",
                                                      "cdac guard rings"]
    assert all(": pass" in line for line in lines)
    assert "(1, 2, 4, 8 units in branches 0, 1, 2 and 3), 20 dummies with both plates on VCM" in lines[0]


def test_unit_rewired_to_another_branch_fails(drawn, tmp_path):
    path, unit = edited_gds(drawn, tmp_path, lambda layout, top: rewire(layout, top, True, True))
    message = check_failure(path)
    assert f"{unit} has its driven plate on branch 2 and its top plate on branch 3" in message
    assert "branch 2 has 5 units, expected 4; branch 3 has 7 units, expected 8" in message
    assert f"{unit} is on branch 2, its cell name puts it on branch 3" in message
    assert "branch 2 centroid is" in message


def test_unit_on_two_branches_fails(drawn, tmp_path):
    path, unit = edited_gds(drawn, tmp_path, lambda layout, top: rewire(layout, top, False, True))
    joined = check_failure(path).split("the driven plates of ")[1].split(" reach branches 2 and 3")[0]
    assert unit in joined


def test_unit_on_no_branch_fails(drawn, tmp_path):
    path, unit = edited_gds(drawn, tmp_path, lambda layout, top: rewire(layout, top, True, False))
    assert f"the driven plate of {unit} reaches no DR and DC switch pair" in check_failure(path)


def test_swapped_cell_names_pass(drawn, tmp_path, capsys):
    def swap(layout, top):
        (first, first_box), (second, second_box) = unit_at(layout, top, 1, 2), unit_at(layout, top, 1, 3)
        first_cell, second_cell = first.cell_index, second.cell_index
        first.cell_index, second.cell_index = second_cell, first_cell
        return centre(first_box), centre(second_box)

    path, places = edited_gds(drawn, tmp_path, swap)
    check_cell("cdac", path)
    wiring = capsys.readouterr().out.splitlines()[0]
    assert wiring.startswith("cdac wiring: pass")
    assert f"cu_b2 at {places[0]} is on branch 3, its cell name puts it on branch 2" in wiring
    assert f"cu_b3 at {places[1]} is on branch 2, its cell name puts it on branch 3" in wiring


def outer_ring(layout, top, keep):
    """A p-tap ring around the whole cell, with only the group rings named in keep."""
    for instance in [instance for instance in top.each_inst() if instance.cell.name.startswith("ring_")]:
        if instance.cell.name not in keep:
            instance.delete()
    inner = top.bbox().enlarged(2000, 2000)
    outer = inner.enlarged(1000, 1000)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for layer in (ACTIV, PSD):
        for side in sides:
            top.shapes(layout.layer(*layer)).insert(side)


def test_outer_ring_does_not_stand_in_for_a_group_ring(drawn, tmp_path):
    path, _ = edited_gds(drawn, tmp_path, lambda layout, top: outer_ring(layout, top, {"ring_top"}))
    message = check_failure(path)
    assert ("sw_driven (NMOS) is not enclosed by a closed p-tap ring of its own, "
            "the nearest one around it also encloses sw_top and 35 unit capacitors") in message
    assert "sw_top (NMOS)" not in message


def test_outer_ring_around_both_group_rings_passes(drawn, tmp_path, capsys):
    path, _ = edited_gds(drawn, tmp_path, lambda layout, top: outer_ring(layout, top, {"ring_top", "ring_driven"}))
    check_cell("cdac", path)
    assert "cdac guard rings: pass" in capsys.readouterr().out


@pytest.mark.parametrize("script, says", [
    ("move_unit.py", "branch 3 centroid is"),
    ("delete_ring.py", "sw_driven (NMOS) is not enclosed by a closed p-tap ring"),
])
def test_planted_fault_fails_the_check(drawn, tmp_path, script, says):
    gds = tmp_path / "build" / "gds" / "cdac.gds"
    gds.parent.mkdir(parents=True)
    shutil.copyfile(drawn[0], gds)
    subprocess.run([sys.executable, str(FAULTS / script)], cwd=tmp_path, check=True, capture_output=True)
    assert says in check_failure(gds)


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
