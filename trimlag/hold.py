"""The minimum delay of the hold-fix cells and delay gates at fast, -40 C: reports/hold.md.

    python3 -m trimlag.hold [--lib lib/tl_fast_1p32V_m40C.lib] [--out reports/hold.md]

(the hold block's sections of an existing report are kept: `make` writes them, from
trimlag/holdblock.py)

A hold fix is weakest where a cell is fastest, so the figure it is sized by is the
smallest delay of the fast Liberty (mos_ff, 1.32 V, -40 C). For every hold-fix cell
(`hold_fix = true` in its .toml) and every delay gate (name starting `tl_dly`) the
report gives, from the fast Liberty: the minimum of cell_rise and cell_fall over every
table point (which table and which point), both tables at the lightest point (least
index_1, least index_2, by value) and the heaviest (greatest, greatest), the area, and
the minimum per area against GOAL; the kit's delay gates (KIT_GATES) the same from the
kit's own fast Liberty. Every cell must have one timing arc.

render() takes a further Markdown section (`block_section`, written by another module)
and appends it; parse() reads every `## name: ...` section's tables (trimlag/figures.py).
compare() holds a report to another as figures.compare does (a time within 1 % or 0.5 ps,
the larger, any other figure within 1 %, a count, text, row names and the prose outside
the tables exactly); the derived columns (DERIVED) are checked against the figures beside
them instead.

bench() re-simulates our cells on trimlag/verify.py's bench at the report's points
(the minimum's, the lightest and the heaviest) and bench_diffs() holds the report to
it: within 5 % or 2 ps, and no reported minimum above a delay the bench finds.
"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import LIB, ROOT, cells, figures, kit, liberty, spice, verify
from .cells import DELAY_PREFIX
from .errors import FlowError, fail
from .figures import DERIVED_TOL, TIME_TOL_PS, fmt, parse
from .files import write_atomic
from .jobs import pmap

REPORT = ROOT / "reports" / "hold.md"
CORNER = "fast"
LIB_FAST = LIB / f"{spice.corner(CORNER).library}.lib"
KIT_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
GOAL = 36.0                    # ps/um2: minimum delay per area at fast (SPEC.md section 8, G4, G5)
EDGES = ("cell_rise", "cell_fall")
HOLD, DELAY, KIT = "hold-fix", "delay gates", "kit gates"
GROUPS = (HOLD, DELAY, KIT)
POINTS = "points"
HEAD = ""                      # the header, before the first section, as a section name
OWN = (HEAD, POINTS) + GROUPS  # what render() writes; the rest is block_section's
DPA, RATIO = "min ps/um2", "x goal"
DERIVED = (DPA, RATIO)
COLUMNS = ("area um2", "min ps", "edge", "min tr ps", "min load fF",
           "light rise ps", "light fall ps", "heavy rise ps", "heavy fall ps", DPA, RATIO)
POINT_COLUMNS = ("Liberty", "light tr ps", "light load fF", "heavy tr ps", "heavy load fF")
TRANSITION = ("input_net_transition", "input_transition_time")
LOAD = "total_output_net_capacitance"
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf"}
@dataclass(frozen=True)
class Row:
    group: str              # HOLD, DELAY or KIT
    library: str            # the Liberty's library name
    name: str
    area: float             # um2
    minimum: float          # ps
    edge: str               # cell_rise or cell_fall: the table the minimum is in
    at: tuple               # (input transition ps, load fF) of the minimum
    light_point: tuple      # least index_1, least index_2 (ps, fF)
    heavy_point: tuple      # greatest index_1, greatest index_2
    light: dict             # {edge: ps} at light_point
    heavy: dict

    @property
    def dpa(self) -> float:
        return self.minimum / self.area

    @property
    def ratio(self) -> float:
        return self.dpa / GOAL


# ---------------------------------------------------------------- the Liberty side
def _name(x) -> str:
    return str(x).strip('"')


def _unit(value) -> str:
    return "".join(str(x) for x in value) if isinstance(value, list) else _name(value)


def _grid(table, templates: dict, where: str) -> dict:
    """{(input transition ps, load fF): ps} of a delay table, its indices its own or its
    template's, whichever variable comes first (the points as the file orders them: which
    is lightest is found by value, row_of)."""
    template = templates.get(_name(table.args[0])) if table.args else None
    axes, kinds = [], []
    for n in (1, 2):
        src = table if f"index_{n}" in table else template
        var = _name(template.get(f"variable_{n}")) if template is not None else ""
        if src is None or f"index_{n}" not in src or var not in TRANSITION + (LOAD,):
            raise FlowError(f"{where}: no index_{n} with a known variable (template "
                            f"{_name(table.args[0]) if table.args else 'none'})")
        axes.append([float(x) * 1e3 for x in src.get_array(f"index_{n}").flatten()])
        kinds.append(var == LOAD)
    if kinds[0] == kinds[1]:
        raise FlowError(f"{where}: the table needs an input transition and a load axis")
    values = table.get_array("values").tolist()
    if len(values) != len(axes[0]) or any(len(r) != len(axes[1]) for r in values):
        raise FlowError(f"{where}: values do not match the indices")
    grid = {}
    for i, a in enumerate(axes[0]):
        for j, b in enumerate(axes[1]):
            grid[(b, a) if kinds[0] else (a, b)] = values[i][j] * 1e3
    return grid


def _single(items: list, what: str):
    if len(items) != 1:
        raise FlowError(f"{what}: {len(items)}, not one")
    return items[0]


def read_tables(path, names) -> tuple:
    """(library name, {cell: {"area": um2, "tables": {edge: {(tr ps, load fF): ps}}}}) for
    the named cells of a Liberty file; a missing cell, a unit other than ns and pF, or
    anything but one timing arc with one cell_rise and one cell_fall is a FlowError."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"Liberty file not found: {path}")
    library = liberty.parse(path)
    for attr, want in UNITS.items():
        got = library.get(attr)
        if got is None or _unit(got).lower() != want:
            raise FlowError(f"{path.name}: {attr} is {got and _unit(got)}, not {want}")
    templates = {_name(t.args[0]): t for t in library.get_groups("lu_table_template")}
    found = {_name(c.args[0]): c for c in library.get_groups("cell")}
    out = {}
    for name in names:
        cell = found.get(name)
        if cell is None:
            raise FlowError(f"{name} is not a cell of {path}")
        where = f"{path.name}: {name}"
        arc = _single([t for pin in cell.get_groups("pin") for t in pin.get_groups("timing")],
                      f"{where} timing arcs")
        tables = {e: _grid(_single(arc.get_groups(e), f"{where} {e} tables"), templates,
                           f"{where} {e}") for e in EDGES}
        if cell.get("area") is None:
            raise FlowError(f"{path.name}: {name} has no area")
        out[name] = {"area": liberty.number(cell.get("area"), f"{where} area"), "tables": tables}
    return _name(library.args[0]), out


def row_of(group: str, library: str, name: str, entry: dict, choose=min) -> Row:
    """One report row from read_tables' entry; `choose` picks the minimum (min). The light
    point is the least input transition and the least load, the heavy one the greatest of
    each, by value, whatever order the indices are in."""
    tables = entry["tables"]
    if not tables[EDGES[0]]:
        raise FlowError(f"{name}: no table point")
    value, edge, at = choose((v, e, p) for e in EDGES for p, v in tables[e].items())
    points = set(tables[EDGES[0]])
    if any(set(tables[e]) != points for e in EDGES):
        raise FlowError(f"{name}: cell_rise and cell_fall are on different points")
    trs, loads = {p[0] for p in points}, {p[1] for p in points}
    light, heavy = (min(trs), min(loads)), (max(trs), max(loads))
    if light not in points or heavy not in points:
        raise FlowError(f"{name}: the tables hold no point at the least or the greatest "
                        "transition and load")
    return Row(group, library, name, entry["area"], value, edge, at, light, heavy,
               {e: tables[e][light] for e in EDGES}, {e: tables[e][heavy] for e in EDGES})


def our_cells(cell_list=None) -> dict:
    """{HOLD: [hold-fix cells], DELAY: [delay gates that are not hold-fix cells]}, names."""
    cell_list = cells.all_cells() if cell_list is None else cell_list
    hold = sorted(c.name for c in cell_list if c.meta.get("hold_fix") is True)
    delay = sorted(c.name for c in cell_list
                   if c.name.startswith(DELAY_PREFIX) and c.name not in hold)
    return {HOLD: hold, DELAY: delay}


def collect(lib=LIB_FAST, kit_lib=None, cell_list=None) -> list:
    """Every report row: our hold-fix cells and delay gates from `lib`, the kit's delay
    gates from `kit_lib` (default: the kit's fast Liberty)."""
    ours = our_cells(cell_list)
    library, tables = read_tables(lib, ours[HOLD] + ours[DELAY])
    kit_name, kit_tables = read_tables(kit_lib or kit.stdcell("lib_fast"), KIT_GATES)
    rows = [row_of(g, library, n, tables[n]) for g in (HOLD, DELAY) for n in ours[g]]
    return rows + [row_of(KIT, kit_name, n, kit_tables[n]) for n in KIT_GATES]


# ---------------------------------------------------------------- the report
HEADER = f"""# trim-lag hold-fix cells and delay gates: minimum delay at fast, -40 C

Written by `python3 -m trimlag.hold` (trimlag/hold.py) from the committed fast Liberty,
`lib/{LIB_FAST.name}`, and the kit's own, sg13g2_stdcell_fast_1p32V_m40C.lib
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib). CI writes it again from the same
files and compares it with this one: a time figure (unit ps or ns) within 1 % or
{TIME_TOL_PS:g} ps, the larger, any other within 1 %, text and row names exactly (a row
missing or extra is a difference); `{DPA}` and `{RATIO}` are held to the figures beside
them instead. CI also re-simulates every figure of our cells on the independent bench
(trimlag/verify.py: the extracted netlist, mos_ff, 1.32 V, -40 C, one ngspice thread) at
the minimum's point and at the lightest and heaviest points: each within
{verify.TIME_REL * 100:g} % or {verify.TIME_ABS * 1e3:g} ps, and no minimum above a delay the bench finds.

- Corner: mos_ff, 1.32 V, -40 C, where a cell is fastest, so where a hold fix is weakest.
- min: the smallest value of cell_rise and cell_fall (50 % in to 50 % out) over every
  point of the table; edge: the table it is in; min tr, min load: its point (input
  transition 20-80 %, output load).
- light rise, light fall: cell_rise and cell_fall at the first index_1 and first index_2
  (the lightest point); heavy: at the last of each. Each group's points are in `{POINTS}`:
  the kit's tables start at a heavier point than ours, which favours the kit's minimum.
- area: the Liberty's (ours: the GDS boundary, as in lib/tl_cells.lef; the kit's: its
  LEF SIZE).
- {DPA}: min / area, the hold delay an um2 buys at the least; {RATIO}: that over the
  goal, {GOAL:g} ps/um2.
- Groups: {HOLD} (`hold_fix = true` in the cell's .toml), {DELAY} (names starting
  `{DELAY_PREFIX}`), {KIT} ({', '.join(KIT_GATES)}).
- The goal (SPEC.md section 8) is twice the kit's best gate on the kit comparison's
  bench (sg13g2_dlygate4sd3_1 18.0 ps/um2 at fast: extracted cells, 50 ps, 5 fF, mean of both
  edges, reports/kit_compare.md); the kit Liberty's minimum, below, is lower.
"""

TITLES = {HOLD: "trim-lag hold-fix cells", DELAY: "trim-lag delay gates",
          KIT: "the kit's delay gates"}


def _line(words) -> str:
    return "| " + " | ".join(words) + " |"


def _table(head, body: list) -> list:
    return [_line(head), "|---" * len(head) + "|", *(_line(words) for words in body)]


def _points(rows: list) -> list:
    body = []
    for group in GROUPS:
        mine = [r for r in rows if r.group == group]
        kinds = {(r.library, r.light_point, r.heavy_point) for r in mine}
        if len(kinds) > 1:
            raise FlowError(f"{group}: cells on different Liberty files or table points")
        for library, light, heavy in kinds:
            body.append([group, library, *(fmt(x) for x in light + heavy)])
    return body


def render(rows: list, block_section: str = "") -> str:
    """The report's Markdown: HEADER, the points, one table per group, then block_section."""
    text = [HEADER, f"## {POINTS}: the lightest and heaviest table points of each group", "",
            *_table(("group",) + POINT_COLUMNS, _points(rows)), ""]
    for group in GROUPS:
        mine = [r for r in rows if r.group == group]
        source = mine[0].library if mine else "no cell yet"
        text += [f"## {group}: {TITLES[group]}, {source}", ""]
        text += _table(("cell",) + COLUMNS, [
            [r.name, fmt(r.area), fmt(r.minimum), r.edge, *(fmt(x) for x in r.at),
             *(fmt(d[e]) for d in (r.light, r.heavy) for e in EDGES), fmt(r.dpa), fmt(r.ratio)]
            for r in mine])
        if not mine:
            text.append(f"\nNo cell of cells/ has `hold_fix = true` yet." if group == HOLD else
                        "\nNone.")
        text.append("")
    if block_section.strip():
        text += [block_section.strip(), ""]
    return "\n".join(text)


def write(path=REPORT, lib=LIB_FAST, kit_lib=None, block_section: str = "",
          cell_list=None) -> Path:
    """Read the Liberty files, render, and write the report (nothing written on error)."""
    return write_atomic(path, render(collect(lib, kit_lib, cell_list), block_section))


def block_text(path=REPORT) -> str:
    """The sections of a report that render() does not write itself (the hold block's),
    from the first such `## ` heading to the end; "" when there is none or no report."""
    path = Path(path)
    if not path.is_file():
        return ""
    lines = path.read_text().splitlines(keepends=True)
    for k, line in enumerate(lines):
        if line.startswith("## ") and line[3:].split(":")[0].strip() not in OWN:
            return "".join(lines[k:])
    return ""


# ---------------------------------------------------------------- reading and comparing
def derived_diffs(figs: dict, where) -> list:
    """min ps/um2 and x goal that do not follow from the figures of their row."""
    bad = []
    for (section, row, col), value in sorted(figs.items()):
        if col not in DERIVED:
            continue
        if col == DPA:
            a, b = figs.get((section, row, "min ps")), figs.get((section, row, "area um2"))
        else:
            a, b = figs.get((section, row, DPA)), GOAL
        want = a / b if isinstance(a, float) and isinstance(b, float) and b else None
        if not isinstance(value, float) or want is None or \
                abs(value - want) > DERIVED_TOL * abs(want):
            bad.append(f"{section} {row} {col}: {value} does not follow from its figures "
                       f"({fmt(want)}) in {where}")
    return bad


def compare(reference, candidate, sections=None) -> list:
    """Differences between two reports: figures.compare (rows only in one, figures past
    their tolerance, counts and text that differ, prose that differs with its numbers
    masked), and derived figures that do not follow from their row. `sections` (names;
    HEAD for the header) narrows it to those, e.g. OWN."""
    diffs = figures.compare(reference, candidate, sections, derived=lambda k: k[2] in DERIVED)
    a, b = (parse(p) for p in (reference, candidate))
    if sections is not None:
        a, b = ({k: v for k, v in figs.items() if k[0] in sections} for figs in (a, b))
    return diffs + derived_diffs(a, reference) + derived_diffs(b, candidate)


def unmet(figs: dict, cell_list=None) -> list:
    """The hold-fix cells of a parsed report below GOAL ps/um2 at fast: one line each; a
    hold-fix cell of cell_list (default cells/) without a figure is one too."""
    have = {row for (section, row, col) in figs if section == HOLD and col == DPA}
    return [f"{row}: no {DPA} in the {HOLD} section" for row in our_cells(cell_list)[HOLD]
            if row not in have] + \
        [f"{row}: {fmt(value)} ps/um2 < {GOAL:g}" for (section, row, col), value
         in sorted(figs.items()) if section == HOLD and col == DPA
         and not (isinstance(value, float) and value >= GOAL)]


# ---------------------------------------------------------------- the bench
def bench_points(figs: dict) -> dict:
    """{cell: [(tr ns, load pF)]}: the minimum's point of each of our cells in a parsed
    report, and its group's lightest and heaviest points."""
    out = {}
    for group in (HOLD, DELAY):
        names = sorted({row for s, row, _ in figs if s == group})
        if not names:
            continue
        p = [figs.get((POINTS, group, c)) for c in POINT_COLUMNS[1:]]
        m = [[figs.get((group, n, c)) for c in ("min tr ps", "min load fF")] for n in names]
        if not all(isinstance(x, float) for x in p + sum(m, [])):
            raise FlowError(f"{group}: points missing from the report")
        for n, at in zip(names, m):
            pts = [tuple(at), tuple(p[:2]), tuple(p[2:])]
            out[n] = list(dict.fromkeys((tr / 1e3, cl / 1e3) for tr, cl in pts))
    return out


def bench(figs: dict, netlists: dict, run_dir, jobs: int = 1) -> dict:
    """{cell: verify.measure(...)}: each of our cells of a parsed report simulated on the
    verify bench at its bench_points(), the fast corner, from its netlist in `netlists`."""
    points = bench_points(figs)
    missing = sorted(set(points) - set(netlists))
    if missing:
        raise FlowError(f"no extracted netlist for {', '.join(missing)}")

    def one(name):
        spec = verify.spec_for(cells.load(name), netlists[name])
        return name, verify.measure(spec, CORNER, Path(run_dir) / name, points[name],
                                    grid=((), ()))
    return dict(pmap(one, sorted(points), jobs))


def at_point(figures: dict, tr_ps: float, cl_ff: float, edge: str):
    """The bench's delay (ps) of `edge` at (tr ps, load fF) in verify.measure's figures,
    None where it did not simulate."""
    return next((v * 1e3 for (tr, cl, e), v in figures.items() if e == edge
                 and math.isclose(tr * 1e3, tr_ps) and math.isclose(cl * 1e3, cl_ff)), None)


def bench_diffs(figs: dict, measured: dict, cell_list=None) -> list:
    """Each figure of our cells in a parsed report against the bench (verify.within: 5 %
    or 2 ps of the bench): the minimum at its edge and point, light and heavy rise and fall;
    and no minimum more than that above the smallest delay the bench found for the cell.
    Every hold-fix cell and delay gate of `cell_list` (default: cells/) must have a row; a
    row, a figure or a point missing or not a number, a cell not on the bench with one arc
    and a figure the bench did not simulate are misses."""
    misses = []
    want = our_cells(cell_list)
    for group in (HOLD, DELAY):
        points = [figs.get((POINTS, group, c)) for c in POINT_COLUMNS[1:]]
        names = sorted({row for s, row, _ in figs if s == group})
        misses += [f"{name}: no row in the {group} section" for name in want[group]
                   if name not in names]
        if names and not all(isinstance(x, float) for x in points):
            misses.append(f"{group}: the light and heavy points are not in `{POINTS}`")
            points = [None] * 4
        for name in names:
            m = measured.get(name)
            if m is None or len(m["arcs"]) != 1:
                misses.append(f"{name}: not on the bench with one arc")
                continue
            got = m["arcs"][0]["figures"]
            f = {c: figs.get((group, name, c)) for c in COLUMNS}
            checks = [("min", f["min ps"], f["edge"], f["min tr ps"], f["min load fF"])]
            checks += [(f"{w} {e[5:]}", f[f"{w} {e[5:]} ps"], e, *points[k:k + 2])
                       for w, k in (("light", 0), ("heavy", 2)) for e in EDGES]
            for what, value, edge, tr, cl in checks:
                sim = at_point(got, tr, cl, edge) \
                    if edge in EDGES and isinstance(tr, float) and isinstance(cl, float) else None
                if sim is None or not isinstance(value, float):
                    misses.append(f"{name} {what}: {value} ps, {edge} at {tr} ps, {cl} fF: "
                                  "not simulated")
                elif not verify.within(value, sim, verify.TIME_REL, verify.TIME_ABS * 1e3):
                    misses.append(f"{name} {what}: report {fmt(value)} ps, bench {fmt(sim)} ps "
                                  f"({edge} at {fmt(tr)} ps, {fmt(cl)} fF)")
            least = min((v * 1e3 for (_, _, e), v in got.items() if e in EDGES), default=None)
            if isinstance(f["min ps"], float) and least is not None and \
                    f["min ps"] - least > max(verify.TIME_REL * least, verify.TIME_ABS * 1e3):
                misses.append(f"{name} min: report {fmt(f['min ps'])} ps, above the bench's "
                              f"{fmt(least)} ps: not the minimum")
    return misses


# ---------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.hold",
                                 description=__doc__.strip().splitlines()[0])
    ap.add_argument("--lib", default=str(LIB_FAST), help="our fast Liberty")
    ap.add_argument("--out", default=str(REPORT), help="the report to write")
    args = ap.parse_args(argv)
    try:  # the hold block's sections (make writes them) are kept as they stand
        print(write(Path(args.out), Path(args.lib), block_section=block_text(args.out)))
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
