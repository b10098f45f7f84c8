import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from luabias import kit as kits
from luabias.errors import LuabiasError

TIMEOUT_S = 300

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice reports many faults as warnings and still exits with 0, so these count as errors too
TROUBLE = re.compile(
    r"\berror\b|\bfatal\b|\bwarning\b|not a valid|ignored|not available|not found|"
    r"unknown|singular|too small|aborted|cannot|could not|no such",
    re.I,
)


def environment(kit=kits.KIT, base=None):
    variables = dict(os.environ if base is None else base)
    variables["PDK"] = kit
    variables["OMP_NUM_THREADS"] = "1"
    return variables


def executable(variables):
    found = shutil.which("ngspice", path=variables.get("PATH", ""))
    if not found:
        raise LuabiasError("ngspice is not on PATH")
    return found


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def parse(text, names, deck):
    found = figures(text)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise LuabiasError(f"{deck}: ngspice printed no figure {name}")
        raw = found[name.lower()]
        try:
            value = float(raw)
        except ValueError:
            raise LuabiasError(f"{deck}: figure {name} = {raw} is not a number") from None
        if not math.isfinite(value):
            raise LuabiasError(f"{deck}: figure {name} = {raw} is not finite")
        values[name] = value
    return values


def run(text, folder, names, deck="deck.sp", kit=kits.KIT, timeout=TIMEOUT_S, base_environment=None):
    """Run one deck in its own folder and return the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    variables = environment(kit, base_environment)
    program = executable(variables)
    kits.place_spiceinit(folder, kit, extra=["set num_threads=1"])
    (folder / deck).write_text(text)

    try:
        result = subprocess.run(
            [program, "-b", deck],
            cwd=folder,
            env=variables,
            capture_output=True,
            text=True,
            timeout=timeout,
            stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise LuabiasError(f"{deck}: ngspice did not finish within {timeout} s") from None
    except OSError as problem:
        raise LuabiasError(f"{deck}: cannot start ngspice ({problem.strerror})") from None

    output = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(output)
    if result.returncode:
        lines = trouble(output)
        reason = lines[0] if lines else f"exit status {result.returncode}"
        raise LuabiasError(f"{deck}: ngspice failed: {reason}")
    lines = trouble(output)
    if lines:
        raise LuabiasError(f"{deck}: ngspice reported: {lines[0]}")
    return parse(result.stdout, names, deck)
