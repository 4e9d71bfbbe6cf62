"""Errors that name the input file and line at fault."""


class InputError(Exception):
    """Bad user input: a malformed or inconsistent source file."""

    def __init__(self, path, line, msg):
        self.path, self.line = str(path), line
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {msg}")


class ToolError(Exception):
    """An external tool failed or its result could not be read."""


class HangError(Exception):
    """An external tool ran past its hang guard, a limit far above any
    normal run of it.  Not a ToolError: a hang is never read as a result
    (a failing simulation, a refused layout); it fails the command."""


# Hang guards, seconds.  Results are limited by counts (bisection rounds,
# ngspice's own step and iteration limits); these only stop a tool that
# hangs, hundreds of times its normal run on this kind of machine.
HANG_S = {"ngspice": 3600, "magic": 600, "klayout": 3600}
