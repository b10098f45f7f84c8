# deliberate test bug: removes the input pair's guard ring (every reference to the ring_pair
# cell, and the cell) from the built ota, so `luabias check ota` must fail.
import sys
from pathlib import Path

import gdstk

GDS = Path("build/gds/ota.gds")
RING = "ring_pair"


def fail(reason):
    print(f"delete_pair_ring: {reason}", file=sys.stderr)
    sys.exit(1)


def named(reference):
    return reference.cell if isinstance(reference.cell, str) else reference.cell.name


def main():
    if not GDS.is_file():
        fail(f"{GDS} not found")
    library = gdstk.read_gds(str(GDS), unit=1e-6)
    tops = [cell for cell in library.cells if cell.name == "ota"]
    if not tops:
        fail(f"{GDS} has no cell ota")
    top = tops[0]

    used = [top] + [cell for cell in top.dependencies(True) if isinstance(cell, gdstk.Cell)]
    holders = [cell for cell in used if any(named(reference) == RING for reference in cell.references)]
    if not holders:
        fail(f"{GDS}: ota has no instance of {RING}")

    removed = 0
    for cell in holders:
        doomed = [reference for reference in cell.references if named(reference) == RING]
        cell.remove(*doomed)
        removed += len(doomed)

    # drop the cell too, so it does not linger as a second top cell
    if not any(named(reference) == RING for cell in library.cells for reference in cell.references):
        for cell in [cell for cell in library.cells if cell.name == RING]:
            library.remove(cell)
    library.write_gds(str(GDS))
    print(f"delete_pair_ring: removed {removed} instance{'s' if removed != 1 else ''} of {RING} from ota")


main()
