from fractions import Fraction

import klayout.db as db

from luabias.checks.common import LABEL_DATATYPE, LABELLED, STACK, read_layout, top_cell, um
from luabias.checks.common import LAYERS as COMMON_LAYERS
from luabias.errors import LuabiasError

# the amplifier holds no MIM, so its layer set leaves that layer out
LAYERS = {name: layer for name, layer in COMMON_LAYERS.items() if name != "MIM"}
METALS = LABELLED

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "PB", "NB")
GATE_PORTS = ("INN", "INP", "PB", "NB")
PAIR = ("INN", "INP")

# One database unit. A symmetric pair on the 5 nm grid puts both centroids on the same point
# exactly, and one of two gate groups moved by one grid step already shifts its side by 2.5 nm.
PAIR_CENTROID_TOLERANCE_UM = Fraction("0.001")
MIN_GROUPS = 2

RING_FAULT = "the INN and INP gates have no n-tap ring of their own"


def flat(layout, top, name):
    layer, datatype = LAYERS[name]
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun.replace('gate', 'gates', 1)}"


class Wiring:
    """The flattened layers of a cell, the gate areas and the gates each port reaches."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.layers = {name: flat(layout, top, name) for name in LAYERS}
        self.gates = (self.layers["GatPoly"] & self.layers["Activ"]).merged()
        self.pmos_area = self.layers["pSD"] & self.layers["NWell"]
        self.reached = {}
        self.seeds = {}

    def labels(self, port):
        found = []
        for metal in METALS:
            layer, _ = LAYERS[metal]
            index = self.layout.find_layer(layer, LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == port:
                    found.append((metal, shape.text_pos))
        return found

    def flood(self, seeds):
        reached = {name: db.Region() for name in STACK}
        for metal, seed in seeds:
            reached[metal] += seed
        counts = None
        while True:
            grown = {}
            for index, name in enumerate(STACK):
                near = reached[name].dup()
                for neighbour in STACK[max(index - 1, 0):index + 2]:
                    if neighbour != name:
                        near += reached[neighbour]
                grown[name] = self.layers[name].overlapping(near) + reached[name]
                grown[name].merge()
            reached = grown
            now = [reached[name].count() for name in STACK]
            if now == counts:
                return reached
            counts = now

    def trace(self, port):
        """Flood from every label of port; return a problem or None."""
        labels = self.labels(port)
        if not labels:
            return f"no label for port {port}"
        seeds = []
        for metal, point in labels:
            spot = db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))
            seed = self.layers[metal].interacting(spot)
            if seed.is_empty():
                return f"the {port} label at {self.where(point)} lies on no {metal} shape"
            seeds.append((metal, seed))
        self.seeds[port] = seeds
        self.reached[port] = self.flood(seeds)
        return None

    def gates_of(self, port):
        return self.gates.overlapping(self.reached[port]["GatPoly"])

    def where(self, point):
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f}) um"


# wiring

def check_wiring(wiring):
    problems = []
    for port in PORTS:
        problem = wiring.trace(port)
        if problem:
            problems.append(problem)
    if problems:
        return f"wiring: FAIL, {'; '.join(problems)}", "; ".join(problems)

    for first, port in enumerate(PORTS):
        for other in PORTS[first + 1:]:
            if any(not (wiring.reached[port][metal] & seed).is_empty() for metal, seed in wiring.seeds[other]):
                problems.append(f"ports {port} and {other} are joined by wiring")

    counts = []
    for port in GATE_PORTS:
        number = wiring.gates_of(port).count()
        if number == 0:
            problems.append(f"port {port} reaches no gate")
        counts.append(f"{port} {counted(number, 'gate')}")
    if problems:
        return f"wiring: FAIL, {'; '.join(problems)}", "; ".join(problems)

    quiet = " ".join(port for port in PORTS if port not in GATE_PORTS)
    return f"wiring: pass, {', '.join(counts)}, {quiet} labelled", None


# centroid

def moments(points):
    # shoelace sums: twice the signed area and six times its first moments
    area = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    sign = 1 if area > 0 else -1
    return sign * area, sign * moment_x, sign * moment_y


def centroid(region, dbu):
    total = [0, 0, 0]
    for polygon in region.each():
        rings = [(1, polygon.each_point_hull())]
        rings += [(-1, polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for sign, points in rings:
            for slot, value in enumerate(moments([(point.x, point.y) for point in points])):
                total[slot] += sign * value
    area, moment_x, moment_y = total
    return Fraction(moment_x, 3 * area) * dbu, Fraction(moment_y, 3 * area) * dbu


def gate_groups(wiring, gates):
    """Gates sharing one Activ and one GatPoly polygon form a group (the fingers of one device)."""
    groups = set()
    for gate in gates.each():
        one = db.Region(gate)
        activ = wiring.layers["Activ"].overlapping(one)
        poly = wiring.layers["GatPoly"].overlapping(one)
        groups.add((tuple(str(p) for p in activ.each()), tuple(str(p) for p in poly.each())))
    return len(groups)


def check_centroid(wiring):
    dbu = Fraction(str(wiring.layout.dbu))
    sides = {}
    problems = []
    for port in PAIR:
        gates = wiring.gates_of(port).inside(wiring.pmos_area)
        strays = wiring.gates_of(port).not_inside(wiring.pmos_area)
        if strays.count():
            where = wiring.where(strays.bbox().center())
            problems.append(f"{port} reaches {counted(strays.count(), 'gate')} not wholly in pSD and NWell, around {where}")
        groups = gate_groups(wiring, gates)
        if groups < MIN_GROUPS:
            problems.append(f"{port} has {groups} PMOS gate group{'s' if groups != 1 else ''}, "
                            f"at least {MIN_GROUPS} are needed")
            continue
        sides[port] = (groups, centroid(gates, dbu))
    if problems:
        return f"centroid: FAIL, {'; '.join(problems)}", "; ".join(problems)

    (x_inn, y_inn), (x_inp, y_inp) = sides["INN"][1], sides["INP"][1]
    square = (x_inn - x_inp) ** 2 + (y_inn - y_inp) ** 2
    distance = um(float(square) ** 0.5)
    limit = f"limit {um(PAIR_CENTROID_TOLERANCE_UM)}"
    listed = ", ".join(
        f"{port} {groups} groups at ({float(x):.4f}, {float(y):.4f}) um" for port, (groups, (x, y)) in sides.items()
    )
    line = f"{listed}, {distance} apart, {limit}"
    if square <= PAIR_CENTROID_TOLERANCE_UM ** 2:
        return f"centroid: pass, {line}", None
    return f"centroid: FAIL, {line}", f"the INN and INP gate centroids are {distance} apart ({limit})"


# guard ring

def holes(polygon):
    for hole in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(hole)))


def innermost_hole(region, gates):
    """The polygon of region with the smallest hole around all gates, and that hole."""
    best = None
    for polygon in region.each():
        for hole in holes(polygon):
            if (gates - db.Region(hole)).is_empty() and (best is None or hole.area() < best[1].area()):
                best = (polygon, hole)
    return best


def strangers(wiring, hole, pair):
    """Name the gates inside the hole that are neither the pair's nor dummies, and count the dummies."""
    inside = wiring.gates.overlapping(db.Region(hole)).not_overlapping(pair)
    pmos = inside.inside(wiring.pmos_area)
    nmos = inside.outside(wiring.layers["NWell"]).outside(wiring.layers["pSD"])
    found = []
    if nmos.count():
        found.append(counted(nmos.count(), "NMOS gate"))
    mixed = inside.count() - pmos.count() - nmos.count()
    if mixed:
        found.append(counted(mixed, "gate partly in NWell or pSD"))

    free = pmos
    for port in PORTS:
        if port in PAIR:
            continue
        on_port = pmos.overlapping(wiring.gates_of(port))
        if on_port.count():
            found.append(counted(on_port.count(), f"PMOS gate on {port}"))
        free = free.not_overlapping(on_port)

    # dummies stand in the pair's row, so a PMOS gate above or below it is another device
    rows = pair.inside(wiring.pmos_area).bbox()
    band = db.Region()
    if not rows.empty():
        band.insert(db.Box(hole.bbox().left, rows.bottom, hole.bbox().right, rows.top))
    off_row = free.not_inside(band)
    if off_row.count():
        found.append(counted(off_row.count(), "PMOS gate off the pair's row"))
    return found, free.inside(band).count()


def check_guard_ring(wiring):
    layers = wiring.layers
    pair = wiring.gates_of("INN") + wiring.gates_of("INP")
    taps = ((layers["Activ"] & layers["NWell"]) - layers["pSD"]).merged()

    found = innermost_hole(taps, pair)
    if found is None:
        problem = f"{RING_FAULT} (no closed n-tap ring encloses all of them)"
        return f"guard ring: FAIL, {problem}", problem
    ring, hole = found

    others, dummies = strangers(wiring, hole, pair)
    if others:
        problem = f"{RING_FAULT} (the closest closed n-tap ring around them also encloses {', '.join(others)})"
        return f"guard ring: FAIL, {problem}", problem

    problems = []
    ring = db.Region(ring)
    if (ring & layers["Cont"]).is_empty():
        problems.append("the n-tap ring around the INN and INP gates has no Cont")
    if innermost_hole((ring & layers["Metal1"]).merged(), pair) is None:
        problems.append("the n-tap ring around the INN and INP gates has no closed Metal1 over it")
    if problems:
        return f"guard ring: FAIL, {'; '.join(problems)}", "; ".join(problems)

    return (f"guard ring: pass, {pair.count()} INN and INP gates and {counted(dummies, 'dummy gate')} "
            f"inside one closed n-tap ring"), None


def ota_results(layout, top):
    """(line, failure) of each check; the wiring check alone when the ports cannot be traced."""
    wiring = Wiring(layout, top)
    traced = check_wiring(wiring)
    if traced[1]:
        return [traced]
    return [traced, check_centroid(wiring), check_guard_ring(wiring)]


def check_ota(gds_path):
    layout = read_layout(gds_path)
    top = top_cell(layout, "ota", gds_path)
    failures = []
    for line, failure in ota_results(layout, top):
        print(f"ota {line}")
        if failure:
            failures.append(failure)
    if failures:
        raise LuabiasError(f"{gds_path}: layout checks failed: {'; '.join(failures)}")
