import argparse
import shutil
import statistics
import sys
import time

from luabias import ngspice, sim
from luabias.errors import LuabiasError


def separate_deck(plan, corner, seed):
    lines = sim.netlist_lines(plan, corner) + [f".option seed={seed}", ".control"]
    lines += list(plan.bench.control)
    lines += [f"echo {sim.MARKER} = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timed(text, folder, seed, samples, plan, variables, program):
    started = time.monotonic()
    status, log, console = sim.run_ngspice(text, folder, seed, sim.SAMPLE_TIMEOUT_S * samples, variables, program)
    elapsed = time.monotonic() - started
    try:
        figures = sim.read_samples(status, log, console, samples, plan.bench.title)
    except sim.SampleError as error:
        raise LuabiasError(f"{folder}: sample {error.sample}: {error}") from None
    return elapsed, figures


def spread(figures, name):
    values = [sample[name] for sample in figures]
    return f"{statistics.fmean(values):.6g} +- {statistics.stdev(values):.3g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch samples in one ngspice process against one process each")
    parser.add_argument("bench")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=sim.DEFAULT_SEED)
    parser.add_argument("--limits", default=sim.DEFAULT_LIMITS)
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    try:
        if args.samples < 2:
            raise LuabiasError("--samples must be at least 2")
        plan = sim.plan(
            args.bench, corners=args.corner, mc=args.samples, seed=args.seed, limits=args.limits,
            benches=args.benches, netlists=args.netlists, build=args.build,
        )
        corner = plan.corners[0]
        variables = ngspice.environment()
        program = ngspice.executable(variables)
        folder = plan.folder() / "mc_load"
        if folder.exists():
            shutil.rmtree(folder)

        # one process, mc_source between samples
        together_s, together = timed(
            sim.compose(plan, corner), folder / "together", args.seed, args.samples, plan, variables, program
        )

        # one process per sample, each with its own seed
        separate_s, separate = 0.0, []
        for index in range(args.samples):
            seed = args.seed + index
            elapsed, figures = timed(
                separate_deck(plan, corner, seed), folder / f"separate_{index:03d}", seed, 1, plan, variables, program
            )
            separate_s += elapsed
            separate += figures
    except LuabiasError as error:
        print(f"mc_load: {error}", file=sys.stderr)
        return 1

    print(f"bench {args.bench}, corner {corner.name}, {args.samples} mismatch samples, seed {args.seed}")
    print(f"one process with mc_source   {together_s:8.2f} s")
    print(f"{args.samples} separate processes    {separate_s:8.2f} s")
    print(f"ratio separate / one process {separate_s / together_s:8.2f}")
    print()
    width = max(len(name) for name in together[0])
    print(f"{'figure'.ljust(width)}  {'one process':>24}  {'separate':>24}")
    for name in together[0]:
        print(f"{name.ljust(width)}  {spread(together, name):>24}  {spread(separate, name):>24}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
