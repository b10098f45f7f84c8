import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from luabias import ngspice
from luabias.errors import LuabiasError
from luabias.progress import duration, say, workers

RAMP_S = 1e-6
AC_HZ = 1e6
DELTA_V = 1e-3


@dataclass(frozen=True)
class Probe:
    """What one deck measures: cap_cmim shapes, and the two switch widths at their levels."""

    capacitors: tuple  # (name, w_um, l_um)
    top_width_um: float
    driven_width_um: float
    length_um: float
    vcm: float
    vref: float
    switches: tuple = field(init=False)

    def __post_init__(self):
        switches = (
            ("top", self.top_width_um, self.vcm),
            ("driven_vref", self.driven_width_um, self.vref),
            ("driven_vcm", self.driven_width_um, self.vcm),
        )
        object.__setattr__(self, "switches", switches)


def names(probe):
    result = [f"c_{name}" for name, _, _ in probe.capacitors]
    for switch, _, _ in probe.switches:
        result += [f"ron_{switch}", f"charge_{switch}", f"overlap_on_{switch}", f"overlap_off_{switch}"]
    return result


def device(instance):
    return f"@n.x{instance}.nsg13_hv_nmos".lower()


def switch_lines(name, gate, drain_v, source_v, w_um, l_um):
    """An sg13_hv_nmos with its drain and source held by their own sources."""
    device = f"X{name[0].upper()}{name[1:]}"
    return [
        f"V{name}_d {name}_d 0 {drain_v:.6g}",
        f"V{name}_s {name}_s 0 {source_v:.6g}",
        f"{device} {name}_d {gate} {name}_s 0 sg13_hv_nmos w={w_um:g}u l={l_um:g}u ng=1 m=1",
    ]


def deck(probe, corner):
    vdd = corner.vdd
    lines = [
        f"* luabias size: cap_cmim and sg13_hv_nmos figures at corner {corner.name}",
        *corner.deck_lines(kinds=("mos", "cap")),
        ".options reltol=1e-5 abstol=1e-16 chgtol=1e-20",
        "",
        "* capacitors, each on its own ac source",
    ]
    for name, w_um, l_um in probe.capacitors:
        lines += [
            f"Vc_{name} c_{name} 0 dc 0 ac 1",
            f"XC_{name} c_{name} 0 cap_cmim w={w_um:g}u l={l_um:g}u m=1",
        ]

    lines += ["", "* on-resistance with the gate at vdd and 1 mV across", f"Vgate gate 0 {vdd:g}"]
    for switch, w_um, level in probe.switches:
        lines += switch_lines(f"r_{switch}", "gate", level + DELTA_V, level, w_um, probe.length_um)

    lines += [
        "",
        "* charge drawn from both sides while the gate ramps from 0 to vdd",
        f"Vramp ramp 0 pwl(0 0 {RAMP_S:g} {vdd:g})",
    ]
    for switch, w_um, level in probe.switches:
        lines += switch_lines(f"q_{switch}", "ramp", level, level, w_um, probe.length_um)

    control = [".control", "op"]
    for switch, _, _ in probe.switches:
        on, off = device(f"r_{switch}"), device(f"q_{switch}")
        control += [
            f"let ron_{switch} = {DELTA_V:g} / (-i(vr_{switch}_d))",
            f"let overlap_on_{switch} = {on}[cgsol] + {on}[cgdol]",
            f"let overlap_off_{switch} = {off}[cgsol] + {off}[cgdol]",
            f"print ron_{switch} overlap_on_{switch} overlap_off_{switch}",
        ]
    control.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for name, _, _ in probe.capacitors:
        control += [f"let c_{name} = -imag(i(vc_{name})) / (2 * pi * {AC_HZ:g})", f"print c_{name}"]
    control.append(f"tran {RAMP_S / 500:g} {RAMP_S:g}")
    for switch, _, _ in probe.switches:
        control += [
            f"meas tran qs_{switch} integ i(vq_{switch}_s) from=0 to={RAMP_S:g}",
            f"meas tran qd_{switch} integ i(vq_{switch}_d) from=0 to={RAMP_S:g}",
            f"let charge_{switch} = qs_{switch} + qd_{switch}",
            f"print charge_{switch}",
        ]
    control += [".endc"]
    return "\n".join(lines + [""] + control + [".end", ""])


class Bench:
    """Runs probe decks, at most jobs corners at once and each in its own run folder, and keeps every result."""

    def __init__(self, corners, folder, kit, jobs=None):
        self.corners = corners
        self.folder = Path(folder)
        self.kit = kit
        self.jobs = workers(jobs)
        self.cache = {}
        self.rounds = 0

    def measure_corner(self, probe, corner, deck_name):
        key = (corner.name, probe)
        if key not in self.cache:
            where = f"capacitor and switch probe {self.rounds} at {corner.name}"
            where += f" (corner {self.corners.index(corner) + 1} of {len(self.corners)})"
            started = time.monotonic()
            say(f"{where}: started")
            values = ngspice.run(
                deck(probe, corner), self.folder / corner.name, names(probe), deck=deck_name, kit=self.kit
            )
            for name, value in values.items():
                if value <= 0:
                    raise LuabiasError(f"corner {corner.name}: {name} = {value:g} is not positive")
            say(f"{where}: done in {duration(time.monotonic() - started)}")
            self.cache[key] = values
        return self.cache[key]

    def measure(self, probe):
        self.rounds += 1
        deck_name = f"size_{self.rounds}.sp"
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(self.corners))) as pool:
            jobs = {
                corner.name: pool.submit(self.measure_corner, probe, corner, deck_name) for corner in self.corners
            }
            return {name: job.result() for name, job in jobs.items()}
