class LuabiasError(Exception):
    """An error that the command line reports in one line, without a traceback."""
