import re
import sys
import time

from luabias import sim
from variants import run_variants

# two cycles at code 0, then code 1, which is loaded when the phase 2 before its cycle ends
CODES = [
    "vb0 b0 0 pwl(0 0 29u 0 29.005u {vdd})",
    "vb1 b1 0 0",
    "vb2 b2 0 0",
    "vb3 b3 0 0",
]

BASE = "reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear"
VARIANTS = {
    "bench": (BASE, "50n", False),
    "max_step_200n": (BASE, "200n", False),
    "chgtol_default": ("reltol=1e-4 vntol=1e-9 method=gear", "50n", False),
    "trtol_70": ("reltol=1e-4 vntol=1e-9 method=gear trtol=70", "50n", False),
    "short_delay_chains": (BASE, "50n", True),
    "gmin_1e-15": (BASE + " gmin=1e-15", "50n", False),
}

CONTROL = """.control
option {options}
tran 10n 57u 0 {max_step}
rusage all
let relative = v(out) - 1.65
meas tran before find relative at = 24.8u
meas tran after_code0 find relative at = 40.8u
meas tran after_code1 find relative at = 56.8u
let drift_uv = (after_code0 - before) * 1e6
let step_cu_uv = (after_code1 - after_code0) * 1e6
echo drift_uv = $&drift_uv
echo step_cu_uv = $&step_cu_uv
.endc
.end
"""

POINTS = re.compile(r"Accepted timepoints\s*=\s*(\d+)")
FIGURE = re.compile(r"^(step_cu_uv|drift_uv)\s*=\s*(\S+)\s*$", re.M)


def deck(plan, corner, options, max_step, short_chains, folder):
    lines = sim.netlist_lines(plan, corner)
    if short_chains:
        # the control's slow inverters at the rated lengths: breaks the phase gap, only counts time points
        source = next(path for path in plan.includes if path.name == "clockgen.spice")
        text = source.read_text().replace("w=0.6u l=4.0u", "w=0.6u l=0.6u").replace("w=1.2u l=4.0u", "w=1.2u l=0.5u")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "clockgen.spice").write_text(text)
        copy = (folder / "clockgen.spice").resolve()
        lines = [f".include {copy}" if line == f".include {source}" else line for line in lines]
    lines = [line for line in lines if not re.match(r"^vb[0-3]\s", line, re.I) and not line.startswith("+")]
    index = next(i for i, line in enumerate(lines) if line.lower().startswith("vup"))
    lines[index:index] = CODES
    return "\n".join(lines) + "\n" + CONTROL.format(options=options, max_step=max_step)


def run(name, text, folder, variables, program):
    started = time.monotonic()
    status, log, console = sim.run_ngspice(text, folder, sim.DEFAULT_SEED, sim.SAMPLE_TIMEOUT_S, variables, program)
    elapsed = time.monotonic() - started
    points = POINTS.search(log)
    figures = dict(FIGURE.findall(log))
    if status != 0 or not points or set(figures) != {"step_cu_uv", "drift_uv"} or "too small" in log:
        return name, elapsed, None, None, f"failed, see {folder / sim.LOG}"
    return name, elapsed, int(points.group(1)), float(figures["step_cu_uv"]), float(figures["drift_uv"])


def main(argv=None):
    outcome = run_variants(
        "step_options",
        "time points and run time of the step deck cut to three and a half cycles",
        VARIANTS,
        lambda plan, corner, name, folder: deck(plan, corner, *VARIANTS[name], folder),
        run,
        argv,
    )
    if outcome is None:
        return 1
    corner, results = outcome

    print(f"step deck cut to three and a half cycles, corner {corner.name}, one ngspice thread a variant")
    print(f"{'variant':20} {'seconds':>8} {'points':>7} {'step_cu_uv':>11} {'drift_uv':>9}  options")
    failed = False
    for name, elapsed, points, step, drift in results:
        options, max_step, _ = VARIANTS[name]
        if points is None:
            failed = True
            print(f"{name:20} {elapsed:8.1f} {drift}")
            continue
        print(f"{name:20} {elapsed:8.1f} {points:7d} {step:11.3f} {drift:9.4f}  {options}, max step {max_step}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
