"""Deliberate test fault (SPEC.md section 6, F1): a copy of a programmable delay's layout
source with the wiring of two select pins exchanged, the pin labels where they were.

The cell's .rb decides its select wiring in one line, `SELECT_LINE = { bit => pin, ... }`;
the copy exchanges the pins of two bits there and nothing else, so the copy draws pin `a`'s
landing wired to bit `b`'s switches and pin `b`'s to bit `a`'s. The copy sits in a folder of
its own with its CDL and .toml; its `require_relative`s of the shared Ruby are made absolute,
since the copy no longer sits under cells/."""
import dataclasses
import re
import shutil
from pathlib import Path

from trimlag import ROOT, cells
from trimlag.errors import FlowError

LINE = re.compile(r'^SELECT_LINE = \{(?P<body>[^}]*)\}', re.M)
PAIR = re.compile(r'"(\w+)"\s*=>\s*"(\w+)"')
REQUIRE = re.compile(r'^require_relative "\.\./\.\./ruby/(?P<lib>\w+)"$', re.M)


def select_line(text: str, where) -> dict:
    """{bit: pin} of the one SELECT_LINE of a layout source."""
    found = list(LINE.finditer(text))
    if len(found) != 1:
        raise FlowError(f"{where}: not one SELECT_LINE line")
    return dict(PAIR.findall(found[0].group("body")))


def make(cell: cells.Cell, folder: Path, a: str = "S0", b: str = "S1") -> cells.Cell:
    """The damaged copy of `cell` in `folder`: its .rb with bits a and b's pins exchanged in
    SELECT_LINE (every other line as it was), its CDL and .toml copied unchanged."""
    text = cell.rb.read_text()
    line = select_line(text, cell.rb)
    if line.get(a) != a or line.get(b) != b:
        raise FlowError(f"{cell.rb}: SELECT_LINE {line} does not wire {a} and {b} to themselves")
    swapped = {**line, a: line[b], b: line[a]}
    body = ", ".join(f'"{k}" => "{v}"' for k, v in swapped.items())
    damaged = LINE.sub(f"SELECT_LINE = {{ {body} }}", text, count=1)
    if not REQUIRE.search(damaged):
        raise FlowError(f'{cell.rb}: no `require_relative "../../ruby/..."` line')
    damaged = REQUIRE.sub(lambda m: f'require "{ROOT / "ruby" / m.group("lib")}"', damaged)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = (f"# deliberate test fault: {cell.name} with the select pins {a} and {b} wired to "
              f"each other's bits (tests/select_swap.py)\n")
    (folder / cell.rb.name).write_text(header + damaged)
    for path in (cell.cdl, cell.folder / f"{cell.name}.toml"):
        shutil.copy(path, folder / path.name)
    return dataclasses.replace(cell, folder=folder)
