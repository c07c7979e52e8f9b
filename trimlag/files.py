"""Atomic file writes: write a temp file beside the target, then rename."""
import json
import os
import tempfile
from pathlib import Path

from .errors import FlowError


def write_atomic(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as handle:
            handle.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def read_json(path, what: str):
    """Load a JSON file; one clear FlowError line if it is missing or malformed."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as exc:
        raise FlowError(f"{what} unreadable: {path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise FlowError(f"{what} {path} is not JSON: {exc}") from None


def report(diffs: list, what: str, ok: str) -> int:
    """Print differences (exit code 1) or the all-clear line (0)."""
    import sys
    for line in diffs:
        print(line)
    if diffs:
        print(f"trimlag: {len(diffs)} {what} differ", file=sys.stderr)
        return 1
    print(ok)
    return 0


def require(*paths):
    for p in paths:
        if not Path(p).is_file():
            raise FlowError(f"file not found: {p}")
