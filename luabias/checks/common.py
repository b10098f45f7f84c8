from pathlib import Path

import klayout.db as db

from luabias.errors import LuabiasError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25

# conductors bottom up; neighbours connect where they overlap
STACK = [
    "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
    "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

GDS_HEADER = b"\x00\x06\x00\x02"


def um(value):
    return f"{float(value):.4f} um"


# reading

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LuabiasError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise LuabiasError(f"{path}: not a GDS file (no GDSII header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise LuabiasError(f"{path}: cannot read the GDS ({reason})") from None
    return layout


def top_cell(layout, cell, path):
    top = layout.cell(cell)
    if top is None:
        raise LuabiasError(f"{path}: no cell '{cell}'")
    return top


def placements(top):
    for instance in top.each_inst():
        for trans in instance.cell_inst.each_cplx_trans():
            yield instance.cell, trans


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def flat_region(layout, cell, name, trans=None):
    region = db.Region(cell.begin_shapes_rec(layer_index(layout, name)))
    if trans is not None:
        region.transform(trans)
    return region


# wiring

def spot(point):
    return db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))


class Net:
    """The conductors reached from one seed, the labels on them and the switch gates whose diffusion they touch."""

    def __init__(self, wiring, reached):
        self.reached = reached
        self.labels = {text for text, metal, point in wiring.labels if reached[metal].interacting(spot(point)).count()}
        touched = wiring.terminals.overlapping(reached["Cont"])
        self.ports = {port for port, terminals in wiring.switches.items() if not (touched & terminals).is_empty()}

    def branches(self, switches):
        return [branch for branch, pair in switches.items() if all(port in self.ports for port in pair)]


class Wiring:
    """The flattened conductors of a cell, its labels and the diffusion of the switches on each gate port."""

    def __init__(self, layout, top):
        self.layout = layout
        self.layers = {name: flat_region(layout, top, name).merged() for name in STACK + ["Activ"]}
        self.gates = (self.layers["GatPoly"] & self.layers["Activ"]).merged()
        self.terminals = (self.layers["Activ"] - self.layers["GatPoly"]).merged()
        self.labels = []
        for metal in LABELLED:
            index = layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                self.labels.append((shape.text_string, metal, shape.text_pos))
        self.switches = {}
        self.nets = []

    def flood(self, metal, seed):
        reached = {name: db.Region() for name in STACK}
        reached[metal] += seed
        counts = None
        while True:
            grown = {}
            for index, name in enumerate(STACK):
                near = reached[name].dup()
                for neighbour in STACK[max(index - 1, 0):index + 2]:
                    if neighbour != name:
                        near += reached[neighbour]
                grown[name] = (self.layers[name].overlapping(near) + reached[name]).merged()
            reached = grown
            now = [reached[name].count() for name in STACK]
            if now == counts:
                return reached
            counts = now

    def trace_port(self, port):
        """Record the diffusion beside the gates that port reaches; return a problem or None."""
        seeds = []
        for text, metal, point in self.labels:
            if text != port:
                continue
            seed = self.layers[metal].interacting(spot(point))
            if seed.is_empty():
                return f"the {port} label at {self.where(point)} lies on no {metal} shape"
            seeds.append((metal, seed))
        if not seeds:
            return f"no label for port {port}"

        gates = db.Region()
        for metal, seed in seeds:
            gates += self.gates.overlapping(self.flood(metal, seed)["GatPoly"])
        if gates.is_empty():
            return f"port {port} reaches no switch gate"
        self.switches[port] = self.terminals.interacting(gates)
        return None

    def net(self, metal, seed):
        for net in self.nets:
            if net.reached[metal].overlapping(seed).count():
                return net
        net = Net(self, self.flood(metal, seed))
        self.nets.append(net)
        return net

    def plates(self, unit):
        """The nets of the bottom (Metal5) and top (TopMetal1) plates over the MIM of a unit."""
        mim = db.Region(unit.box)
        found = []
        for metal in ("Metal5", "TopMetal1"):
            seed = self.layers[metal].overlapping(mim)
            found.append(self.net(metal, seed) if seed.count() else None)
        return found

    def where(self, point):
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f}) um"


def series(values):
    values = [str(value) for value in values]
    return values[0] if len(values) == 1 else f"{', '.join(values[:-1])} and {values[-1]}"


# guard rings

def tap_regions(layout, top):
    activ = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")
    nwell = flat_region(layout, top, "NWell")
    return {
        "p-tap": ((activ & psd) - nwell).merged(),
        "n-tap": ((activ & nwell) - psd).merged(),
    }


def nearest_ring(tap, box):
    """The polygon of tap with the smallest hole around box, and that hole."""
    best = None
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (db.Region(box) - db.Region(hole)).is_empty() and (best is None or hole.area() < best[1].area()):
                best = (polygon, hole)
    return best
