import re
from dataclasses import dataclass, field

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.canvas import Box, Canvas, bbox, boxes, nm, pad_size, stack_pad, wire_width
from luabias.kit import tech_value as rule_area
from luabias.layout.rules import rule, snap_up

# the layout's own spacings, in nm, on top of the kit's rules
ELEMENT_GAP = 800
STUB_OFFSET = 600
SHIELD_STUB_OFFSET = 1200
PAD_DROP = 450
ROW_MARGIN = 1500
CHANNEL_MARGIN = 700
MIN_CHANNEL = 3000
SPINE_GAP = 1500
RING_GAP = 700
RPPD_PITCH = 2000


# netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_subckt(path, cell):
    """The instances of one .subckt of a netlist that luabias wrote."""
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise LuabiasError(f"cannot read {path}: {problem.strerror} (run luabias size first)") from None
    inside, ports, found = False, None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            return ports, found
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found.append(Instance(words[0][1:], plain[:-1], plain[-1], params))
    raise LuabiasError(f"{path} has no complete .subckt {cell}")


def micron(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise LuabiasError(f"cannot read the size {text!r}")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


# elements of a row; each draws into its own cell and reports its pins in local nm

@dataclass
class Pin:
    x: int
    y: int
    net: str


@dataclass
class Drawn:
    cell: gdstk.Cell
    box: Box
    pins: list
    tgo: Box = None
    well: Box = None
    kind: str = ""
    gates: list = field(default_factory=list)


class Mos:
    """A multi-finger sg13_hv device: gates joined by a poly bar above, every strip brought down on Metal2."""

    def __init__(self, name, device, nets, library, shield=None):
        self.name = name
        self.device = device
        self.nets = nets
        self.library = library
        self.shield = shield

    def draw(self):
        pcell = self.library.pcell(self.device)
        activ = max(boxes(pcell, "Activ"), key=lambda box: box.width * box.height)
        strips = sorted((box for box in boxes(pcell, "Metal1") if box.height >= activ.height),
                        key=lambda box: box.x0)
        fingers = sorted(boxes(pcell, "GatPoly"), key=lambda box: box.x0)
        if len(strips) != len(fingers) + 1:
            raise LuabiasError(f"{self.name}: {len(fingers)} gate fingers but {len(strips)} source and drain strips")

        cell = gdstk.Cell(f"dev_{self.name}")
        canvas = Canvas(cell)
        canvas.reference(pcell, 0, 0)

        # gate bar above the fingers, contacted at its left end
        contact = rule("Cnt_a")
        bar_height = contact + 2 * rule("Cnt_d")
        poly_top = max(finger.y1 for finger in fingers)
        bar = Box(0, poly_top, 0, poly_top + bar_height)
        gate_x = activ.x0 - (SHIELD_STUB_OFFSET if self.shield else STUB_OFFSET)
        bar = Box(gate_x - contact // 2 - rule("Cnt_d"), bar.y0, fingers[-1].x1, bar.y1)
        canvas.box("GatPoly", bar)
        gate_y = (bar.y0 + bar.y1) // 2
        canvas.contact(gate_x, gate_y)
        canvas.stack(gate_x, gate_y, "Metal1", "Metal2")

        pad_y = activ.y0 - PAD_DROP
        pins = [Pin(gate_x, gate_y, self.nets["g"])]
        if self.shield:
            # a quiet Metal2 stub between the gate stub and the first strip, down to the shield net's track
            pins.append(Pin(activ.x0 - STUB_OFFSET, gate_y, self.shield))
        for index, strip in enumerate(strips):
            x = (strip.x0 + strip.x1) // 2
            canvas.box("Metal1", Box(strip.x0, pad_y, strip.x1, strip.y0))
            canvas.stack(x, pad_y, "Metal1", "Metal2")
            pins.append(Pin(x, pad_y, self.nets["s"] if index % 2 == 0 else self.nets["d"]))

        tgo = bbox(pcell, "ThickGateOx").union(bar.grown(rule("TGO_c")))
        well = bbox(pcell, "NWell").union(bar.grown(rule("NW_c1"))) if boxes(pcell, "NWell") else None
        half_pad = pad_size("Metal2") // 2
        box = Box(gate_x - half_pad, pad_y - half_pad, activ.x1, tgo.y1).union(tgo)
        gates = [Box(finger.x0, activ.y0, finger.x1, activ.y1) for finger in fingers]
        return Drawn(cell, box, pins, tgo, well, self.device["kind"], gates)


class Resistor:
    """rppd segments side by side, joined in series by Metal1 at alternate ends."""

    def __init__(self, name, segments, library):
        self.name = name
        self.segments = segments
        self.library = library

    def draw(self):
        first = self.segments[0]
        pcell = self.library.rppd(first.params["w"], first.params["l"])
        heads = sorted(boxes(pcell, "Metal1"), key=lambda box: box.y0)
        low, high = heads[0], heads[-1]
        cell = gdstk.Cell(f"res_{self.name}")
        canvas = Canvas(cell)
        pins = []
        count = len(self.segments)
        for index, segment in enumerate(self.segments):
            if segment.params["w"] != first.params["w"] or segment.params["l"] != first.params["l"]:
                raise LuabiasError(f"{self.name}: rppd segments of unequal size")
            canvas.reference(pcell, index * RPPD_PITCH, 0)
        # series joints: top between 0 and 1, bottom between 1 and 2, and so on
        for index in range(count - 1):
            head = high if index % 2 == 0 else low
            canvas.box("Metal1", Box(head.x0 + index * RPPD_PITCH, head.y0, head.x1 + (index + 1) * RPPD_PITCH, head.y1))

        # the two ends come down on Metal2 below the bottom heads
        pad_y = low.y0 - PAD_DROP
        start_x = (low.x0 + low.x1) // 2
        canvas.box("Metal1", Box(low.x0, pad_y, low.x1, low.y1))
        canvas.stack(start_x, pad_y, "Metal1", "Metal2")
        pins.append(Pin(start_x, pad_y, self.segments[0].nodes[0]))
        end_x = start_x + (count - 1) * RPPD_PITCH
        end_head = high if count % 2 == 1 else low
        if end_head is low:
            canvas.box("Metal1", Box(low.x0 + (count - 1) * RPPD_PITCH, pad_y, low.x1 + (count - 1) * RPPD_PITCH, low.y1))
            canvas.stack(end_x, pad_y, "Metal1", "Metal2")
        else:
            # up the side of the last segment to its top head
            side_x = end_x + RPPD_PITCH // 2
            top_y = (high.y0 + high.y1) // 2
            canvas.box("Metal1", Box(high.x0 + (count - 1) * RPPD_PITCH, high.y0, side_x + pad_size("Metal1") // 2, high.y1))
            canvas.stack(side_x, top_y, "Metal1", "Metal2")
            canvas.wire("Metal2", side_x, top_y, side_x, pad_y)
            end_x = side_x
        pins.append(Pin(end_x, pad_y, self.segments[-1].nodes[1]))
        (x0, y0), (x1, y1) = cell.bounding_box()
        box = Box(nm(x0), min(nm(y0), pad_y - pad_size("Metal2")), nm(x1), nm(y1))
        return Drawn(cell, box, pins, kind="rppd")


class Plate:
    """One cap_cmim plate; the top plate is brought down through TopMetal1 to a Metal5 island."""

    def __init__(self, instance, library):
        self.instance = instance
        self.library = library

    def draw(self):
        params = self.instance.params
        pcell = self.library.cmim(params["w"], params["l"])
        plate = bbox(pcell, "Metal5")
        top = bbox(pcell, "TopMetal1")
        cell = gdstk.Cell(f"cap_{self.instance.name}")
        canvas = Canvas(cell)
        canvas.reference(pcell, 0, 0)

        # top plate: a TopMetal1 tab below the plate, TopVia1 onto a Metal5 island
        tab_width = max(rule("TM1_a"), rule("TV1_a") + 2 * rule("TV1_d"))
        island = rule("TV1_a") + 2 * rule("TV1_c")
        island_y = plate.y0 - rule("Mn_e") - max(island, stack_pad("Metal5", True, True)) // 2 - 200
        top_x = top.x0 + tab_width // 2
        canvas.box("TopMetal1", Box(top_x - tab_width // 2, island_y - tab_width // 2, top_x + tab_width // 2, top.y0 + tab_width))
        canvas.box("Metal5", Box.around(top_x, island_y, max(island, stack_pad("Metal5", True, True))))
        canvas.via("TopVia1", top_x, island_y)
        canvas.stack(top_x, island_y, "Metal2", "Metal5")

        # bottom plate: a Metal5 tab at the other end
        bottom_x = plate.x1 - 2 * tab_width
        pad = stack_pad("Metal5", True, True)
        canvas.box("Metal5", Box(bottom_x - pad // 2, island_y - pad // 2, bottom_x + pad // 2, plate.y0))
        canvas.stack(bottom_x, island_y, "Metal2", "Metal5")

        nets = self.instance.nodes
        pins = [Pin(top_x, island_y, nets[0]), Pin(bottom_x, island_y, nets[1])]
        box = plate.union(Box(top_x - tab_width // 2, island_y - tab_width // 2, bottom_x + pad, plate.y0))
        return Drawn(cell, box, pins, kind="mim")


class Row:
    """Elements placed left to right, with a tap strip or a closed n-tap or p-tap ring, over a routing channel."""

    def __init__(self, name, elements, tap=None, tap_net=None, ring=None, ring_tap="n"):
        self.name = name
        self.elements = elements
        self.tap = tap
        self.tap_net = tap_net
        self.ring = ring
        self.ring_tap = ring_tap


# device library, drawn by KLayout from the kit's PCells

class DeviceLibrary:
    def __init__(self, library):
        self.cells = {cell.name: cell for cell in library.cells}

    def find(self, name):
        if name not in self.cells:
            raise LuabiasError(f"the device library has no cell {name}")
        return self.cells[name]

    def pcell(self, device):
        return self.find(mos_cell_name(device))

    def rppd(self, w, l):
        return self.find(rppd_cell_name(w, l))

    def cmim(self, w, l):
        return self.find(cmim_cell_name(w, l))


def mos_cell_name(device):
    return f"{device['kind']}_w{nm(device['w_um'])}_l{nm(device['l_um'])}_ng{device['ng']}"


def rppd_cell_name(w, l):
    return f"rppd_w{nm(micron(w))}_l{nm(micron(l))}"


def cmim_cell_name(w, l):
    return f"cmim_w{nm(micron(w))}_l{nm(micron(l))}"


def mos_device(instance):
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(instance.model)
    if kind is None:
        raise LuabiasError(f"{instance.name}: {instance.model} is not an sg13_hv device")
    return {"kind": kind, "w_um": micron(instance.params["w"]), "l_um": micron(instance.params["l"]),
            "ng": int(instance.params.get("ng", "1"))}


def requests(instances, dummies=()):
    """PCell variants for every device of the instances and the dummies."""
    cells = {}
    for instance in instances:
        if instance.model.startswith("sg13_hv_"):
            device = mos_device(instance)
            cells[mos_cell_name(device)] = {"device": f"{device['kind']}HV", "parameters": {
                "w": f"{device['w_um']:g}u", "l": f"{device['l_um']:g}u", "ng": str(device["ng"])}}
        elif instance.model == "rppd":
            w, l = instance.params["w"], instance.params["l"]
            cells[rppd_cell_name(w, l)] = {"device": "rppd", "parameters": {"w": f"{micron(w):g}u", "l": f"{micron(l):g}u"}}
        elif instance.model == "cap_cmim":
            w, l = instance.params["w"], instance.params["l"]
            cells[cmim_cell_name(w, l)] = {"device": "cmim", "parameters": {"w": f"{micron(w):g}u", "l": f"{micron(l):g}u"}}
        else:
            raise LuabiasError(f"{instance.name}: no layout for {instance.model}")
    for device in dummies:
        cells[mos_cell_name(device)] = {"device": f"{device['kind']}HV", "parameters": {
            "w": f"{device['w_um']:g}u", "l": f"{device['l_um']:g}u", "ng": str(device["ng"])}}
    return [dict(entry, name=name) for name, entry in sorted(cells.items())]


# taps and rings

def tap_strip(canvas, box, kind):
    """A substrate (p) or well (n) tap over box: Activ, Cont every pitch, Metal1, pSD for p."""
    canvas.box("Activ", box)
    canvas.box("Metal1", box)
    if kind == "p":
        canvas.box("pSD", box.grown(rule("pSD_c1") + 20))
    contact = rule("Cnt_a")
    pitch = contact + rule("Cnt_b")
    horizontal = box.width >= box.height
    length = box.width if horizontal else box.height
    count = max(1, (length - 2 * rule("Cnt_c")) // pitch)
    used = count * pitch - rule("Cnt_b")
    start = (length - used) // 2 + contact // 2
    for index in range(count):
        offset = start + index * pitch
        x = box.x0 + offset if horizontal else (box.x0 + box.x1) // 2
        y = (box.y0 + box.y1) // 2 if horizontal else box.y0 + offset
        canvas.box("Cont", Box.around(x, y, contact))


def tap_width():
    return snap_up(rule("Cnt_a") + 2 * rule("Cnt_c") + 100)


def least_trunk():
    """Length of a Metal4 trunk that meets the metal's area rule on its own."""
    return snap_up(-(-round(1e6 * float(rule_area("Mn_d"))) // wire_width("Metal4")))


# assembly

class Layout:
    """Rows stacked bottom to top, each over its channel, with the shared nets on a Metal4 spine at the right."""

    def __init__(self, cell, ports, rows, library):
        self.name = cell
        self.ports = ports
        self.rows = rows
        self.library = library
        self.top = gdstk.Cell(cell)
        self.canvas = Canvas(self.top)
        self.cells = []
        self.tracks = []

    def draw(self):
        y = 0
        placed = []
        for row in self.rows:
            drawn = [element.draw() for element in row.elements]
            placed.append((row, drawn))

        # channel heights from the nets of each row
        channel_nets = []
        for row, drawn in placed:
            nets = []
            for element in drawn:
                for pin in element.pins:
                    if pin.net not in nets:
                        nets.append(pin.net)
            if row.tap_net and row.tap_net not in nets:
                nets.append(row.tap_net)
            if row.ring and row.ring not in nets:
                nets.append(row.ring)
            channel_nets.append(nets)

        track_pitch = wire_width("Metal3") + rule("Mn_b") + 10
        rows_out = []
        for (row, drawn), nets in zip(placed, channel_nets):
            channel_height = max(MIN_CHANNEL, len(nets) * track_pitch + 2 * CHANNEL_MARGIN)
            channel_y0 = y
            tracks = {net: channel_y0 + CHANNEL_MARGIN + index * track_pitch + track_pitch // 2
                      for index, net in enumerate(nets)}
            y += channel_height
            row_y = y + ROW_MARGIN
            layout_row = self.place_row(row, drawn, row_y, tracks)
            rows_out.append(layout_row)
            y = layout_row["top"] + ROW_MARGIN
        self.route(rows_out)
        return self.top

    def place_row(self, row, drawn, row_y, tracks):
        x = ROW_MARGIN + 2 * STUB_OFFSET
        bottom = min(element.box.y0 for element in drawn)
        pins, tgo, well, gates = [], None, None, []
        for element in drawn:
            dx = x - element.box.x0
            dy = row_y - bottom
            self.canvas.reference(element.cell, dx, dy)
            for pin in element.pins:
                pins.append(Pin(pin.x + dx, pin.y + dy, pin.net))
            if element.tgo:
                moved = element.tgo.moved(dx, dy)
                tgo = moved if tgo is None else tgo.union(moved)
            if element.well:
                moved = element.well.moved(dx, dy)
                well = moved if well is None else well.union(moved)
            gates += [(gate.moved(dx, dy), element) for gate in element.gates]
            x += element.box.width + ELEMENT_GAP
        right = x - ELEMENT_GAP
        top = max(element.box.y1 + row_y - bottom for element in drawn)
        left = ROW_MARGIN

        if tgo is not None:
            self.canvas.box("ThickGateOx", tgo)
            top = max(top, tgo.y1)
        strip_pin = None
        if row.tap:
            width = tap_width()
            strip_y0 = top + rule("TGO_b") + 300
            strip = Box(left, strip_y0, right, strip_y0 + width)
            tap_strip(self.canvas, strip, row.tap)
            stub_x = left + pad_size("Metal1") // 2
            strip_pin = Pin(stub_x, (strip.y0 + strip.y1) // 2, row.tap_net)
            self.canvas.stack(stub_x, strip_pin.y, "Metal1", "Metal2")
            pins.append(strip_pin)
            top = strip.y1
            if row.tap == "n":
                well = strip.grown(rule("NW_e1")) if well is None else well.union(strip.grown(rule("NW_e1")))
        if row.ring:
            inner = Box(left + pad_size("Metal2"), min(p.y for p in pins) - RING_GAP - pad_size("Metal2"),
                        right + RING_GAP, top + RING_GAP)
            if tgo is not None:
                inner = inner.union(tgo.grown(rule("TGO_b") + 100))
            if well is not None and row.ring_tap == "p":
                raise LuabiasError(f"{row.name}: a p-tap ring cannot enclose NWell")
            width = tap_width()
            outer = inner.grown(width)
            ring = gdstk.Cell(f"ring_{row.name}")
            ring_canvas = Canvas(ring)
            for side in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                         Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
                tap_strip(ring_canvas, side, row.ring_tap)
            self.canvas.reference(ring, 0, 0)
            self.cells.append(ring)
            stub_x = outer.x0 + width // 2
            ring_y = (outer.y0 + inner.y0) // 2
            self.canvas.stack(stub_x, ring_y, "Metal1", "Metal2")
            pins.append(Pin(stub_x, ring_y, row.ring))
            if row.ring_tap == "n":
                well = outer.grown(rule("NW_e1")) if well is None else well.union(outer.grown(rule("NW_e1")))
            top = outer.y1
        if well is not None:
            self.canvas.box("NWell", well)
            top = max(top, well.y1)

        # stubs down to the channel
        for pin in pins:
            track_y = tracks[pin.net]
            self.canvas.wire("Metal2", pin.x, pin.y, pin.x, track_y)
            self.canvas.stack(pin.x, track_y, "Metal2", "Metal3")
        return {"row": row, "pins": pins, "tracks": tracks, "top": top, "right": right, "gates": gates}

    def route(self, rows):
        right = max(row["right"] for row in rows)
        counts = {}
        for row in rows:
            for net in row["tracks"]:
                counts[net] = counts.get(net, 0) + 1
        spine_nets = sorted(net for net, count in counts.items() if count > 1 or net in self.ports)
        pitch = wire_width("Metal4") + rule("Mn_b") + 10
        spine_x = {net: right + SPINE_GAP + index * pitch for index, net in enumerate(spine_nets)}

        spans = {}
        for row in rows:
            for net, track_y in row["tracks"].items():
                xs = [pin.x for pin in row["pins"] if pin.net == net]
                if not xs:
                    continue
                end = spine_x.get(net, max(xs))
                self.canvas.wire("Metal3", min(xs), track_y, max(end, max(xs)), track_y)
                if net in spine_x:
                    self.canvas.stack(spine_x[net], track_y, "Metal3", "Metal4")
                    low, high = spans.get(net, (track_y, track_y))
                    spans[net] = (min(low, track_y), max(high, track_y))
        # a trunk that serves one channel still needs the metal's least area
        for net, (low, high) in spans.items():
            self.canvas.wire("Metal4", spine_x[net], low, spine_x[net], max(high, low + least_trunk()))
        for net in self.ports:
            if net not in spans:
                raise LuabiasError(f"{self.name}: port {net} reaches no device")
            low, high = spans[net]
            self.canvas.label("Metal4", net, spine_x[net], low)
