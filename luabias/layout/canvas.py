import gdstk

from luabias.errors import LuabiasError

from luabias.layout.rules import (LABEL_DATATYPE, LAYERS, METALS, PIN_DATATYPE, min_area_side, rule, snap_up,
                                  via_between, via_enclosure, via_size)


def um(value):
    return value / 1000


class Box:
    """A rectangle in whole nanometres."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @classmethod
    def around(cls, x, y, width, height=None):
        height = width if height is None else height
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def rotated(self):
        """The box turned by 90 degrees counter-clockwise about the origin."""
        return Box(-self.y1, self.x0, -self.y0, self.x1)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2


def pad_size(metal, below=True, above=True):
    """Square landing pad of a metal for the vias below and above it: every via edge gets the endcap enclosure."""
    sizes = [rule("M1_a") if metal == "Metal1" else rule("Mn_a")]
    index = METALS.index(metal)
    if below and index > 0:
        via = via_between(METALS[index - 1])[0]
        sizes.append(via_size(via) + 2 * via_enclosure(via, metal))
    if above and index < len(METALS) - 1:
        via = via_between(metal)[0]
        sizes.append(via_size(via) + 2 * via_enclosure(via, metal))
    return snap_up(max(sizes))


def stack_pad(metal, below, above):
    """Pad of a metal in a stack; a pad between two vias carries no wire, so it also meets the area rule."""
    size = pad_size(metal, below, above)
    if below and above and metal != "TopMetal1":
        size = max(size, min_area_side(metal))
    return size


def wire_width(metal):
    """Width of a routing wire, wide enough for the via pads of the metal levels next to it."""
    return pad_size(metal, below=metal != "Metal1", above=metal not in ("Metal5", "TopMetal1"))


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, box, datatype=None):
        number, kind = LAYERS[layer]
        kind = kind if datatype is None else datatype
        self.cell.add(gdstk.rectangle((um(box.x0), um(box.y0)), (um(box.x1), um(box.y1)), layer=number, datatype=kind))

    def wire(self, metal, x0, y0, x1, y1, width=None):
        """A straight wire from (x0, y0) to (x1, y1), its ends grown by half its width."""
        width = wire_width(metal) if width is None else width
        half = width // 2
        self.box(metal, Box(min(x0, x1) - half, min(y0, y1) - half, min(x0, x1) - half + abs(x1 - x0) + width,
                            min(y0, y1) - half + abs(y1 - y0) + width))

    def via(self, via, x, y):
        self.box(via, Box.around(x, y, via_size(via)))

    def stack(self, x, y, bottom, top, ends=True):
        """Vias from metal bottom up to metal top at (x, y), with square pads."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            metal = METALS[index]
            if low < index < high or ends:
                self.box(metal, Box.around(x, y, stack_pad(metal, index > low, index < high)))
            if index < high:
                self.via(via_between(metal)[0], x, y)

    def contact(self, x, y):
        """A Cont with a Metal1 pad that meets the area rule on its own."""
        size = rule("Cnt_a")
        self.box("Cont", Box.around(x, y, size))
        self.box("Metal1", Box.around(x, y, max(size + 2 * rule("M1_c1"), min_area_side("Metal1"))))

    def label(self, metal, text, x, y, pin=True):
        number, kind = LAYERS[metal]
        if pin:
            self.box(metal, Box.around(x, y, wire_width(metal)), datatype=PIN_DATATYPE)
        self.cell.add(gdstk.Label(text, (um(x), um(y)), layer=number, texttype=LABEL_DATATYPE))

    def reference(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (um(x), um(y)), rotation=rotation))


# shapes read back from a device cell

def nm(value):
    return round(value * 1000)


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return found


def bbox(cell, layer):
    found = boxes(cell, layer)
    if not found:
        raise LuabiasError(f"device cell {cell.name} has no {layer}")
    total = found[0]
    for box in found[1:]:
        total = total.union(box)
    return total
