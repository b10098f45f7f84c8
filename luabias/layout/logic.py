from collections import defaultdict
from pathlib import Path

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.analog import (CHANNEL_MARGIN, ELEMENT_GAP, MIN_CHANNEL, ROW_MARGIN, DeviceLibrary, Layout, Mos,
                                   Row, least_trunk, mos_device, read_subckt, requests)
from luabias.layout.canvas import wire_width
from luabias.layout.devices import build_library
from luabias.layout.rules import rule

CLOCKGEN_PORTS = ["VDD", "VSS", "CLK", "RST", "UP", "B0", "B1", "B2", "B3", "P1", "P2", "P1E", "P2E",
                  "SEL0", "SEL1", "SEL2", "SEL3", "UPQ", "RSW"]
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}

# end to end between two nets that share a track, in nm
TRACK_GAP = 500
# the block's height over its width, at most
TALLEST = 4 / 3


class Ready:
    """An element drawn ahead of the row plan, which needs its width."""

    def __init__(self, drawn):
        self.drawn = drawn

    def draw(self):
        return self.drawn


class LogicLayout(Layout):
    """Rows of logic gates over channels whose nets share tracks where they do not overlap.

    A net that spans rows rises on Metal4 over the rows near its pins, in place of a spine at the right, so that
    each track runs only from the net's first pin to its last."""

    def draw(self):
        placed = [(row, [element.draw() for element in row.elements]) for row in self.rows]
        # pin positions along the rows do not depend on the channel heights
        scratch = Layout(self.name, [], [], self.library)
        found = [scratch.place_row(row, drawn, 0, defaultdict(int)) for row, drawn in placed]
        risers = self.risers([row["pins"] for row in found], max(row["right"] for row in found))

        track_pitch = wire_width("Metal3") + rule("Mn_b") + 10
        y = 0
        rows_out = []
        for (row, drawn), scratch_row in zip(placed, found):
            spans = {}
            for pin in scratch_row["pins"]:
                xs = [pin.x, risers.get(pin.net, pin.x), *spans.get(pin.net, ())]
                spans[pin.net] = (min(xs), max(max(xs), min(xs) + least_trunk()))
            lanes = first_fit(spans, track_pitch + TRACK_GAP)
            channel_height = max(MIN_CHANNEL, (max(lanes.values()) + 1) * track_pitch + 2 * CHANNEL_MARGIN)
            tracks = {net: y + CHANNEL_MARGIN + lane * track_pitch + track_pitch // 2 for net, lane in lanes.items()}
            y += channel_height
            layout_row = self.place_row(row, drawn, y + ROW_MARGIN, tracks)
            layout_row["spans"] = spans
            rows_out.append(layout_row)
            y = layout_row["top"] + ROW_MARGIN
        self.route(rows_out, risers)
        return self.top

    def risers(self, rows, right):
        """A Metal4 column for each net that spans rows or is a port, as near the middle of its pins as is free."""
        where = defaultdict(list)
        for index, pins in enumerate(rows):
            for pin in pins:
                where[pin.net].append((index, pin.x))
        pitch = wire_width("Metal4") + rule("Mn_b") + 10
        slots = range(ROW_MARGIN, right, pitch)
        taken = defaultdict(list)
        chosen = {}
        reserve = {}
        for net, found in where.items():
            spanned = {index for index, _ in found}
            if net in self.ports:
                # a port's column stays free over the whole block, so it can be wired on up or down from its label
                reserve[net] = (0, len(rows) - 1)
            elif len(spanned) > 1:
                reserve[net] = (min(spanned), max(spanned))
        # the longest risers first, since they need a slot free over the most rows
        for net in sorted(reserve, key=lambda net: (reserve[net][0] - reserve[net][1], net)):
            low, high = reserve[net]
            xs = sorted(x for _, x in where[net])
            middle = xs[len(xs) // 2]
            for slot in sorted(slots, key=lambda slot: abs(slot - middle)):
                if all(high < start or end < low for start, end in taken[slot]):
                    taken[slot].append((low, high))
                    chosen[net] = slot
                    break
            else:
                raise LuabiasError(f"{self.name}: no free column for the riser of {net}")
        return chosen

    def route(self, rows, risers):
        reach = defaultdict(list)
        for row in rows:
            for net, (low, high) in row["spans"].items():
                track_y = row["tracks"][net]
                self.canvas.wire("Metal3", low, track_y, high, track_y)
                if net in risers:
                    self.canvas.stack(risers[net], track_y, "Metal3", "Metal4")
                    reach[net].append(track_y)
        for net, heights in reach.items():
            low = min(heights)
            self.canvas.wire("Metal4", risers[net], low, risers[net], max(max(heights), low + least_trunk()))
        for net in self.ports:
            self.canvas.label("Metal4", net, risers[net], min(reach[net]))


def first_fit(spans, gap):
    """Lane of each span, the spans taken by their low ends and each put in the first lane that is free."""
    ends, lanes = [], {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        lane = next((index for index, end in enumerate(ends) if end + gap <= low), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        lanes[net] = lane
    return lanes


def gates(name, ports, instances, library):
    """The devices grouped by gate, XMNx with XMPx, in netlist order, each drawn once."""
    groups = {}
    reached = set()
    for instance in instances:
        device = mos_device(instance)
        if len(instance.nodes) != 4:
            raise LuabiasError(f"{name}: {instance.name} has {len(instance.nodes)} terminals, not 4")
        drain, gate, source, bulk = instance.nodes
        supply = SUPPLY[device["kind"]]
        if bulk != supply:
            raise LuabiasError(f"{name}: {instance.name} has its bulk on {bulk}, not on {supply}")
        reached |= {drain, gate, source, supply}
        key = instance.name[2:] if instance.name[:2] in ("MN", "MP") else instance.name
        element = Mos(f"{name}_{instance.name}", device, {"d": drain, "g": gate, "s": source}, library)
        groups.setdefault(key, {"nmos": [], "pmos": []})[device["kind"]].append(element)
    missing = [port for port in ports if port not in reached]
    if missing:
        raise LuabiasError(f"{name}: port {', '.join(missing)} reaches no device")
    return [{kind: [Ready(element.draw()) for element in members] for kind, members in group.items()}
            for group in groups.values()]


def length(elements):
    return sum(element.drawn.box.width + ELEMENT_GAP for element in elements)


def split(groups, count):
    """Gates cut into count row pairs in order, each gate in the pair that holds its middle."""
    widths = [max(length(group["nmos"]), length(group["pmos"])) for group in groups]
    share = sum(widths) / count
    pairs = [{"nmos": [], "pmos": []} for _ in range(count)]
    start = 0
    for group, width in zip(groups, widths):
        pair = pairs[min(count - 1, int((start + width / 2) // share))]
        for kind in pair:
            pair[kind] += group[kind]
        start += width
    return [pair for pair in pairs if pair["nmos"] or pair["pmos"]]


def rows_of(name, pairs):
    rows = []
    for index, pair in enumerate(pairs):
        if pair["nmos"]:
            rows.append(Row(f"{name}_n{index}", pair["nmos"], ring="VSS", ring_tap="p"))
        if pair["pmos"]:
            rows.append(Row(f"{name}_p{index}", pair["pmos"], ring="VDD", ring_tap="n"))
    return rows


def draw_logic(name, ports, instances, library):
    """A block of sg13_hv logic, its NMOS and PMOS rows alternating from the bottom, each row in its own ring.

    Shorter rows have shorter channels with fewer tracks, so the rows are cut as short as they can be before the
    block grows taller than TALLEST."""
    groups = gates(name, ports, instances, library)
    chosen = None
    for count in range(1, len(groups) + 1):
        top = LogicLayout(name, ports, rows_of(name, split(groups, count)), library).draw()
        (x0, y0), (x1, y1) = top.bounding_box()
        if chosen is not None and y1 - y0 > TALLEST * (x1 - x0):
            break
        chosen = top
    return chosen


def draw_clockgen(build="build"):
    build = Path(build)
    path = build / "netlist" / "clockgen.spice"
    ports, instances = read_subckt(path, "clockgen")
    if ports != CLOCKGEN_PORTS:
        raise LuabiasError(f"{path}: clockgen has ports {' '.join(ports)}, the layout draws {' '.join(CLOCKGEN_PORTS)}")
    # other devices are refused before klayout runs
    for instance in instances:
        mos_device(instance)
    library = build_library(requests(instances), build, "clockgen_devices", "luabias layout clockgen")
    top = draw_logic("clockgen", ports, instances, DeviceLibrary(library))

    output = gdstk.Library("clockgen", unit=1e-6, precision=1e-9)
    output.add(top, *top.dependencies(True))
    return output
