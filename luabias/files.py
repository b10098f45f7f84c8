import json
import tomllib
from pathlib import Path

from luabias.errors import LuabiasError

PARSERS = {
    "TOML": (tomllib.loads, (tomllib.TOMLDecodeError, UnicodeDecodeError)),
    "JSON": (json.loads, (json.JSONDecodeError, UnicodeDecodeError)),
}


def read_table(path, kind, missing=""):
    """Parse a TOML or JSON file, with every failure as a one-line LuabiasError."""
    parse, errors = PARSERS[kind]
    path = Path(path)
    try:
        return parse(path.read_text())
    except FileNotFoundError:
        raise LuabiasError(f"{path}: no such file{missing}") from None
    except OSError as problem:
        raise LuabiasError(f"{path}: {problem.strerror}") from None
    except errors as problem:
        raise LuabiasError(f"{path}: not valid {kind} ({problem})") from None
