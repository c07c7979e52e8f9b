"""One clear error line and a non-zero exit for bad input."""
import sys


class FlowError(Exception):
    """A failure the user must see as one line."""


def fail(message: str, code: int = 2):
    print(f"trimlag: {message}", file=sys.stderr)
    raise SystemExit(code)
