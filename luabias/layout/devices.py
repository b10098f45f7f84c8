import json
import os
import shutil
import subprocess
from pathlib import Path

import gdstk

from luabias.errors import LuabiasError
from luabias.kit import root

SCRIPT = Path(__file__).with_name("device_library.py")


def micron(value):
    return f"{value:g}u"


def mos_name(device):
    return f"nmos_w{round(device['w_um'] * 1000)}_l{round(device['l_um'] * 1000)}"


def requests(sizes):
    """The PCell variants that the cdac layout uses, one cell each."""
    cells = [{"name": "cap_unit", "device": "cmim",
              "parameters": {"w": micron(sizes["cu"]["w_um"]), "l": micron(sizes["cu"]["l_um"])}}]
    switches = [sizes["switch_top"]] + list(sizes["switch_driven"])
    for device in switches:
        name = mos_name(device)
        if name not in {cell["name"] for cell in cells}:
            cells.append({"name": name, "device": "nmosHV",
                          "parameters": {"w": micron(device["w_um"]), "l": micron(device["l_um"]), "ng": "1"}})
    return cells


def build_devices(sizes, build):
    """Draw the kit's PCells into build/layout/devices.gds and return the library read back."""
    return build_library(requests(sizes), build, "devices", "luabias layout cdac")


def build_library(cells, build, name, generator):
    """Draw PCell variants into build/layout/NAME.gds and return the library read back."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LuabiasError("klayout is not on PATH; the device library needs the kit's PCells")

    folder = Path(build) / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / f"{name}.json"
    output = folder / f"{name}.gds"
    log = folder / f"{name}.log"
    table = {"generator": generator, "cells": cells}
    request.write_text(json.dumps(table, indent=2) + "\n")
    output.unlink(missing_ok=True)

    environment = dict(os.environ, KLAYOUT_PATH=str(root() / "libs.tech" / "klayout"))
    command = [klayout, "-zz", "-rd", f"request={request}", "-rd", f"output={output}", "-r", str(SCRIPT)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise LuabiasError(f"klayout did not finish the device library in 300 s; see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode or not output.is_file():
        errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise LuabiasError(f"klayout could not draw the device library ({reason}); see {log}")
    return gdstk.read_gds(str(output), unit=1e-6)
