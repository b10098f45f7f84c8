import shutil
from pathlib import Path

import gdstk
import pytest

from luabias.errors import LuabiasError
from luabias.layout import draw
from luabias.layout.canvas import nm
from luabias.layout.integrator import PAIRS, PORTS, TRIM, Integrator, covering, plate_row
from luabias.layout.rules import LABEL_DATATYPE

BUILT = Path(__file__).resolve().parent.parent / "build"


def copy_build(folder, old=None, new=None):
    """A build folder with the built netlists and block layouts, the integrator netlist edited."""
    shutil.copytree(BUILT / "netlist", folder / "netlist")
    (folder / "gds").mkdir()
    for cell in ("cdac", "ota", "bias"):
        shutil.copy(BUILT / "gds" / f"{cell}.gds", folder / "gds")
    shutil.copy(BUILT / "sizes.json", folder)
    if old is not None:
        path = folder / "netlist" / "integrator.spice"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return folder


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = copy_build(tmp_path_factory.mktemp("integrator"))
    integrator = Integrator(folder)
    top = integrator.draw()
    return integrator, top


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, top = drawn
    labels = {label.text for label in top.labels if label.texttype == LABEL_DATATYPE}
    assert set(PORTS) <= labels
    assert "SUM" in labels
    assert {f"T{number}" for number in range(1, 16)} <= labels


def test_the_lines_of_each_switch_pair_are_drawn_equally_long_but_for_their_trim(drawn):
    integrator, _ = drawn
    for first, second in PAIRS:
        matched = [integrator.lengths[net] - TRIM.get(net, 0) for net in (first, second)]
        assert abs(matched[0] - matched[1]) <= 10, (first, second, matched)


def test_no_two_nets_drop_in_one_column(drawn):
    integrator, _ = drawn
    columns = {}
    for net, x, _, _ in integrator.drops:
        columns.setdefault(x, set()).add(net)
    assert all(len(nets) == 1 for nets in columns.values())


def test_a_riser_between_two_plates_lands_on_neither():
    library = gdstk.Library()
    cell = gdstk.Cell("plate")
    cell.add(gdstk.rectangle((-0.6, -0.6), (10.6, 10.6), layer=67, datatype=0))
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=36, datatype=0))
    cell.add(gdstk.rectangle((0.17, 0.17), (9.83, 9.83), layer=126, datatype=0))
    library.add(cell)
    row = plate_row(cell, 0, 0)
    first, second = row["top"][0], row["top"][1]
    assert covering(row, "top", (first.x0 + first.x1) // 2) is first
    assert covering(row, "top", (first.x1 + second.x0) // 2) is None
    assert covering(row, "top", first.x1 - 100) is None
    assert covering(row, "bottom", (second.x0 + second.x1) // 2) is row["bottom"][1]


def test_a_plate_with_its_bottom_on_sum_is_refused(tmp_path):
    folder = copy_build(tmp_path, "XCF3 SUM OUT", "XCF3 OUT SUM")
    with pytest.raises(LuabiasError, match="CF3 must have its top plate on SUM"):
        draw("integrator", folder)


def test_a_netlist_without_the_reset_switch_is_refused(tmp_path):
    folder = copy_build(tmp_path, "XMRST OUT RSW_G SUM VSS", "XMRST OUT RSW_G OUT VSS")
    with pytest.raises(LuabiasError, match="no reset switch MRST"):
        draw("integrator", folder)


def test_a_missing_block_layout_is_refused_and_leaves_no_layout(tmp_path):
    folder = copy_build(tmp_path)
    (folder / "gds" / "ota.gds").unlink()
    with pytest.raises(LuabiasError, match="ota.gds is missing"):
        draw("integrator", folder)
    assert not (folder / "gds" / "integrator.gds").exists()


def test_the_built_layout_is_the_one_that_the_build_draws(drawn):
    _, top = drawn
    built = gdstk.read_gds(str(BUILT / "gds" / "integrator.gds"), unit=1e-6)
    cell = [cell for cell in built.top_level() if cell.name == "integrator"][0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    (a0, b0), (a1, b1) = top.bounding_box()
    assert [nm(value) for value in (x0, y0, x1, y1)] == [nm(value) for value in (a0, b0, a1, b1)]
