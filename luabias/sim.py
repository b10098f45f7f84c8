import json
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from luabias import kit as kits
from luabias import ngspice
from luabias.errors import LuabiasError
from luabias.files import read_table
from luabias.progress import duration, say, workers

DEFAULT_SEED = 11
MAX_SAMPLES = 1000
MAX_SEED = 2**31 - 1

# only a guard against a hung ngspice: the integrator's step bench takes about 15 minutes a sample
SAMPLE_TIMEOUT_S = 4 * 3600

MARKER = "luabias_sample"
DECK = "run.sp"
LOG = "run.log"

# the log is read this often while ngspice runs, for the progress lines
POLL_S = 0.25

# a corner that has printed no progress line for this long says that it still runs
HEARTBEAT_S = 600

# without --limits, the limits file is picked from this folder by the cell of the bench's xdut instance
DEFAULT_LIMITS = None
LIMITS_FOLDER = "signoff"
DUT = "xdut"

VERDICT = "no pass or fail is given here; luabias signoff judges the rows of the limits file"

# unit of a figure that no row of the limits file names, from the end of its name
UNIT_SUFFIXES = (
    ("_uv_per_s", "uV/s"),
    ("_uvrms", "uVrms"),
    ("_uv", "uV"),
    ("_mv", "mV"),
    ("_s_per_v", "s/V"),
    ("_v", "V"),
    ("_ps", "ps"),
    ("_ns", "ns"),
    ("_us", "us"),
    ("_ms", "ms"),
    ("_na", "nA"),
    ("_ua", "uA"),
    ("_ma", "mA"),
    ("_ff", "fF"),
    ("_pf", "pF"),
    ("_ohm", "Ohm"),
    ("_kohm", "kOhm"),
    ("_hz", "Hz"),
    ("_khz", "kHz"),
    ("_mhz", "MHz"),
    ("_db", "dB"),
    ("_deg", "deg"),
    ("_um", "um"),
    ("_um2", "um2"),
    ("_pct", "%"),
    ("_steps", "steps"),
)
UNKNOWN_UNIT = "unknown"

NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PARAM_VALUE = re.compile(r"[-+]?[0-9A-Za-z_.]+")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+[A-Za-z]+\s*=\s*\S+)*)\s*$")
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_][\w.+-]*\s*=")
MARKER_LINE = re.compile(rf"^\s*{MARKER}\s*=\s*(\d+)\s*$")

# ngspice prints "meas ... failed!" without the word error
FAILED = re.compile(r"\bfailed\b", re.I)

MODEL_DIRECTIVES = {".lib", ".include", ".inc", ".temp"}
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
KIT_FILE = re.compile(r"/libs\.tech/|\.lib$")
SEED_COMMANDS = {"setseed", "mc_source", "quit", "exit"}

# reset and alterparam parse the circuit again, which draws new mismatch inside a sample
REPARSE_COMMANDS = {"reset", "alterparam"}


@dataclass(frozen=True)
class Bench:
    name: str
    path: Path
    title: str
    body: tuple
    control: tuple
    defined: frozenset
    cells: tuple
    params: frozenset
    cell: str = None


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: object
    high: object
    unit: str
    cell: str
    stretch: bool
    at: dict
    samples: object
    statistic: object

    def limit(self):
        """The row's limit as its file writes it, with the row's name and conditions."""
        given = (("min", self.low), ("max", self.high))
        bounds = [f"{key} {written(value)}" for key, value in given if value is not None]
        text = "no limit"
        if bounds:
            text = ", ".join(bounds) + (f" {self.unit}" if self.unit else "")
        notes = [self.name]
        if self.stretch:
            notes.append("stretch")
        notes += [f"at {key} = {written(value)}" for key, value in self.at.items()]
        if self.statistic and self.samples:
            notes.append(f"{self.statistic} of {self.samples} samples")
        elif self.statistic:
            notes.append(self.statistic)
        elif self.samples:
            notes.append(f"{self.samples} samples")
        return f"{text} ({', '.join(notes)})"

    def entry(self):
        return {
            "name": self.name,
            "figure": f"{self.bench}.{self.figure}",
            "min": self.low,
            "max": self.high,
            "unit": self.unit,
            "cell": self.cell,
            "stretch": self.stretch,
            "at": self.at,
            "samples": self.samples,
            "statistic": self.statistic,
            "shown": self.limit(),
        }


@dataclass(frozen=True)
class Netlist:
    path: Path
    defined: frozenset
    cells: tuple


@dataclass(frozen=True)
class Plan:
    bench: Bench
    corners: tuple
    params: dict
    includes: tuple
    mc: int
    seed: int
    limits: Path
    build: Path
    command: str
    rows: tuple = ()

    @property
    def samples(self):
        return max(self.mc, 1)

    @property
    def mismatch(self):
        return self.mc > 0

    def folder(self, corner=None):
        folder = self.build / "sim" / self.bench.name
        return folder / corner.name if corner else folder


# deck text

def logical_lines(lines, first=1):
    """The (line number, text) pairs of a deck, with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(lines, start=first):
        text = re.split(r";|\s\$\s|//", line, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1][1] += " " + text.lstrip()[1:]
        else:
            joined.append([number, text.strip()])
    return [(number, text) for number, text in joined]


def first_word(text):
    return text.split()[0].lower() if text.split() else ""


def instance_cell(text):
    flat = re.sub(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"", "0", text)
    flat = re.sub(r"\s*=\s*", "=", flat)
    names = []
    for token in flat.split()[1:]:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return names[-1].lower() if len(names) >= 2 else None


def scan(lines, where, first=1):
    """Subcircuits defined and instantiated, .param names and the cell of xdut, with model lines refused."""
    defined, cells, params, dut = set(), [], set(), None
    for number, text in logical_lines(lines, first):
        word = first_word(text)
        if word in MODEL_DIRECTIVES:
            raise LuabiasError(
                f"{where}:{number}: {word} is not allowed, because luabias sim and signoff supply models and temperature"
            )
        if word == ".subckt" and len(text.split()) > 1:
            defined.add(text.split()[1].lower())
        elif word.startswith(".param"):
            params.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", text))
        elif word.startswith(".option") and re.search(r"\b(seed|temp)\s*=", text, re.I):
            raise LuabiasError(f"{where}:{number}: seed and temperature are supplied by luabias sim and signoff")
        elif word.startswith("x"):
            cell = instance_cell(text)
            if cell is None:
                raise LuabiasError(f"{where}:{number}: cannot read the subcircuit of {text.split()[0]}")
            if cell not in cells:
                cells.append(cell)
            if word == DUT:
                dut = cell
    return defined, cells, params, dut


def included(lines, path, first=1, parents=()):
    """(line number, line) pairs of a deck, with the project's own .include files read in where they stand."""
    for number, line in enumerate(lines, start=first):
        match = INCLUDE.match(line)
        if not match:
            yield number, line
            continue
        name = match.group(1)
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        if KIT_FILE.search(name):
            raise LuabiasError(f"{path}:{number}: {name} is a model file, and luabias sim and signoff supply models")
        if target.resolve() in (*parents, path.resolve()):
            raise LuabiasError(f"{path}:{number}: {name} includes itself")
        try:
            text = target.read_text()
        except FileNotFoundError:
            raise LuabiasError(f"{path}:{number}: no file {target}; run luabias size first if it is a built file") from None
        except (OSError, UnicodeDecodeError) as problem:
            raise LuabiasError(f"{path}:{number}: cannot read {target}: {problem}") from None
        for _, inner in included(text.splitlines(), target, 1, (*parents, path.resolve())):
            if first_word(inner) in (".control", ".endc", ".end"):
                raise LuabiasError(f"{target}: '{inner.strip()}' is not allowed in an included file")
            yield number, inner


def read_bench(name, benches):
    if not NAME.fullmatch(name):
        raise LuabiasError(f"bench name {name!r} is not a plain name")
    path = Path(benches) / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        known = sorted(other.stem for other in Path(benches).glob("*.sp"))
        if not known:
            raise LuabiasError(f"no bench {path}, and {benches} holds no bench") from None
        raise LuabiasError(f"no bench {path}; {benches} has {', '.join(known)}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise LuabiasError(f"cannot read {path}: {problem}") from None
    if not lines or not lines[0].strip():
        raise LuabiasError(f"{path}: the first line must be the title")

    body, control, inside = [], None, False
    for number, line in included(lines[1:], path, first=2):
        word = first_word(line)
        if inside:
            if word == ".endc":
                inside = False
            else:
                control.append(line)
            continue
        if word == ".control":
            if control is not None:
                raise LuabiasError(f"{path}:{number}: a second .control section")
            control, inside = [], True
            continue
        if word == ".end":
            break
        body.append(line)
    if inside:
        raise LuabiasError(f"{path}: .control has no .endc")
    if control is None:
        raise LuabiasError(f"{path}: no .control section, so the bench prints no figure")

    defined, cells, params, dut = scan(body, path, first=2)
    if "vdd" in params:
        raise LuabiasError(f"{path}: .param vdd is not allowed, because the corner supplies vdd")
    for _, text in logical_lines(control):
        word = first_word(text)
        seed_set = word == "set" and re.search(r"\brndseed\b", text, re.I)
        if word in SEED_COMMANDS or seed_set or MARKER in text.lower():
            raise LuabiasError(f"{path}: .control line '{text}' is not allowed, because luabias sim runs the samples")

    return Bench(
        name=name,
        path=path,
        title=lines[0],
        body=tuple(body),
        control=tuple(control),
        defined=frozenset(defined),
        cells=tuple(cell for cell in cells if cell not in defined),
        params=frozenset(params),
        cell=dut,
    )


def read_netlist(path, cell):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise LuabiasError(f"cannot read {path}: {problem}") from None
    defined, cells, _, _ = scan(lines, path)
    if cell not in defined:
        raise LuabiasError(f"{path} has no .subckt {cell}")
    return Netlist(path=path, defined=frozenset(defined), cells=tuple(c for c in cells if c not in defined))


@lru_cache(maxsize=None)
def kit_devices(sections, kit=kits.KIT):
    folder = kits.models(kit)
    names = set()
    for library, section in sections:
        try:
            text = (folder / library).read_text()
        except OSError as problem:
            raise LuabiasError(f"cannot read {folder / library}: {problem.strerror}") from None
        block = re.search(
            rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, re.I | re.M | re.S
        )
        if not block:
            raise LuabiasError(f"the kit's {library} has no section {section}")
        for include in re.findall(r"^\s*\.include\s+(\S+)", block.group(1), re.I | re.M):
            path = folder / include.strip("'\"")
            try:
                names.update(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.I | re.M))
            except OSError as problem:
                raise LuabiasError(f"cannot read {path}: {problem.strerror}") from None
    return frozenset(names)


def cell_netlists(bench, netlists, devices):
    """The netlists of every cell that the bench needs, found recursively, in order of discovery."""
    netlists = Path(netlists)
    found = {}
    queue = [(cell, bench.path) for cell in bench.cells]
    while queue:
        cell, user = queue.pop(0)
        if cell in devices or cell in found or cell in bench.defined:
            continue
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise LuabiasError(
                f"{user} instantiates {cell}, which is not a kit device and has no netlist {path}; "
                "run luabias size first"
            )
        netlist = read_netlist(path, cell)
        found[cell] = netlist
        for name in netlist.defined:
            found.setdefault(name, netlist)
        queue.extend((name, path) for name in netlist.cells)
    unique = []
    for netlist in found.values():
        if netlist.path not in unique:
            unique.append(netlist.path)
    return tuple(unique)


# corners

def corner_params(limits):
    table = read_table(limits, "TOML")
    params = {}
    for entry in table.get("corner", []):
        if not isinstance(entry, dict) or "name" not in entry:
            continue
        given = entry.get("params", {})
        where = f"{limits}: corner {entry['name']}"
        if not isinstance(given, dict):
            raise LuabiasError(f"{where}: params must be a table")
        values = {}
        for key, value in given.items():
            if not IDENTIFIER.fullmatch(key) or key.lower() == "vdd":
                raise LuabiasError(f"{where}: parameter name {key!r} is not allowed")
            if isinstance(value, bool) or not isinstance(value, (int, float, str)):
                raise LuabiasError(f"{where}: parameter {key} must be a number or a SPICE value")
            if isinstance(value, str) and not PARAM_VALUE.fullmatch(value):
                raise LuabiasError(f"{where}: parameter {key} = {value!r} is not a SPICE value")
            if isinstance(value, float) and not math.isfinite(value):
                raise LuabiasError(f"{where}: parameter {key} is not finite")
            values[key] = value if isinstance(value, str) else repr(value)
        params[entry["name"]] = values
    return params


def pick_corners(text, corners, limits):
    if text is None:
        return tuple(corners)
    names = [part.strip() for part in text.split(",")]
    if not all(names):
        raise LuabiasError(f"--corners {text!r} has an empty name")
    known = ", ".join(corner.name for corner in corners)
    chosen = []
    for name in names:
        matches = [corner for corner in corners if corner.name == name]
        if not matches:
            matches = [corner for corner in corners if corner.process == name]
        if len(matches) > 1:
            raise LuabiasError(f"process {name} names {len(matches)} corners in {limits}; give one of {known}")
        if not matches:
            raise LuabiasError(f"unknown corner {name}; {limits} has {known}")
        if matches[0] in chosen:
            raise LuabiasError(f"corner {matches[0].name} is given twice")
        if not NAME.fullmatch(matches[0].name):
            raise LuabiasError(f"corner name {matches[0].name!r} in {limits} cannot name a run folder")
        chosen.append(matches[0])
    return tuple(chosen)


# limits files

def written(value):
    """A number of a TOML file as it was most likely written."""
    if isinstance(value, float) and float(f"{value:g}") == value:
        return f"{value:g}"
    return str(value)


def limit_rows(limits):
    """The [[spec]] rows of a limits file."""
    table = read_table(limits, "TOML")
    entries = table.get("spec", [])
    if not isinstance(entries, list):
        raise LuabiasError(f"{limits}: spec must be an array of [[spec]] tables")
    rows = []
    for index, entry in enumerate(entries, start=1):
        where = f"{limits}: [[spec]] {entry.get('name', index) if isinstance(entry, dict) else index}"
        if not isinstance(entry, dict):
            raise LuabiasError(f"{where}: not a table")
        figure = entry.get("figure")
        if not isinstance(figure, str) or not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*\.[A-Za-z_]\w*", figure):
            raise LuabiasError(f"{where}: figure must be BENCH.NAME, not {figure!r}")
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise LuabiasError(f"{where}: {key} must be a number, not {value!r}")
        for key in ("name", "unit", "cell", "statistic"):
            if key in entry and not isinstance(entry[key], str):
                raise LuabiasError(f"{where}: {key} must be a string, not {entry[key]!r}")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise LuabiasError(f"{where}: at must be a table")
        bench, name = figure.rsplit(".", 1)
        rows.append(Row(
            name=entry.get("name", figure),
            bench=bench,
            figure=name.lower(),
            low=entry.get("min"),
            high=entry.get("max"),
            unit=entry.get("unit"),
            cell=entry["cell"].lower() if "cell" in entry else None,
            stretch=entry.get("stretch") is True,
            at=at,
            samples=entry.get("samples"),
            statistic=entry.get("statistic"),
        ))
    return rows


def configuration(path, parents=()):
    """A sign-off configuration and every file that it reads through include, itself first."""
    resolved = path.resolve()
    if resolved in parents:
        raise LuabiasError(f"{path} includes itself")
    table = read_table(path, "TOML")
    given = table.get("include", [])
    names = [given] if isinstance(given, str) else given
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise LuabiasError(f"{path}: include must be a file name or a list of them")
    files = [resolved]

    # signoff reads an include from the working folder; a configuration's own folder is tried next
    for name in names:
        target = Path(name)
        if not target.is_absolute() and not target.is_file():
            target = path.parent / name
        if not target.is_file():
            raise LuabiasError(f"{path}: include {name} names no file")
        files += configuration(target, (*parents, resolved))[1]
    return table, files


def covered_cells(limits):
    """The cells of the rows of a limits file, and the [library] cells of the configurations beside it that
    include it, directly or through another."""
    limits = Path(limits)
    cells = {row.cell for row in limit_rows(limits) if row.cell}
    for path in sorted(limits.parent.glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        table, files = configuration(path)
        if limits.resolve() not in files:
            continue
        library = table.get("library", {})
        given = library.get("cells", []) if isinstance(library, dict) else None
        if not isinstance(given, list) or not all(isinstance(cell, str) for cell in given):
            raise LuabiasError(f"{path}: [library] cells must be a list of cell names")
        cells.update(cell.lower() for cell in given)
    return cells


def listed(paths):
    names = [str(path) for path in paths]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def pick_limits(bench, folder=LIMITS_FOLDER):
    """The one limits file in folder that covers the cell of the bench."""
    folder = Path(folder)
    if bench.cell is None:
        raise LuabiasError(
            f"{bench.path} has no {DUT} instance, so it names no cell to pick a limits file by; give --limits"
        )
    files = sorted(folder.glob("*.limits.toml"))
    if not files:
        raise LuabiasError(f"{folder} holds no *.limits.toml to pick from; give --limits")
    covering = [path for path in files if bench.cell in covered_cells(path)]
    if not covering:
        raise LuabiasError(
            f"bench {bench.name} tests cell {bench.cell}, which none of {listed(files)} covers; give --limits"
        )
    if len(covering) > 1:
        raise LuabiasError(
            f"bench {bench.name} tests cell {bench.cell}, which {listed(covering)} each cover; "
            "give --limits with one of them"
        )
    return covering[0]


def check_covered(bench, limits):
    if bench.cell is None:
        return
    cells = covered_cells(limits)
    if bench.cell not in cells:
        raise LuabiasError(
            f"bench {bench.name} tests cell {bench.cell}, which {limits} does not cover "
            f"(it covers {', '.join(sorted(cells)) or 'no cell'})"
        )


def figure_unit(name, rows):
    """The unit of a figure and where it came from: a row that names it, or the end of its name."""
    for row in rows:
        if row.figure == name and row.unit:
            return row.unit, "limits row"
    for suffix, unit in UNIT_SUFFIXES:
        if name.endswith(suffix):
            return unit, "figure name"
    return None, None


def plan(
    bench,
    corners=None,
    mc=0,
    seed=DEFAULT_SEED,
    limits=DEFAULT_LIMITS,
    benches="benches",
    netlists="build/netlist",
    build="build",
    command=None,
    limits_folder=LIMITS_FOLDER,
):
    """Check every input and return what to run; nothing is written here."""
    if isinstance(mc, bool) or not isinstance(mc, int) or not 0 <= mc <= MAX_SAMPLES:
        raise LuabiasError(f"--mc must be a whole number from 0 to {MAX_SAMPLES}, not {mc}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= MAX_SEED:
        raise LuabiasError(f"--seed must be a whole number from 1 to {MAX_SEED}, not {seed}")

    read = read_bench(bench, benches)
    if mc:
        for _, text in logical_lines(read.control):
            if first_word(text) in REPARSE_COMMANDS:
                raise LuabiasError(
                    f"{read.path}: '{text}' parses the circuit again and draws new mismatch, so it cannot run with --mc"
                )

    if limits is None:
        limits = pick_limits(read, limits_folder)
    limits = Path(limits)
    check_covered(read, limits)
    rows = tuple(row for row in limit_rows(limits) if row.bench.lower() == read.name.lower())
    known = kits.load_corners(limits)
    chosen = pick_corners(corners, known, limits)
    params = corner_params(limits)
    for corner in chosen:
        corner.model_lines(mismatch=mc > 0)
        clash = sorted(read.params & {key.lower() for key in params.get(corner.name, {})})
        if clash:
            raise LuabiasError(f"{read.path}: .param {clash[0]} is also set by corner {corner.name} in {limits}")

    sections = tuple(corner.section(kind, mc > 0) for corner in chosen for kind in kits.LIBRARIES)
    includes = cell_netlists(read, netlists, kit_devices(tuple(sorted(set(sections)))))
    kits.spiceinit()

    if command is None:
        command = shlex.join(
            ["luabias", "sim", bench, "--corners", ",".join(corner.name for corner in chosen),
             "--mc", str(mc), "--seed", str(seed), "--limits", str(limits),
             "--benches", str(benches), "--netlists", str(netlists), "--build", str(build)]
        )
    return Plan(
        bench=read,
        corners=chosen,
        params={corner.name: params.get(corner.name, {}) for corner in chosen},
        includes=tuple(path.resolve() for path in includes),
        mc=mc,
        seed=seed,
        limits=limits,
        build=Path(build),
        command=command,
        rows=rows,
    )


# run decks

def netlist_lines(plan, corner):
    lines = [plan.bench.title, f".param vdd={corner.vdd!r}"]
    lines += [f".param {key}={value}" for key, value in plan.params[corner.name].items()]
    lines.append(f".temp {corner.temp:g}")
    lines += corner.model_lines(mismatch=plan.mismatch)
    for path in plan.includes:
        lines.append(f'.include "{path}"' if re.search(r"\s", str(path)) else f".include {path}")
    return lines + list(plan.bench.body)


def control_lines(plan):
    # ngspice 45 draws the first parse without regard to rndseed, so every sample gets its own mc_source after setseed
    lines = [".control", f"setseed {plan.seed}"]
    for sample in range(1, plan.samples + 1):
        if plan.mismatch:
            if sample > 1:
                lines.append("destroy all")
            lines.append("mc_source")
        lines += plan.bench.control
        lines.append(f"echo {MARKER} = {sample}")
    return lines + [".endc"]


def compose(plan, corner):
    return "\n".join(netlist_lines(plan, corner) + control_lines(plan) + [".end"]) + "\n"


class Markers:
    """Follows the log while ngspice writes it and hands each sample marker to a callback."""

    def __init__(self, path, callback):
        self.path = path
        self.callback = callback
        self.offset = 0
        self.rest = b""

    def read(self):
        if self.callback is None:
            return
        try:
            with open(self.path, "rb") as stream:
                stream.seek(self.offset)
                data = stream.read()
        except FileNotFoundError:
            return
        self.offset += len(data)
        *lines, self.rest = (self.rest + data).split(b"\n")
        for line in lines:
            match = MARKER_LINE.match(line.decode(errors="replace"))
            if match:
                self.callback(int(match.group(1)))


def run_ngspice(text, folder, seed, timeout, variables, program, progress=None):
    """Run one deck in a fresh folder and return the exit status, the log and the console output.
    progress, when given, is called with each sample's number as its marker reaches the log, and with None
    each time the log is read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kits.place_spiceinit(folder, extra=["set num_threads=1", f"set rndseed={seed}"])
    (folder / DECK).write_text(text)
    log_path = folder / LOG
    log_path.unlink(missing_ok=True)

    # -o keeps ngspice's output and its warnings in one file, in order, so each line falls into its sample
    try:
        process = subprocess.Popen(
            [program, "-b", "-o", LOG, DECK],
            cwd=folder,
            env=variables,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            errors="replace",
            stdin=subprocess.DEVNULL,
        )
    except OSError as problem:
        raise LuabiasError(f"cannot start ngspice ({problem.strerror})") from None

    markers = Markers(log_path, progress)
    deadline = time.monotonic() + timeout
    try:
        while True:
            try:
                stdout, stderr = process.communicate(timeout=max(0.0, min(POLL_S, deadline - time.monotonic())))
                break
            except subprocess.TimeoutExpired:
                markers.read()
                if progress:
                    progress(None)
                if time.monotonic() >= deadline:
                    raise LuabiasError(f"ngspice did not finish within {timeout:g} s") from None
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
    markers.read()

    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    return process.returncode, log, stdout + stderr


class SampleError(LuabiasError):
    def __init__(self, sample, message):
        super().__init__(message)
        self.sample = sample


def trouble(lines, title):
    # ngspice echoes the title in lower case, and a title may well say "error amplifier"
    echo = f"circuit: {title.strip()}".lower()
    return [
        line.strip()
        for line in lines
        if line.strip().lower() != echo and (ngspice.trouble(line) or FAILED.search(line))
    ]


def sample_figures(lines, sample):
    """The figures of one sample; a name printed several times, as by meas in a loop, keeps a list."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            if ASSIGNMENT.match(line):
                raise SampleError(sample, f"cannot read the line '{line.strip()}'")
            continue
        name, raw = match.group(1).lower(), match.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise SampleError(sample, f"figure {name} = {raw} is not a number") from None
        if not math.isfinite(value):
            raise SampleError(sample, f"figure {name} = {raw} is not finite")
        figures.setdefault(name, []).append(value)
    return {name: values[0] if len(values) == 1 else values for name, values in figures.items()}


def values_of(figure):
    return figure if isinstance(figure, list) else [figure]


def read_samples(status, log, console, samples, title):
    """Split the log at the sample markers and return the figures of each sample."""
    segments = [[]]
    for line in log.splitlines():
        match = MARKER_LINE.match(line)
        if not match:
            segments[-1].append(line)
            continue
        if int(match.group(1)) != len(segments):
            raise SampleError(None, f"sample marker '{line.strip()}' is out of order")
        segments.append([])
    done = len(segments) - 1

    for index, segment in enumerate(segments):
        lines = trouble(segment, title)
        if lines:
            sample = index + 1 if index < samples else None
            raise SampleError(sample, f"ngspice reported: {lines[0]}")
    lines = trouble(console.splitlines(), title)
    if lines:
        raise SampleError(None, f"ngspice reported: {lines[0]}")
    if status:
        raise SampleError(min(done + 1, samples), f"ngspice failed with exit status {status}")
    if done != samples:
        raise SampleError(None, f"ngspice finished {done} of {samples} samples")

    results = [sample_figures(segment, index + 1) for index, segment in enumerate(segments[:samples])]
    names = list(results[0])
    if not names:
        raise SampleError(1, "ngspice printed no figure (name = number)")
    for index, figures in enumerate(results[1:], start=2):
        missing = [name for name in names if name not in figures]
        if missing:
            raise SampleError(index, f"no figure {missing[0]}, which sample 1 printed")
        extra = [name for name in figures if name not in names]
        if extra:
            raise SampleError(index, f"figure {extra[0]}, which sample 1 did not print")
    if segments[samples] and any(FIGURE.match(line) for line in segments[samples]):
        raise SampleError(None, "ngspice printed figures after the last sample")
    return results


def summarize(results):
    summary = {}
    for name in results[0]:
        values = [value for figures in results for value in values_of(figures[name])]
        summary[name] = {
            "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else None,
            "min": min(values),
            "max": max(values),
        }
    return summary


def run_corner(plan, corner, text, timeout, variables, program):
    count = f"corner {plan.corners.index(corner) + 1} of {len(plan.corners)}"
    started = time.monotonic()
    last = {"line": started, "sample": 0}

    def sample_done(sample):
        now = time.monotonic()
        if sample is None and now - last["line"] >= HEARTBEAT_S:
            done = f", {last['sample']} of {plan.samples} samples done" if plan.mismatch else ""
            say(f"{corner.name} ({count}): running for {duration(now - started)}{done}")
        elif sample is not None and plan.mismatch and sample <= plan.samples:
            last["sample"] = sample
            say(f"{corner.name}: sample {sample} of {plan.samples} done after {duration(now - started)}")
        else:
            return
        last["line"] = now

    say(f"{corner.name} ({count}): started" + (f", {plan.samples} samples" if plan.mismatch else ""))
    try:
        results = run_samples(plan, corner, text, timeout, variables, program, sample_done)
    except LuabiasError:
        say(f"{corner.name} ({count}): failed after {duration(time.monotonic() - started)}")
        raise
    say(f"{corner.name} ({count}): done in {duration(time.monotonic() - started)}")
    return results


def run_samples(plan, corner, text, timeout, variables, program, progress):
    where = f"corner {corner.name}"
    try:
        status, log, console = run_ngspice(
            text, plan.folder(corner), plan.seed, timeout, variables, program, progress
        )
        return read_samples(status, log, console, plan.samples, plan.bench.title)
    except SampleError as error:
        if error.sample is not None and plan.mismatch:
            where += f", sample {error.sample} of {plan.samples}"
        raise LuabiasError(f"{where}: {error} (see {plan.folder(corner) / LOG})") from None
    except LuabiasError as error:
        raise LuabiasError(f"{where}: {error}") from None
    except OSError as problem:
        raise LuabiasError(f"{where}: cannot write {problem.filename}: {problem.strerror}") from None


def shown(figure):
    if not isinstance(figure, list):
        return f"{figure:.6g}"
    return f"{min(figure):.6g} to {max(figure):.6g} ({len(figure)} values)"


def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def figure_facts(plan, names):
    """Unit and limits rows of each figure, and the rows that name a figure the bench did not print."""
    facts = {}
    for name in names:
        unit, source = figure_unit(name, plan.rows)
        facts[name] = {
            "unit": unit,
            "unit_from": source,
            "limits": [row for row in plan.rows if row.figure == name],
        }
    unprinted = [row for row in plan.rows if row.figure not in facts]
    return facts, unprinted


def corner_table(plan):
    with_params = any(plan.params[corner.name] for corner in plan.corners)
    rows = [["corner", "process", "vdd", "temp", "cap", "res"] + (["params"] if with_params else [])]
    for corner in plan.corners:
        row = [corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", corner.cap, corner.res]
        if with_params:
            row.append(" ".join(f"{key}={value}" for key, value in plan.params[corner.name].items()))
        rows.append(row)
    return columns(rows)


def table(plan, results):
    names = list(results[plan.corners[0].name][0])
    facts, unprinted = figure_facts(plan, names)
    with_limits = any(fact["limits"] for fact in facts.values())

    def unit(name):
        return facts[name]["unit"] or UNKNOWN_UNIT

    def limit(name):
        return "; ".join(row.limit() for row in facts[name]["limits"])

    if plan.mismatch:
        rows = [["figure", "unit", "corner", "mean", "sigma", "min", "max"] + (["limit"] if with_limits else [])]
        for name in names:
            for index, corner in enumerate(plan.corners):
                stats = summarize(results[corner.name])[name]
                sigma = "-" if stats["sigma"] is None else f"{stats['sigma']:.6g}"
                row = [name, unit(name), corner.name, f"{stats['mean']:.6g}", sigma]
                row += [f"{stats['min']:.6g}", f"{stats['max']:.6g}"]
                rows.append(row + ([limit(name) if index == 0 else ""] if with_limits else []))
        samples = f"{plan.samples} mismatch samples a corner, seed {plan.seed}"
    else:
        rows = [["figure", "unit"] + [corner.name for corner in plan.corners] + (["limit"] if with_limits else [])]
        for name in names:
            row = [name, unit(name)] + [shown(results[corner.name][0][name]) for corner in plan.corners]
            rows.append(row + ([limit(name)] if with_limits else []))
        samples = "nominal, without mismatch"

    title = plan.bench.title.strip().lstrip("*").strip()
    cell = plan.bench.cell or f"none, for the bench has no {DUT} instance"
    lines = [
        f"bench    {plan.bench.name} ({plan.bench.path})",
        f"title    {title}",
        f"cell     {cell}",
        f"limits   {plan.limits}",
        f"samples  {samples}",
        "",
        *corner_table(plan),
        "",
        *columns(rows),
    ]
    if not plan.rows:
        lines.append(f"no row of {plan.limits} names a figure of bench {plan.bench.name}")
    for row in unprinted:
        lines.append(f"row {row.name} names {row.bench}.{row.figure}, which the bench did not print")
    return "\n".join(lines + ["", VERDICT])


def write_results(plan, results):
    path = plan.folder() / "results.json"
    facts, unprinted = figure_facts(plan, list(results[plan.corners[0].name][0]))
    report = {
        "bench": plan.bench.name,
        "deck": str(plan.bench.path),
        "title": plan.bench.title,
        "cell": plan.bench.cell,
        "command": plan.command,
        "seed": plan.seed,
        "mc": plan.mc,
        "limits": str(plan.limits),
        "verdict": VERDICT,
        "condition_units": {"vdd": "V", "temp": "C"},
        "figures": {
            name: {
                "unit": fact["unit"],
                "unit_from": fact["unit_from"],
                "limits": [row.entry() for row in fact["limits"]],
            }
            for name, fact in facts.items()
        },
        "rows_not_printed": [row.name for row in unprinted],
        "corners": {
            corner.name: {
                "process": corner.process,
                "vdd": corner.vdd,
                "temp": corner.temp,
                "cap": corner.cap,
                "res": corner.res,
                "params": plan.params[corner.name],
                "folder": str(plan.folder(corner)),
                "samples": results[corner.name],
                "summary": summarize(results[corner.name]),
            }
            for corner in plan.corners
        },
    }
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(report, indent=2) + "\n")
    os.replace(partial, path)
    return path


def execute(plan, timeout=None, base_environment=None, jobs=None):
    """Run the corners, at most jobs at once, and write results.json when all of them succeeded."""
    count = min(workers(jobs), len(plan.corners))
    variables = ngspice.environment(base=base_environment)
    program = ngspice.executable(variables)
    decks = {corner.name: compose(plan, corner) for corner in plan.corners}
    if timeout is None:
        timeout = SAMPLE_TIMEOUT_S * plan.samples

    # old results go first, so that a failed run never leaves them looking current
    folder = plan.folder()
    try:
        (folder / "results.json").unlink(missing_ok=True)
        for corner in plan.corners:
            if plan.folder(corner).exists():
                shutil.rmtree(plan.folder(corner))
    except OSError as problem:
        raise LuabiasError(f"cannot clear {problem.filename}: {problem.strerror}") from None

    each = f", {plan.samples} samples each" if plan.mismatch else ""
    corners = f"{len(plan.corners)} corner" + ("s" if len(plan.corners) > 1 else "")
    say(f"bench {plan.bench.name}: {corners}{each}, at most {count} at once")
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = {
            corner.name: pool.submit(run_corner, plan, corner, decks[corner.name], timeout, variables, program)
            for corner in plan.corners
        }
        results, problems = {}, []
        for name, job in runs.items():
            try:
                results[name] = job.result()
            except LuabiasError as error:
                problems.append(str(error))
    if results:
        reference, expected = next(iter(results.items()))
        for name, samples in results.items():
            if set(samples[0]) != set(expected[0]):
                problems.append(f"corner {name} printed {', '.join(samples[0])}, unlike corner {reference}")
    if problems:
        raise LuabiasError("; ".join(problems) + f"; no results written to {folder / 'results.json'}")
    try:
        return results, write_results(plan, results)
    except OSError as problem:
        raise LuabiasError(f"cannot write {problem.filename}: {problem.strerror}") from None


def simulate(bench, timeout=None, base_environment=None, jobs=None, **options):
    started = time.monotonic()
    workers(jobs)
    checked = plan(bench, **options)
    results, path = execute(checked, timeout, base_environment, jobs)
    print(table(checked, results))
    print(f"wrote {path} ({time.monotonic() - started:.1f} s)")
    return results
