# deliberate test bug: shifts one branch-3 unit capacitor of the built cdac by 0.5 um,
# which moves branch 3 off the array centre, so `luabias check cdac` must fail.
import sys
from pathlib import Path

import gdstk

GDS = Path("build/gds/cdac.gds")
SHIFT_UM = 0.5


def fail(reason):
    print(f"move_unit: {reason}", file=sys.stderr)
    sys.exit(1)


def main():
    if not GDS.is_file():
        fail(f"{GDS} not found")
    library = gdstk.read_gds(str(GDS), unit=1e-6)
    tops = [cell for cell in library.cells if cell.name == "cdac"]
    if not tops:
        fail(f"{GDS} has no cell cdac")

    units = [
        reference for reference in tops[0].references
        if not isinstance(reference.cell, str) and reference.cell.name == "cu_b3"
    ]
    if not units:
        fail(f"{GDS}: cdac has no instance of cu_b3")
    unit = min(units, key=lambda reference: (reference.origin[1], reference.origin[0]))

    x, y = unit.origin
    unit.origin = (x + SHIFT_UM, y)
    library.write_gds(str(GDS))
    print(f"move_unit: shifted cu_b3 at ({x:.3f}, {y:.3f}) um by {SHIFT_UM} um in x")


main()
