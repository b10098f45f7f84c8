from pathlib import Path

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.analog import (RING_GAP, DeviceLibrary, Mos, mos_device, read_subckt, requests, tap_strip,
                                   tap_width)
from luabias.layout.canvas import Box, Canvas, bbox, nm, pad_size, stack_pad, wire_width
from luabias.layout.devices import build_library
from luabias.layout.rules import LABEL_DATATYPE, LAYERS, PIN_DATATYPE, min_area_side, rule, snap_up

PORTS = ["VDD", "VSS", "VREF", "VCM", "P1", "P2", "P1E", "P2E", "SEL0", "SEL1", "SEL2", "SEL3", "UPQ", "RSW", "OUT"]
BLOCKS = {"CDAC": "cdac", "OTA": "ota", "BIAS": "bias"}
GATES = [f"{kind}{branch}" for kind in ("TS", "TC", "DR", "DC") for branch in range(4)]
DRIVER_PORTS = ["P1", "P2", "P1E", "P2E", "SEL0", "SEL1", "SEL2", "SEL3", "UPQ", "RSW", *GATES, "RSW_G", "VDD",
                "VSS"]
PLATES = 5
PAIRS = [(f"TC{branch}", f"TS{branch}") for branch in range(4)] + [(f"DR{branch}", f"DC{branch}") for branch in range(4)]
# gate rails in pairs between VDD and VSS, so that each has a neighbour on either side at the same pitch
GATE_RAILS = ["VDD", *(net for pair in PAIRS for net in pair), "VSS"]
# rail added to a gate line beyond the length match, in nm, set from signoff extract of this layout: the
# escapes beside cdac run at the pin pitch of 0.5 um and the drivers' columns cross their own rows,
# so equal lengths still left the TC lines of branches 0 and 1 3 and 9 fF above their TS lines
TRIM = {"TS0": 57000, "TS1": 133000, "TC2": 56000, "TC3": 6000,
        "DC0": 30000, "DR1": 31000, "DC2": 44000, "DR3": 98000}

# the assembly's own spacings, in nm
BLOCK_GAP = 6000
ESCAPE_GAP = 1200
DROP_PITCH = 800
RAIL_PITCH = 800
GATE_PITCH = 2000
RAIL_GAP = 2000
DRIVER_GAP = 3000
PLATE_GAP = 3000
PLATE_RISE = 5000
RISER_DEPTH = 6000
JOIN_WIDTH = 10000

LABEL_LAYERS = {number: name for name, (number, _) in LAYERS.items()}


class Block:
    """A drawn cell placed whole, with its port labels as pins."""

    def __init__(self, cell, name):
        self.cell = cell
        self.name = name
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.labels = {}
        for label in cell.labels:
            if label.texttype != LABEL_DATATYPE or label.layer not in LABEL_LAYERS:
                continue
            self.labels[label.text] = (nm(label.origin[0]), nm(label.origin[1]), LABEL_LAYERS[label.layer])
        self.x = self.y = 0

    def place(self, x0, y0):
        """Move the block so that its bounding box starts at (x0, y0)."""
        step = 2 * rule("grid")
        self.x = (x0 - self.box.x0) // step * step
        self.y = (y0 - self.box.y0) // step * step

    @property
    def placed(self):
        return self.box.moved(self.x, self.y)

    def pin(self, text):
        if text not in self.labels:
            raise LuabiasError(f"{self.name} has no label {text}")
        x, y, layer = self.labels[text]
        return x + self.x, y + self.y, layer


def read_block(build, cell):
    path = Path(build) / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise LuabiasError(f"{path} is missing (run luabias layout {cell} first)")
    library = gdstk.read_gds(str(path), unit=1e-6)
    tops = [top for top in library.top_level() if top.name == cell]
    if not tops:
        raise LuabiasError(f"{path} has no top cell {cell}")
    return Block(tops[0], cell)


class Integrator:
    def __init__(self, build):
        self.build = Path(build)
        path = self.build / "netlist" / "integrator.spice"
        ports, self.instances = read_subckt(path, "integrator")
        if ports != PORTS:
            raise LuabiasError(f"{path}: integrator has ports {' '.join(ports)}, the layout draws {' '.join(PORTS)}")
        self.by_name = {instance.name: instance for instance in self.instances}
        for name, cell in BLOCKS.items():
            if name not in self.by_name or self.by_name[name].model != cell:
                raise LuabiasError(f"{path}: integrator has no instance {name} of {cell}")
        self.plates = sorted((i for i in self.instances if i.model == "cap_cmim"), key=lambda i: i.name)
        if len(self.plates) != PLATES:
            raise LuabiasError(f"{path}: the layout draws Cf as {PLATES} plates, not {len(self.plates)}")
        for plate in self.plates:
            if plate.nodes != ["SUM", "OUT"]:
                raise LuabiasError(f"{path}: {plate.name} must have its top plate on SUM and its bottom on OUT")
        if "MRST" not in self.by_name or self.by_name["MRST"].nodes != ["OUT", "RSW_G", "SUM", "VSS"]:
            raise LuabiasError(f"{path}: integrator has no reset switch MRST from OUT to SUM")
        self.drivers = [i for i in self.instances if i.model.startswith("sg13_hv_") and i.name != "MRST"]

        devices = [i for i in self.instances if i.model.startswith("sg13_hv_") or i.model == "cap_cmim"]
        library = build_library(requests(devices), self.build, "integrator_devices", "luabias layout integrator")
        self.library = DeviceLibrary(library)
        self.top = gdstk.Cell("integrator")
        self.canvas = Canvas(self.top)
        self.cells = []
        self.drops = []
        self.lengths = {}
        self.sum_points = []

    def draw(self):
        blocks = {name: read_block(self.build, cell) for name, cell in BLOCKS.items()}
        cdac, ota, bias = blocks["CDAC"], blocks["OTA"], blocks["BIAS"]

        # upper line: drivers with the cdac above them, reset switch, then amplifier and bias
        drivers = self.draw_drivers()
        drivers.place(0, 0)
        cdac.place(drivers.placed.x1 + BLOCK_GAP // 3 - cdac.box.width, drivers.placed.y1 + DRIVER_GAP)
        escape_right = self.escape_cdac(cdac)
        top = max(cdac.placed.y1, ota.box.height)
        reset = self.reset_switch(escape_right + BLOCK_GAP, top)
        ota.place(reset["right"] + BLOCK_GAP, 0)
        bias.place(ota.placed.x1 + BLOCK_GAP, 0)
        self.canvas.reference(drivers.cell, drivers.x, drivers.y)
        self.driver_block = drivers
        for block in blocks.values():
            self.canvas.reference(block.cell, block.x, block.y)
            self.cells.append(block.cell)

        for net in DRIVER_PORTS:
            if net not in PORTS or net in ("VDD", "VSS"):
                x, y, _ = drivers.pin(net)
                self.drops.append((net, x, y, "down"))
        for block in (ota, bias):
            for net in ("VDD", "VSS", "PB", "NB"):
                x, y, _ = block.pin(net)
                self.drops.append((net, x, y, "down"))
        x, y, _ = ota.pin("INP")
        self.drops.append(("VCM", x, y, "down"))

        # Cf above the upper line, then SUM and OUT up into it
        top = max(top, bias.placed.y1, reset["top"])
        sums = [ota.pin("INN")[:2], reset["source"], self.sum_exit]
        outs = [ota.pin("OUT")[:2], reset["drain"]]
        row = self.cf_row(top + PLATE_RISE, [x for x, _ in sums], [x for x, _ in outs])
        x, y = sums[0]
        self.sum_riser(x, y, "Metal4", row, climb=top + RISER_DEPTH // 3)
        x, y = outs[0]
        self.out_riser(x, y, "Metal4", row, climb=top + 2 * RISER_DEPTH // 3)
        self.sum_riser(*reset["source"], "Metal2", row)
        self.out_riser(*reset["drain"], "Metal2", row)
        self.sum_riser(*self.sum_exit, "Metal2", row)

        self.route_rails()
        self.label_ports(cdac)
        return self.top

    # cdac pins out to its right, each on a Metal4 drop of its own
    def escape_cdac(self, cdac):
        right = cdac.placed.x1
        x, y, _ = cdac.pin("SUM")
        self.sum_exit = (right + ESCAPE_GAP, y)
        self.canvas.wire("Metal2", x, y, *self.sum_exit)

        # the gate lines drop a gate pitch apart, the first one a pitch from the cdac's VSS spine
        spine, _, _ = cdac.pin("VSS")
        pins = sorted((cdac.pin(net) + (net,) for net in [*GATES, "VREF"]), key=lambda pin: -pin[1])
        drop_x = max(spine + GATE_PITCH, right + ESCAPE_GAP + rule("TM1_a") // 2 + DROP_PITCH)
        for x, y, layer, net in pins:
            if layer != "Metal2":
                raise LuabiasError(f"cdac pin {net} is on {layer}, the integrator reaches it on Metal2")
            self.canvas.wire("Metal2", x, y, drop_x, y)
            self.canvas.stack(drop_x, y, "Metal2", "Metal4")
            self.drops.append((net, drop_x, y, "down"))
            self.lengths[net] = self.lengths.get(net, 0) + drop_x - x
            drop_x += GATE_PITCH

        # VSS spine and VCM spine of the cdac, each from its lower end
        x, y, layer = cdac.pin("VSS")
        low = self.spine_end(cdac, "Metal3", x)
        self.canvas.stack(x, low, "Metal3", "Metal4")
        self.drops.append(("VSS", x, low, "down"))
        # VCM crosses the switch row on Metal5, because nothing may drop over the drivers below the cdac
        x, y, _ = cdac.pin("VCM")
        spine = self.spine_left(cdac)
        self.canvas.stack(spine, y, "Metal3", "Metal5")
        self.canvas.wire("Metal5", spine, y, drop_x, y)
        self.canvas.stack(drop_x, y, "Metal4", "Metal5")
        self.drops.append(("VCM", drop_x, y, "down"))
        return drop_x + GATE_PITCH

    def spine_end(self, block, metal, x):
        """Lower end of a block's vertical wire on metal that runs through x."""
        number, datatype = LAYERS[metal]
        lows = []
        for polygon in block.cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = Box(nm(x0), nm(y0), nm(x1), nm(y1)).moved(block.x, block.y)
            if box.x0 <= x <= box.x1 and box.height > box.width:
                lows.append(box.y0 + wire_width(metal) // 2)
        if not lows:
            raise LuabiasError(f"{block.name} has no vertical {metal} wire at x = {x / 1000:g} um")
        return min(lows)

    def spine_left(self, block):
        """x of the cdac's VCM spine, its leftmost vertical Metal3."""
        number, datatype = LAYERS["Metal3"]
        found = []
        for polygon in block.cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y1 - y0 > x1 - x0:
                found.append((nm(x0) + nm(x1)) // 2 + block.x)
        if not found:
            raise LuabiasError("cdac has no VCM spine on Metal3")
        return min(found)

    # reset switch in its own p-tap ring, its top edge level with the upper line
    def reset_switch(self, left, top):
        instance = self.by_name["MRST"]
        drain, gate, source, bulk = instance.nodes
        element = Mos("MRST", mos_device(instance), {"d": drain, "g": gate, "s": source, "b": bulk}, self.library)
        drawn = element.draw()
        self.cells.append(drawn.cell)
        inner = drawn.box.union(drawn.tgo.grown(rule("TGO_b") + 100)).grown(RING_GAP)
        width = tap_width()
        outer = inner.grown(width)
        dx = snap_up(left - outer.x0)
        dy = snap_up(top - outer.y1 - DROP_PITCH)
        self.canvas.reference(drawn.cell, dx, dy)
        self.canvas.box("ThickGateOx", drawn.tgo.moved(dx, dy))
        inner, outer = inner.moved(dx, dy), outer.moved(dx, dy)
        for side in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                     Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
            tap_strip(self.canvas, side, "p")

        pins = {pin.net: (pin.x + dx, pin.y + dy) for pin in drawn.pins}
        gate_x, gate_y = pins[gate]
        self.canvas.box("Metal2", Box.around(gate_x, gate_y, min_area_side("Metal2")))
        self.canvas.stack(gate_x, gate_y, "Metal2", "Metal4")
        self.drops.append((gate, gate_x, gate_y, "down"))
        ring_x = outer.x0 + width // 2
        ring_y = outer.y0 + width // 2
        self.canvas.stack(ring_x, ring_y, "Metal1", "Metal4")
        self.drops.append(("VSS", ring_x, ring_y, "down"))

        # SUM and OUT leave the ring on Metal2, OUT away from SUM's riser
        source_x, source_y = pins[source]
        drain_x, drain_y = pins[drain]
        out_x = outer.x1 + 2 * rule("TM1_a")
        self.canvas.wire("Metal2", drain_x, drain_y, drain_x, inner.y0 + pad_size("Metal2"))
        self.canvas.wire("Metal2", drain_x, inner.y0 + pad_size("Metal2"), out_x, inner.y0 + pad_size("Metal2"))
        sum_x = outer.x0 - rule("TM1_a")
        self.canvas.wire("Metal2", source_x, source_y, source_x, inner.y1 - pad_size("Metal2"))
        self.canvas.wire("Metal2", source_x, inner.y1 - pad_size("Metal2"), sum_x, inner.y1 - pad_size("Metal2"))
        return {"right": out_x + rule("TM1_a"), "top": outer.y1,
                "source": (sum_x, inner.y1 - pad_size("Metal2")), "drain": (out_x, inner.y0 + pad_size("Metal2"))}

    # Cf: plates side by side, top plates joined on TopMetal1, bottom plates on Metal5
    def cf_row(self, y0, sums, outs):
        """The row at the first offset from the left where every riser lands on a plate."""
        cell = self.library.cmim(self.plates[0].params["w"], self.plates[0].params["l"])
        for plate in self.plates[1:]:
            if plate.params != self.plates[0].params:
                raise LuabiasError(f"{plate.name}: Cf plates of unequal size")
        for offset in range(0, 80000, 500):
            row = plate_row(cell, y0, offset)
            if all(covering(row, "top", x) for x in sums) and all(covering(row, "bottom", x) for x in outs):
                break
        else:
            raise LuabiasError("integrator: no place for Cf where every SUM and OUT riser lands on a plate")

        for x, y in row["origins"]:
            self.canvas.reference(cell, x, y)
        self.cells.append(cell)
        for left, right in zip(row["top"], row["top"][1:]):
            self.canvas.box("TopMetal1", Box(left.x1 - JOIN_WIDTH, left.y1 - JOIN_WIDTH, right.x0 + JOIN_WIDTH, left.y1))
        for left, right in zip(row["bottom"], row["bottom"][1:]):
            self.canvas.box("Metal5", Box(left.x1 - 1000, left.y0, right.x0 + 1000, left.y0 + JOIN_WIDTH))
        return row

    def landing(self, row, kind, x):
        plate = covering(row, kind, x)
        if plate is None:
            raise LuabiasError(f"integrator: no Cf plate over x = {x / 1000:g} um for a riser to its {kind} plate")
        return plate

    def sum_riser(self, x, y, metal, row, climb=None):
        """SUM from a pin up into a plate's TopMetal1; a Metal4 pin first climbs above the block it is in."""
        plate = self.landing(row, "top", x)
        if climb is not None:
            self.canvas.wire(metal, x, y, x, climb)
            y = climb
        self.canvas.stack(x, y, metal, "TopMetal1")
        width = rule("TM1_a")
        self.canvas.box("TopMetal1", Box(x - width // 2, y - width // 2, x + width // 2, plate.y0 + width))
        self.sum_points.append((x, y))

    def out_riser(self, x, y, metal, row, climb=None):
        plate = self.landing(row, "bottom", x)
        if climb is not None:
            self.canvas.wire(metal, x, y, x, climb)
            y = climb
        self.canvas.stack(x, y, metal, "Metal5")
        self.canvas.wire("Metal5", x, y, x, plate.y0 + stack_pad("Metal5", True, True), width=stack_pad("Metal5", True, True))
        self.out_point = (x, y)

    def draw_drivers(self):
        from luabias.layout.logic import draw_logic

        cell = draw_logic("integrator_drivers", DRIVER_PORTS, self.drivers, self.library)
        block = Block(cell, "drivers")
        # labels move to the top cell
        cell.remove(*cell.labels)
        number, _ = LAYERS["Metal4"]
        cell.remove(*cell.get_polygons(layer=number, datatype=PIN_DATATYPE, depth=0))
        missing = sorted(set(DRIVER_PORTS) - set(block.labels))
        if missing:
            raise LuabiasError(f"integrator drivers: no label for {', '.join(missing)}")
        self.cells.append(cell)
        return block

    def route_rails(self):
        nets = list(GATE_RAILS)
        for net, _, _, _ in self.drops:
            if net not in nets:
                nets.append(net)
        rail_y, y = {}, -RAIL_GAP
        for index, net in enumerate(nets):
            rail_y[net] = y
            y -= GATE_PITCH if index < len(GATE_RAILS) - 1 else RAIL_PITCH

        # two drops of different nets must not share a column
        least = wire_width("Metal4") + rule("Mn_b")
        columns = sorted((x, net) for net, x, _, _ in self.drops)
        for (x0, net0), (x1, net1) in zip(columns, columns[1:]):
            if net0 != net1 and x1 - x0 < least:
                raise LuabiasError(f"integrator: the drops of {net0} and {net1} are {x1 - x0} nm apart")

        spans = {}
        for net, x, y, _ in self.drops:
            self.canvas.wire("Metal4", x, y, x, rail_y[net])
            self.canvas.stack(x, rail_y[net], "Metal3", "Metal4")
            self.lengths[net] = self.lengths.get(net, 0) + abs(y - rail_y[net])
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            self.lengths[net] = self.lengths.get(net, 0) + high - low

        # The charge that a top-plate switch leaves on SUM follows its gate edge, so the TC and TS lines of a
        # branch (and the DR and DC lines) must load their drivers alike: the shorter one's rail runs on.
        extra = {}
        for first, second in PAIRS:
            difference = self.lengths[first] - self.lengths[second]
            extra[second if difference > 0 else first] = snap_up(abs(difference))
        for net, length in TRIM.items():
            extra[net] = extra.get(net, 0) + length
        for net, (low, high) in spans.items():
            end = max(high + extra.get(net, 0), low + 2000)
            self.canvas.wire("Metal3", low, rail_y[net], end, rail_y[net])
            self.lengths[net] += end - high if net in extra else 0
        self.rail_y = rail_y
        self.spans = spans

    def label_ports(self, cdac):
        def label(metal, text, x, y, width=None):
            number, datatype = LAYERS[metal]
            size = width or wire_width(metal)
            self.canvas.box(metal, Box.around(x, y, size), datatype=PIN_DATATYPE)
            self.top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=LABEL_DATATYPE))

        for net in ("VDD", "VSS", "VREF", "VCM"):
            label("Metal3", net, self.spans[net][0], self.rail_y[net])
        for net in ("P1", "P2", "P1E", "P2E", "SEL0", "SEL1", "SEL2", "SEL3", "UPQ", "RSW"):
            x, y, _ = self.driver_block.pin(net)
            label("Metal4", net, x, y)
        label("Metal5", "OUT", *self.out_point, width=stack_pad("Metal5", True, True))
        x, y = self.sum_points[-1]
        label("TopMetal1", "SUM", x, y, width=rule("TM1_a"))
        for number in range(1, 16):
            x, y, metal = cdac.pin(f"T{number}")
            self.top.add(gdstk.Label(f"T{number}", (x / 1000, y / 1000), layer=LAYERS[metal][0],
                                     texttype=LABEL_DATATYPE))


def plate_row(cell, y0, offset):
    """Where the plates of Cf go, their bottom edges at y0, the first at offset: origins and plate boxes."""
    metal5, topmetal = bbox(cell, "Metal5"), bbox(cell, "TopMetal1")
    pitch = metal5.width + PLATE_GAP
    row = {"origins": [], "top": [], "bottom": []}
    for index in range(PLATES):
        x, y = offset - metal5.x0 + index * pitch, y0 - metal5.y0
        row["origins"].append((x, y))
        row["top"].append(topmetal.moved(x, y))
        row["bottom"].append(metal5.moved(x, y))
    return row


def covering(row, kind, x):
    """The plate whose top (TopMetal1) or bottom (Metal5) covers x with room for a riser, or None."""
    margin = rule("TM1_a") if kind == "top" else stack_pad("Metal5", True, True)
    for box in row[kind]:
        if box.x0 + margin <= x <= box.x1 - margin:
            return box
    return None


def draw_integrator(build="build"):
    integrator = Integrator(build)
    top = integrator.draw()
    output = gdstk.Library("integrator", unit=1e-6, precision=1e-9)
    seen = {}
    for cell in [top, *top.dependencies(True)]:
        if cell.name in seen:
            if seen[cell.name] is not cell and seen[cell.name].bounding_box() != cell.bounding_box():
                raise LuabiasError(f"integrator: two different cells are named {cell.name}")
            continue
        seen[cell.name] = cell
    output.add(*seen.values())
    return output
