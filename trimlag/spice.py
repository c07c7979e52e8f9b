"""Run ngspice on the IHP SG13G2 kit: corners, netlist preparation, batch runs."""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import jobs, kit
from .errors import FlowError, fail

MODEL_LIB = "cornerMOSlv.lib"
# Bounds on one ngspice process, not measurements: a single deck (a DC test, a bench arc,
# a datasheet sweep, the block's path) takes seconds to a few minutes; a corner's
# characterisation session of every cell about 8 minutes on one core.
TIMEOUT = 3600
SESSION_TIMEOUT = 4 * 3600


@dataclass(frozen=True)
class Corner:
    name: str
    section: str      # section of cornerMOSlv.lib
    vdd: float        # V
    temp: float       # C

    @property
    def label(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{volts}V_{temp}C"

    @property
    def library(self) -> str:
        return f"tl_{self.label}"


# The one place the corners are defined.
CORNERS = {c.name: c for c in (
    Corner("typ", "mos_tt", 1.20, 27.0),
    Corner("slow", "mos_ss", 1.08, 125.0),
    Corner("fast", "mos_ff", 1.32, -40.0),
    Corner("hot", "mos_ss", 1.08, 150.0),
)}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise FlowError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None


def header(c: Corner) -> str:
    """Deck lines selecting the models and the temperature for a corner."""
    return (f".lib {MODEL_LIB} {c.section}\n"
            f".temp {c.temp:g}\n"
            f".options temp={c.temp:g} tnom=27\n")


def kit_subckts() -> set:
    """Names of the kit device models that are subcircuits (need an X instance)."""
    names = set()
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    libs = sorted(models.glob("*.lib"))
    if not libs:
        raise FlowError(f"nokit: no ngspice model library (*.lib) in {models}")
    for lib in libs:
        try:
            text = lib.read_text(errors="replace")
        except OSError as exc:
            raise FlowError(f"kit model library {lib} unreadable: {exc.strerror}") from None
        for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M):
            names.add(m.group(1).lower())
    if not names:
        raise FlowError(f"the kit's model libraries in {models} define no subckt")
    return names


ELEMENTS = "MXCRDLQVIEGBFHJKSTUWYZOP"   # SPICE element letters


def read_subckt(path, cell: str) -> tuple[list, str]:
    """Ports and the ngspice-ready text of subckt `cell` in a CDL or SPICE file.

    CDL device lines 'M...' naming a kit model subckt become 'XM...'; a lone '/'
    (CDL instance separator) is dropped; '*.PININFO' stays a comment. A file missing,
    cut short (no .ENDS), with the subckt twice or without ports, or with a line inside
    it that is no SPICE element (or a MOS line short of d g s b and a model) is one
    FlowError line naming the file."""
    path = Path(path)
    try:
        raw = path.read_text()
    except OSError as exc:
        raise FlowError(f"netlist unreadable: {path}: {exc.strerror}") from None
    # join continuation lines; drop inline '$' comments
    lines = []
    for line in raw.splitlines():
        line = re.sub(r"\s\$.*$", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = sum(1 for line in lines if line.split()[:1] and line.split()[0].lower() == ".subckt"
                and line.split()[1:2] == [cell])
    if heads > 1:
        raise FlowError(f"netlist {path} defines .SUBCKT {cell} {heads} times")
    out, ports, inside, found = [], None, False, False
    subckts = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            ports = [w for w in words[2:] if "=" not in w]
            out.append(line)
            continue
        if not inside:
            continue
        if key == ".ends":
            out.append(line)
            inside = False
            break
        if key.startswith("*"):
            out.append(line)
            continue
        if key == ".subckt":
            raise FlowError(f"netlist {path}: .SUBCKT {words[1:2]} inside .SUBCKT {cell} (no .ENDS)")
        if key[0].upper() not in ELEMENTS or len(words) < 3:
            raise FlowError(f"netlist {path}: .SUBCKT {cell}: cannot read {' '.join(words[:6])!r}")
        if key.startswith("m"):
            if subckts is None:
                subckts = kit_subckts()
            model = next((w for w in words[5:] if "=" not in w), "")
            if len([w for w in words[1:5] if "=" not in w]) != 4 or not model:
                raise FlowError(f"netlist {path}: .SUBCKT {cell}: MOS {words[0]} is not 'd g s b model'")
            if model.lower() in subckts:
                line = "X" + line.lstrip()
        if key.startswith("x"):
            line = " ".join(w for w in words if w != "/")
        out.append(line)
    if not found:
        raise FlowError(f"netlist {path} has no .SUBCKT {cell}")
    if inside:
        raise FlowError(f"netlist {path}: .SUBCKT {cell} has no .ENDS")
    if not ports:
        raise FlowError(f"netlist {path}: .SUBCKT {cell} has no ports")
    return ports, "\n".join(out) + "\n"


def pininfo(path, cell: str) -> dict:
    """Pin directions from a CDL '*.PININFO A:I Y:O VDD:B' comment (empty if none). A file
    missing, without .SUBCKT cell, or with an entry that is not NAME:I, :O or :B is one
    FlowError line naming the file."""
    kinds = {"I": "input", "O": "output", "B": "inout"}
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise FlowError(f"netlist unreadable: {path}: {exc.strerror}") from None
    if not re.search(rf"^\.SUBCKT\s+{re.escape(cell)}(\s|$)", text, re.I | re.M):
        raise FlowError(f"netlist {path} has no .SUBCKT {cell}")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*\n(?:\+.*\n)*((?:\*\.PININFO.*(?:\n|$))+)",
                  text, re.I | re.M)
    pins = {}
    if m:
        for word in re.sub(r"\*\.PININFO", " ", m.group(1), flags=re.I).split():
            name, colon, kind = word.partition(":")
            if not name or not colon or kind.upper() not in kinds:
                raise FlowError(f"netlist {path}: .SUBCKT {cell}: cannot read PININFO entry {word!r}")
            if name in pins:
                raise FlowError(f"netlist {path}: .SUBCKT {cell}: PININFO names {name} twice")
            pins[name] = kinds[kind.upper()]
    return pins


def run(deck: str, run_dir, name: str = "deck", timeout=TIMEOUT, long: bool = False) -> Path:
    """Write `deck` to run_dir/name.sp and run 'ngspice -b' there; return the log path.
    long: a long run, which takes the next free tool slot first (trimlag/jobs.py). A run
    past `timeout` s, with a non-zero exit, an error line, or whose log shows no circuit
    read is one FlowError line."""
    ngspice = kit.tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        init = spiceinit.read_text()
    except OSError as exc:
        raise FlowError(f"nokit: kit ngspice settings unreadable: {spiceinit}: {exc.strerror}") from None
    (run_dir / ".spiceinit").write_text(init + "\n* trim-lag: one thread\nset num_threads=1\n")
    (run_dir / f"{name}.sp").write_text(deck)
    log = run_dir / f"{name}.log"
    env = kit.env({"OMP_NUM_THREADS": "1"})
    env["PDK"] = kit.KIT  # the machine default (sky130A) must not leak in
    try:
        # stdout line-buffered, so that an error (stderr) stands in the log where it happened
        proc = jobs.run([kit.tool("stdbuf"), "-oL", ngspice, "-b", f"{name}.sp"], long=long,
                        cwd=run_dir, env=env, stdout=subprocess.PIPE,
                        stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"ngspice timed out after {timeout} s: {run_dir / name}.sp") from None
    text = proc.stdout or ""
    log.write_text(text)
    error = first_error(text)
    if proc.returncode != 0 or error:
        raise FlowError(f"ngspice failed on {run_dir / name}.sp: "
                        f"{error or 'exit code ' + str(proc.returncode)} (log {log})")
    if not re.search(r"^Circuit: ", text, re.M):
        raise FlowError(f"ngspice read no circuit from {run_dir / name}.sp (log {log})")
    return log


def session(decks: list, run_dir, name: str = "session", timeout=SESSION_TIMEOUT) -> Path:
    """One ngspice process that runs several decks in turn: decks is [(folder, file name,
    deck text)]; each deck is written to its folder, and the session deck changes to that
    folder, loads and runs it (`source`; its .control section writes its results there)
    and removes its circuit before the next. A failure names the deck it happened in. A
    session is a long run: it takes the next free tool slot before shorter runs waiting."""
    run_dir = Path(run_dir).resolve()
    if not decks:
        raise FlowError(f"ngspice session {run_dir / name}: no deck to run")
    lines = [f"* trim-lag: {len(decks)} decks in one ngspice session", ".control"]
    for folder, file, text in decks:
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / file).write_text(text)
        if any(c.isspace() for c in str(folder / file)):
            raise FlowError(f"ngspice session: a path with a space: {folder / file}")
        lines += [f"echo TL-DECK {folder / file}", f"cd {folder}", f"source {file}", "remcirc"]
    lines += [f"cd {run_dir}", "echo TL-SESSION-END", ".endc", ".end", ""]
    try:
        log = run("\n".join(lines), run_dir, name, timeout, long=True)
    except FlowError as exc:
        path = run_dir / f"{name}.log"
        text = path.read_text() if path.is_file() else ""
        error = first_error(text)
        before = text[:text.find(error)] if error and error in text else text
        deck = re.findall(r"^TL-DECK (\S+)", before, re.M)
        raise FlowError(f"{exc} (in {deck[-1]})" if deck else str(exc)) from None
    text = log.read_text()
    if not re.search(r"^TL-SESSION-END$", text, re.M):
        raise FlowError(f"ngspice stopped before the end of the session: {log}")
    ran = re.findall(r"^TL-DECK (\S+)$", text, re.M)
    want = [str(Path(folder).resolve() / file) for folder, file, _ in decks]
    if ran != want:
        missed = next((w for w in want if w not in ran), "?")
        raise FlowError(f"ngspice session ran {len(ran)} of {len(want)} decks (not {missed}): {log}")
    return log


ERROR_PATTERNS = (r".*could not find a valid modelname.*", r".*Unable to find definition.*",
                  r".*unknown subckt.*", r".*Timestep too small.*", r".*doAnalyses: .*",
                  r"^\s*Fatal\b.*", r"^\s*Error\b(?!: measure).*",
                  r".*Simulation interrupted due to error.*", r".*no simulations run.*")


def first_error(log: str) -> str:
    """The most telling error line of an ngspice log ('' if none)."""
    lines = log.splitlines()
    for pat in ERROR_PATTERNS:
        for n, line in enumerate(lines):
            if re.match(pat, line, re.I):
                text = line.strip()
                if text.endswith(":") and n + 1 < len(lines):
                    text += " " + lines[n + 1].strip()
                return text
    return ""


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.spice",
                                 description="Run one ngspice deck in batch mode for SG13G2.")
    ap.add_argument("deck", nargs="?", help="deck file (.sp)")
    ap.add_argument("--dir", help="run folder (default: build/spice/<deck name>)")
    ap.add_argument("--corners", action="store_true", help="list the corners and exit")
    args = ap.parse_args(argv)
    if args.corners:
        for c in CORNERS.values():
            print(f"{c.name}\t{c.section}\t{c.vdd:.2f} V\t{c.temp:g} C\t{c.library}")
        return 0
    if not args.deck:
        fail("no deck given")
    try:
        deck = Path(args.deck)
        if not deck.is_file():
            raise FlowError(f"deck not found: {deck}")
        from . import BUILD
        run_dir = Path(args.dir) if args.dir else BUILD / "spice" / deck.stem
        log = run(deck.read_text(), run_dir, deck.stem)
    except FlowError as exc:
        fail(str(exc))
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
