"""A deliberate test fault module: each function writes a damaged copy of a cell's CDL (its
schematic) into a folder of its own and returns a Cell whose folder is that copy; the
cell's own files are never touched. The session step "lvs_damage" (tests/conftest.py) runs
every copy through the kit LVS as sign-off does (signoff.row_cdl, lvs.run on the cell's
between-taps GDS) and tests/test_lvs_damage.py checks the verdicts.

The W and L cases move one device just inside and just past KLayout's compare tolerance
for MOS W and L: KLayout's default, a relative 1e-6 of the two values' mean (the kit's
deck sets no tolerance of its own). The device is the first MOS line of the cell's
.SUBCKT. Before comparing, the kit deck's simplify step combines parallel MOS devices
(same model, gate, bulk and source/drain pair, L within 1e-6 um) into one whose W is the
sum, on both sides: the layout's fingers of an ng>1 device become one device, and so would
parallel devices of the CDL. So the moves are relative to what the comparer compares: W
moves the first device's w by 0.98 or 1.02 x 1e-6 of the W summed over its parallel group
(w x m of each, as the kit's CDL reader reads W); L moves the L of every device of that
group (they share one) by 0.98 or 1.02 x 1e-6 of it."""
import dataclasses
import re
from pathlib import Path

from trimlag import cells

TOLERANCE = 1e-6                     # KLayout's default relative tolerance on W and L
INSIDE, PAST = 0.98, 1.02            # fractions of the tolerance
SIDES = ("up", "down")
CASES = tuple(f"{p}_{w}_{side}" for p in ("w", "l") for w in ("inside", "past") for side in SIDES) \
    + ("ports_swapped",)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix (0.13u -> 1.3e-07)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE[(m.group(2) or "").lower()]


@dataclasses.dataclass
class Mos:
    line: int          # index of its line in the CDL text
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict       # lower-case key -> text as written

    def um(self, key: str) -> float:
        return spice_value(self.params[key]) * 1e6

    @property
    def m(self) -> float:
        return spice_value(self.params.get("m", "1"))


def _body(text: str, name: str) -> range:
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines)
                  if re.match(rf"\.SUBCKT\s+{re.escape(name)}\s", l, re.I)), None)
    if start is None:
        raise ValueError(f"no .SUBCKT {name}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ENDS\b", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"no .ENDS for {name}")
    if any(lines[i].startswith("+") for i in range(start, end)):
        raise ValueError(f"{name}: continuation lines are not handled")
    return range(start + 1, end)


def mos_devices(text: str, name: str) -> list:
    """The MOS lines of .SUBCKT name, in order."""
    lines, out = text.splitlines(), []
    for i in _body(text, name):
        words = lines[i].split()
        if not words or words[0][0] not in "Mm":
            continue
        nets, rest = words[1:5], words[5:]
        params = dict(w.lower().split("=", 1) for w in rest[1:] if "=" in w)
        if len(nets) < 4 or not rest or not {"w", "l"} <= set(params):
            raise ValueError(f"{name}: MOS line {i + 1} is not 'M d g s b model w= l= ...'")
        out.append(Mos(i, words[0], *nets, rest[0], params))
    if not out:
        raise ValueError(f"{name}: no MOS line")
    return out


def parallel_group(devices: list, dev: Mos) -> list:
    """dev and the devices the kit's simplify step combines with it (KLayout's MOS4
    combination: same gate and bulk, same source/drain pair, L within 1e-6 um), same model."""
    def nets(d):
        return d.g.lower(), d.b.lower(), frozenset((d.d.lower(), d.s.lower()))
    return [d for d in devices if d.model.lower() == dev.model.lower() and nets(d) == nets(dev)
            and abs(d.um("l") - dev.um("l")) < 1e-6]


def compared_w(group: list) -> float:
    """The W (um) the comparer sees for a parallel group: the sum of w x m."""
    return sum(d.um("w") * d.m for d in group)


def _set_param(line: str, key: str, um: float) -> str:
    new, n = re.subn(rf"(?<=\s){key}=\S+", f"{key}={um:.12g}u", line, flags=re.I)
    if n != 1:
        raise ValueError(f"{key}= not once in {line!r}")
    return new


def _copy(cell: cells.Cell, text: str, folder: Path) -> cells.Cell:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / cell.cdl.name).write_text(text)
    ports, dirs = cells.read_cdl_header(folder / cell.cdl.name, cell.name)
    return dataclasses.replace(cell, folder=folder, cdl_ports=ports, directions=dirs)


def move_w(cell: cells.Cell, fraction: float, folder: Path) -> tuple:
    """The first MOS device's w moved so that the W the comparer sees (its parallel
    group's) grows by `fraction` x the tolerance (shrinks for a negative fraction):
    (damaged Cell, device name)."""
    text = cell.cdl.read_text()
    devices = mos_devices(text, cell.name)
    dev = devices[0]
    delta = compared_w(parallel_group(devices, dev)) * fraction * TOLERANCE
    lines = text.splitlines(keepends=True)
    lines[dev.line] = _set_param(lines[dev.line], "w", dev.um("w") + delta / dev.m)
    return _copy(cell, "".join(lines), folder), dev.name


def move_l(cell: cells.Cell, fraction: float, folder: Path) -> tuple:
    """The first MOS device's L (and that of every device of its parallel group, which
    share one L) moved by `fraction` x the tolerance, up or (negative) down: (damaged
    Cell, device name)."""
    text = cell.cdl.read_text()
    devices = mos_devices(text, cell.name)
    dev = devices[0]
    lines = text.splitlines(keepends=True)
    for d in parallel_group(devices, dev):
        lines[d.line] = _set_param(lines[d.line], "l", d.um("l") * (1 + fraction * TOLERANCE))
    return _copy(cell, "".join(lines), folder), dev.name


def swap_pair(cell: cells.Cell) -> tuple:
    """The two ports the header fault exchanges: the first input and the output, the pair
    most likely written in the wrong order; a tie cell (no input) its output and the rail
    it ties to (VDD for a tie-high, VSS for a tie-low), the two ends of its output device."""
    out = cell.meta["output"]
    if cell.inputs:
        return cell.inputs[0], out
    if cell.tie_level is None:
        raise ValueError(f"{cell.name}: no input and not a tie cell")
    return out, ("VDD" if cell.tie_level == 1 else "VSS")


def swap_ports(cell: cells.Cell, a: str, b: str, folder: Path) -> cells.Cell:
    """Ports a and b exchanged in the .SUBCKT line of the cell's CDL, the body untouched."""
    text = cell.cdl.read_text()
    lines = text.splitlines(keepends=True)
    i = _body(text, cell.name).start - 1
    words = lines[i].split()
    ports = words[2:]
    if ports.count(a) != 1 or ports.count(b) != 1:
        raise ValueError(f"{cell.name}: {a} and {b} are not each once in {lines[i].strip()!r}")
    i_a, i_b = ports.index(a), ports.index(b)
    ports[i_a], ports[i_b] = b, a
    lines[i] = " ".join(words[:2] + ports) + "\n"
    return _copy(cell, "".join(lines), folder)


def drop_pininfo(cell: cells.Cell, port: str, folder: Path) -> cells.Cell:
    """The *.PININFO entry of `port` removed from the cell's CDL."""
    text = cell.cdl.read_text()
    new, n = re.subn(rf"(^\*\.PININFO\b.*?)\s+{re.escape(port)}:\w+", r"\1", text, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"{cell.name}: no single *.PININFO entry for {port}")
    return _copy(cell, new, folder)


def make(cell: cells.Cell, case: str, folder: Path) -> tuple:
    """(damaged Cell, what was done) of one case of CASES; 'match' says what LVS must say."""
    if case == "ports_swapped":
        pair = swap_pair(cell)
        return swap_ports(cell, *pair, folder), {"ports": pair, "match": False}
    what, where, side = case.split("_")
    fraction = {"inside": INSIDE, "past": PAST}[where] * {"up": 1, "down": -1}[side]
    bad, device = (move_w if what == "w" else move_l)(cell, fraction, folder)
    return bad, {"device": device, "param": what.upper(), "match": where == "inside"}
