import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import jinja2

from luabias import ngspice, sim
from luabias.errors import LuabiasError
from luabias.size import cell_contexts

ROOT = Path(__file__).resolve().parent.parent

# the last revision whose integrator held the control at transistor level
BEFORE = "b37b026"

POINTS = re.compile(r"Accepted timepoints\s*=\s*(\d+)")
ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")
FIGURES = ("step_cu_uv", "down_up_ratio", "ratio_min", "ratio_max")


def old_file(revision, path):
    done = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise LuabiasError(f"git show {revision}:{path}: {done.stderr.strip()}")
    return done.stdout


def control_inside(revision, build, folder):
    """Netlists and step bench of the revision before the partition, rendered from the present sizes."""
    sizes = json.loads((Path(build) / "sizes.json").read_text())
    netlists, benches = folder / "netlist", folder / "benches"
    netlists.mkdir(parents=True)
    benches.mkdir()
    for cell in ("cdac", "ota", "bias"):
        shutil.copy(Path(build) / "netlist" / f"{cell}.spice", netlists)
    context = {"integrator": cell_contexts(sizes)["integrator"], "clockgen": {}}
    for cell, values in context.items():
        template = jinja2.Template(old_file(revision, f"templates/{cell}.spice.j2"), undefined=jinja2.StrictUndefined)
        (netlists / f"{cell}.spice").write_text(template.render(generator=f"benchmarks/step_runtime.py from {revision}", **values))
    (benches / "step.sp").write_text(old_file(revision, "benches/step.sp"))
    return netlists, benches


def with_rusage(plan):
    control = []
    for line in plan.bench.control:
        control.append(line)
        if sim.first_word(line) in ("run", "tran"):
            control.append("rusage all")
    return replace(plan, bench=replace(plan.bench, control=tuple(control)))


def run(name, plan, folder, variables, program):
    corner = plan.corners[0]
    started = time.monotonic()
    status, log, console = sim.run_ngspice(sim.compose(plan, corner), folder, sim.DEFAULT_SEED, sim.SAMPLE_TIMEOUT_S,
                                           variables, program)
    elapsed = time.monotonic() - started
    # rusage prints lines such as 'Stack = 0 bytes.', which are no figures
    kept = "\n".join(line for line in log.splitlines() if sim.FIGURE.match(line) or not sim.ASSIGNMENT.match(line))
    try:
        figures = sim.read_samples(status, kept, console, 1, plan.bench.title)[0]
    except sim.SampleError as error:
        return name, elapsed, None, None, f"failed: {error}; see {folder / sim.LOG}"
    points, analysis = POINTS.search(log), ANALYSIS.search(log)
    if not points or not analysis:
        return name, elapsed, None, None, f"no rusage figures in {folder / sim.LOG}"
    return name, float(analysis.group(1)), int(points.group(1)), figures, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="time points and run time of the step bench, partitioned against "
                                     "the control at transistor level")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--before", default=BEFORE, help="revision with the control inside the integrator")
    args = parser.parse_args(argv)

    root = Path(args.build) / "benchmarks" / "step_runtime"
    try:
        if root.exists():
            shutil.rmtree(root)
        netlists, benches = control_inside(args.before, args.build, root / "before")
        plans = {
            "partitioned": sim.plan("step", corners=args.corner, netlists=Path(args.build) / "netlist", build=root),
            "control_inside": sim.plan("step", corners=args.corner, netlists=netlists, benches=benches, build=root),
        }
        variables = ngspice.environment()
        program = ngspice.executable(variables)
    except (LuabiasError, OSError) as error:
        print(f"step_runtime: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        jobs = [pool.submit(run, name, with_rusage(plan), root / name, variables, program) for name, plan in plans.items()]
        results = [job.result() for job in jobs]

    print(f"step bench at {args.corner}, one ngspice thread each, control inside from {args.before}")
    print(f"{'bench':16} {'seconds':>8} {'points':>7} " + " ".join(f"{name:>13}" for name in FIGURES))
    failed = False
    for name, seconds, points, figures, problem in results:
        if problem:
            failed = True
            print(f"{name:16} {seconds:8.1f} {problem}")
            continue
        print(f"{name:16} {seconds:8.1f} {points:7d} " + " ".join(f"{figures[figure]:13.5g}" for figure in FIGURES))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
