from pathlib import Path

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.analog import (DeviceLibrary, Layout, Mos, Plate, Resistor, Row, mos_device, read_subckt,
                                   requests)
from luabias.layout.devices import build_library

PORTS = {
    "ota": ["VDD", "VSS", "INP", "INN", "OUT", "PB", "NB"],
    "bias": ["VDD", "VSS", "PB", "NB"],
}


class Plan:
    """The instances of a cell's netlist, taken out one by one into rows."""

    def __init__(self, cell, path):
        ports, self.instances = read_subckt(path, cell)
        if ports != PORTS[cell]:
            raise LuabiasError(f"{path}: {cell} has ports {' '.join(ports)}, the layout draws {' '.join(PORTS[cell])}")
        self.by_name = {instance.name: instance for instance in self.instances}
        self.used = set()
        self.dummies = []
        self.library = None

    def take(self, name):
        if name not in self.by_name:
            raise LuabiasError(f"the netlist has no instance {name}")
        if name in self.used:
            raise LuabiasError(f"instance {name} is placed twice")
        self.used.add(name)
        return self.by_name[name]

    def stack(self, prefix):
        """The series devices PREFIX_0, PREFIX_1, ... or the single device PREFIX."""
        names = sorted((name for name in self.by_name if name == prefix or name.startswith(prefix + "_")),
                       key=lambda name: int(name.rsplit("_", 1)[1]) if name != prefix else 0)
        names = [name for name in names if name == prefix or name[len(prefix) + 1:].isdigit()]
        if not names:
            raise LuabiasError(f"the netlist has no device {prefix}")
        return [self.mos(name) for name in names]

    def mos(self, name):
        instance = self.take(name)
        drain, gate, source, bulk = instance.nodes
        return Mos(name, mos_device(instance), {"d": drain, "g": gate, "s": source, "b": bulk}, self)

    def dummy(self, name, like, net):
        device = mos_device(self.by_name[like])
        self.dummies.append(device)
        return Mos(name, device, {"d": net, "g": net, "s": net, "b": net}, self)

    def resistor(self, prefix):
        names = sorted((name for name in self.by_name if name == prefix or name.startswith(prefix + "_")),
                       key=lambda name: int(name.rsplit("_", 1)[1]) if name != prefix else 0)
        return Resistor(prefix, [self.take(name) for name in names], self)

    def plate(self, name):
        return Plate(self.take(name), self)

    def check_all_placed(self):
        missing = sorted(set(self.by_name) - self.used)
        if missing:
            raise LuabiasError(f"the layout leaves out {', '.join(missing)}")

    # device cells for the elements
    def pcell(self, device):
        return self.library.pcell(device)

    def rppd(self, w, l):
        return self.library.rppd(w, l)

    def cmim(self, w, l):
        return self.library.cmim(w, l)


def interleave(first, second):
    """Two stacks side by side in the order A B B A A B B A ..., so both see the same gradient."""
    order = []
    for index, (a, b) in enumerate(zip(first, second)):
        order += [a, b] if index % 2 == 0 else [b, a]
    return order


def ota_rows(plan):
    load = interleave(plan.stack("MLOAD1"), plan.stack("MLOAD2"))
    pair = [plan.mos("MIN1A"), plan.mos("MIN2A"), plan.mos("MIN2B"), plan.mos("MIN1B")]
    tail = plan.stack("MTAIL")
    if len(tail) != 2:
        raise LuabiasError(f"the layout draws a tail of two devices in series, not {len(tail)}")
    return [
        Row("output_n", [*plan.stack("MOUTN"), *plan.stack("MREPON"), *plan.stack("MREPFN"), *plan.stack("MFLOATN")],
            tap="p", tap_net="VSS"),
        Row("load", [plan.dummy("DLOAD_L", "MLOAD1_0", "VSS"), *load, plan.dummy("DLOAD_R", "MLOAD1_0", "VSS"),
                     *plan.stack("MSINK"), *plan.stack("MREPSNK")], tap="p", tap_net="VSS"),
        Row("pair", [plan.dummy("DPAIR_L", "MIN1A", "TAIL"), *pair, plan.dummy("DPAIR_R", "MIN1A", "TAIL")],
            ring="TAIL"),
        Row("tail", [tail[0], *plan.stack("MSOURCE")], tap="n", tap_net="VDD"),
        Row("replica_p", [tail[1], *plan.stack("MREPSRC"), *plan.stack("MFLOATP"), *plan.stack("MREPFP")],
            tap="n", tap_net="VDD"),
        Row("output_p", [*plan.stack("MOUTP"), *plan.stack("MREPOP")], tap="n", tap_net="VDD"),
        Row("compensation", [plan.resistor("RZ"), plan.plate("CM1"), plan.plate("CM2")]),
    ]


def bias_rows(plan):
    # the wide device of the core gets a row for each device of its stack
    wide = [Row(f"core_k{index}", [device], tap="p", tap_net="VSS") for index, device in enumerate(plan.stack("MCORE2"))]
    return [
        *wide,
        Row("core_n", [*plan.stack("MCORE1"), *plan.stack("MSTART")], tap="p", tap_net="VSS"),
        Row("sense", plan.stack("MSENSE"), tap="p", tap_net="VSS"),
        Row("core_p", plan.stack("MCORE3"), tap="n", tap_net="VDD"),
        Row("mirror_p", plan.stack("MCORE4"), tap="n", tap_net="VDD"),
        Row("pull", plan.stack("MPULL"), tap="n", tap_net="VDD"),
        Row("resistor", [plan.resistor("RCORE")]),
    ]


ROWS = {"ota": ota_rows, "bias": bias_rows}


def draw_amplifier_cell(cell, build="build"):
    build = Path(build)
    plan = Plan(cell, build / "netlist" / f"{cell}.spice")
    rows = ROWS[cell](plan)
    plan.check_all_placed()
    library = build_library(requests(plan.instances, plan.dummies), build, f"{cell}_devices", f"luabias layout {cell}")
    plan.library = DeviceLibrary(library)
    layout = Layout(cell, PORTS[cell], rows, plan)
    top = layout.draw()

    output = gdstk.Library(cell, unit=1e-6, precision=1e-9)
    output.add(top, *top.dependencies(True))
    return output
