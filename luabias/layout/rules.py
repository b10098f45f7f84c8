import math
from functools import lru_cache

from luabias.kit import tech_value

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


@lru_cache(maxsize=None)
def rule(name):
    """A length rule of the kit's techParams, in whole nanometres."""
    return round(tech_value(name) * 1000)


def grid():
    return rule("grid")


def snap_up(value):
    return -(-value // grid()) * grid()


def wide_space(metal):
    """Space next to a wide plate or pad of the metal."""
    return rule("M1_e") if metal == "Metal1" else rule("TM1_b") if metal == "TopMetal1" else rule("Mn_e")


def min_area_side(metal):
    """Side of the smallest square pad that meets the metal's area rule."""
    name = "M1_d" if metal == "Metal1" else "Mn_d"
    return snap_up(math.ceil(tech_value(name) ** 0.5 * 1000))


def via_size(via):
    return {"Via1": rule("V1_a"), "TopVia1": rule("TV1_a")}.get(via, rule("Vn_a"))


def via_enclosure(via, metal):
    """Enclosure of a via by the metal below or above it, on every side (the endcap value)."""
    if via == "TopVia1":
        return rule("TV1_c") if metal == "Metal5" else rule("TV1_d")
    if via == "Via1" and metal == "Metal1":
        return max(rule("V1_c"), rule("V1_c1"))
    return max(rule("Mn_c"), rule("Mn_c1"), rule("Vn_c"), rule("Vn_c1"))


def via_between(lower):
    index = METALS.index(lower)
    return VIAS[index], METALS[index + 1]
