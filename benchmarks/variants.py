import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from luabias import ngspice, sim
from luabias.errors import LuabiasError


def run_variants(tool, description, variants, make_deck, run, argv=None):
    """Build one cut step deck a variant and run them in parallel; return the corner and the results, or None."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--build", default="build")
    parser.add_argument("--variants", default=",".join(variants), help="comma-separated, from " + ", ".join(variants))
    args = parser.parse_args(argv)
    chosen = args.variants.split(",")
    unknown = [name for name in chosen if name not in variants]
    if unknown:
        print(f"{tool}: unknown variant {unknown[0]}", file=sys.stderr)
        return None

    try:
        plan = sim.plan("step", corners=args.corner, netlists=args.netlists, build=args.build)
        corner = plan.corners[0]
        variables = ngspice.environment()
        program = ngspice.executable(variables)
        root = plan.folder() / tool
        for name in chosen:
            if (root / name).exists():
                shutil.rmtree(root / name)
        decks = {name: make_deck(plan, corner, name, root / name) for name in chosen}
    except (LuabiasError, OSError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return None

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(lambda item: run(item[0], item[1], root / item[0], variables, program), decks.items()))
    return corner, results
