from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL_DATATYPE = 25

PITCH = 4.5
ORDER = ("INN", "INP", "INP", "INN")

# Metal3 rails, (bottom, top) um
RAILS = {"INN": (4.0, 4.4), "INP": (5.0, 5.4), "PB": (6.0, 6.4), "NB": (-7.5, -7.1)}
RAIL_SPAN = (-1.0, 36.0)

# Metal2 gate strips of each row, (bottom, top) um, crossing every rail of the row
PAIR_STRIP = (1.2, 6.4)
OTHERS = [
    ("tail", "pmos", (2.0, 9.0), "PB", (6.0, 10.46)),
    ("out_p", "pmos", (11.0, 9.0), None, (6.0, 10.46)),
    ("sink", "nmos", (0.0, -10.0), "NB", (-8.8, -7.1)),
    ("load", "nmos", (4.5, -10.0), None, (-8.8, -7.1)),
]

# the other port labels, each on a Metal3 pad
PADS = {"VDD": (33.0, 14.0), "VSS": (33.0, -12.0), "OUT": (33.0, 0.0)}

RING_INNER = ((-1.6, -1.6), (27.2, 2.6))
OUTER_INNER = ((-5.0, -13.0), (37.0, 16.0))
RING_WIDTH = 0.6


def rectangle(cell, corner, opposite, layer):
    cell.add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))


def label(cell, text, point, layer):
    cell.add(gdstk.Label(text, point, layer=layer[0], texttype=LABEL_DATATYPE))


def mos_cell(kind, psd=True):
    # two fingers over one Activ, shaped like the kit's HV PCells
    cell = gdstk.Cell(f"{kind}_hv")
    rectangle(cell, (0.0, 0.0), (3.06, 1.0), ACTIV)
    for left in (0.34, 1.72):
        rectangle(cell, (left, -0.18), (left + 1.0, 1.18), GATPOLY)
    for left in (0.07, 1.45, 2.83):
        rectangle(cell, (left, 0.0), (left + 0.16, 1.0), METAL1)
        rectangle(cell, (left, 0.42), (left + 0.16, 0.58), CONT)
    if kind == "pmos":
        if psd:
            rectangle(cell, (-0.18, -0.4), (3.24, 1.4), PSD)
        rectangle(cell, (-0.62, -0.62), (3.68, 1.62), NWELL)
    return cell


def device_cell(name, mos):
    # poly bar over the fingers, contacted to a Metal1 pad
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(mos))
    rectangle(cell, (0.34, 1.18), (2.72, 1.48), GATPOLY)
    rectangle(cell, (1.45, 1.25), (1.61, 1.41), CONT)
    rectangle(cell, (1.38, 1.2), (1.68, 1.46), METAL1)
    return cell


def gate_wire(cell, origin, strip, port):
    """Via1 on a device's gate pad, a Metal2 strip across the rails and Via2 onto the rail of port."""
    x, y = origin
    middle = x + 1.53
    rectangle(cell, (middle - 0.05, y + 1.28), (middle + 0.05, y + 1.38), VIA1)
    rectangle(cell, (middle - 0.1, strip[0]), (middle + 0.1, strip[1]), METAL2)
    for name in [port] if isinstance(port, str) else port or ():
        low, high = RAILS[name]
        rectangle(cell, (middle - 0.05, low + 0.15), (middle + 0.05, high - 0.15), VIA2)


def ring_cell(name, inner, fault=None):
    cell = gdstk.Cell(name)
    (x0, y0), (x1, y1) = inner
    width = RING_WIDTH
    sides = [
        ((x0 - width, y0 - width), (x1 + width, y0)),
        ((x0 - width, y1), (x1 + width, y1 + width)),
        ((x0 - width, y0), (x0, y1)),
        ((x1, y0), (x1 + width, y1)),
    ]
    for index, (corner, opposite) in enumerate(sides):
        if fault == "open" and index == 3:
            continue
        rectangle(cell, corner, opposite, ACTIV)
        if fault != "metal open" or index != 3:
            rectangle(cell, corner, opposite, METAL1)
        if fault == "bare":
            continue
        centre = ((corner[0] + opposite[0]) / 2, (corner[1] + opposite[1]) / 2)
        rectangle(cell, (centre[0] - 0.08, centre[1] - 0.08), (centre[0] + 0.08, centre[1] + 0.08), CONT)
    return cell


def well_annulus(cell, inner, margin):
    # n-well under the ring only, so NMOS devices inside stay out of it
    (x0, y0), (x1, y1) = inner
    outside = gdstk.rectangle((x0 - RING_WIDTH - margin, y0 - RING_WIDTH - margin),
                              (x1 + RING_WIDTH + margin, y1 + RING_WIDTH + margin))
    hole = gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))
    for polygon in gdstk.boolean(outside, hole, "not", layer=NWELL[0], datatype=NWELL[1]):
        cell.add(polygon)


def write_ota(path, order=ORDER, wiring=None, dummies=(None, None), others=None, moves=None, ring="closed",
              nested=False, outer_ring=False, psd=True, missing_labels=(), stray_labels=(), top="ota"):
    """Write an ota layout whose checks pass unless told otherwise.

    order names the cells of the four pair devices and wiring the ports their gate wires reach
    (the same as order unless given; an entry may be a tuple of ports or None). dummies are the
    ports of the two end dummies and others maps a device outside the pair row to its port.
    moves shifts row positions 0 to 5 (dummy, four pair devices, dummy) by (dx, dy) um.
    ring is "closed", "open" (right side left out), "metal open" (its Metal1 only), "bare" (no
    Cont) or None, and nested places it through a cell pair_block. outer_ring adds an n-tap ring
    around the whole cell and psd=False leaves pSD out of the PMOS devices. missing_labels are
    left out and stray_labels placed off every shape.
    """
    wiring = order if wiring is None else wiring
    others = others or {}
    moves = moves or {}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    mos = {kind: mos_cell(kind, psd) for kind in ("pmos", "nmos")}
    library.add(*mos.values())
    cells = {}

    def device(name, kind):
        if name not in cells:
            cells[name] = device_cell(name, mos[kind])
            library.add(cells[name])
        return cells[name]

    ota = library.new_cell(top)

    # pair row
    names = ["pair_dummy"] + [f"pair_{port.lower()}" for port in order] + ["pair_dummy"]
    ports = [dummies[0], *wiring, dummies[1]]
    for position, (name, port) in enumerate(zip(names, ports)):
        dx, dy = moves.get(position, (0.0, 0.0))
        ota.add(gdstk.Reference(device(name, "pmos"), (position * PITCH + dx, dy)))
        gate_wire(ota, (position * PITCH, 0.0), PAIR_STRIP, port)
    rectangle(ota, (-2.6, -2.6), (28.2, 3.6), NWELL)
    if ring:
        pair_ring = ring_cell("ring_pair", RING_INNER, None if ring == "closed" else ring)
        library.add(pair_ring)
        holder = ota
        if nested:
            holder = library.new_cell("pair_block")
            ota.add(gdstk.Reference(holder))
        holder.add(gdstk.Reference(pair_ring))

    for name, kind, origin, port, strip in OTHERS:
        ota.add(gdstk.Reference(device(name, kind), origin))
        gate_wire(ota, origin, strip, others.get(name, port))

    if outer_ring:
        outer = ring_cell("ring_ota", OUTER_INNER)
        well_annulus(outer, OUTER_INNER, 0.3)
        library.add(outer)
        ota.add(gdstk.Reference(outer))

    # rails, pads and labels
    for port, (bottom, top_edge) in RAILS.items():
        rectangle(ota, (RAIL_SPAN[0], bottom), (RAIL_SPAN[1], top_edge), METAL3)
    rectangle(ota, (-1.0, 5.0), (-0.6, 5.4), VIA3)
    rectangle(ota, (-1.2, 4.8), (-0.2, 5.6), METAL4)
    points = {port: (33.0, (bottom + top_edge) / 2) for port, (bottom, top_edge) in RAILS.items()}
    points["INP"] = (-0.7, 5.2)
    for port, (x, y) in PADS.items():
        rectangle(ota, (x - 0.5, y - 0.5), (x + 0.5, y + 0.5), METAL3)
        points[port] = (x, y)
    for port, point in points.items():
        if port in missing_labels:
            continue
        layer = METAL4 if port == "INP" else METAL3
        if port in stray_labels:
            point = (point[0], point[1] + 20.0)
        label(ota, port, point, layer)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
