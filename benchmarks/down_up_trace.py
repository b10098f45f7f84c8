import re
import sys
import time

from luabias import sim
from luabias.errors import LuabiasError
from variants import run_variants

# cycle 0 at code 0, cycles 1 and 2 at code 1 up, cycles 3 and 4 at code 1 down
SOURCES = [
    "vb0 b0 0 pwl(0 0 13u 0 13.005u {vdd})",
    "vb1 b1 0 0",
    "vb2 b2 0 0",
    "vb3 b3 0 0",
    "vup up 0 pwl(0 {vdd} 45u {vdd} 45.005u 0)",
]
CODE_SOURCE = re.compile(r"^(vb[0-3]|vup)\s", re.I)

CONTROL = """.control
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear gmin=1e-15
tran 10n 89u 0 50n
rusage all
let relative = v(out) - 1.65
let samples = vector(6)
let index = 0
while index < 6
  let when = 1e-6 + index * 16e-6 + 7.8e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end
let sum_offset = v(xdut.sum) - v(vcm)
meas tran sum_rest find sum_offset at = 56.8u
let drift_uv = (samples[1] - samples[0]) * 1e6
let up_uv = (samples[3] - samples[1]) / 2 * 1e6
let down_uv = (samples[3] - samples[5]) / 2 * 1e6
let down_up_ratio = down_uv / up_uv
let offset_uv = (up_uv - down_uv) / 2
let sum_mv = sum_rest * 1e3
echo drift_uv = $&drift_uv
echo up_uv = $&up_uv
echo down_uv = $&down_uv
echo down_up_ratio = $&down_up_ratio
echo offset_uv = $&offset_uv
echo sum_mv = $&sum_mv
.endc
.end
"""

NAMES = ("up_uv", "down_uv", "down_up_ratio", "offset_uv", "drift_uv", "sum_mv")
POINTS = re.compile(r"Accepted timepoints\s*=\s*(\d+)")
FIGURE = re.compile(rf"^({'|'.join(NAMES)})\s*=\s*(\S+)\s*$", re.M)


def line_of(lines, name):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise LuabiasError(f"the integrator netlist has {len(found)} lines {name}, not one")
    return found[0]


def as_built(lines):
    return lines


def ideal_amplifier(lines):
    # referred to 1.65 V, so that the .ic state of OUT and SUM is the rest state of the source
    index = line_of(lines, "XOTA")
    return lines[:index] + ["VMID MID VSS 1.65", "EOTA OUT MID VCM SUM 1e5"] + lines[index + 1:]


def sharpened(lines, nets):
    # each gate follows the control's output through a steep tanh, which leaves its timing and swing
    # but makes its edges about 30 times faster; the other gates keep the control's own edges
    index = line_of(lines, "XCTL")
    words = lines[index].split()
    sharpeners = []
    for net in nets:
        if words.count(net) != 1:
            raise LuabiasError(f"XCTL in the integrator netlist does not drive {net} once")
        words[words.index(net)] = f"{net}_CONTROL"
        sharpeners.append(f"B{net} {net} VSS V = v(VDD, VSS) / 2 * (1 + tanh(30 * (v({net}_CONTROL, VSS) - v(VDD, VSS) / 2)))")
    return lines[:index] + [" ".join(words)] + sharpeners + lines[index + 1:]


def fast_ts0_edges(lines):
    return sharpened(lines, ["TS0"])


def fast_tc0_edges(lines):
    return sharpened(lines, ["TC0"])


def fast_ts0_tc0_edges(lines):
    return sharpened(lines, ["TS0", "TC0"])


VARIANTS = {
    "bench": as_built,
    "ideal_amplifier": ideal_amplifier,
    "fast_ts0_edges": fast_ts0_edges,
    "fast_tc0_edges": fast_tc0_edges,
    "fast_ts0_tc0_edges": fast_ts0_tc0_edges,
}


def deck(plan, corner, change, folder):
    source = next((path for path in plan.includes if path.name == "integrator.spice"), None)
    if source is None:
        raise LuabiasError("the step bench includes no integrator.spice")
    folder.mkdir(parents=True, exist_ok=True)
    copy = (folder / "integrator.spice").resolve()
    copy.write_text("\n".join(change(source.read_text().splitlines())) + "\n")

    lines = sim.netlist_lines(plan, corner)
    include = f".include {source}"
    if lines.count(include) != 1:
        raise LuabiasError(f"the deck does not include {source} once")
    lines[lines.index(include)] = f".include {copy}"

    # the bench's code sources give way to the cut ones, and its comments, which describe the full run, are dropped
    body, dropping = lines[:1], False
    for line in lines[1:]:
        if line.startswith("+") and dropping:
            continue
        dropping = bool(CODE_SOURCE.match(line))
        if dropping or line.startswith("*"):
            continue
        body.append(line)
    index = next((i for i, line in enumerate(body) if line.lower().startswith("xdut")), None)
    if index is None:
        raise LuabiasError("the step bench has no xdut")
    body[index + 1:index + 1] = SOURCES
    return "\n".join(body) + "\n" + CONTROL


def run(name, text, folder, variables, program):
    started = time.monotonic()
    status, log, console = sim.run_ngspice(text, folder, sim.DEFAULT_SEED, sim.SAMPLE_TIMEOUT_S, variables, program)
    elapsed = time.monotonic() - started
    points = POINTS.search(log)
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    if status != 0 or not points or set(figures) != set(NAMES) or "too small" in log:
        return name, elapsed, None, f"failed, see {folder / sim.LOG}"
    return name, elapsed, int(points.group(1)), figures


def main(argv=None):
    outcome = run_variants(
        "down_up_trace",
        "up and down steps at code 1 of the step deck cut to five cycles",
        VARIANTS,
        lambda plan, corner, name, folder: deck(plan, corner, VARIANTS[name], folder),
        run,
        argv,
    )
    if outcome is None:
        return 1
    corner, results = outcome

    print(f"code 1 up and down, step deck cut to five cycles, corner {corner.name}, one ngspice thread a variant")
    print(
        f"{'variant':16} {'seconds':>8} {'points':>7} {'up_uv':>8} {'down_uv':>8} {'down_up_ratio':>13}"
        f" {'offset_uv':>9} {'drift_uv':>9} {'sum_mv':>8}"
    )
    failed = False
    for name, elapsed, points, figures in results:
        if points is None:
            failed = True
            print(f"{name:16} {elapsed:8.1f} {figures}")
            continue
        print(
            f"{name:16} {elapsed:8.1f} {points:7d} {figures['up_uv']:8.3f} {figures['down_uv']:8.3f}"
            f" {figures['down_up_ratio']:13.4f} {figures['offset_uv']:9.3f} {figures['drift_uv']:9.4f}"
            f" {figures['sum_mv']:8.4f}"
        )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
