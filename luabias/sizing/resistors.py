from luabias import ngspice
from luabias.errors import LuabiasError

# two probe lengths, um; the head resistance and the sheet follow from the pair
LENGTHS_UM = (5.0, 50.0)


def deck(corner, w_um):
    lines = [
        "rppd probe",
        *corner.deck_lines(kinds=("res",)),
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"v{index} end{index} 0 1")
        lines.append(f"xr{index} end{index} 0 0 rppd w={w_um}u l={length}u b=0")
    lines += [".control", "op"]
    for index in range(len(LENGTHS_UM)):
        lines.append(f"let r{index} = -1 / i(v{index})")
    lines += ["echo r0 = $&r0", "echo r1 = $&r1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(corner, w_um, folder, kit):
    """Head resistance (Ohm) and sheet resistance per um of length (Ohm/um) of rppd at one width."""
    figures = ngspice.run(deck(corner, w_um), folder, ["r0", "r1"], deck="rppd.sp", kit=kit)
    short, long = LENGTHS_UM
    sheet = (figures["r1"] - figures["r0"]) / (long - short)
    head = figures["r0"] - sheet * short
    if not sheet > 0 or head < 0:
        raise LuabiasError(f"rppd probe at {corner.name}: {figures['r0']:g} and {figures['r1']:g} Ohm give no sheet resistance")
    return {"head_ohm": head, "sheet_ohm_per_um": sheet}
