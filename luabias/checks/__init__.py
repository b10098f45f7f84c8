from luabias.checks.cdac import check_cdac
from luabias.checks.demux8 import check_demux8
from luabias.checks.integrator import check_integrator
from luabias.checks.ota import check_ota
from luabias.errors import LuabiasError

CHECKS = {"cdac": check_cdac, "ota": check_ota, "demux8": check_demux8}


def check_cell(cell, gds_path, netlists="build/netlist"):
    if cell == "integrator":
        check_integrator(gds_path, netlists)
    elif cell in CHECKS:
        CHECKS[cell](gds_path)
    else:
        raise LuabiasError(f"no layout checks for cell '{cell}'")
