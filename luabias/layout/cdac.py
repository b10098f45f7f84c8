import math

import gdstk

from luabias.errors import LuabiasError
from luabias.layout.canvas import Box, Canvas, bbox, boxes, nm, pad_size, stack_pad, wire_width
from luabias.layout.devices import mos_name
from luabias.layout.rules import grid, min_area_side, rule, snap_up, wide_space
from luabias.netlist import BRANCH_UNITS

ROWS = 5
COLUMNS = 7
INNER_ROWS = 3
INNER_COLUMNS = 5

# inner block (row, column) to branch; every other inner place is branch 3
PATTERN = {
    (1, 2): 0,
    (1, 1): 1, (1, 3): 1,
    (0, 2): 2, (2, 2): 2, (1, 0): 2, (1, 4): 2,
}

QUARTER_TURN = math.pi / 2


def device_cell(library, name):
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LuabiasError(f"the device library has no cell {name}")


def branch_at(row, column):
    return PATTERN.get((row, column), 3)


def unit_numbers():
    """Unit number of each inner (row, column), in the numbering of luabias.netlist."""
    numbers = {}
    for branch, units in BRANCH_UNITS.items():
        places = sorted(place for place in
                        ((row, column) for row in range(INNER_ROWS) for column in range(INNER_COLUMNS))
                        if branch_at(*place) == branch)
        if len(places) != len(units):
            raise LuabiasError(f"branch {branch} has {len(units)} units but {len(places)} places in the array")
        numbers.update(zip(places, units))
    return numbers


class Pair:
    """Two nmosHV devices turned upright and sharing their drain: A below, B above."""

    def __init__(self, cell):
        self.cell = cell
        activ = bbox(cell, "Activ")
        conts = boxes(cell, "Cont")
        if len(conts) < 2:
            raise LuabiasError(f"device cell {cell.name} has no source and drain contacts")
        first = min(conts, key=lambda box: box.x0)
        last = max(conts, key=lambda box: box.x0)
        poly = bbox(cell, "GatPoly")
        metal1 = boxes(cell, "Metal1")
        left_strip = min(metal1, key=lambda box: box.x0)
        right_strip = max(metal1, key=lambda box: box.x0)

        self.length = poly.width
        self.offset = last.x0 - first.x0
        self.activ = activ.rotated()
        self.poly = poly.rotated()
        self.tgo = bbox(cell, "ThickGateOx").rotated()

        self.drain = (self.activ.centre[0], (last.x0 + last.x1) // 2)
        self.source_a = (left_strip.x0, left_strip.x1)
        self.source_b = (self.offset + right_strip.x0, self.offset + right_strip.x1)
        self.gate_a = (poly.x0 + poly.x1) // 2
        self.gate_b = self.offset + self.gate_a

        contact = rule("Cnt_a")
        middle_pad = stack_pad("Metal2", True, True)
        self.gate_x = snap_up(max(self.activ.x1 + rule("Cnt_e") + contact // 2,
                                  self.drain[0] + middle_pad + rule("Mn_b")))
        height = max(self.length, contact + 2 * rule("Cnt_d"))
        start = self.activ.x1 if height == self.length else self.activ.x1 + rule("Gat_d")
        self.extension = Box(start, -height // 2, self.gate_x + contact // 2 + rule("Cnt_d"), height - height // 2)
        self.left = self.poly.x0
        self.right = max(self.extension.x1, self.gate_x + middle_pad // 2)

    def draw(self, canvas, x):
        canvas.reference(self.cell, x, 0, QUARTER_TURN)
        canvas.reference(self.cell, x, self.offset, QUARTER_TURN)
        for gate in (self.gate_a, self.gate_b):
            canvas.box("GatPoly", self.extension.moved(x, gate))
            canvas.contact(x + self.gate_x, gate)
            canvas.stack(x + self.gate_x, gate, "Metal1", "Metal3")
        canvas.stack(x + self.drain[0], self.drain[1], "Metal1", "Metal4")
        canvas.box("Metal1", Box.around(x + self.drain[0], self.drain[1], min_area_side("Metal1")))

    def tgo_box(self, x):
        shifted = self.tgo.moved(x, 0).union(self.tgo.moved(x, self.offset))
        return shifted.union(self.extension.moved(x, self.gate_a)).union(self.extension.moved(x, self.gate_b))


def pair_space():
    return max(rule("Gat_b1"), rule("Mn_b"), rule("M1_b"), rule("Act_b"))


class Group:
    """A row of switch pairs with their source rails, drawn in sw_<name>; the ring goes in ring_<name>."""

    def __init__(self, name, pairs, places):
        self.name = name
        self.pairs = pairs
        self.places = places
        lengths = {pair.length for pair in pairs}
        offsets = {pair.offset for pair in pairs}
        if len(lengths) != 1 or len(offsets) != 1:
            raise LuabiasError(f"switch group {name} mixes channel lengths; the layout needs one length per group")
        first, last = pairs[0], pairs[-1]
        pad = pad_size("Metal1")
        self.exit_a = (places[0] + first.left - rule("M1_b") - pad // 2, sum(first.source_a) // 2)
        self.exit_b = (places[-1] + last.right + rule("Mn_b") + pad // 2, sum(first.source_b) // 2)

        tgo = pairs[0].tgo_box(places[0])
        for pair, x in zip(pairs, places):
            tgo = tgo.union(pair.tgo_box(x))
        self.tgo = tgo
        exits = Box.around(*self.exit_a, pad).union(Box.around(*self.exit_b, pad))
        self.inner = tgo.grown(rule("TGO_b")).union(exits.grown(rule("M1_b")))
        self.ring_width = rule("Cnt_a") + 2 * rule("Cnt_c")
        self.outer = self.inner.grown(self.ring_width)

    def cell(self):
        cell = gdstk.Cell(f"sw_{self.name}")
        canvas = Canvas(cell)
        for pair, x in zip(self.pairs, self.places):
            pair.draw(canvas, x)
        canvas.box("ThickGateOx", self.tgo)

        first = self.pairs[0]
        low_a, high_a = first.source_a
        low_b, high_b = first.source_b
        right_a = self.places[-1] + self.pairs[-1].activ.x1
        left_b = self.places[0] + self.pairs[0].activ.x0
        canvas.box("Metal1", Box(self.exit_a[0], low_a, right_a, high_a))
        canvas.box("Metal1", Box(left_b, low_b, self.exit_b[0], high_b))
        canvas.stack(*self.exit_a, "Metal1", "Metal2")
        canvas.stack(*self.exit_b, "Metal1", "Metal2")
        return cell

    def ring(self):
        cell = gdstk.Cell(f"ring_{self.name}")
        canvas = Canvas(cell)
        inner, outer, width = self.inner, self.outer, self.ring_width
        sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
        enclosure = rule("pSD_c1")
        for side in sides:
            canvas.box("Activ", side)
            canvas.box("Metal1", side)
        implant = [Box(outer.x0 - enclosure, outer.y0 - enclosure, outer.x1 + enclosure, inner.y0 + enclosure),
                   Box(outer.x0 - enclosure, inner.y1 - enclosure, outer.x1 + enclosure, outer.y1 + enclosure),
                   Box(outer.x0 - enclosure, inner.y0, inner.x0 + enclosure, inner.y1),
                   Box(inner.x1 - enclosure, inner.y0, outer.x1 + enclosure, inner.y1)]
        for side in implant:
            canvas.box("pSD", side)

        # taps every two contact pitches, well inside the latch-up limits
        pitch = 2 * (rule("Cnt_a") + rule("Cnt_b"))
        half = width // 2
        for y in (outer.y0 + half, outer.y1 - half):
            for x in spread(outer.x0 + half, outer.x1 - half, pitch):
                canvas.box("Cont", Box.around(x, y, rule("Cnt_a")))
        for x in (outer.x0 + half, outer.x1 - half):
            for y in spread(outer.y0 + half, outer.y1 - half, pitch)[1:-1]:
                canvas.box("Cont", Box.around(x, y, rule("Cnt_a")))
        return cell

    def drain(self, index):
        pair = self.pairs[index]
        return self.places[index] + pair.drain[0], pair.drain[1]

    def gates(self, index):
        pair = self.pairs[index]
        x = self.places[index] + pair.gate_x
        return (x, pair.gate_a), (x, pair.gate_b)


def spread(start, end, pitch):
    """Points from start to end, both included, no further apart than pitch."""
    count = max(1, -(-(end - start) // pitch))
    step = (end - start) / count
    return [start + round(step * index / grid()) * grid() for index in range(count + 1)]


class Unit:
    """The cap_cmim cell with its top plate brought out to a Metal5 island on the right."""

    def __init__(self, cell):
        self.cell = cell
        self.mim = bbox(cell, "MIM")
        if (self.mim.x0, self.mim.y0) != (0, 0):
            raise LuabiasError(f"device cell {cell.name}: the MIM does not start at the origin")
        self.plate = bbox(cell, "Metal5")
        self.top = bbox(cell, "TopMetal1")
        self.margin = -self.plate.x0
        self.island = rule("TV1_a") + 2 * rule("TV1_c")
        island_x = self.plate.x1 + wide_space("Metal5") + self.island // 2
        self.island_centre = (island_x, self.mim.height // 2)
        # the bracket spans the whole plate, which alone can be narrower than TM1.a on a small unit
        height = max(rule("TM1_a"), rule("TV1_a") + 2 * rule("TV1_d"))
        self.extension = Box(self.top.x0, self.island_centre[1] - height // 2,
                             island_x + rule("TV1_a") // 2 + rule("TV1_d"),
                             self.island_centre[1] - height // 2 + height)

    def draw(self, name, dummy):
        cell = gdstk.Cell(name)
        canvas = Canvas(cell)
        canvas.reference(self.cell, 0, 0)
        canvas.box("TopMetal1", self.extension)
        canvas.box("Metal5", Box.around(*self.island_centre, self.island))
        canvas.via("TopVia1", *self.island_centre)
        if dummy:
            # a dummy ties its top plate to its own bottom plate
            canvas.box("Metal5", Box(self.plate.x1 - self.margin, self.island_centre[1] - self.island // 2,
                                     self.island_centre[0] + self.island // 2,
                                     self.island_centre[1] + self.island // 2))
        return cell


class Array:
    """Placement of the 5 x 7 units and the track plan of the channels between columns."""

    def __init__(self, unit):
        self.unit = unit
        wire = wire_width("Metal4")
        self.track_pitch = wire + rule("Mn_b")
        space = wide_space("Metal5")

        # a top track couples to every driven plate and track that it passes, so VCM shields run along the plate
        # edge and between the top and driven tracks. The top row, which passes no other unit, takes the first
        # top track.
        first_top = space + wire // 2 + self.track_pitch
        self.top_tracks = [first_top + index * self.track_pitch for index in range(INNER_ROWS)]
        top_right = max(space + unit.island, self.top_tracks[-1] + wire // 2)
        self.shields = [space + wire // 2, top_right + space + wire // 2]
        first_driven = self.shields[-1] + self.track_pitch
        self.driven_tracks = [first_driven + index * self.track_pitch for index in range(INNER_ROWS)]
        channel = self.driven_tracks[-1] + wire // 2

        # keep the top-plate brackets of neighbouring columns a TopMetal1 space apart
        inset = unit.top.x0 - unit.mim.x0
        channel = max(channel, unit.extension.x1 - unit.plate.x1 + rule("TM1_b") - unit.margin - inset)
        top_metal = unit.top.union(unit.extension)
        across = max(unit.mim.width + 2 * unit.margin + channel,
                     unit.mim.height + 2 * unit.margin + space,
                     top_metal.height + rule("TM1_b"))
        self.pitch = snap_up(across)

    def origin(self, row, column):
        return column * self.pitch, row * self.pitch

    def centre_y(self, row):
        return row * self.pitch + self.unit.island_centre[1]

    def channel_left(self, channel):
        return channel * self.pitch + self.unit.plate.x1

    def top_track(self, row, column):
        return self.channel_left(column) + self.top_tracks[INNER_ROWS - row]

    def driven_track(self, row, column):
        return self.channel_left(column - 1) + self.driven_tracks[row - 1]

    @property
    def left(self):
        return self.unit.plate.x0

    @property
    def right(self):
        return (COLUMNS - 1) * self.pitch + self.unit.island_centre[0] + self.unit.island // 2

    @property
    def bottom(self):
        return self.unit.plate.y0

    @property
    def top(self):
        return (ROWS - 1) * self.pitch + self.unit.plate.y1


def is_dummy(row, column):
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def fan_levels(trunks, targets):
    """Jog level of each trunk so that Metal4 trunks fan out to their targets without crossing."""
    levels = [0] * len(trunks)
    left = [index for index in range(len(trunks)) if targets[index] < trunks[index]]
    right = [index for index in reversed(range(len(trunks))) if targets[index] > trunks[index]]
    for order in (left, right):
        for level, index in enumerate(order):
            levels[index] = level
    return levels, max([len(left), len(right), 1])


class Cdac:
    """Placement and routing of the cdac top cell."""

    def __init__(self, sizes, devices):
        self.sizes = sizes
        self.devices = devices
        self.library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("cdac")
        self.canvas = Canvas(self.top)
        self.unit = Unit(device_cell(devices, "cap_unit"))
        self.array = Array(self.unit)
        self.wire = wire_width("Metal4")
        self.pitch = self.array.track_pitch
        self.margin = 2 * self.pitch
        self.space = pair_space()

    def draw(self):
        top_trunks, driven_trunks = self.draw_array()
        self.place_top(top_trunks)
        self.place_driven(driven_trunks)
        for group, y in ((self.group_top, self.top_y), (self.group_driven, self.driven_y)):
            group_cell, ring_cell = group.cell(), group.ring()
            self.library.add(group_cell, ring_cell)
            self.canvas.reference(group_cell, 0, y)
            self.canvas.reference(ring_cell, 0, y)
        self.route_top(top_trunks)
        self.route_driven(driven_trunks)
        self.route_gates(top_trunks)
        self.route_supplies()
        self.library.add(self.top, *self.devices.cells)
        return self.library

    def draw_array(self):
        unit, array, canvas = self.unit, self.array, self.canvas
        numbers = unit_numbers()
        cells = {name: unit.draw(name, name == "cu_dummy")
                 for name in ("cu_b0", "cu_b1", "cu_b2", "cu_b3", "cu_dummy")}
        self.library.add(*cells.values())

        # units, and the taps of each active one into the channels beside it
        top_trunks, driven_trunks = [], []
        for row in range(ROWS):
            for column in range(COLUMNS):
                if is_dummy(row, column):
                    canvas.reference(cells["cu_dummy"], *array.origin(row, column))
                    continue
                place = (row - 1, column - 1)
                branch = branch_at(*place)
                canvas.reference(cells[f"cu_b{branch}"], *array.origin(row, column))

                y = array.centre_y(row)
                x = array.top_track(row, column)
                canvas.wire("Metal5", column * array.pitch + unit.island_centre[0], y, x, y)
                canvas.stack(x, y, "Metal4", "Metal5")
                top_trunks.append((x, y, numbers[place], branch, column, row))

                x = array.driven_track(row, column)
                canvas.wire("Metal5", x, y, column * array.pitch + unit.plate.x0 + unit.margin, y)
                canvas.stack(x, y, "Metal4", "Metal5")
                driven_trunks.append((x, y, branch))

        # dummy ring: Metal5 straps between neighbouring dummies
        half = unit.island // 2
        for row in (0, ROWS - 1):
            y = array.centre_y(row)
            for column in range(COLUMNS - 1):
                x = column * array.pitch + unit.mim.width
                canvas.box("Metal5", Box(x, y - half, x + array.pitch, y + half))
        for column in (0, COLUMNS - 1):
            x = column * array.pitch + unit.mim.width // 2
            for row in range(ROWS - 1):
                y = row * array.pitch + unit.mim.height
                canvas.box("Metal5", Box(x - half, y, x + half, y + array.pitch))

        # shields, tied to the straps of the top and bottom dummy rows
        low, high = array.centre_y(0), array.centre_y(ROWS - 1)
        for channel in range(COLUMNS - 1):
            for shield in array.shields:
                x = array.channel_left(channel) + shield
                canvas.wire("Metal4", x, low, x, high)
                canvas.stack(x, low, "Metal4", "Metal5")
                canvas.stack(x, high, "Metal4", "Metal5")

        top_trunks.sort()
        return top_trunks, driven_trunks

    def place_top(self, trunks):
        """One pair per unit above the array, in the order of the trunks, each near its own channel."""
        pair = Pair(device_cell(self.devices, mos_name(self.sizes["switch_top"])))
        step = pair.right - pair.left + self.space
        drains = []
        for x, y, number, branch, column, row in trunks:
            middle = self.array.channel_left(column) + self.array.top_tracks[INNER_ROWS // 2]
            wanted = middle + (INNER_ROWS - row - INNER_ROWS // 2) * step
            drains.append(wanted if not drains else max(wanted, drains[-1] + step))
        self.group_top = Group("top", [pair] * len(drains), [drain - pair.drain[0] for drain in drains])

        self.levels, count = fan_levels([trunk[0] for trunk in trunks], drains)
        first = self.array.top + wide_space("Metal5") + self.wire // 2
        self.level_y = [first + level * self.pitch for level in range(count)]

        # the jogs stay two margins below the TC rails, because the stubs above the drains have no jogs to
        # mirror them
        self.rail_tc = [self.level_y[-1] + 2 * self.margin + branch * self.pitch for branch in range(4)]
        self.top_y = self.rail_tc[-1] + self.wire // 2 + self.margin - self.group_top.outer.y0

        # the TS rails mirror the TC rails about the drains, so that each top node sees its TC and TS lines alike
        self.mirror_y = self.top_y + self.group_top.drain(0)[1]
        self.rail_ts = [2 * self.mirror_y - rail for rail in self.rail_tc]

    def place_driven(self, trunks):
        """Pairs in a row below the array, each drain clear of the driven trunks that it runs beside."""
        pairs = []
        for driven in self.sizes["switch_driven"]:
            pairs += [(driven["branch"], Pair(device_cell(self.devices, mos_name(driven))))] * driven["count"]
        trunk_x = sorted({trunk[0] for trunk in trunks})
        total = sum(pair.right - pair.left + self.space for _, pair in pairs)
        cursor = (self.array.left + self.array.right) // 2 - total // 2
        places = []
        for index, (branch, pair) in enumerate(pairs):
            if index:
                before = pairs[index - 1][1]
                cursor = places[-1] + before.right + self.space
            x = cursor - pair.left
            moved = True
            while moved:
                moved = False
                for trunk in trunk_x:
                    if abs(x + pair.drain[0] - trunk) < self.pitch:
                        x = trunk + self.pitch - pair.drain[0]
                        moved = True
            places.append(x)
        self.driven_branches = [branch for branch, _ in pairs]
        self.group_driven = Group("driven", [pair for _, pair in pairs], places)

        below = self.array.bottom - wide_space("Metal5") - self.wire // 2
        self.rail_plate = [below - branch * self.pitch for branch in range(4)]
        self.rail_dr = [self.rail_plate[-1] - self.pitch * (1 + branch) for branch in range(4)]
        self.driven_y = self.rail_dr[-1] - self.wire // 2 - self.margin - self.group_driven.outer.y1
        below = self.driven_y + self.group_driven.outer.y0 - self.margin - self.wire // 2
        self.rail_dc = [below - branch * self.pitch for branch in range(4)]

    def route_top(self, trunks):
        """Top-plate trunks fanned out to the pair drains."""
        canvas = self.canvas
        for index, (x, y, number, branch, column, row) in enumerate(trunks):
            drain_x, drain_y = self.group_top.drain(index)
            drain_y += self.top_y
            if drain_x == x:
                canvas.wire("Metal4", x, y, x, drain_y)
            else:
                jog = self.level_y[self.levels[index]]
                canvas.wire("Metal4", x, y, x, jog)
                canvas.wire("Metal4", x, jog, drain_x, jog)
                canvas.wire("Metal4", drain_x, jog, drain_x, drain_y)

            # past the drain the trunk goes on as far again, so it crosses the TS rails as it crosses the TC rails
            canvas.wire("Metal4", drain_x, drain_y, drain_x, 2 * self.mirror_y - self.array.top)
            canvas.label("Metal4", f"T{number}", x, y + self.pitch, pin=False)

    def route_driven(self, trunks):
        """Driven-plate trunks and pair drains meet on one Metal5 rail for each branch."""
        canvas = self.canvas
        rails = {branch: [] for branch in range(4)}
        for x, y, branch in trunks:
            rails[branch].append((x, y))
        for index, branch in enumerate(self.driven_branches):
            drain_x, drain_y = self.group_driven.drain(index)
            rails[branch].append((drain_x, self.driven_y + drain_y))
        for branch, ends in rails.items():
            rail_y = self.rail_plate[branch]
            for x, y in ends:
                canvas.wire("Metal4", x, y, x, rail_y)
                canvas.stack(x, rail_y, "Metal4", "Metal5")
            xs = [x for x, _ in ends]
            canvas.wire("Metal5", min(xs), rail_y, max(xs), rail_y)

    def route_gates(self, trunks):
        """Metal3 stubs from every gate to its Metal2 rail."""
        canvas = self.canvas
        rails = {}
        for index, (x, y, number, branch, column, row) in enumerate(trunks):
            (gate_x, gate_a), (_, gate_b) = self.group_top.gates(index)
            rails.setdefault(f"TC{branch}", []).append((gate_x, self.top_y + gate_a, self.rail_tc[branch]))
            rails.setdefault(f"TS{branch}", []).append((gate_x, self.top_y + gate_b, self.rail_ts[branch]))
        for index, branch in enumerate(self.driven_branches):
            (gate_x, gate_a), (_, gate_b) = self.group_driven.gates(index)
            rails.setdefault(f"DC{branch}", []).append((gate_x, self.driven_y + gate_a, self.rail_dc[branch]))
            rails.setdefault(f"DR{branch}", []).append((gate_x, self.driven_y + gate_b, self.rail_dr[branch]))

        for stubs in rails.values():
            for gate_x, gate_y, rail_y in stubs:
                canvas.wire("Metal3", gate_x, gate_y, gate_x, rail_y)
                canvas.stack(gate_x, rail_y, "Metal2", "Metal3")
        self.rail_left = min(x for stubs in rails.values() for x, _, _ in stubs) - self.pitch
        self.rail_right = max(x for stubs in rails.values() for x, _, _ in stubs) + self.pitch
        for name, stubs in sorted(rails.items()):
            rail_y = stubs[0][2]
            canvas.wire("Metal2", self.rail_left, rail_y, self.rail_right, rail_y)
            canvas.label("Metal2", name, self.rail_right, rail_y)

    def route_supplies(self):
        """VCM on a spine at the left, SUM and VREF out to the right, VSS on a spine at the right."""
        canvas, unit, array, margin = self.canvas, self.unit, self.array, self.margin
        groups = ((self.group_top, self.top_y), (self.group_driven, self.driven_y))
        left = min(array.left, self.rail_left, *(group.outer.x0 for group, _ in groups)) - margin
        right = max(array.right, self.rail_right, *(group.outer.x1 for group, _ in groups)) + margin

        # VCM: both switch rows and the dummy ring
        ends = []
        for group, y in groups:
            x, exit_y = group.exit_a
            canvas.wire("Metal2", x, y + exit_y, left, y + exit_y)
            canvas.stack(left, y + exit_y, "Metal2", "Metal3")
            ends.append(y + exit_y)
        tie_y = array.centre_y(ROWS // 2)
        canvas.wire("Metal5", left, tie_y, unit.plate.x0 + unit.margin, tie_y)
        canvas.stack(left, tie_y, "Metal3", "Metal5")
        canvas.wire("Metal3", left, min(ends), left, max(ends))
        canvas.label("Metal2", "VCM", left + margin, ends[0])

        for (group, y), name in zip(groups, ("SUM", "VREF")):
            x, exit_y = group.exit_b
            canvas.wire("Metal2", x, y + exit_y, right, y + exit_y)
            canvas.label("Metal2", name, right, y + exit_y)

        # VSS: both guard rings
        spine = right + margin
        ends = []
        for group, y in groups:
            x = group.outer.x1 - group.ring_width // 2
            tie = y + group.drain(0)[1]
            canvas.stack(x, tie, "Metal1", "Metal2")
            canvas.wire("Metal2", x, tie, spine, tie)
            canvas.stack(spine, tie, "Metal2", "Metal3")
            ends.append(tie)
        canvas.wire("Metal3", spine, min(ends), spine, max(ends))
        canvas.label("Metal3", "VSS", spine, sum(ends) // 2)


def draw_cdac(sizes, devices):
    return Cdac(sizes, devices).draw()
