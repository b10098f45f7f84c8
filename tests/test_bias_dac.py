import re
from pathlib import Path

import pytest

from luabias.netlist import render

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"

# the one net that changes its name between a cell and the top: the DAC output is the bus
RENAMED = {("integrator", "OUT"): "BUS"}


def ports(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M)
    assert found, f"{path} has no .subckt {cell}"
    return found.group(1).split()


def wiring_misses(text):
    """Each instance pin of bias_dac whose net is not the port's own name."""
    misses = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, *nets, cell = line.split()
        expected = [RENAMED.get((cell, port), port) for port in ports(cell)]
        if len(nets) != len(expected):
            misses.append(f"{name}: {len(nets)} nets for the {len(expected)} ports of {cell}")
            continue
        misses += [f"{name}.{port}: {net}" for port, net in zip(ports(cell), nets)
                   if net != RENAMED.get((cell, port), port)]
    return misses


def built():
    path = NETLISTS / "bias_dac.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path.read_text()


def test_every_pin_on_its_own_net():
    text = built()
    assert wiring_misses(text) == []
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("X")] == [
        "clockgen", "integrator", "demux8"]


def test_top_ports_reach_the_cells():
    text = built()
    top = re.search(r"^\.subckt\s+bias_dac\s+(.*)$", text, re.M).group(1).split()
    assert top == ["VDD", "VSS", "VREF", "VCM", "CLK", "RST", "UP", "B0", "B1", "B2", "B3",
                   *(f"S{k}" for k in range(8)), *(f"H{k}" for k in range(8)), "BUS"]
    body = " ".join(line for line in text.splitlines() if line.startswith("X"))
    assert all(re.search(rf"(?<!\S){port}(?!\S)", body) for port in top)


def test_swapped_code_lines_are_found():
    # finding P1 of the design review: SEL1 and SEL2 crossed between clockgen and the integrator
    text = built().replace("P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW BUS integrator", "P2E SEL0 SEL2 SEL1 SEL3 UPQ RSW BUS integrator")
    assert wiring_misses(text) == ["XINTEGRATOR.SEL1: SEL2", "XINTEGRATOR.SEL2: SEL1"]


def test_missing_pin_is_found():
    text = built().replace(" H7 demux8", " demux8")
    assert wiring_misses(text) == ["XDEMUX8: 18 nets for the 19 ports of demux8"]


def test_template_names_its_generator():
    text = render("bias_dac.spice.j2", {"generator": "test"})
    assert "written by test from templates/bias_dac.spice.j2" in text
