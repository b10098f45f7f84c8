import hashlib
import json
import math
import os
import re
import threading
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from luabias import kit as kits
from luabias import ngspice
from luabias import progress
from luabias.errors import LuabiasError
from luabias.progress import duration, say

KIT = kits.KIT

FORMAT = 1

DEVICES = ("nmos", "pmos")

QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "vth", "sid", "sfl")

# operating-point values read from the psp device
READ = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cgsol", "cgdol", "vth", "sid", "sfl")

# cubic Lagrange interpolation on the four nearest points of each axis, with length on a log scale. ids, gm, gds,
# gmb, sid and sfl are exponential in weak inversion, so their logs are interpolated, except that ids, gm, gmb and
# sfl are linear along vds, where they start from zero. vth and the capacitances are linear.
LOGARITHMIC = {"ids", "gm", "gds", "gmb", "sid", "sfl"}
LINEAR_IN_VDS = {"ids", "gm", "gmb", "sfl"}

# quantities that must be positive where the device is fully on
POSITIVE_ON = ("ids", "gm", "gds", "cgg", "vth", "sid")

VARIABLES = ("l_um", "vgs", "vds", "vsb")

# sweep read-back tolerance on v(g) and v(d), in volts
VOLTAGE_TOLERANCE = 1e-5


@dataclass(frozen=True)
class Grid:
    width_um: float
    lengths_um: dict
    vgs_step: float
    vds_step: float
    vsb_step: float
    vmax: float

    @classmethod
    def from_spec(cls, spec):
        return cls(
            width_um=spec["gmid.width_um"],
            lengths_um={device: tuple(spec[f"gmid.{device}_lengths_um"]) for device in DEVICES},
            vgs_step=spec["gmid.vgs_step"],
            vds_step=spec["gmid.vds_step"],
            vsb_step=spec["gmid.vsb_step"],
            vmax=spec["gmid.vmax"],
        )

    def __post_init__(self):
        if not self.width_um > 0:
            raise LuabiasError(f"gm/ID grid: width_um must be positive, not {self.width_um}")
        if sorted(self.lengths_um) != sorted(DEVICES):
            raise LuabiasError(f"gm/ID grid: lengths must be given for exactly {' and '.join(DEVICES)}")
        for device, lengths in self.lengths_um.items():
            if len(lengths) < 2:
                raise LuabiasError(f"gm/ID grid: {device} needs at least two lengths, not {list(lengths)}")
            if any(not length > 0 for length in lengths) or any(b <= a for a, b in zip(lengths, lengths[1:])):
                raise LuabiasError(f"gm/ID grid: {device} lengths must be positive and rising, not {list(lengths)}")
        if not self.vmax > 0:
            raise LuabiasError(f"gm/ID grid: vmax must be positive, not {self.vmax}")
        for name in ("vgs_step", "vds_step", "vsb_step"):
            self.axis(name)

    def axis(self, name):
        step = getattr(self, name)
        count = round(self.vmax / step) if step > 0 else 0
        if count < 1 or abs(count * step - self.vmax) > 1e-9 * self.vmax:
            raise LuabiasError(f"gm/ID grid: {name} {step:g} does not divide vmax {self.vmax:g} into whole steps")
        return np.linspace(0.0, self.vmax, count + 1)

    def axes(self, device):
        return (
            np.array(self.lengths_um[device], dtype=float),
            self.axis("vgs_step"),
            self.axis("vds_step"),
            self.axis("vsb_step"),
        )

    def describe(self):
        return {
            "width_um": self.width_um,
            "lengths_um": {device: list(self.lengths_um[device]) for device in DEVICES},
            "vgs_step": self.vgs_step,
            "vds_step": self.vds_step,
            "vsb_step": self.vsb_step,
            "vmax": self.vmax,
        }


def lagrange(nodes, value):
    weights = np.ones(len(nodes))
    for index, node in enumerate(nodes):
        for other, far in enumerate(nodes):
            if other != index:
                weights[index] *= (value - far) / (node - far)
    return weights


def contract(block, weights):
    for weight in reversed(weights):
        block = block @ weight
    return float(block)


class Table:
    """Operating-point quantities of one device at one corner, for a width of width_um."""

    def __init__(self, device, corner, width_um, axes, values):
        self.device = device
        self.corner = corner
        self.width_um = width_um
        self.lengths_um, self.vgs, self.vds, self.vsb = axes
        self.axes = dict(zip(VARIABLES, axes))
        self.coordinates = dict(zip(VARIABLES, (np.log(self.lengths_um), self.vgs, self.vds, self.vsb)))
        self.values = values
        self.logs = {name: np.log(np.where(values[name] > 0, values[name], 1.0)) for name in LOGARITHMIC}

    def where(self):
        return f"{self.device} table at {self.corner}"

    def window(self, variable, value, first=0):
        axis = self.axes[variable]
        low, high = float(axis[0]), float(axis[-1])
        slack = 1e-9 * max(1.0, abs(high))
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise LuabiasError(f"{self.where()}: {variable} = {value!r} is not a number")
        if not (math.isfinite(value) and low - slack <= value <= high + slack):
            raise LuabiasError(f"{self.where()}: {variable} = {value:g} is outside the grid's {low:g} to {high:g}")

        value = min(max(float(value), low), high)
        count = len(axis)
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, count - 2))
        first = min(first, index)
        size = min(4, count - first)
        start = min(max(index - 1, first), count - size)
        coordinate = math.log(value) if variable == "l_um" else value
        nodes = self.coordinates[variable][start : start + size]
        return slice(start, start + size), lagrange(nodes, coordinate)

    def cell(self, l_um, vgs, vds, vsb):
        found = [self.window(variable, value) for variable, value in zip(VARIABLES, (l_um, vgs, vds, vsb))]

        # above the first vds step, quantities that are zero at vds = 0 leave that row out, because it would bend
        # a curve that is flat in weak inversion
        return found, self.window("vds", vds, first=1)

    def blend(self, name, cell):
        found, above_zero = cell
        if name in LINEAR_IN_VDS:
            found = [found[0], found[1], above_zero, found[3]]
        windows = tuple(window for window, _ in found)
        weights = [weight for _, weight in found]

        block = self.values[name][windows]
        if name not in LOGARITHMIC:
            return contract(block, weights)
        logs = self.logs[name][windows]
        if name not in LINEAR_IN_VDS:
            return math.exp(contract(logs, weights)) if np.all(block > 0) else contract(block, weights)

        outer = [weights[0], weights[1], weights[3]]
        planes = []
        for column in range(block.shape[2]):
            plane = block[:, :, column, :]
            if np.all(plane > 0):
                planes.append(math.exp(contract(logs[:, :, column, :], outer)))
            else:
                planes.append(contract(plane, outer))
        return float(np.array(planes) @ weights[2])

    def lookup(self, name, l_um, vgs, vds, vsb):
        if name not in QUANTITIES:
            raise LuabiasError(f"{self.where()}: no quantity {name} (known: {', '.join(QUANTITIES)})")
        return self.blend(name, self.cell(l_um, vgs, vds, vsb))

    def point(self, l_um, vgs, vds, vsb):
        """Every quantity at one bias, with gm_id in 1/V (NaN where ids is not positive, as at vds = 0)."""
        cell = self.cell(l_um, vgs, vds, vsb)
        found = {name: self.blend(name, cell) for name in QUANTITIES}
        found["gm_id"] = found["gm"] / found["ids"] if found["ids"] > 0 else math.nan
        return found

    def gm_id(self, l_um, vgs, vds, vsb):
        ids = self.lookup("ids", l_um, vgs, vds, vsb)
        if not ids > 0:
            raise LuabiasError(
                f"{self.where()}: no drain current at L {l_um:g} um, vgs {vgs:g} V, vds {vds:g} V, vsb {vsb:g} V"
            )
        return self.lookup("gm", l_um, vgs, vds, vsb) / ids

    def vgs_for_gm_id(self, gm_id, l_um, vds, vsb):
        """VGS that gives gm_id (1/V), on the side where gm/ID falls as VGS rises."""
        ratios = np.array([self.gm_id(l_um, vgs, vds, vsb) for vgs in self.vgs])
        peak = int(np.argmax(ratios))
        voltages, falling = self.vgs[peak:], ratios[peak:]
        low, high = float(falling.min()), float(falling[0])
        if not low <= gm_id <= high:
            raise LuabiasError(
                f"{self.where()}: gm/ID {gm_id:g} /V is outside {low:.4g} to {high:.4g} /V "
                f"at L {l_um:g} um, vds {vds:g} V, vsb {vsb:g} V"
            )
        index = int(np.nonzero(falling <= gm_id)[0][0])
        if index == 0:
            return float(voltages[0])
        return brentq(
            lambda vgs: self.gm_id(l_um, vgs, vds, vsb) - gm_id, voltages[index - 1], voltages[index], xtol=1e-7
        )

    def vgs_for_current(self, id_per_width, l_um, vds, vsb):
        """VGS that gives a drain current of id_per_width (A/um), above the VGS of least current."""
        target = id_per_width * self.width_um
        currents = np.array([self.lookup("ids", l_um, vgs, vds, vsb) for vgs in self.vgs])
        least = int(np.argmin(currents))
        voltages, rising = self.vgs[least:], currents[least:]
        low, high = float(rising[0]), float(rising.max())
        if not low <= target <= high:
            raise LuabiasError(
                f"{self.where()}: {id_per_width:g} A/um is outside {low / self.width_um:.4g} to "
                f"{high / self.width_um:.4g} A/um at L {l_um:g} um, vds {vds:g} V, vsb {vsb:g} V"
            )
        index = int(np.nonzero(rising >= target)[0][0])
        if index == 0:
            return float(voltages[0])
        return brentq(
            lambda vgs: self.lookup("ids", l_um, vgs, vds, vsb) - target,
            voltages[index - 1],
            voltages[index],
            xtol=1e-7,
        )


# kit model files

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)[\"']?", re.I)
LIBRARY_CALL = re.compile(r"^\s*\.lib\s+[\"']?([^\"'\s]+)[\"']?\s+\S+", re.I)


def read_model(path):
    try:
        return path.read_bytes()
    except OSError as problem:
        raise LuabiasError(f"cannot read model file {path}: {problem.strerror}") from None


def section_text(text, section, path):
    lines = text.decode("latin-1").splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            start = number + 1
        elif start is not None and words and words[0].lower() == ".endl":
            return lines[start:number]
    raise LuabiasError(f"{path} has no complete section {section}")


def model_files(corner, kit=KIT):
    """Paths and contents of the model files read by the corner's hv MOS section."""
    folder = kits.models(kit)
    library, section = corner.section("mos")
    top = folder / library
    contents = {library: read_model(top)}
    pending = list(section_text(contents[library], section, top))

    while pending:
        line = pending.pop(0)
        match = INCLUDE.match(line) or LIBRARY_CALL.match(line)
        if not match or match.group(1) in contents:
            continue
        name = match.group(1)
        contents[name] = read_model(folder / name)
        pending.extend(contents[name].decode("latin-1").splitlines())
    return contents


def cache_key(corner, grid, kit=KIT):
    digest = hashlib.sha256()
    facts = {
        "format": FORMAT,
        "kit": kit,
        "grid": grid.describe(),
        "process": corner.process,
        "temp": corner.temp,
    }
    digest.update(json.dumps(facts, sort_keys=True).encode())
    for name, content in sorted(model_files(corner, kit).items()):
        digest.update(name.encode() + b"\0" + hashlib.sha256(content).digest())
    return digest.hexdigest()[:12]


# sweep

def instance(device, index):
    return f"@n.xm{index}.nsg13_hv_{device}"


def vectors(device, count):
    names = ["v(g)", "v(d)"]
    for index in range(1, count + 1):
        names += [f"{instance(device, index)}[{name}]" for name in READ]
    return names


def sweep_deck(device, corner, grid, kit=KIT):
    lengths, _, _, vsb_axis = grid.axes(device)
    sign = 1 if device == "nmos" else -1
    names = " ".join(vectors(device, len(lengths)))

    lines = [f"* gm/ID sweep of sg13_hv_{device} at corner {corner.name}"]
    lines += corner.deck_lines(kinds=("mos",), kit=kit)
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(lengths, start=1):
        lines.append(f"xm{index} d g 0 b sg13_hv_{device} w={grid.width_um:g}u l={length:g}u ng=1")

    lines += [".control", "option numdgt=7", "set wr_singlescale", f"save {names}"]
    vmax = sign * grid.vmax
    for step, vsb in enumerate(vsb_axis):
        lines += [
            f"alter vb dc={-sign * vsb + 0.0:.9g}",
            f"dc vg 0 {vmax:.9g} {sign * grid.vgs_step:.9g} vd 0 {vmax:.9g} {sign * grid.vds_step:.9g}",
            f"wrdata vsb{step}.txt {names}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, device, grid):
    lengths, vgs_axis, vds_axis, _ = grid.axes(device)
    columns = 3 + len(READ) * len(lengths)
    rows = len(vgs_axis) * len(vds_axis)
    try:
        text = path.read_text()
    except OSError as problem:
        raise LuabiasError(f"{path}: cannot read the sweep output ({problem.strerror})") from None
    if not text.strip():
        raise LuabiasError(f"{path}: the sweep output is empty")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as problem:
        raise LuabiasError(f"{path}: the sweep output does not parse ({problem})") from None
    if data.shape != (rows, columns):
        raise LuabiasError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise LuabiasError(f"{path}: the sweep output holds a value that is not finite")

    # ngspice's nested dc sweep steps the first source innermost
    sign = 1 if device == "nmos" else -1
    gate = sign * np.tile(vgs_axis, len(vds_axis))
    drain = sign * np.repeat(vds_axis, len(vgs_axis))
    for column, expected, node in ((1, gate, "v(g)"), (2, drain, "v(d)")):
        wrong = np.nonzero(np.abs(data[:, column] - expected) > VOLTAGE_TOLERANCE)[0]
        if wrong.size:
            row = int(wrong[0])
            raise LuabiasError(
                f"{path}: row {row + 1} has {node} = {data[row, column]:g} V, expected {expected[row]:g} V"
            )

    # rows run vgs fastest, then vds; columns run by length, then quantity
    values = data[:, 3:].reshape(len(vds_axis), len(vgs_axis), len(lengths), len(READ))
    return values.transpose(2, 1, 0, 3)


def sweep(device, corner, grid, folder, kit=KIT):
    folder = Path(folder)
    lengths, vgs_axis, vds_axis, vsb_axis = grid.axes(device)
    outputs = [folder / f"vsb{step}.txt" for step in range(len(vsb_axis))]
    for output in outputs:
        output.unlink(missing_ok=True)

    try:
        ngspice.run(sweep_deck(device, corner, grid, kit), folder, [], deck="sweep.sp", kit=kit)
    except LuabiasError as problem:
        raise LuabiasError(f"{folder}: {problem}") from None
    read = np.stack([read_sweep(output, device, grid) for output in outputs], axis=3)
    raw = {name: read[..., index] for index, name in enumerate(READ)}

    # psp leaves the overlap capacitances out of cgg and cgd
    values = {name: raw[name] for name in QUANTITIES}
    values["cgg"] = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    values["cgd"] = raw["cgd"] + raw["cgdol"]

    # psp reports pmos values as magnitudes already, so a sign slip shows up here
    for name in POSITIVE_ON:
        on = values[name][:, -1, -1, 0]
        if not np.all(on > 0):
            raise LuabiasError(
                f"{device} sweep at {corner.name}: {name} is not positive at vgs = vds = {grid.vmax:g} V"
            )

    for output in outputs:
        output.unlink()
    return Table(device, corner.name, grid.width_um, (lengths, vgs_axis, vds_axis, vsb_axis), values)


# cache

def save(table, path, key):
    arrays = {f"value_{name}": table.values[name] for name in QUANTITIES}
    arrays.update(
        lengths_um=table.lengths_um,
        vgs=table.vgs,
        vds=table.vds,
        vsb=table.vsb,
        width_um=np.array(table.width_um),
        format=np.array(FORMAT),
        key=np.array(key),
        device=np.array(table.device),
    )
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.partial")
    try:
        with open(partial, "wb") as stream:
            np.savez(stream, **arrays)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def load(path, device, corner_name, grid, key):
    def garbled(reason):
        return LuabiasError(f"{path}: garbled or incomplete gm/ID table ({reason}); delete it to sweep again")

    axes = grid.axes(device)
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as problem:
        raise garbled(f"cannot read it: {problem}") from None

    expected = ["lengths_um", "vgs", "vds", "vsb", "width_um", "format", "key", "device"]
    missing = [name for name in expected + [f"value_{name}" for name in QUANTITIES] if name not in arrays]
    if missing:
        raise garbled(f"no {', '.join(missing)}")
    if arrays["format"].shape != () or int(arrays["format"]) != FORMAT:
        raise garbled(f"format {arrays['format']}, expected {FORMAT}")
    if str(arrays["key"]) != key or str(arrays["device"]) != device:
        raise garbled("key or device differs from its name")
    if float(arrays["width_um"]) != grid.width_um:
        raise garbled("width differs from the grid")
    for name, axis in zip(("lengths_um", "vgs", "vds", "vsb"), axes):
        if arrays[name].shape != axis.shape or not np.allclose(arrays[name], axis, rtol=0, atol=1e-12):
            raise garbled(f"axis {name} differs from the grid")

    shape = tuple(len(axis) for axis in axes)
    values = {}
    for name in QUANTITIES:
        array = arrays[f"value_{name}"]
        if array.shape != shape or array.dtype.kind != "f" or not np.all(np.isfinite(array)):
            raise garbled(f"{name} has the wrong shape or a value that is not finite")
        values[name] = array
    return Table(device, corner_name, grid.width_um, axes, values)


def tables(corners, grid, build="build", kit=KIT, workers=None):
    """Tables for every device and corner, swept where the cache has none."""
    kits.check_kit(kit)
    found = {}
    pending = []
    for corner in corners:
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner.name):
            raise LuabiasError(f"corner name {corner.name!r} cannot name a table file")
        key = cache_key(corner, grid, kit)
        folder = Path(build) / "gmid" / key
        for device in DEVICES:
            path = folder / f"{device}_{corner.name}.npz"
            if path.exists():
                found[(device, corner.name)] = load(path, device, corner.name, grid, key)
            else:
                pending.append((device, corner, folder, path, key))

    def work(job):
        device, corner, folder, path, key = job
        where = f"gm/ID sweep {pending.index(job) + 1} of {len(pending)}, {device} at {corner.name}"
        started = time.monotonic()
        say(f"{where}: started")
        table = sweep(device, corner, grid, folder / f"{device}_{corner.name}", kit)
        save(table, path, key)
        say(f"{where}: done in {duration(time.monotonic() - started)}")
        return table

    say(f"gm/ID tables: {len(pending)} to sweep, {len(found)} read from the cache in {Path(build) / 'gmid'}")
    if pending:
        count = max(1, min(progress.workers(workers), len(pending)))
        with ThreadPoolExecutor(max_workers=count) as pool:
            for job, table in zip(pending, pool.map(work, pending)):
                found[(job[0], job[1].name)] = table
    return found
