import re
from collections import Counter
from fractions import Fraction

import klayout.db as db

from luabias.checks.common import (Wiring, flat_region, nearest_ring, placements, read_layout, series, tap_regions,
                                   top_cell, um)
from luabias.errors import LuabiasError
from luabias.netlist import BRANCH_UNITS

CELL = "cdac"

# gate ports of the switch pair on each plate, by branch
DRIVEN_SWITCHES = {branch: (f"DR{branch}", f"DC{branch}") for branch in BRANCH_UNITS}
TOP_SWITCHES = {branch: (f"TC{branch}", f"TS{branch}") for branch in BRANCH_UNITS}
DUMMY_SUPPLY = "VCM"
TOP_LABEL = re.compile(r"T\d+")

# one database grid step of the kit
CENTROID_TOLERANCE_UM = Fraction("0.005")

ROWS = 5
COLUMNS = 7
DUMMY_CELL = "cu_dummy"
BRANCH_CELLS = {f"cu_b{branch}": branch for branch in BRANCH_UNITS}
GROUP_PREFIX = "sw_"


class Unit:
    """A unit capacitor; branch and dummy come from its wiring, never from its cell name."""

    def __init__(self, cell, x, y, box=None, branch=None, dummy=False):
        self.cell = cell
        self.x = Fraction(x)
        self.y = Fraction(y)
        self.box = box
        self.branch = branch
        self.dummy = dummy

    def where(self):
        return f"({float(self.x):.3f}, {float(self.y):.3f}) um"

    def name(self):
        return f"{self.cell} at {self.where()}"

    def role(self):
        if self.dummy:
            return "a dummy"
        if self.branch is None:
            return "on no branch"
        return f"on branch {self.branch}"


def unit_positions(layout, top, path):
    per_um = round(1 / layout.dbu)
    if abs(per_um * layout.dbu - 1) > 1e-9:
        raise LuabiasError(f"{path}: database unit {layout.dbu} um is no whole fraction of a micron")

    units = []
    for cell, trans in placements(top):
        mim = flat_region(layout, cell, "MIM").merged()
        if mim.is_empty():
            continue
        if mim.count() != 1:
            raise LuabiasError(f"{path}: cell {cell.name} holds {mim.count()} MIM shapes, expected one")
        box = next(iter(mim.each())).bbox().transformed(trans)
        x = Fraction(box.left + box.right, 2 * per_um)
        y = Fraction(box.bottom + box.top, 2 * per_um)
        units.append(Unit(cell.name, x, y, box))

    if not units:
        raise LuabiasError(f"{path}: {top.name} holds no unit capacitors (no placed cell holds MIM)")
    return units


# wiring

def switch_pairs(net, switches):
    return [f"the {switches[branch][0]} and {switches[branch][1]} switches" for branch in net.branches(switches)]


def plate_problems(net, plate, switches, other):
    """(plate, also, what) of each fault of one plate, which must reach one branch's switch pair and no more."""
    branches = net.branches(switches)
    first, second = (port[:-1] for port in switches[0])
    allowed = TOP_LABEL if plate == "top" else None
    extra = switch_pairs(net, other) + sorted(label for label in net.labels
                                              if not (allowed and allowed.fullmatch(label)))
    if not branches:
        reach = f", only {series(extra)}" if extra else ""
        return [(plate, False, f"no {first} and {second} switch pair{reach}")]
    problems = []
    if len(branches) > 1:
        problems.append((plate, False, f"branches {series(branches)}"))
    if extra:
        problems.append((plate, True, series(extra)))
    return problems


def plate_sentence(plate, also, what, units):
    many = len(units) > 1
    verb = "reach" if many else "reaches"
    return (f"the {plate} plate{'s' if many else ''} of {series(unit.name() for unit in units)} "
            f"{'also ' if also else ''}{verb} {what}")


def wire_unit(wiring, unit):
    """Set the branch or dummy of a unit from the nets of its plates; return its problems and its top net."""
    bottom, top = wiring.plates(unit)
    if bottom is None or top is None:
        metal = "Metal5 bottom plate under" if bottom is None else "TopMetal1 top plate over"
        return [f"{unit.name()} has no {metal} its MIM"], None
    driven = bottom.branches(DRIVEN_SWITCHES)

    # the generator joins both plates of a dummy and ties them to VCM
    if bottom is top and not driven and not bottom.branches(TOP_SWITCHES) and bottom.labels == {DUMMY_SUPPLY}:
        unit.dummy = True
        return [], None

    # the driven plate alone sets the branch, so a short elsewhere still leaves the centroid to judge
    if len(driven) == 1:
        unit.branch = driven[0]
    if bottom is top:
        reach = switch_pairs(bottom, DRIVEN_SWITCHES) + switch_pairs(bottom, TOP_SWITCHES) + sorted(bottom.labels)
        return [f"{unit.name()} has both plates on one net, which reaches {series(reach) if reach else 'nothing'}, "
                f"where a dummy reaches {DUMMY_SUPPLY} alone"], None

    problems = plate_problems(bottom, "driven", DRIVEN_SWITCHES, TOP_SWITCHES)
    problems += plate_problems(top, "top", TOP_SWITCHES, DRIVEN_SWITCHES)
    switched = top.branches(TOP_SWITCHES)
    if len(driven) == 1 and len(switched) == 1 and driven != switched:
        problems.append(f"{unit.name()} has its driven plate on branch {driven[0]} "
                        f"and its top plate on branch {switched[0]}")
    return problems, top


def check_wiring(wiring, units):
    """(line, failure, traced); traced is False when the switch gates cannot be found from their labels."""
    ports = [port for pairs in (DRIVEN_SWITCHES, TOP_SWITCHES) for pair in pairs.values() for port in pair]
    problems = [problem for problem in map(wiring.trace_port, ports) if problem]
    if problems:
        return f"wiring: FAIL, {'; '.join(problems)}", "; ".join(problems), False

    # units on one net share a plate fault, so it is named once with all of them
    faults = {}
    shared = {}
    for unit in units:
        found, top = wire_unit(wiring, unit)
        for fault in found:
            faults.setdefault(fault, []).append(unit)
        if top is not None:
            shared.setdefault(id(top), []).append(unit)
    for fault, members in faults.items():
        problems.append(fault if isinstance(fault, str) else plate_sentence(*fault, members))
    for joined in shared.values():
        if len(joined) > 1:
            problems.append(f"the top plates of {series(unit.name() for unit in joined)} are joined")

    counts = Counter(unit.branch for unit in units if unit.branch is not None)
    for branch, numbers in sorted(BRANCH_UNITS.items()):
        if counts[branch] != len(numbers):
            problems.append(f"branch {branch} has {counts[branch]} units, expected {len(numbers)}")

    # a cell name that disagrees with the wiring is harmless alone, but it points to a rewired unit
    renamed = []
    for unit in units:
        if unit.branch is None and not unit.dummy:
            continue
        if unit.cell == DUMMY_CELL:
            named = "a dummy"
        elif unit.cell in BRANCH_CELLS:
            named = f"on branch {BRANCH_CELLS[unit.cell]}"
        else:
            continue
        if named != unit.role():
            renamed.append(f"{unit.name()} is {unit.role()}, its cell name puts it {named}")

    if problems:
        failure = "; ".join(problems + renamed)
        return f"wiring: FAIL, {failure}", failure, True
    dummies = sum(unit.dummy for unit in units)
    sizes = ", ".join(str(counts[branch]) for branch in sorted(BRANCH_UNITS))
    line = (f"wiring: pass, {len(units) - dummies} units with their driven plates on the DR and DC switches "
            f"and their top plates on the TC and TS switches of one branch ({sizes} units in branches "
            f"{series(sorted(BRANCH_UNITS))}), {dummies} dummies with both plates on {DUMMY_SUPPLY}")
    if renamed:
        line += f"; {'; '.join(renamed)}"
    return line, None, True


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
                elif outer and not here[0].dummy:
                    problems.append(f"{here[0].cell} at {place} of the outer ring is {here[0].role()}, "
                                    f"expected a dummy")
                elif not outer and here[0].dummy:
                    problems.append(f"{here[0].cell} at {place} inside the ring is a dummy")

    if problems:
        return f"dummy ring: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return f"dummy ring: pass, {len(units)} units on a {ROWS} x {COLUMNS} grid", None


# guard rings

def check_guard_rings(layout, top):
    nwell = flat_region(layout, top, "NWell")
    cont = flat_region(layout, top, "Cont")
    metal1 = flat_region(layout, top, "Metal1")
    mim = flat_region(layout, top, "MIM").merged()
    taps = tap_regions(layout, top)

    groups = []
    for cell, trans in placements(top):
        if cell.name.startswith(GROUP_PREFIX):
            activ = flat_region(layout, cell, "Activ", trans)
            groups.append((cell, activ, activ + flat_region(layout, cell, "GatPoly", trans)))
    if not groups:
        problem = f"{top.name} holds no switch group ({GROUP_PREFIX}*)"
        return f"guard rings: FAIL, {problem}", problem

    problems = []
    for index, (cell, activ, devices) in enumerate(groups):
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

        found = nearest_ring(taps[wanted], devices.bbox())
        if found is None:
            problem = f"{cell.name} ({kind}) is not enclosed by a closed {wanted} ring"
            if nearest_ring(taps[other], devices.bbox()) is not None:
                article = "an" if other == "n-tap" else "a"
                problem += f", only by {article} {other} ring"
            problems.append(problem)
            continue

        # a ring shared with another group or the array cannot stand in for the group's own
        ring, hole = db.Region(found[0]), db.Region(found[1])
        inside = [group[0].name for number, group in enumerate(groups)
                  if number != index and not (group[2] & hole).is_empty()]
        units = mim.overlapping(hole).count()
        if units:
            inside.append(f"{units} unit capacitor{'s' if units != 1 else ''}")
        if inside:
            problems.append(f"{cell.name} ({kind}) is not enclosed by a closed {wanted} ring of its own, "
                            f"the nearest one around it also encloses {series(inside)}")
            continue

        for name, region in (("Cont", cont), ("Metal1", metal1)):
            if (ring & region).is_empty():
                problems.append(f"the {wanted} ring around {cell.name} has no {name}")

    names = ", ".join(cell.name for cell, _, _ in groups)
    if problems:
        return f"guard rings: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return f"guard rings: pass, {names}, each in its own closed ring", None


def cdac_results(layout, top, units):
    """(line, failure) of each check; centroid and dummy ring need the wiring of the units."""
    line, failure, traced = check_wiring(Wiring(layout, top), units)
    results = [(line, failure)]
    if traced:
        results += [check_centroid(units), check_dummy_ring(units)]
    return results + [check_guard_rings(layout, top)]


def check_cdac(gds_path):
    layout = read_layout(gds_path)
    top = top_cell(layout, CELL, gds_path)
    units = unit_positions(layout, top, gds_path)

    failures = []
    for line, failure in cdac_results(layout, top, units):
        print(f"{CELL} {line}")
        if failure:
            failures.append(failure)
    if failures:
        raise LuabiasError(f"{gds_path}: layout checks failed: {'; '.join(failures)}")
