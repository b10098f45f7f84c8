# deliberate test bug: turns an end plate of Cf in the built integrator over, so that its Metal5
# bottom plate is on SUM and its top plate on OUT, and `luabias check integrator` must fail.
# The TopMetal1 and Metal5 joins between that plate and its neighbour are replaced by a
# TopVia1 from SUM down onto the plate's Metal5 and a TopVia1 from OUT up onto its TopMetal1.
import sys
from pathlib import Path

import gdstk

GDS = Path("build/gds/integrator.gds")
MIM = (36, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# TopVia1 side and its enclosures, and the least Metal5 gap between plates that leaves room for them, in um
VIA = 0.42
METAL5_CLEARANCE = 1.0
SMALLEST_GAP = 2.5


def fail(reason):
    print(f"flip_cf: {reason}", file=sys.stderr)
    sys.exit(1)


def layer_box(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0)]
    if not boxes:
        return None
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def rectangle(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def main():
    if not GDS.is_file():
        fail(f"{GDS} not found")
    library = gdstk.read_gds(str(GDS), unit=1e-6)
    tops = [cell for cell in library.cells if cell.name == "integrator"]
    if not tops:
        fail(f"{GDS} has no cell integrator")
    top = tops[0]

    # Cf plates are the references of the top cell to a cell whose own shapes hold MIM
    plates = []
    for reference in top.references:
        if isinstance(reference.cell, str) or reference.rotation or reference.x_reflection:
            continue
        shapes = [layer_box(reference.cell, layer) for layer in (MIM, METAL5, TOPMETAL1)]
        if all(shapes):
            plates.append({name: moved(box, reference.origin) for name, box in zip(("mim", "metal5", "top"), shapes)})
    if len(plates) < 2:
        fail(f"{GDS}: integrator places {len(plates)} Cf plates, two side by side are needed")
    plates.sort(key=lambda plate: plate["mim"][0])

    # an end plate of the row whose only top-cell shapes are its joins to its neighbour
    chosen = None
    for flipped, neighbour in ((plates[-1], plates[-2]), (plates[0], plates[1])):
        joins = {}
        for layer, key in ((TOPMETAL1, "top"), (METAL5, "metal5")):
            polygons = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == layer]
            touching = [polygon for polygon in polygons if overlaps(sum(polygon.bounding_box(), ()), flipped[key])]
            bridging = [polygon for polygon in touching
                        if overlaps(sum(polygon.bounding_box(), ()), neighbour[key])]
            if len(touching) == 1 and len(bridging) == 1:
                joins[key] = bridging[0]
        if len(joins) == 2:
            chosen = flipped, neighbour, joins
            break
    if chosen is None:
        fail("neither end plate of Cf is held by its joins alone, so neither can be turned over")
    flipped, neighbour, joins = chosen
    right_side = flipped["mim"][0] > neighbour["mim"][0]
    gap_left = neighbour["metal5"][2] if right_side else flipped["metal5"][2]
    gap_right = flipped["metal5"][0] if right_side else neighbour["metal5"][0]
    if gap_right - gap_left < SMALLEST_GAP:
        fail(f"the Metal5 gap beside the turned plate is {gap_right - gap_left:.3f} um, less than {SMALLEST_GAP} um")
    top_join = sum(joins["top"].bounding_box(), ())
    bottom_join = sum(joins["metal5"].bounding_box(), ())
    top.remove(joins["top"], joins["metal5"])

    def bridge(band, metal5_from, via_x, topmetal_to):
        """Metal5 from one plate into the gap, a TopVia1 there, and TopMetal1 on to the other plate."""
        y0, y1 = band[1], band[3]
        rectangle(top, min(metal5_from, via_x - VIA), y0, max(metal5_from, via_x + VIA), y1, METAL5)
        rectangle(top, via_x - VIA / 2, (y0 + y1 - VIA) / 2, via_x + VIA / 2, (y0 + y1 + VIA) / 2, TOPVIA1)
        rectangle(top, min(via_x - VIA, topmetal_to), y0, max(via_x + VIA, topmetal_to), y1, TOPMETAL1)

    # SUM from the neighbour's TopMetal1 down onto the turned plate's Metal5, in the old Metal5 join's band,
    # and OUT from the neighbour's Metal5 up onto the turned plate's TopMetal1, in the old TopMetal1 join's band
    if right_side:
        bridge(bottom_join, flipped["metal5"][0] + 1.0, gap_left + METAL5_CLEARANCE + VIA, neighbour["top"][2] - 1.0)
        bridge(top_join, neighbour["metal5"][2] - 1.0, gap_right - METAL5_CLEARANCE - VIA, flipped["top"][0] + 1.0)
    else:
        bridge(bottom_join, flipped["metal5"][2] - 1.0, gap_right - METAL5_CLEARANCE - VIA, neighbour["top"][0] + 1.0)
        bridge(top_join, neighbour["metal5"][0] + 1.0, gap_left + METAL5_CLEARANCE + VIA, flipped["top"][2] - 1.0)

    library.write_gds(str(GDS))
    print(f"flip_cf: turned over the Cf plate at x = {flipped['mim'][0]:.3f} um")


main()
