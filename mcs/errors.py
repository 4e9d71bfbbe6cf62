"""Errors that name the input file and line at fault."""


class InputError(Exception):
    """Bad user input: a malformed or inconsistent source file."""

    def __init__(self, path, line, msg):
        self.path, self.line = str(path), line
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {msg}")


class ToolError(Exception):
    """An external tool failed or its result could not be read."""
