# deliberate test bug: removes one guard ring (the first ring_* cell by name, its instance
# and the cell) from the built cdac, so `luabias check cdac` must fail.
import sys
from pathlib import Path

import gdstk

GDS = Path("build/gds/cdac.gds")


def fail(reason):
    print(f"delete_ring: {reason}", file=sys.stderr)
    sys.exit(1)


def main():
    if not GDS.is_file():
        fail(f"{GDS} not found")
    library = gdstk.read_gds(str(GDS), unit=1e-6)
    tops = [cell for cell in library.cells if cell.name == "cdac"]
    if not tops:
        fail(f"{GDS} has no cell cdac")
    top = tops[0]

    rings = [
        reference for reference in top.references
        if not isinstance(reference.cell, str) and reference.cell.name.startswith("ring_")
    ]
    if not rings:
        fail(f"{GDS}: cdac has no instance of a ring_* cell")
    name = min(reference.cell.name for reference in rings)

    doomed = [reference for reference in rings if reference.cell.name == name]
    top.remove(*doomed)

    # drop the cell too, so it does not linger as a second top cell
    if not any(
        not isinstance(reference.cell, str) and reference.cell.name == name
        for cell in library.cells for reference in cell.references
    ):
        library.remove(doomed[0].cell)
    library.write_gds(str(GDS))
    print(f"delete_ring: removed {name} from cdac")


main()
