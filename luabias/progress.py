import os
import re
import sys
import threading

from luabias.errors import LuabiasError

WHOLE = re.compile(r"[+-]?[0-9]+")

LOCK = threading.Lock()


def say(text):
    """One progress line on standard error, whole even when several threads report at once."""
    with LOCK:
        print(text, file=sys.stderr, flush=True)


def duration(seconds):
    if seconds < 60:
        return f"{seconds:.1f} s"
    whole_seconds = round(seconds)
    if whole_seconds < 3600:
        return f"{whole_seconds // 60} min {whole_seconds % 60} s"
    minutes = round(seconds / 60)
    return f"{minutes // 60} h {minutes % 60} min"


def whole(text):
    """A command-line value as an int when it is a whole number, else as given for its check to refuse."""
    if isinstance(text, str) and WHOLE.fullmatch(text.strip()):
        return int(text)
    return text


def workers(jobs):
    """The most ngspice runs at once: jobs, or every core when it is None."""
    if jobs is None:
        return os.cpu_count() or 1
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise LuabiasError(f"--jobs must be a whole number of at least 1, not {jobs}")
    return jobs
