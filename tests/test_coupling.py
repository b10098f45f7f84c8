import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from luabias.cli import main
from luabias.coupling import (HOLD_BUS_MAX_FF, HOLD_GATE_MAX_FF, coupling, hold_report, is_switching, read_netlist,
                              report)
from luabias.errors import LuabiasError
from luabias.kit import root

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "coupling"
FIXTURE = TESTS / "fixtures" / "cdac.spice"
GDS = ROOT / "build" / "gds" / "cdac.gds"

METAL2 = (10, 0)
METAL2_LABEL = (10, 25)


def build_with_sizes(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(CASES / "sizes.json", build / "sizes.json")
    return build


def to(result, name):
    return dict(result.switching)[name]


# netlist reading

def test_parallel_pieces_add_up():
    result = coupling(read_netlist(CASES / "parallel.spice"), "SUM")
    assert to(result, "TC0") == pytest.approx(1.75e-15)
    assert result.ground == pytest.approx(3e-15)
    assert (result.quiet_count, result.quiet_total) == (2, pytest.approx(7e-16))


def test_pieces_of_one_net_do_not_couple_to_it():
    netlist = read_netlist(CASES / "parallel.spice")
    assert ("SUM", "SUM") not in netlist.capacitors
    assert "SUM__1" not in netlist.names


def test_probed_net_matches_without_case():
    assert to(coupling(read_netlist(CASES / "parallel.spice"), "sum"), "TC0") == pytest.approx(1.75e-15)


@pytest.mark.parametrize("case", ["order_up.spice", "order_down.spice"])
def test_largest_coupling_comes_first(case):
    result = coupling(read_netlist(CASES / case), "SUM")
    assert [name for name, _ in result.switching] == ["TS3", "P1E_N", "TC1"]
    assert result.switching_total == pytest.approx(1.4e-15)


def test_missing_net_fails():
    with pytest.raises(LuabiasError, match="OUT2 is not in"):
        coupling(read_netlist(CASES / "parallel.spice"), "OUT2")


def test_net_with_no_capacitor_fails():
    with pytest.raises(LuabiasError, match="VREF has no capacitor"):
        coupling(read_netlist(CASES / "order_up.spice"), "VREF")


def test_garbled_value_fails():
    with pytest.raises(LuabiasError, match=r"garbled.spice:3: capacitor value '2.0e-1x5' is not a number"):
        read_netlist(CASES / "garbled.spice")


def test_line_without_value_fails():
    with pytest.raises(LuabiasError, match=r"short.spice:2: a capacitor line must read"):
        read_netlist(CASES / "short.spice")


def test_netlist_without_capacitors_fails():
    with pytest.raises(LuabiasError, match="holds no capacitor line"):
        read_netlist(CASES / "empty.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LuabiasError, match="no such file"):
        read_netlist(tmp_path / "none.spice")


# switching nets

@pytest.mark.parametrize("net", [
    "P1", "P2E", "P1_B", "P1E_N", "p2e_d", "DRIVE_0", "CLEAR_3", "TC0_G", "DR0_BN", "TS3", "DC2",
    "XCDAC_TC0", "XCDAC_d2", "d3", "SEL1", "UPQ", "RSW_N",
])
def test_switching_nets(net):
    assert is_switching(net)


@pytest.mark.parametrize("net", ["SUM", "OUT", "VREF", "VCM", "t1", "XCDAC_T1", "P12", "P1X", "D4", "XOTA_TC0"])
def test_quiet_nets(net):
    assert not is_switching(net)


# report

def test_report_writes_the_table_with_steps_on_sum(tmp_path):
    build = build_with_sizes(tmp_path)
    text, target = report("order", "SUM", top=2, netlist=CASES / "order_down.spice", build=build)
    assert target == build / "coupling" / "order.txt"
    assert target.read_text() == text
    rows = [line.split() for line in text.splitlines() if re.match(r"\s+(TS3|P1E_N|TC1)\s", line)]
    assert rows == [["TS3", "0.700", "70.0"], ["P1E_N", "0.500", "50.0"]]
    assert "to 3 switching nets: 1.400 fF, 140.0 uV an edge" in text
    assert "to ground (VSS, 0): 1.000 fF" in text


def test_report_has_no_step_column_off_sum(tmp_path):
    text, _ = report("parallel", "OUT", netlist=CASES / "parallel.spice", build=build_with_sizes(tmp_path))
    assert "uV" not in text
    assert "to 0 switching nets" in text and "to ground (VSS, 0): 10.000 fF" in text


def test_report_without_cf_fails(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizes.json").write_text('{"typical_corner": "tt", "cf": {}}')
    with pytest.raises(LuabiasError, match="no Cf at the typical corner"):
        report("order", "SUM", netlist=CASES / "order_up.spice", build=build)


def test_failed_report_removes_the_older_one(tmp_path):
    build = build_with_sizes(tmp_path)
    report("parallel", "SUM", netlist=CASES / "parallel.spice", build=build)
    with pytest.raises(LuabiasError, match="OUT2 is not in"):
        report("parallel", "SUM,OUT2", netlist=CASES / "parallel.spice", build=build)
    assert not (build / "coupling" / "parallel.txt").exists()


def test_top_below_one_fails(tmp_path):
    with pytest.raises(LuabiasError, match="--top must be a whole number of at least 1"):
        report("parallel", "SUM", top=0, netlist=CASES / "parallel.spice", build=build_with_sizes(tmp_path))


def test_command_reports_a_missing_net(tmp_path, capsys):
    build = build_with_sizes(tmp_path)
    assert main(["coupling", "parallel", "--netlist", str(CASES / "parallel.spice"), "--build", str(build)]) == 0
    assert main(["coupling", "order", "--netlist", str(CASES / "order_up.spice"), "--build", str(build)]) == 1
    assert "luabias coupling: OUT is not in" in capsys.readouterr().err


# hand calculation of one bus pair in the drawn cdac

def magic_sidewall(types):
    """Sidewall coefficient (aF) and offset (um) of the kit's nominal extraction style."""
    text = (root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    assert re.search(r"^\s*units\s+microns\s*$", text, re.M)
    assert "aF/um for perimeter and sidewall caps" in text
    variants = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            variants = set(fields[1].split(","))
        elif fields[:2] == ["defaultsidewall", types] and (variants is None or variants & {"()", "*"}):
            return float(fields[3]), float(fields[4]) if len(fields) > 4 else 0.0
    raise AssertionError(f"no nominal defaultsidewall line for {types}")


def rail(layout, top, name):
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL2))).merged()
    labels = [shape.text for shape in top.shapes(layout.layer(*METAL2_LABEL)).each() if shape.is_text()
              and shape.text.string == name]
    assert len(labels) == 1, f"{len(labels)} Metal2 labels {name}"
    point = labels[0].trans.disp
    shapes = list(metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).each())
    assert len(shapes) == 1 and shapes[0].is_box(), f"the {name} rail is no plain Metal2 box"
    return shapes[0].bbox().to_dtype(layout.dbu)


@pytest.mark.parametrize("lower, upper", [("TC0", "TC1"), ("TC2", "TC3"), ("DC1", "DC0")])
def test_bus_pair_matches_magic_sidewall(lower, upper):
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("cdac")
    below, above = rail(layout, top, lower), rail(layout, top, upper)
    length = min(below.right, above.right) - max(below.left, above.left)
    spacing = above.bottom - below.top
    sidecap, offset = magic_sidewall("allm2")
    hand_ff = sidecap * length / (spacing + offset) / 1000
    extracted_ff = to(coupling(read_netlist(FIXTURE), lower), upper) * 1e15
    assert length > 0 and spacing > 0 and abs(extracted_ff / hand_ff - 1) < 0.3, (
        f"{lower}-{upper}: {length:.3f} um side by side at {spacing:.3f} um, {sidecap} aF/um over"
        f" ({spacing:.3f} {offset:+.3f}) um gives {hand_ff:.3f} fF by hand, {extracted_ff:.3f} fF extracted"
    )


# hold coupling of demux8

SHIELDED_FF = {"BUS": 0.825, "S": 0.043, "G": 0.26, "GN": 0.292}


def hold_netlist(folder, changes=(), drop=()):
    """An extracted demux8 with the shielded layout's couplings, changed as (channel, line, fF)."""
    values = {(k, line): farads for k in range(8) for line, farads in SHIELDED_FF.items()}
    values.update({(k, line): farads for k, line, farads in changes})
    nets = {"BUS": lambda k: "BUS", "S": lambda k: f"S{k}", "G": lambda k: f"g{k}", "GN": lambda k: f"g{k}n"}
    lines = ["* demux8 hold couplings", ".subckt demux8 VDD VSS BUS H0 H1 H2 H3 H4 H5 H6 H7"]
    for (k, line), farads in values.items():
        net = nets[line](k)
        if net not in drop:
            lines.append(f"Cw{len(lines)} H{k} {net} {farads}f")
    for k in range(8):
        lines.append(f"Cw{len(lines)} H{k} VSS 14p")
        for net in (f"g{k}", f"g{k}n", f"S{k}"):
            if net not in drop:
                lines.append(f"Cw{len(lines)} {net} VSS 2f")
    path = folder / "demux8.spice"
    path.write_text("\n".join(lines + [".ends demux8"]) + "\n")
    return read_netlist(path)


def test_shielded_hold_nodes_pass(tmp_path):
    text, excess = hold_report(hold_netlist(tmp_path))
    assert excess == []
    assert "H3     0.825  0.043  0.260  0.292" in text


@pytest.mark.parametrize("line, bound", [("BUS", HOLD_BUS_MAX_FF), ("S", HOLD_GATE_MAX_FF), ("G", HOLD_GATE_MAX_FF),
                                         ("GN", HOLD_GATE_MAX_FF)])
def test_coupling_just_past_its_bound_fails(tmp_path, line, bound):
    _, excess = hold_report(hold_netlist(tmp_path, [(5, line, bound)]))
    assert excess == []
    _, excess = hold_report(hold_netlist(tmp_path, [(5, line, bound * 1.001)]))
    assert len(excess) == 1 and excess[0].startswith("H5 couples") and f"more than {bound:g} fF" in excess[0]


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_largest_coupling_is_named_in_either_order(tmp_path, first, second):
    text, _ = hold_report(hold_netlist(tmp_path, [(first, "G", 0.4), (second, "G", 0.3)]))
    assert f"H{first} to G{first} 0.400 fF" in text


def test_unshielded_bus_track_fails(tmp_path):
    _, excess = hold_report(hold_netlist(tmp_path, [(3, "BUS", 56.175)]))
    assert excess == ["H3 couples 56.175 fF to BUS, more than 2 fF"]


def test_missing_gate_line_fails(tmp_path):
    with pytest.raises(LuabiasError, match="G4N is not in"):
        hold_report(hold_netlist(tmp_path, drop=["g4n"]))


def test_garbled_hold_netlist_fails(tmp_path):
    netlist = hold_netlist(tmp_path)
    netlist.path.write_text(netlist.path.read_text().replace("0.26f", "0.26q", 1))
    with pytest.raises(LuabiasError, match="is not a number"):
        read_netlist(netlist.path)


def test_hold_command_fails_and_keeps_the_report(tmp_path, capsys):
    path = hold_netlist(tmp_path, [(3, "BUS", 56.175)]).path
    build = tmp_path / "build"
    assert main(["coupling", "demux8", "--hold", "--netlist", str(path), "--build", str(build)]) == 1
    assert "H3 couples 56.175 fF to BUS" in capsys.readouterr().err
    assert "over: H3 couples 56.175 fF to BUS" in (build / "coupling" / "demux8_hold.txt").read_text()
    clean = hold_netlist(tmp_path).path
    assert main(["coupling", "demux8", "--hold", "--netlist", str(clean), "--build", str(build)]) == 0
    assert (build / "coupling" / "demux8_hold.txt").read_text().endswith("pass\n")


def test_top_that_is_no_number_fails(tmp_path, capsys):
    assert main(["coupling", "cdac", "--top", "abc", "--build", str(tmp_path)]) == 1
    assert "--top must be a whole number of at least 1, not abc" in capsys.readouterr().err


def test_hold_check_of_another_cell_fails(tmp_path, capsys):
    assert main(["coupling", "integrator", "--hold", "--build", str(tmp_path)]) == 1
    assert "not of integrator" in capsys.readouterr().err
