"""The delay gates in order of their stages: tl_dly2_1 < tl_dly4_1 < tl_dly6_1.

    python3 -m trimlag.order [LIB ...] [--report reports/kit_compare.md]

A delay gate is a cell named tl_dly<N>_<drive>, N its number of stages. Each must be
slower than every gate with fewer stages, on both edges and at every corner:
  - in a Liberty file, cell_rise and cell_fall at every table point (index_1 x index_2);
  - in the kit comparison report, tplh and tphl at both of its points (A and B).
liberty() and report() list every neighbouring pair that is not strictly in order
([] when all are); a file holding fewer than two delay gates has no pair to check, and
that is a FlowError (one line), as is a report without a corner of compare.CORNERS, a
figure missing or not a number.
"""
import argparse
import re
import sys
from pathlib import Path

from . import LIB
from .errors import FlowError, fail
from .files import require

GATE = re.compile(r"^tl_dly(\d+)_\w+$")
TABLES = ("cell_rise", "cell_fall")
REPORT_FIGURES = ("tplh ps", "tphl ps")


def stages(name: str):
    """The stage count of a delay gate's name, None for any other cell."""
    m = GATE.match(name)
    return int(m.group(1)) if m else None


def in_order(names) -> list:
    """The delay gates among `names`, fewest stages first; two with one count is an error."""
    gates = sorted((stages(n), n) for n in names if stages(n) is not None)
    for (a, x), (b, y) in zip(gates, gates[1:]):
        if a == b:
            raise FlowError(f"delay gates {x} and {y} have the same number of stages ({a})")
    return [n for _, n in gates]


def _enough(names: list, where) -> list:
    """The gates of in_order(), at least two of them (else no pair is checked: FlowError)."""
    if len(names) < 2:
        raise FlowError(f"{where}: {len(names)} delay gate{'' if len(names) == 1 else 's'} "
                        f"({', '.join(names) or 'none'}), at least two to put in order")
    return names


def _pairs(values: dict, where: str) -> list:
    """Problems of {gate: figure} for one table point, the gates fewest stages first."""
    bad = []
    names = list(values)
    for a, b in zip(names, names[1:]):
        if not values[a] < values[b]:
            bad.append(f"{where}: {a} {values[a]:g} is not below {b} {values[b]:g}")
    return bad


def tables(lib_path) -> dict:
    """{gate: {table: rows}} of the delay gates in a Liberty file (one timing arc each, every
    gate's table on the same indices)."""
    from .liberty import read, table_axes, templates_of
    library = read(lib_path)
    templates = templates_of(library)
    axes = {}
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if stages(name) is None:
            continue
        arcs = [t for pin in cell.get_groups("pin") for t in pin.get_groups("timing")]
        if len(arcs) != 1:
            raise FlowError(f"{lib_path}: delay gate {name} has {len(arcs)} timing arcs, not 1")
        rows = {}
        for table in TABLES:
            groups = arcs[0].get_groups(table)
            if len(groups) != 1:
                raise FlowError(f"{lib_path}: delay gate {name} has {len(groups)} {table} "
                                "tables, not one")
            rows[table] = groups[0].get_array("values").tolist()
            here = table_axes(groups[0], templates, f"{lib_path}: {name} {table}")
            if axes.setdefault(table, (name, here))[1] != here:
                raise FlowError(f"{lib_path}: delay gates {axes[table][0]} and {name}: "
                                f"{table} on other indices")
        found[name] = rows
    return found


def liberty(lib_path) -> list:
    """Every table point of cell_rise and cell_fall where the delay gates are out of order."""
    found = tables(lib_path)
    names = _enough(in_order(found), lib_path)
    bad = []
    for table in TABLES:
        if len({(len(found[n][table]), tuple(len(r) for r in found[n][table]))
                for n in names}) > 1:
            raise FlowError(f"{lib_path}: the delay gates' {table} tables differ in size")
        for i, row in enumerate(found[names[0]][table]):
            for j in range(len(row)):
                values = {n: found[n][table][i][j] for n in names}
                bad += _pairs(values, f"{Path(lib_path).name} {table}[{i}][{j}]")
    return bad


def report(report_path) -> list:
    """Every corner, point and edge of the kit comparison where the gates are out of order."""
    from .compare import CORNERS, POINTS
    from .figures import parse
    figs = parse(report_path)
    bad = []
    sections = {c for c, _, _ in figs}
    missing = [c for c in CORNERS if c not in sections]
    if missing:
        raise FlowError(f"{report_path}: no {missing[0]} section")
    for corner in sorted(sections):
        names = _enough(in_order({row for c, row, _ in figs if c == corner}),
                        f"{report_path} {corner}")
        for point in POINTS:
            for fig in REPORT_FIGURES:
                col = f"{point} {fig}"
                values = {n: figs.get((corner, n, col)) for n in names}
                wrong = [n for n, v in values.items() if not isinstance(v, float)]
                if wrong:
                    raise FlowError(f"{report_path}: {corner} {wrong[0]} {col} is "
                                    f"{values[wrong[0]] if values[wrong[0]] is not None else 'missing'}, "
                                    "not a number")
                bad += _pairs(values, f"{corner} {col}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.order", description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="*", help="Liberty files (default lib/*.lib)")
    ap.add_argument("--report", help="a kit comparison report to check as well")
    args = ap.parse_args(argv)
    try:
        libs = [Path(p) for p in args.libs] or sorted(LIB.glob("*.lib"))
        require(*libs, *([args.report] if args.report else []))
        bad = [p for lib in libs for p in liberty(lib)]
        if args.report:
            bad += report(args.report)
    except FlowError as exc:
        fail(str(exc))
    for line in bad:
        print(line)
    if bad:
        print(f"trimlag: {len(bad)} delay figures out of order", file=sys.stderr)
        return 1
    print("delay gates in order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
