"""The cell registry: one folder per cell under cells/, with <name>.cdl, <name>.rb, <name>.toml.

A cell's port order is the 'pins' list of its .toml, not its CDL header: every instance line
the project writes (the rows, the abutment array, the blocks, the benches) takes it from
there, so that two ports exchanged in the CDL's .SUBCKT line reach LVS as a wrong connection
instead of being copied into the instance that uses them. Whether the header agrees with
the list is a check of its own (header_problems)."""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CELLS
from .errors import FlowError

CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER",
           "tiehigh": "CORE TIEHIGH", "tielow": "CORE TIELOW"}
LOGIC = ("core", "tiehigh", "tielow")   # signed off with LVS, extraction, characterisation
TIE_LEVEL = {"tiehigh": 1, "tielow": 0}
POWER = ("VDD", "VSS")
DELAY_PREFIX = "tl_dly"                # the delay gates' names start with it


@dataclass(frozen=True)
class Cell:
    name: str
    folder: Path
    meta: dict
    ports: tuple          # port order, from the .toml's 'pins'
    directions: dict      # port -> I / O / B, from *.PININFO
    cdl_ports: tuple = () # the CDL's .SUBCKT port order, for header_problems alone

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def rb(self) -> Path:
        return self.folder / f"{self.name}.rb"

    @property
    def lef_class(self) -> str:
        return CLASSES[self.meta["class"]]

    @property
    def is_logic(self) -> bool:
        return self.meta["class"] in LOGIC

    @property
    def tie_level(self):
        """1 for a tie-high, 0 for a tie-low, None for any other cell."""
        return TIE_LEVEL.get(self.meta["class"])

    @property
    def inputs(self):
        return [p for p in self.ports if self.directions.get(p) == "I"]

    @property
    def outputs(self):
        return [p for p in self.ports if self.directions.get(p) == "O"]

    @property
    def select(self) -> tuple:
        """The binary select inputs of a programmable cell, most significant first ('select'
        in its .toml); () for any other cell."""
        return tuple(self.meta.get("select", ()))


def read_cdl_header(path: Path, name: str):
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise FlowError(f"{path}: no .SUBCKT {name}")
    ports = tuple(m.group(1).split())
    dirs = {}
    for pm in re.finditer(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I):
        for item in pm.group(1).split():
            pin, _, d = item.partition(":")
            dirs[pin] = d.upper()
    return ports, dirs


def load(name: str) -> Cell:
    folder = CELLS / name
    toml = folder / f"{name}.toml"
    if not toml.exists():
        raise FlowError(f"unknown cell {name}: no {toml.relative_to(CELLS.parent)}")
    try:
        meta = tomllib.loads(toml.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise FlowError(f"{toml}: malformed: {exc}") from None
    if meta.get("class") not in CLASSES:
        raise FlowError(f"{toml}: field 'class' must be one of {', '.join(CLASSES)}")
    level = TIE_LEVEL.get(meta["class"])
    if level is not None and meta.get("function") != str(level):
        raise FlowError(f"{toml}: a {meta['class']} cell has function \"{level}\"")
    pins = meta.get("pins")
    if not isinstance(pins, list) or not pins or not all(isinstance(p, str) and p for p in pins):
        raise FlowError(f"{toml}: field 'pins' must be the cell's port names in order")
    if len(set(pins)) != len(pins):
        raise FlowError(f"{toml}: field 'pins' names a port twice")
    cdl_ports, dirs = read_cdl_header(folder / f"{name}.cdl", name)
    select = meta.get("select", [])
    if not isinstance(select, list) or not all(isinstance(p, str) for p in select):
        raise FlowError(f"{toml}: field 'select' must be a list of input pin names")
    for pin in select:
        if dirs.get(pin) != "I":
            raise FlowError(f"{toml}: select pin {pin} is not an input of {name}")
    return Cell(name, folder, meta, tuple(pins), dirs, cdl_ports)


def header_problems(cell: Cell) -> list:
    """The CDL header check: the .SUBCKT line of the cell's CDL names the ports of its .toml
    'pins' list in the same order, and *.PININFO gives each a direction. One line each."""
    out = []
    if cell.cdl_ports != cell.ports:
        out.append(f"{cell.name}: the CDL's .SUBCKT ports {' '.join(cell.cdl_ports)} are not the "
                   f".toml pins {' '.join(cell.ports)}")
    out += [f"{cell.name}: port {p} has no *.PININFO direction in {cell.cdl.name}"
            for p in cell.ports if p not in cell.directions]
    return out


def all_cells(only: str | None = None):
    names = sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.toml").exists())
    if only:
        wanted = only.split(",")
        missing = [w for w in wanted if w not in names]
        if missing:
            raise FlowError(f"unknown cell {missing[0]}")
        names = wanted
    return [load(n) for n in names]
