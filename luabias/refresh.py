import math
import random
from dataclasses import dataclass, field
from pathlib import Path

from luabias.errors import LuabiasError
from luabias.files import read_table

CHANNELS = 8
MAX_CODE = 15
HOLD_PF = 14.0

# a far join may move the bus by less than this before the amplifier answers
JOIN_LIMIT_V = 0.25

# the bus range of demux8
TOP_V = 2.9

# targets of the refresh study, as in the caption of Fig. 3 of the reference paper
STUDY_MEAN_V = 1.5
STUDY_SIGMA_V = 0.05
STUDY_SEED = 3


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


@dataclass(frozen=True)
class Dac:
    """The DAC's output levels: VCM plus a whole number of steps, up to the top of its range."""
    vcm: float
    step: float
    top: float

    def __post_init__(self):
        for name in ("vcm", "step", "top"):
            value = getattr(self, name)
            if not finite(value):
                raise LuabiasError(f"DAC {name} must be a number of volts, not {value!r}")
        if not self.step > 0:
            raise LuabiasError(f"DAC step must be above 0 V, not {self.step:g} V")
        if not self.top > self.vcm:
            raise LuabiasError(f"DAC top {self.top:g} V must lie above VCM {self.vcm:g} V")

    def code(self, volts):
        """The level nearest to volts, in steps above VCM."""
        if not finite(volts):
            raise LuabiasError(f"a target must be a number of volts, not {volts!r}")
        if not self.vcm <= volts <= self.top:
            raise LuabiasError(f"target {volts:g} V lies outside the DAC's {self.vcm:g} to {self.top:g} V")
        return round((volts - self.vcm) / self.step)

    def volts(self, level):
        return self.vcm + level * self.step


@dataclass
class Cycle:
    code: int
    up: bool
    selects: tuple
    rst: bool = False


@dataclass
class Schedule:
    order: str
    cycles: list = field(default_factory=list)
    joins: list = field(default_factory=list)

    @property
    def length(self):
        return len(self.cycles)


def join_step(far, bus_pf, hold_pf=HOLD_PF):
    """Bus step when channels held at far[i] volts from the bus join it at once, before the DAC answers."""
    count = len(far)
    return hold_pf * sum(far) / (bus_pf + count * hold_pf)


def check_join(far, bus_pf, hold_pf=HOLD_PF, limit=JOIN_LIMIT_V):
    step = join_step(far, bus_pf, hold_pf)
    if abs(step) >= limit:
        raise LuabiasError(
            f"{len(far)} channels joining {', '.join(f'{volts:+.3f}' for volts in far)} V from the bus move it by "
            f"{abs(step):.3f} V, the joining limit is {limit:g} V"
        )
    return step


def most_far(distance, bus_pf, hold_pf=HOLD_PF, limit=JOIN_LIMIT_V):
    """How many channels held distance volts from the bus may join in one cycle."""
    if distance <= 0:
        raise LuabiasError(f"a join distance must be above 0 V, not {distance:g} V")
    count = 0
    while count < CHANNELS and abs(join_step([distance] * (count + 1), bus_pf, hold_pf)) < limit:
        count += 1
    return count


def ramp(start, end):
    """Codes that take the DAC from level start to level end, the largest first."""
    cycles = []
    remaining = end - start
    while remaining:
        code = min(MAX_CODE, abs(remaining))
        cycles.append(Cycle(code, remaining > 0, ()))
        remaining -= code if remaining > 0 else -code
    return cycles


def visit_order(levels, order):
    channels = list(range(len(levels)))
    if order == "sorted":
        return sorted(channels, key=lambda channel: (levels[channel], channel))
    if order == "unsorted":
        return channels
    raise LuabiasError(f"order must be sorted or unsorted, not {order!r}")


def targets_of(targets):
    if not isinstance(targets, (list, tuple)) or not targets:
        raise LuabiasError("a refresh needs a list of at least one target")
    if len(targets) > CHANNELS:
        raise LuabiasError(f"demux8 has {CHANNELS} channels, not {len(targets)}")
    return list(targets)


def refresh(targets, dac, order, start=None, held=None, bus_pf=None):
    """The cycles of one refresh: the DAC ramps to each channel's level in turn and holds there for one
    cycle with the channel joined. In sorted order channels on the same level join together. With the held
    levels and the bus capacitance given, every join is held to the joining limit."""
    levels = [dac.code(volts) for volts in targets_of(targets)]
    if held is not None:
        if not isinstance(held, (list, tuple)) or len(held) != len(levels):
            raise LuabiasError(f"{len(levels)} targets need as many held levels, not {held!r}")
        held = volts_list(held, "a held level")
        if not finite(bus_pf) or not bus_pf > 0:
            raise LuabiasError(f"the bus capacitance must be above 0 pF, not {bus_pf!r}")
    level = 0 if start is None else dac.code(start)
    schedule = Schedule(order)
    visited = visit_order(levels, order)
    index = 0
    while index < len(visited):
        target = levels[visited[index]]
        group = [channel for channel in visited[index:] if levels[channel] == target]
        if order == "unsorted":
            group = group[:1]
        if held is not None:
            check_join([held[channel] - dac.volts(target) for channel in group], bus_pf)
        schedule.cycles += ramp(level, target)
        schedule.cycles.append(Cycle(0, True, tuple(sorted(group))))
        schedule.joins.append(tuple(sorted(group)))
        level = target
        index += len(group)
    return schedule


def first_write(targets, dac):
    """Every channel joins under RST at VCM, and the ramp releases each one at its level."""
    levels = [dac.code(volts) for volts in targets_of(targets)]
    connected = set(range(len(levels)))
    schedule = Schedule("first write", [Cycle(0, True, tuple(sorted(connected)), rst=True)])
    level = 0
    for target in sorted(set(levels)):
        for cycle in ramp(level, target):
            schedule.cycles.append(Cycle(cycle.code, cycle.up, tuple(sorted(connected))))
        schedule.cycles.append(Cycle(0, True, tuple(sorted(connected))))
        connected -= {channel for channel, channel_level in enumerate(levels) if channel_level == target}
        level = target
    return schedule


@dataclass(frozen=True)
class Charge:
    channel: int
    minimum: float
    bus: float

    @property
    def total(self):
        return self.minimum + self.bus


def equations(levels, held, visit, bus_pf, hold_pf, previous):
    """Equations (2) and (3) of the reference paper for each channel in its turn, in coulombs: the minimum
    charge (V_H,N - V_L,N) C_H and the bus term (V_H,N - V_H,N-1) C_P."""
    result = []
    for channel in visit:
        minimum = (levels[channel] - held[channel]) * hold_pf * 1e-12
        bus = (levels[channel] - previous) * bus_pf * 1e-12
        result.append(Charge(channel, minimum, bus))
        previous = levels[channel]
    return result


def volts_list(values, what):
    for volts in values:
        if not finite(volts):
            raise LuabiasError(f"{what} must be a number of volts, not {volts!r}")
    return list(values)


def charges(targets, held, dac, order, bus_pf, hold_pf=HOLD_PF, start=None):
    """The charge of each channel of a refresh of demux8, with V_H on the DAC's levels and the bus starting
    at start (default VCM)."""
    targets = targets_of(targets)
    if not isinstance(held, (list, tuple)) or len(held) != len(targets):
        raise LuabiasError(f"{len(targets)} targets need as many held levels, not {held!r}")
    held = volts_list(held, "a held level")
    for name, value in (("bus", bus_pf), ("hold", hold_pf)):
        if not finite(value) or not value > 0:
            raise LuabiasError(f"the {name} capacitance must be above 0 pF, not {value!r}")
    codes = [dac.code(volts) for volts in targets]
    levels = [dac.volts(code) for code in codes]
    previous = dac.volts(0 if start is None else dac.code(start))
    return equations(levels, held, visit_order(codes, order), bus_pf, hold_pf, previous)


def delivered(parts):
    """Charge the DAC sources while the bus rises (from VDD) and sinks while it falls (to VSS)."""
    terms = [term for part in parts for term in (part.minimum, part.bus)]
    return sum(term for term in terms if term > 0), -sum(term for term in terms if term < 0)


def study_targets(count, seed=STUDY_SEED, mean=STUDY_MEAN_V, sigma=STUDY_SIGMA_V):
    generator = random.Random(seed)
    return [generator.gauss(mean, sigma) for _ in range(count)]


def scaling(counts, dac, unit_ff, dac_pf, droop_v, seed=STUDY_SEED, start=STUDY_MEAN_V):
    """Charge that the DAC delivers in a sorted and an unsorted refresh of K channels, for each K in counts,
    with C_P = K C_P,u + C_DAC and every held level droop_v below its target. K is not bound to demux8."""
    rows = []
    for count in counts:
        codes = [dac.code(volts) for volts in study_targets(count, seed)]
        levels = [dac.volts(code) for code in codes]
        held = [volts - droop_v for volts in levels]
        bus_pf = count * unit_ff * 1e-3 + dac_pf
        row = {"channels": count, "bus_pf": bus_pf}
        for order in ("sorted", "unsorted"):
            parts = equations(levels, held, visit_order(codes, order), bus_pf, HOLD_PF, dac.volts(dac.code(start)))
            row[order] = sum(delivered(parts))
        rows.append(row)
    return rows


def dac_of(sizes_file):
    """The DAC's levels from sizes.json: VCM and the step at the typical corner, up to the bus range."""
    sizes = read_table(sizes_file, "JSON", " (run luabias size first)")
    try:
        return Dac(sizes["bench"]["vcm_v"], sizes["bench"]["step_uv"] * 1e-6, TOP_V)
    except (KeyError, TypeError) as missing:
        raise LuabiasError(f"{sizes_file} has no DAC step (missing {missing}); run luabias size again") from None


def report(targets=None, start=STUDY_MEAN_V, bus_pf=150.0, droop_uv=100.0, counts=(8, 100, 1000, 10000),
           unit_ff=15.0, build="build"):
    """The schedule and charge of a sorted and an unsorted refresh, and the scaling study, as text."""
    dac = dac_of(Path(build) / "sizes.json")
    targets = study_targets(CHANNELS) if targets is None else targets
    if not finite(droop_uv):
        raise LuabiasError(f"--droop-uv must be a number, not {droop_uv!r}")
    levels = [dac.volts(dac.code(volts)) for volts in targets_of(targets)]
    held = [volts - droop_uv * 1e-6 for volts in levels]
    lines = [f"DAC from {dac.vcm:g} V in steps of {dac.step * 1e6:.2f} uV, bus {bus_pf:g} pF, hold {HOLD_PF:g} pF, "
             f"held levels {droop_uv:g} uV below their targets, bus starting at {start:g} V",
             "targets, V: " + " ".join(f"{volts:.4f}" for volts in levels), "",
             "order     cycles  joins                     from VDD, pC  to VSS, pC  total, pC"]
    for order in ("sorted", "unsorted"):
        schedule = refresh(levels, dac, order, start=start, held=held, bus_pf=bus_pf)
        up, down = delivered(charges(levels, held, dac, order, bus_pf, start=start))
        joins = " ".join(",".join(str(channel) for channel in group) for group in schedule.joins)
        lines.append(f"{order:<8}  {schedule.length:>6}  {joins:<24}  {up * 1e12:>12.3f}  {down * 1e12:>10.3f}"
                     f"  {(up + down) * 1e12:>9.3f}")
    lines.append(f"first write from VCM under RST: {first_write(levels, dac).length} cycles")
    lines += ["", f"scaling, C_P = K x {unit_ff:g} fF, targets from {STUDY_MEAN_V:g} V with sigma "
              f"{STUDY_SIGMA_V * 1e3:g} mV (seed {STUDY_SEED})",
              "K        C_P, pF  sorted, pC  unsorted, pC  unsorted / sorted"]
    for row in scaling(counts, dac, unit_ff, 0.0, droop_uv * 1e-6):
        lines.append(f"{row['channels']:<7}  {row['bus_pf']:>7.3g}  {row['sorted'] * 1e12:>10.4g}"
                     f"  {row['unsorted'] * 1e12:>12.4g}  {row['unsorted'] / row['sorted']:>17.1f}")
    return "\n".join(lines) + "\n"
