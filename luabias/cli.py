import argparse
import os
import subprocess
import sys
from pathlib import Path

from luabias.errors import LuabiasError
from luabias.progress import whole
from luabias.sim import DEFAULT_SEED, DUT, LIMITS_FOLDER

CELLS = ("cdac", "ota", "bias", "demux8", "clockgen", "integrator")

# cells with layout checks of their own
CHECKED = ("cdac", "ota", "demux8", "integrator")


def command_size(args):
    from luabias.size import size
    size(args.spec, build=args.build, jobs=whole(args.jobs))


def command_netlist(args):
    from luabias.size import rewrite
    rewrite(build=args.build)


def command_layout(args):
    from luabias.layout import draw
    from luabias.checks import check_cell
    gds = draw(args.cell, build=args.build)
    print(f"wrote {gds}")
    if args.cell in CHECKED:
        check_cell(args.cell, gds, Path(args.build) / "netlist")


def command_check(args):
    from luabias.checks import check_cell
    gds = args.gds
    if gds is None:
        from luabias.layout import gds_path
        gds = gds_path(args.cell, args.build)
    check_cell(args.cell, gds, Path(args.build) / "netlist")


def command_signoff(args):
    config = f"signoff/{args.config}.toml"
    result = subprocess.run(["signoff", "run", config], check=False)
    if result.returncode:
        raise LuabiasError(f"signoff run {config} exited with {result.returncode}")


def command_sim(args):
    from luabias.sim import simulate
    simulate(
        args.bench,
        jobs=whole(args.jobs),
        corners=args.corners,
        mc=whole(args.mc),
        seed=whole(args.seed),
        limits=args.limits,
        benches=args.benches,
        netlists=args.netlists,
        build=args.build,
    )


def command_coupling(args):
    from luabias.coupling import hold_check, report
    if args.hold:
        hold_check(args.cell, netlist=args.netlist, build=args.build)
        return
    text, target = report(args.cell, args.nets, top=whole(args.top), netlist=args.netlist, build=args.build)
    print(text, end="")
    print(f"wrote {target}")


def command_refresh(args):
    from luabias.refresh import report
    targets = None
    if args.targets is not None:
        try:
            targets = [float(text) for text in args.targets.split(",")]
        except ValueError:
            raise LuabiasError(f"--targets must be volts separated by commas, not {args.targets!r}") from None
    numbers = {}
    for name in ("start", "bus_pf", "droop_uv"):
        try:
            numbers[name] = float(getattr(args, name))
        except ValueError:
            raise LuabiasError(f"--{name.replace('_', '-')} must be a number, not {getattr(args, name)!r}") from None
    print(report(targets, numbers["start"], numbers["bus_pf"], numbers["droop_uv"], build=args.build), end="")


def command_pending(args):
    raise LuabiasError(f"'luabias {args.command}' is not built yet; signoff/pending lists it")


JOBS_HELP = f"most ngspice runs at once (default: {os.cpu_count() or 1}, the cores of this machine)"


def parser():
    top = argparse.ArgumentParser(prog="luabias", description="size, draw and sign off the bias DAC")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser(
        "size",
        help="size the devices and write sizes.json and netlists",
        description="Size the devices and write sizes.json and the netlists. A progress line goes to standard "
        "error when each probe run at a corner and each gm/ID sweep starts and ends.",
    )
    size.add_argument("spec")
    size.add_argument("--build", default="build")
    size.add_argument("--jobs", help=JOBS_HELP)
    size.set_defaults(run=command_size)

    netlist = commands.add_parser("netlist", help="write the netlists again from sizes.json, without sizing")
    netlist.add_argument("--build", default="build")
    netlist.set_defaults(run=command_netlist)

    layout = commands.add_parser("layout", help="draw a cell and run the layout checks")
    layout.add_argument("cell", choices=CELLS)
    layout.add_argument("--build", default="build")
    layout.set_defaults(run=command_layout)

    check = commands.add_parser("check", help="run the layout checks on a drawn cell")
    check.add_argument("cell", choices=CHECKED)
    check.add_argument("--gds", help="the GDS to check (default: the built one)")
    check.add_argument("--build", default="build")
    check.set_defaults(run=command_check)

    signoff = commands.add_parser("signoff", help="run signoff on a configuration")
    signoff.add_argument("config", choices=("integrator", "demux8"))
    signoff.set_defaults(run=command_signoff)

    sim = commands.add_parser(
        "sim",
        help="run a bench at corners, with mismatch samples",
        description="Run a bench at the corners of a limits file and print every figure with its unit, beside "
        "the limit of each row of the limits file that names it. The verdict is left to luabias signoff. "
        "A progress line goes to standard error when each corner starts and ends and when each mismatch "
        "sample ends.",
    )
    sim.add_argument("bench", help="the deck benches/BENCH.sp")
    sim.add_argument("--corners", help="corner names or processes, comma-separated (default: every corner)")
    sim.add_argument("--mc", default="0", help="mismatch samples per corner (0: nominal)")
    sim.add_argument("--seed", default=str(DEFAULT_SEED))
    sim.add_argument(
        "--limits",
        help=f"the limits file of the corners and rows. By default it is picked from {LIMITS_FOLDER}/*.limits.toml "
        f"by the cell of the bench's {DUT} instance. A limits file covers the cells of its [[spec]] rows and the "
        f"[library] cells of each sign-off configuration in its own folder that includes it, directly or through "
        f"another. A bench whose cell it does not cover is refused.",
    )
    sim.add_argument("--benches", default="benches")
    sim.add_argument("--netlists", default="build/netlist")
    sim.add_argument("--build", default="build")
    sim.add_argument("--jobs", help=JOBS_HELP)
    sim.set_defaults(run=command_sim)

    coupling = commands.add_parser("coupling", help="capacitance from probed nets to switching nets, extracted")
    coupling.add_argument("cell")
    coupling.add_argument("--netlist", help="the extracted netlist (default: build/extracted/CELL.spice)")
    coupling.add_argument("--nets", default="SUM,OUT", help="probed nets, comma-separated")
    coupling.add_argument("--top", default="5", help="largest switching couplings listed for each net")
    coupling.add_argument("--hold", action="store_true",
                          help="demux8: check each hold node's coupling to BUS and to its own S, G and GN")
    coupling.add_argument("--build", default="build")
    coupling.set_defaults(run=command_coupling)

    refresh = commands.add_parser(
        "refresh", help="schedule and charge of a refresh of demux8, sorted and unsorted, by equations (2) and (3)")
    refresh.add_argument("--targets", help="volts of the channels, comma-separated (default: the study's eight)")
    refresh.add_argument("--start", default="1.5", help="bus level before the refresh, V")
    refresh.add_argument("--bus-pf", dest="bus_pf", default="150", help="bus capacitance C_P, pF")
    refresh.add_argument("--droop-uv", dest="droop_uv", default="100", help="held levels below their targets, uV")
    refresh.add_argument("--build", default="build")
    refresh.set_defaults(run=command_refresh)

    views = commands.add_parser("views", help="not built yet")
    views.add_argument("rest", nargs="*")
    views.set_defaults(run=command_pending)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except LuabiasError as error:
        print(f"luabias {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
