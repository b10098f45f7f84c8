from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

PITCH = 4.0
ROWS = 5
COLUMNS = 7

# inner block (row, column) to branch, the rest of the block is branch 3
INNER = {
    (1, 2): 0,
    (1, 1): 1, (1, 3): 1,
    (0, 2): 2, (2, 2): 2, (1, 0): 2, (1, 4): 2,
}

GROUPS = {"top": ("nmos", (2.0, -10.0)), "driven": ("pmos", (16.0, -10.0))}
RING_MARGIN = 1.0
RING_WIDTH = 0.6


def rectangle(cell, corner, opposite, layer):
    cell.add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))


def unit_cell(name):
    cell = gdstk.Cell(name)

    # plate placed off the origin so the check must apply the transformation
    rectangle(cell, (0.5, 0.5), (3.1, 3.1), MIM)
    rectangle(cell, (0.3, 0.3), (3.3, 3.3), METAL1)
    return cell


def cell_at(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "cu_dummy"
    return f"cu_b{INNER.get((row - 1, column - 1), 3)}"


def group_cell(name, kind):
    cell = gdstk.Cell(f"sw_{name}")
    for finger in range(3):
        x = finger * 1.2
        rectangle(cell, (x, 0.0), (x + 0.8, 2.0), ACTIV)
        rectangle(cell, (x + 0.3, -0.2), (x + 0.5, 2.2), GATPOLY)
    if kind == "pmos":
        rectangle(cell, (-0.4, -0.4), (3.6, 2.4), NWELL)
    return cell


def ring_rectangles(low, high, width):
    (x0, y0), (x1, y1) = low, high
    return [
        ((x0 - width, y0 - width), (x1 + width, y0)),
        ((x0 - width, y1), (x1 + width, y1 + width)),
        ((x0 - width, y0), (x0, y1)),
        ((x1, y0), (x1 + width, y1)),
    ]


def ring_cell(name, tap, gap, bare):
    cell = gdstk.Cell(f"ring_{name}")
    low = (-RING_MARGIN, -RING_MARGIN)
    high = (3.2 + RING_MARGIN, 2.2 + RING_MARGIN)
    sides = ring_rectangles(low, high, RING_WIDTH)

    for index, (corner, opposite) in enumerate(sides):
        if gap and index == 3:
            middle = (corner[1] + opposite[1]) / 2
            rectangle(cell, corner, (opposite[0], middle - 0.3), ACTIV)
            rectangle(cell, (corner[0], middle + 0.3), opposite, ACTIV)
        else:
            rectangle(cell, corner, opposite, ACTIV)
        rectangle(cell, corner, opposite, METAL1)
        if not bare:
            centre = ((corner[0] + opposite[0]) / 2, (corner[1] + opposite[1]) / 2)
            rectangle(cell, (centre[0] - 0.08, centre[1] - 0.08), (centre[0] + 0.08, centre[1] + 0.08), CONT)

    if tap == "p":
        outer_low = (low[0] - 0.1, low[1] - 0.1)
        outer_high = (high[0] + 0.1, high[1] + 0.1)
        for corner, opposite in ring_rectangles(outer_low, outer_high, RING_WIDTH + 0.2):
            rectangle(cell, corner, opposite, PSD)
    else:
        # annulus only, so an NMOS group inside stays out of NWell
        outer_low = (low[0] - 0.3, low[1] - 0.3)
        outer_high = (high[0] + 0.3, high[1] + 0.3)
        for corner, opposite in ring_rectangles(outer_low, outer_high, RING_WIDTH + 0.6):
            rectangle(cell, corner, opposite, NWELL)
    return cell


def write_cdac(path, moves=None, cells=None, missing=(), rings=None, gaps=(), bare=(), top="cdac"):
    """Write a cdac layout that passes the checks unless told otherwise.

    moves shifts units by (dx, dy) um, cells replaces the cell at a (row, column),
    missing leaves positions empty, rings maps a group to its tap type ("p" or "n"),
    gaps lists the groups whose ring is drawn open and bare those whose ring has no Cont.
    """
    moves = moves or {}
    cells = cells or {}
    if rings is None:
        rings = {name: "p" if kind == "nmos" else "n" for name, (kind, _) in GROUPS.items()}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    units = {name: unit_cell(name) for name in ("cu_b0", "cu_b1", "cu_b2", "cu_b3", "cu_dummy")}
    library.add(*units.values())
    cdac = library.new_cell(top)

    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) in missing:
                continue
            dx, dy = moves.get((row, column), (0.0, 0.0))
            name = cells.get((row, column), cell_at(row, column))
            cdac.add(gdstk.Reference(units[name], (column * PITCH + dx, row * PITCH + dy)))

    for name, (kind, origin) in GROUPS.items():
        group = group_cell(name, kind)
        library.add(group)
        cdac.add(gdstk.Reference(group, origin))
        if rings.get(name):
            ring = ring_cell(name, rings[name], name in gaps, name in bare)
            library.add(ring)
            cdac.add(gdstk.Reference(ring, origin))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
