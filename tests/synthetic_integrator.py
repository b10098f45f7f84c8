from pathlib import Path

import gdstk

from synthetic_ota import write_ota

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "MIM": (36, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}
LABEL_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PLATES = 5
PLATE = 10.0
PLATE_PITCH = 14.2
PLATE_ORIGIN = (40.0, 40.0)
JOIN = 3.0

# SUM runs on one Metal4 trunk above the blocks; each block reaches it on a riser at x
TRUNK_Y = 30.0
TRUNK_SPAN = (34.0, 93.0)
RISERS = {"ota": 35.0, "cf": 45.0, "cdac": 51.5, "reset": 75.5}
SWITCHES = (52.0, 58.0)
UNIT = (64.0, 8.0)
RESET = (74.0, 0.0)
DRIVER = (90.0, 0.0)
INSIDE_RING = (24.5, -1.2)


def rectangle(cell, corner, opposite, layer):
    cell.add(gdstk.rectangle(corner, opposite, layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, x, y, side, layer):
    rectangle(cell, (x - side / 2, y - side / 2), (x + side / 2, y + side / 2), layer)


def label(cell, text, point, layer):
    cell.add(gdstk.Label(text, point, layer=LAYERS[layer][0], texttype=LABEL_DATATYPE))


def stack(cell, x, y, low, high):
    """Vias and pads from metal low up to metal high at one point."""
    for index in range(METALS.index(low), METALS.index(high)):
        square(cell, x, y, 0.6, METALS[index])
        square(cell, x, y, 0.2, VIAS[index])
    square(cell, x, y, 0.6, high)


def transistor(cell, x, y, source=True, drain=True):
    """One NMOS finger across a 3 um Activ, its gate contacted above; returns the gate pad and source points."""
    rectangle(cell, (x, y + 2.0), (x + 3.0, y + 3.0), "Activ")
    rectangle(cell, (x + 1.2, y + 1.6), (x + 1.8, y + 4.8), "GatPoly")
    square(cell, x + 1.5, y + 4.4, 0.2, "Cont")
    square(cell, x + 1.5, y + 4.4, 0.6, "Metal1")
    for used, middle in ((source, x + 0.6), (drain, x + 2.4)):
        if used:
            square(cell, middle, y + 2.5, 0.2, "Cont")
            square(cell, middle, y + 2.5, 0.6, "Metal1")
    return (x + 1.5, y + 4.4), (x + 0.6, y + 2.5)


def plate_cell(name, side):
    cell = gdstk.Cell(name)
    rectangle(cell, (0.0, 0.0), (side, side), "MIM")
    rectangle(cell, (-0.6, -0.6), (side + 0.6, side + 0.6), "Metal5")
    rectangle(cell, (0.17, 0.17), (side - 0.17, side - 0.17), "TopMetal1")
    for x in (side / 3, 2 * side / 3):
        for y in (side / 3, 2 * side / 3):
            square(cell, x, y, 0.42, "Vmim")
    return cell


def cdac_cell(gates, faults):
    cell = gdstk.Cell("cdac")
    rectangle(cell, (51.0, 0.4), (66.0, 1.0), "Metal1")
    label(cell, "SUM", (60.0, 0.7), "Metal1")
    for x, gate in zip(SWITCHES, gates):
        pad, source = transistor(cell, x, 0.0)
        rectangle(cell, (source[0] - 0.3, 0.4), (source[0] + 0.3, source[1]), "Metal1")
        label(cell, gate, pad, "Metal1")
    if "switch gate" in faults:
        x, y = SWITCHES[0] + 1.5, 4.4
        rectangle(cell, (x - 0.2, 0.8), (x + 0.2, y), "Metal1")
    unit = plate_cell("cu", 2.5)
    cell.add(gdstk.Reference(unit, UNIT))
    return cell, unit


def write_integrator(root, faults=(), gates=("TS0", "TS1"), ota_changes=None, netlist=None):
    """Write build/gds/integrator.gds and its netlists under root; the checks pass unless told otherwise.

    faults draws the named faults: "bottom" (a TopVia1 from the SUM riser onto the first Cf plate's
    Metal5), "unit bottom", "unit top", "driver gate", "switch gate", "tap", "missing plate" (the
    last TopMetal1 join left out), "gate in ring", "no sum label" and "stray sum label". gates are the
    labels on the two switch gates of the cdac, ota_changes go to write_ota, and netlist overrides
    the counts of the netlists (cf, switches, inn_devices).
    """
    root = Path(root)
    faults = set(faults)
    counts = {"cf": PLATES, "switches": 2, "inn_devices": 2, **(netlist or {})}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    ota_part = write_ota(root / "parts" / "ota.gds", **(ota_changes or {}))
    parts = gdstk.read_gds(str(ota_part), unit=1e-6)
    library.add(*parts.cells)
    ota = next(cell for cell in parts.cells if cell.name == "ota")

    top = library.new_cell("integrator")
    top.add(gdstk.Reference(ota))
    cdac, unit = cdac_cell(gates, faults)
    library.add(cdac, unit)
    top.add(gdstk.Reference(cdac))

    reset = gdstk.Cell("dev_MRST")
    _, reset_source = transistor(reset, 0.0, 0.0)
    library.add(reset)
    top.add(gdstk.Reference(reset, RESET))

    drivers = gdstk.Cell("integrator_drivers")
    driver_gate, _ = transistor(drivers, 0.0, 0.0, source=False, drain=False)
    library.add(drivers)
    top.add(gdstk.Reference(drivers, DRIVER))

    # Cf row, top plates joined on TopMetal1 and bottom plates on Metal5
    plate = plate_cell(f"cmim_w{round(PLATE * 1000)}_l{round(PLATE * 1000)}", PLATE)
    library.add(plate)
    x0, y0 = PLATE_ORIGIN
    origins = [(x0 + index * PLATE_PITCH, y0) for index in range(PLATES)]
    for origin in origins:
        top.add(gdstk.Reference(plate, origin))
    for number, (left, right) in enumerate(zip(origins, origins[1:])):
        if not ("missing plate" in faults and number == PLATES - 2):
            rectangle(top, (left[0] + PLATE - 0.17 - 2.0, y0 + PLATE - 0.17 - JOIN),
                      (right[0] + 0.17 + 2.0, y0 + PLATE - 0.17), "TopMetal1")
        rectangle(top, (left[0] + PLATE + 0.6 - 1.0, y0 - 0.6), (right[0] - 0.6 + 1.0, y0 - 0.6 + JOIN), "Metal5")
    label(top, "OUT", (x0 + PLATE + 2.0, y0), "Metal5")

    # SUM trunk and risers
    rectangle(top, (TRUNK_SPAN[0], TRUNK_Y - 0.3), (TRUNK_SPAN[1], TRUNK_Y + 0.3), "Metal4")
    x = RISERS["ota"]
    stack(top, x, 4.2, "Metal3", "Metal4")
    rectangle(top, (x - 0.3, 4.2), (x + 0.3, TRUNK_Y), "Metal4")
    x = RISERS["cdac"]
    stack(top, x, 0.7, "Metal1", "Metal4")
    rectangle(top, (x - 0.3, 0.7), (x + 0.3, TRUNK_Y), "Metal4")
    x = RISERS["reset"]
    source = (RESET[0] + reset_source[0], RESET[1] + reset_source[1])
    rectangle(top, (source[0] - 0.3, source[1] - 0.3), (x + 0.3, source[1] + 0.3), "Metal1")
    stack(top, x, source[1], "Metal1", "Metal4")
    rectangle(top, (x - 0.3, source[1]), (x + 0.3, TRUNK_Y), "Metal4")
    x = RISERS["cf"]
    stack(top, x, TRUNK_Y, "Metal4", "TopMetal1")
    rectangle(top, (x - 0.6, TRUNK_Y), (x + 0.6, y0 + 1.0), "TopMetal1")
    if "no sum label" not in faults:
        label(top, "SUM", (x, TRUNK_Y + (40.0 if "stray sum label" in faults else 2.0)), "TopMetal1")

    # faults drawn by the assembly
    if "bottom" in faults:
        square(top, x, y0 - 0.3, 0.2, "TopVia1")
    if "unit bottom" in faults:
        x, y = UNIT[0] + 2.65, UNIT[1] + 1.25
        square(top, x, y, 0.1, "Via4")
        rectangle(top, (x - 0.3, y), (x + 0.3, TRUNK_Y), "Metal4")
    if "unit top" in faults:
        x, y = UNIT[0] + 1.25, UNIT[1] + 1.25
        stack(top, x, TRUNK_Y, "Metal4", "TopMetal1")
        rectangle(top, (x - 0.3, y), (x + 0.3, TRUNK_Y), "TopMetal1")
    if "driver gate" in faults:
        x, y = DRIVER[0] + driver_gate[0], DRIVER[1] + driver_gate[1]
        stack(top, x, y, "Metal1", "Metal4")
        rectangle(top, (x - 0.3, y), (x + 0.3, TRUNK_Y), "Metal4")
    if "tap" in faults:
        x = RISERS["cdac"]
        square(top, x, -1.0, 1.0, "Activ")
        square(top, x, -1.0, 0.2, "Cont")
        rectangle(top, (x - 0.3, -1.3), (x + 0.3, 0.7), "Metal1")
    if "gate in ring" in faults:
        x, y = INSIDE_RING
        rectangle(top, (x, y), (x + 1.0, y + 0.4), "Activ")
        rectangle(top, (x + 0.3, y - 0.2), (x + 0.7, y + 0.6), "GatPoly")

    gds = root / "build" / "gds" / "integrator.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds))
    write_netlists(root / "build" / "netlist", counts)
    return gds


def write_netlists(folder, counts):
    folder.mkdir(parents=True, exist_ok=True)
    cf = "".join(f"XCF{number} SUM OUT cap_cmim w={PLATE:g}u l={PLATE:g}u\n" for number in range(1, counts["cf"] + 1))
    (folder / "integrator.spice").write_text(
        "* synthetic integrator\n"
        ".subckt integrator VDD VSS VCM OUT\n"
        "XCDAC SUM VSS TS0 TS1 cdac\n"
        "XOTA VDD VSS VCM SUM OUT PB NB ota\n"
        f"{cf}"
        "XMRST OUT RSW_G SUM VSS sg13_hv_nmos w=1.0u l=0.6u ng=1\n"
        "XMDRIVE TS0 RSW VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1\n"
        ".ends integrator\n")
    switches = "".join(f"XMTS{number} T{number} TS{min(number - 1, 1)} SUM VSS sg13_hv_nmos w=1.0u l=0.6u ng=1\n"
                       for number in range(1, counts["switches"] + 1))
    (folder / "cdac.spice").write_text(
        "* synthetic cdac\n"
        ".subckt cdac SUM VSS TS0 TS1\n"
        f"{switches}"
        "XC1 T1 D0 cap_cmim w=2.5u l=2.5u\n"
        ".ends cdac\n")
    pair = "".join(f"XMIN1{letter} D1 INN TAIL TAIL sg13_hv_pmos w=2.0u l=1.0u ng=2\n"
                   for letter in "ABCDEF"[:counts["inn_devices"]])
    (folder / "ota.spice").write_text(
        "* synthetic ota\n"
        ".subckt ota VDD VSS INP INN OUT PB NB\n"
        f"{pair}"
        "XMIN2A X INP TAIL TAIL sg13_hv_pmos w=2.0u l=1.0u ng=2\n"
        "XMIN2B X INP TAIL TAIL sg13_hv_pmos w=2.0u l=1.0u ng=2\n"
        ".ends ota\n")
