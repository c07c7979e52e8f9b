"""Write one Liberty file per corner from characterisation JSON; read back; compare."""
import argparse
import math
import re
import sys
from pathlib import Path

import jinja2

from . import BUILD, LIB, spice
from .characterise import load_result
from .errors import FlowError, fail
from .files import report, require, write_atomic

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
REL_TOL = 0.01          # 1 % (SPEC.md section 7, S8)
TIME_ABS_TOL = 0.0005   # ns (0.5 ps), for delay and transition figures
ABS_FLOOR = 1e-9        # other figures: only to let 0 equal 0
SKIP = {"comment", "date", "revision"}


def num(x) -> str:
    return f"{float(x):.6g}"


def nums(xs) -> str:
    return ", ".join(num(x) for x in xs)


def lib_path(corner_name: str, out_dir=None) -> Path:
    return Path(out_dir or LIB) / f"{spice.corner(corner_name).library}.lib"


def render(results: list) -> str:
    """Liberty text for characterisation results of one corner."""
    if not results:
        raise FlowError("no characterised cells to write")
    first = results[0]
    for r in results:
        for key in ("corner", "index_1", "index_2", "thresholds"):
            if r.get(key) != first.get(key):
                raise FlowError(f"cell {r['cell']}: '{key}' differs from cell {first['cell']}"
                                " (characterise all cells with one setup)")
    names = [r["cell"] for r in results]
    if len(set(names)) != len(names):
        raise FlowError("a cell is given twice")
    corner = spice.corner(first["corner"])
    cells = []
    for r in sorted(results, key=lambda r: r["cell"]):
        cell = dict(r)
        pins = r["pins"]
        cell["power"] = next((p for p, v in pins.items() if v["direction"] == "power"), "VDD")
        cell["ground"] = next((p for p, v in pins.items() if v["direction"] == "ground"), "VSS")
        cell["select"] = r.get("select", [])
        cells.append(cell)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_DIR),
                             undefined=jinja2.StrictUndefined, trim_blocks=True,
                             lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = num
    env.filters["nums"] = nums
    th = first["thresholds"]
    return env.get_template("liberty.lib.j2").render(
        library=corner.library, opcond=corner.label, section=corner.section,
        vdd=corner.vdd, temp=corner.temp, index_1=first["index_1"], index_2=first["index_2"],
        delay_th=th["delay"], slew_low=th["slew_low"], slew_high=th["slew_high"], cells=cells)


def parse(path):
    """Parse a Liberty file with liberty-parser; FlowError with one line if it fails."""
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise FlowError(f"Liberty file unreadable: {path}: {exc.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as exc:  # the parser raises assorted types
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise FlowError(f"Liberty file {path} does not parse: {first}") from None


def write(results: list, out=None) -> Path:
    """Render, parse back, then move into place (lib/<library>.lib by default)."""
    text = render(results)
    path = Path(out) if out else lib_path(results[0]["corner"])
    tmp = path.with_name(f".{path.name}.check")
    write_atomic(tmp, text)
    try:
        library = parse(tmp)
        got = sorted(c.args[0] for c in library.get_groups("cell"))
        want = sorted(r["cell"] for r in results)
        if [str(g).strip('"') for g in got] != want:
            raise FlowError(f"Liberty read-back of {path}: cells {got} != {want}")
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


# ---------------------------------------------------------------- comparison
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def _value_text(value) -> str:
    if isinstance(value, (list, tuple)):
        return ", ".join(_value_text(v) for v in value)
    return str(value)


def flatten(group, prefix="") -> dict:
    """{path: text} for every simple and complex attribute, groups keyed by name+args
    and by their position among same-keyed siblings."""
    out = {}
    seen = {}
    for attr in group.attributes:
        if attr.name in SKIP:
            continue
        key = f"{prefix}{attr.name}"
        n = seen.get(key, 0)
        seen[key] = n + 1
        out[f"{key}#{n}" if n else key] = _value_text(attr.value)
    for sub in group.groups:
        args = ",".join(str(a).strip('"') for a in sub.args)
        key = f"{prefix}{sub.group_name}({args})"
        n = seen.get(key, 0)
        seen[key] = n + 1
        out.update(flatten(sub, f"{key}#{n}/" if n else f"{key}/"))
    return out


def _tolerance(path: str, reference: float) -> float:
    groups = re.findall(r"([A-Za-z_]+)\(", path)
    limit = REL_TOL * abs(reference)
    if groups and groups[-1] in TIME_TABLES:
        return max(limit, TIME_ABS_TOL)
    return max(limit, ABS_FLOOR)


def compare(reference, candidate) -> list:
    """Differences between two Liberty files, figure by figure.

    A figure passes when |candidate - reference| <= max(1% of reference, 0.5 ps) for
    delay/transition tables, max(1%, 1e-9) otherwise; text must match exactly."""
    a, b = flatten(parse(reference)), flatten(parse(candidate))
    diffs = []
    for key in sorted(set(a) - set(b)):
        diffs.append(f"{key}: only in {reference}")
    for key in sorted(set(b) - set(a)):
        diffs.append(f"{key}: only in {candidate}")
    for key in sorted(set(a) & set(b)):
        ta, tb = a[key], b[key]
        na, nb = NUMBER.findall(ta), NUMBER.findall(tb)
        if NUMBER.sub("#", ta) != NUMBER.sub("#", tb) or len(na) != len(nb):
            if ta != tb:
                diffs.append(f"{key}: {ta!r} != {tb!r}")
            continue
        for i, (x, y) in enumerate(zip(na, nb)):
            x, y = float(x), float(y)
            if not (abs(y - x) <= _tolerance(key, x)) or math.isnan(y):
                where = f"[{i}]" if len(na) > 1 else ""
                diffs.append(f"{key}{where}: {x:g} != {y:g}")
    return diffs


# ---------------------------------------------------------------- a corner against another
def corner_diffs(path, corner_name: str) -> list:
    """The library name, nom_voltage, nom_temperature and operating conditions of a Liberty
    file against its corner (spice.CORNERS)."""
    c = spice.corner(corner_name)
    library = parse(path)
    diffs = []
    name = str(library.args[0]).strip('"')
    if name != c.library:
        diffs.append(f"{path}: library {name}, corner {c.name} is {c.library}")
    ops = library.get_groups("operating_conditions")
    for what, group, want in (("nom_voltage", library, c.vdd), ("nom_temperature", library, c.temp),
                              ("voltage", ops[0] if ops else None, c.vdd),
                              ("temperature", ops[0] if ops else None, c.temp)):
        got = group.get(what) if group is not None else None
        if got is None or abs(float(got) - want) > 1e-9:
            diffs.append(f"{path}: {what} {got}, corner {c.name} has {want:g}")
    return diffs


# A hotter corner of the same models and VDD, 25 C apart (hot 150 C against slow 125 C):
# mobility falls as T^-1.5, so no delay may grow by more than (423/398)^1.5 = 1.096; the
# threshold voltage falls too, so short stages at 1.08 V can get faster (tl_inv_1 by up to
# 17 %), but not by a fifth.
HOTTER_BAND = (0.8, 1.1)     # 150 C against 125 C (SPEC.md section 7, S19)


def hotter_diffs(hot, cooler, band=HOTTER_BAND) -> list:
    """A Liberty at a hotter corner of the same models and VDD against the cooler one: the
    same cells, pins, arcs and tables (every attribute and group path of one is in the
    other), and every cell_rise and cell_fall figure within `band` times the cooler file's
    at the same point."""
    def paths(path):   # the operating conditions group is named after its corner
        return {re.sub(r"^operating_conditions\([^)]*\)", "operating_conditions()", k): v
                for k, v in flatten(parse(path)).items()}
    a, b = paths(cooler), paths(hot)
    diffs = [f"{k}: only in {cooler}" for k in sorted(set(a) - set(b))]
    diffs += [f"{k}: only in {hot}" for k in sorted(set(b) - set(a))]
    lo, hi = band
    for key in sorted(set(a) & set(b)):
        if not re.match(r"cell\((\w+)\)/.*/cell_(?:rise|fall)\([^)]*\)/values$", key):
            continue
        for i, (x, y) in enumerate(zip(NUMBER.findall(a[key]), NUMBER.findall(b[key]))):
            if not lo * float(x) <= float(y) <= hi * float(x):
                diffs.append(f"{key}[{i}]: {y} at {hot} is not within {lo:g}-{hi:g} x {x} at {cooler}")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.liberty",
                                 description="Liberty per corner: write, check, compare.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="write lib/<library>.lib from characterisation JSON")
    w.add_argument("--corner", required=True, help=f"one of {', '.join(spice.CORNERS)}")
    w.add_argument("json", nargs="*", help="result files (default build/char/<corner>/*.json)")
    w.add_argument("--out", help="output file (default lib/<library>.lib)")
    c = sub.add_parser("check", help="parse a Liberty file back")
    c.add_argument("lib")
    d = sub.add_parser("compare", help="compare two Liberty files figure by figure")
    d.add_argument("reference")
    d.add_argument("candidate")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "write":
            corner = spice.corner(args.corner)
            files = [Path(p) for p in args.json] or sorted((BUILD / "char" / corner.name)
                                                           .glob("*.json"))
            if not files:
                raise FlowError(f"no characterisation results in build/char/{corner.name}")
            results = [load_result(p) for p in files]
            for r, p in zip(results, files):
                if r["corner"] != corner.name:
                    raise FlowError(f"{p} is for corner {r['corner']}, not {corner.name}")
            print(write(results, args.out))
        elif args.cmd == "check":
            library = parse(args.lib)
            print(f"{args.lib}: {len(library.get_groups('cell'))} cells, parses")
        else:
            require(args.reference, args.candidate)
            return report(compare(args.reference, args.candidate), "figures", "all figures agree")
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
