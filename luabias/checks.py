from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from luabias.errors import LuabiasError
from luabias.netlist import BRANCH_UNITS

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
}

# one database grid step of the kit
CENTROID_TOLERANCE_UM = Fraction("0.005")

ROWS = 5
COLUMNS = 7
DUMMY_CELL = "cu_dummy"
BRANCH_CELLS = {f"cu_b{branch}": branch for branch in BRANCH_UNITS}
GROUP_PREFIX = "sw_"
GDS_HEADER = b"\x00\x06\x00\x02"


class Unit:
    def __init__(self, cell, x, y):
        self.cell = cell
        self.x = Fraction(x)
        self.y = Fraction(y)

    @property
    def branch(self):
        return BRANCH_CELLS.get(self.cell)

    def where(self):
        return f"({float(self.x):.3f}, {float(self.y):.3f}) um"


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


def unit_positions(layout, top, path):
    per_um = round(1 / layout.dbu)
    if abs(per_um * layout.dbu - 1) > 1e-9:
        raise LuabiasError(f"{path}: database unit {layout.dbu} um is no whole fraction of a micron")

    units = []
    for cell, trans in placements(top):
        if cell.name != DUMMY_CELL and cell.name not in BRANCH_CELLS:
            continue
        mim = flat_region(layout, cell, "MIM").merged()
        if mim.count() != 1:
            raise LuabiasError(f"{path}: cell {cell.name} holds {mim.count()} MIM shapes, expected one")
        box = next(iter(mim.each())).bbox().transformed(trans)
        x = Fraction(box.left + box.right, 2 * per_um)
        y = Fraction(box.bottom + box.top, 2 * per_um)
        units.append(Unit(cell.name, x, y))

    if not units:
        names = ", ".join(sorted(BRANCH_CELLS) + [DUMMY_CELL])
        raise LuabiasError(f"{path}: {top.name} holds no unit capacitors ({names})")
    return units


# centroid

def check_centroid(units):
    centre_x = sum(unit.x for unit in units) / len(units)
    centre_y = sum(unit.y for unit in units) / len(units)

    offsets = {}
    for branch in sorted(BRANCH_UNITS):
        members = [unit for unit in units if unit.branch == branch]
        if not members:
            return f"centroid: FAIL, branch {branch} has no units", f"branch {branch} has no units"
        dx = sum(unit.x for unit in members) / len(members) - centre_x
        dy = sum(unit.y for unit in members) / len(members) - centre_y
        offsets[branch] = dx * dx + dy * dy

    listed = ", ".join(f"branch {branch} {um(float(square) ** 0.5)}" for branch, square in offsets.items())
    limit = f"limit {um(CENTROID_TOLERANCE_UM)}"
    worst = max(offsets, key=lambda branch: (offsets[branch], -branch))
    if offsets[worst] <= CENTROID_TOLERANCE_UM ** 2:
        return f"centroid: pass, offsets from the array centre {listed}, {limit}", None
    distance = um(float(offsets[worst]) ** 0.5)
    line = f"centroid: FAIL, offsets from the array centre {listed}, {limit}, worst branch {worst}"
    return line, f"branch {worst} centroid is {distance} from the array centre ({limit})"


# dummy ring

def grid_lines(values, count, axis):
    common = Counter(values).most_common()
    if len(common) < count:
        return None, f"units span {len(common)} {axis}s, expected {count}"
    lines = sorted(value for value, _ in common[:count])
    pitches = {second - first for first, second in zip(lines, lines[1:])}
    if len(pitches) != 1:
        where = ", ".join(f"{float(value):.3f}" for value in lines)
        return None, f"{axis} pitch is uneven ({where} um)"
    return lines, None


def check_dummy_ring(units):
    columns, column_problem = grid_lines([unit.x for unit in units], COLUMNS, "column")
    rows, row_problem = grid_lines([unit.y for unit in units], ROWS, "row")
    problems = [problem for problem in (column_problem, row_problem) if problem]

    if not problems:
        nodes = {}
        for unit in units:
            if unit.x in columns and unit.y in rows:
                nodes.setdefault((rows.index(unit.y), columns.index(unit.x)), []).append(unit)
            else:
                problems.append(f"{unit.cell} at {unit.where()} is off the {ROWS} x {COLUMNS} grid")

        for row in range(ROWS):
            for column in range(COLUMNS):
                place = f"row {row} column {column} ({float(columns[column]):.3f}, {float(rows[row]):.3f}) um"
                here = nodes.get((row, column), [])
                outer = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
                if not here:
                    problems.append(f"no unit at {place}")
                elif len(here) > 1:
                    problems.append(f"{len(here)} units at {place}")
                elif outer and here[0].cell != DUMMY_CELL:
                    problems.append(f"{here[0].cell} at {place} of the outer ring, expected {DUMMY_CELL}")
                elif not outer and here[0].cell == DUMMY_CELL:
                    problems.append(f"{DUMMY_CELL} at {place} inside the ring")

    counts = Counter(unit.branch for unit in units if unit.branch is not None)
    for branch, numbers in sorted(BRANCH_UNITS.items()):
        if counts[branch] != len(numbers):
            problems.append(f"branch {branch} has {counts[branch]} units, expected {len(numbers)}")

    if problems:
        return f"dummy ring: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return f"dummy ring: pass, {len(units)} units on a {ROWS} x {COLUMNS} grid", None


# guard rings

def tap_regions(layout, top):
    activ = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")
    nwell = flat_region(layout, top, "NWell")
    return {
        "p-tap": ((activ & psd) - nwell).merged(),
        "n-tap": ((activ & nwell) - psd).merged(),
    }


def encloses(polygon, box):
    for hole in range(polygon.holes()):
        inside = db.Polygon(list(polygon.each_point_hole(hole)))
        if (db.Region(box) - db.Region(inside)).is_empty():
            return True
    return False


def ring_around(tap, box):
    for polygon in tap.each():
        if encloses(polygon, box):
            return db.Region(polygon)
    return None


def check_guard_rings(layout, top):
    nwell = flat_region(layout, top, "NWell")
    cont = flat_region(layout, top, "Cont")
    metal1 = flat_region(layout, top, "Metal1")
    taps = tap_regions(layout, top)

    groups = [(cell, trans) for cell, trans in placements(top) if cell.name.startswith(GROUP_PREFIX)]
    if not groups:
        problem = f"{top.name} holds no switch group ({GROUP_PREFIX}*)"
        return f"guard rings: FAIL, {problem}", problem

    problems = []
    for cell, trans in groups:
        activ = flat_region(layout, cell, "Activ", trans)
        devices = activ + flat_region(layout, cell, "GatPoly", trans)
        if activ.is_empty():
            problems.append(f"{cell.name} has no Activ")
            continue
        if (activ - nwell).is_empty():
            kind, wanted, other = "PMOS", "n-tap", "p-tap"
        elif (activ & nwell).is_empty():
            kind, wanted, other = "NMOS", "p-tap", "n-tap"
        else:
            problems.append(f"{cell.name} mixes Activ inside and outside NWell")
            continue

        ring = ring_around(taps[wanted], devices.bbox())
        if ring is None:
            problem = f"{cell.name} ({kind}) is not enclosed by a closed {wanted} ring"
            if ring_around(taps[other], devices.bbox()) is not None:
                article = "an" if other == "n-tap" else "a"
                problem += f", only by {article} {other} ring"
            problems.append(problem)
            continue
        for name, region in (("Cont", cont), ("Metal1", metal1)):
            if (ring & region).is_empty():
                problems.append(f"the {wanted} ring around {cell.name} has no {name}")

    names = ", ".join(cell.name for cell, _ in groups)
    if problems:
        return f"guard rings: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return f"guard rings: pass, {names}", None


def check_cell(cell, gds_path):
    if cell == "ota":
        # imported here because check_ota reads its helpers from this module
        from luabias.check_ota import check_ota
        check_ota(gds_path)
        return
    if cell != "cdac":
        raise LuabiasError(f"no layout checks for cell '{cell}'")

    layout = read_layout(gds_path)
    top = top_cell(layout, cell, gds_path)
    units = unit_positions(layout, top, gds_path)

    results = [check_centroid(units), check_dummy_ring(units), check_guard_rings(layout, top)]
    failures = []
    for line, failure in results:
        print(f"{cell} {line}")
        if failure:
            failures.append(failure)
    if failures:
        raise LuabiasError(f"{gds_path}: layout checks failed: {'; '.join(failures)}")
