from pathlib import Path

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.amplifier import Plan
from luabias.layout.analog import (CHANNEL_MARGIN, MIN_CHANNEL, ROW_MARGIN, SPINE_GAP, DeviceLibrary, Layout, Row,
                                   least_trunk, read_subckt, requests)
from luabias.layout.canvas import Box, Canvas, nm, wire_width
from luabias.layout.devices import build_library
from luabias.layout.rules import LAYERS, PIN_DATATYPE, rule

CHANNELS = 8
PORTS = ["VDD", "VSS", "BUS", *(f"S{k}" for k in range(CHANNELS)), *(f"H{k}" for k in range(CHANNELS))]
SHARED = ["VDD", "VSS", "BUS"]
CHANNEL_GAP = 3000
RAIL_GAP = 2000
SHIELD = "shield"


class ChannelLayout(Layout):
    """One channel's rows; the Metal4 spine at its right carries its own nets and the shared ones."""

    def __init__(self, k, rows, library):
        super().__init__(f"channel{k}", [*SHARED, f"S{k}", f"H{k}"], rows, library)
        # The tracks of a routing channel run side by side for up to 150 um. Next to each other, S and BUS
        # coupled 56 fF, G and H 57 fF, and BUS and H 57 fF, which put some 90 uV into the pedestal, so
        # BUS and H sit between supply tracks here, the second of them a shield without pins.
        self.track_order = [f"S{k}", f"G{k}", f"G{k}N", "VSS", "VDD", f"H{k}", SHIELD, "BUS"]
        self.spine_order = [f"H{k}", "VSS", f"G{k}", f"G{k}N", f"S{k}", "VDD", "BUS"]

    def ordered(self, nets, order):
        strays = sorted(set(nets) - set(order))
        if strays:
            raise LuabiasError(f"{self.name}: no track for {', '.join(strays)}")
        return sorted(nets, key=order.index)

    def draw(self):
        placed = [(row, [element.draw() for element in row.elements]) for row in self.rows]
        track_pitch = wire_width("Metal3") + rule("Mn_b") + 10
        y = 0
        rows_out = []
        for row, drawn in placed:
            nets = {pin.net for element in drawn for pin in element.pins} | {row.ring} - {None}
            if "BUS" in nets and row.ring:
                nets.add(SHIELD)
            nets = self.ordered(nets, self.track_order)
            channel_height = max(MIN_CHANNEL, len(nets) * track_pitch + 2 * CHANNEL_MARGIN)
            heights = {net: y + CHANNEL_MARGIN + index * track_pitch + track_pitch // 2
                       for index, net in enumerate(nets)}
            shields = [(row.ring, heights.pop(SHIELD))] if SHIELD in heights else []
            y += channel_height
            layout_row = self.place_row(row, drawn, y + ROW_MARGIN, heights)
            layout_row["shields"] = shields
            rows_out.append(layout_row)
            y = layout_row["top"] + ROW_MARGIN
        self.route(rows_out)
        return self.top

    def route(self, rows):
        right = max(row["right"] for row in rows)
        nets = {net for row in rows for net in row["tracks"]}
        pitch = wire_width("Metal4") + rule("Mn_b") + 10
        spine_x = {net: right + SPINE_GAP + index * pitch
                   for index, net in enumerate(self.ordered(nets, self.spine_order))}

        spans = {}
        for row in rows:
            runs = [(net, track_y, min(pin.x for pin in row["pins"] if pin.net == net))
                    for net, track_y in row["tracks"].items()]
            runs += [(net, track_y, ROW_MARGIN) for net, track_y in row["shields"]]
            for net, track_y, start in runs:
                self.canvas.wire("Metal3", start, track_y, spine_x[net], track_y)
                self.canvas.stack(spine_x[net], track_y, "Metal3", "Metal4")
                low, high = spans.get(net, (track_y, track_y))
                spans[net] = (min(low, track_y), max(high, track_y))
        for net, (low, high) in spans.items():
            self.canvas.wire("Metal4", spine_x[net], low, spine_x[net], max(high, low + least_trunk()))
        for net in self.ports:
            if net not in spans:
                raise LuabiasError(f"{self.name}: port {net} reaches no device")
            self.canvas.label("Metal4", net, spine_x[net], spans[net][0])


class DemuxPlan(Plan):
    def __init__(self, path):
        ports, self.instances = read_subckt(path, "demux8")
        if ports != PORTS:
            raise LuabiasError(f"{path}: demux8 has ports {' '.join(ports)}, the layout draws {' '.join(PORTS)}")
        self.by_name = {instance.name: instance for instance in self.instances}
        self.used = set()
        self.dummies = []
        self.library = None

    def mos(self, name):
        device = super().mos(name)
        # The strip next to the gate stub couples most to the gate line. A switch puts its BUS strip there,
        # and a dummy, whose strips are both on the hold node, gets a shield stub on its row's supply.
        if name.startswith("MSW") and device.nets["s"] != "BUS":
            device.nets = {**device.nets, "d": device.nets["s"], "s": device.nets["d"]}
        if name.startswith("MDM"):
            device.shield = "VSS" if device.device["kind"] == "nmos" else "VDD"
        return device

    def optional(self, name):
        # the dummies follow the netlist, so a netlist without them draws a layout without them
        return [self.mos(name)] if name in self.by_name else []

    def channel_rows(self, k):
        nmos = [self.mos(f"MINV{k}N"), self.mos(f"MBUF{k}N"), self.mos(f"MSWN{k}"), *self.optional(f"MDMN{k}")]
        pmos = [self.mos(f"MINV{k}P"), self.mos(f"MBUF{k}P"), self.mos(f"MSWP{k}"), *self.optional(f"MDMP{k}")]
        plates = sorted(name for name in self.by_name if name.startswith(f"CH{k}_"))
        if not plates:
            raise LuabiasError(f"the netlist has no hold plate CH{k}_0")
        return [
            Row(f"nmos{k}", nmos, ring="VSS", ring_tap="p"),
            Row(f"pmos{k}", pmos, ring="VDD", ring_tap="n"),
            Row(f"hold{k}", [self.plate(name) for name in plates]),
        ]


def lift_labels(cell):
    """Remove a cell's port labels and pin shapes; return the labels as (text, x, y) in nm."""
    found = [(label.text, nm(label.origin[0]), nm(label.origin[1])) for label in cell.labels]
    cell.remove(*cell.labels)
    layer, _ = LAYERS["Metal4"]
    cell.remove(*cell.get_polygons(layer=layer, datatype=PIN_DATATYPE, depth=0))
    return found


def draw_demux8(build="build"):
    build = Path(build)
    plan = DemuxPlan(build / "netlist" / "demux8.spice")
    channels = [plan.channel_rows(k) for k in range(CHANNELS)]
    plan.check_all_placed()
    library = build_library(requests(plan.instances), build, "demux8_devices", "luabias layout demux8")
    plan.library = DeviceLibrary(library)

    top = gdstk.Cell("demux8")
    canvas = Canvas(top)
    x = 0
    trunks = {net: [] for net in SHARED}
    labels = []
    bottom = 0
    for k, rows in enumerate(channels):
        cell = ChannelLayout(k, rows, plan).draw()
        (x0, y0), (x1, _) = cell.bounding_box()
        offset = x - nm(x0)
        canvas.reference(cell, offset, 0)
        bottom = min(bottom, nm(y0))
        for text, label_x, label_y in lift_labels(cell):
            if text in trunks:
                trunks[text].append((label_x + offset, label_y))
            else:
                labels.append((text, label_x + offset, label_y))
        x += nm(x1) - nm(x0) + CHANNEL_GAP

    # shared nets on Metal3 rails below the channels, each trunk brought down on Metal4
    pitch = wire_width("Metal3") + rule("Mn_b") + 100
    for index, net in enumerate(SHARED):
        rail_y = bottom - RAIL_GAP - index * pitch
        xs = [trunk_x for trunk_x, _ in trunks[net]]
        for trunk_x, trunk_y in trunks[net]:
            canvas.wire("Metal4", trunk_x, trunk_y, trunk_x, rail_y)
            canvas.stack(trunk_x, rail_y, "Metal3", "Metal4")
        canvas.wire("Metal3", min(xs), rail_y, max(xs), rail_y)
        labels.append((net, trunks[net][0][0], trunks[net][0][1]))

    for text, label_x, label_y in labels:
        canvas.box("Metal4", Box.around(label_x, label_y, wire_width("Metal4")))
        canvas.label("Metal4", text, label_x, label_y)
    missing = sorted(set(PORTS) - {text for text, _, _ in labels})
    if missing:
        raise LuabiasError(f"demux8: no label for {', '.join(missing)}")

    output = gdstk.Library("demux8", unit=1e-6, precision=1e-9)
    output.add(top, *top.dependencies(True))
    return output
