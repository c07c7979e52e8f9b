"""The template's own checks: ruby/template_checks.drc (KLayout DRC DSL) on each cell GDS.

    python3 -m trimlag.tplcheck [--cell NAME[,NAME]] [--gds-dir build/cells] [--out build/tplcheck]

Rules (report categories): TPL.boundary, TPL.rail, TPL.nwell, TPL.psd, TPL.pin_access,
TPL.metal2, TPL.edge; see the script's head. A cell may hold Via1 or Metal2 and above
only if its .toml says why (metal2 = "..."). One run folder per cell; the verdict is
read from the report database. Exit 0 = every cell clean, 1 = a miss, 2 = bad input.
"""
import argparse
import sys
from pathlib import Path

from . import BUILD, ROOT, cells, drc, layout
from .errors import FlowError, fail

SCRIPT = ROOT / "ruby" / "template_checks.drc"
RULES = ("TPL.boundary", "TPL.rail", "TPL.nwell", "TPL.psd", "TPL.pin_access", "TPL.metal2",
         "TPL.edge")
GDS_DIR = BUILD / "cells"
RUN_DIR = BUILD / "tplcheck"


def allows_metal2(cell: cells.Cell) -> bool:
    """True if the cell's .toml says why it holds Via1 or Metal2 and above."""
    why = cell.meta.get("metal2")
    if why is None:
        return False
    if not isinstance(why, str) or not why.strip():
        raise FlowError(f"{cell.name}.toml: field 'metal2' must say why, as a string")
    return True


def run(gds, name: str, run_dir, metal2: bool = False, tap: bool = False) -> dict:
    """Check one cell GDS against the template; {rule: misses} (empty = clean)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FlowError(f"missing GDS {gds} (run the layout step first)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{name}.lyrdb"
    report.unlink(missing_ok=True)  # never read a stale verdict
    defs = {"input": gds, "cell": name, "report": report}
    if metal2:
        defs["metal2"] = 1
    if tap:   # a tap cell's pSD reaches its sides at tap_psd_y, not psd_y
        defs["tap"] = 1
    layout.run_ruby(SCRIPT, defs)
    if not report.is_file():
        raise FlowError(f"template checks of {name} wrote no report {report}")
    return read(report, name)


def read(report, name: str) -> dict:
    """{rule: misses} of one cell's template check report, which must declare every rule
    of the script (each rule's output makes its category) and no other."""
    declared, counts = drc.read_report(report, top=name)
    if declared != set(RULES):
        raise FlowError(f"template check report {report} declares {', '.join(sorted(declared))}, "
                        f"not the script's {', '.join(RULES)}")
    return counts


def check_cells(cell_list, gds_dir=GDS_DIR, run_dir=RUN_DIR, jobs: int = 1) -> dict:
    """{cell: {rule: misses}} for each cell's GDS in gds_dir."""
    from .jobs import pmap
    cell_list = list(cell_list)
    if not cell_list:
        raise FlowError("template checks: no cell to check")

    def one(c):
        return c.name, run(Path(gds_dir) / f"{c.name}.gds", c.name, Path(run_dir) / c.name,
                           allows_metal2(c), c.meta["class"] == "welltap")
    return dict(pmap(one, cell_list, jobs))


def summary(by_cell: dict) -> str:
    """'TPL.rail: 2 (tl_a, tl_b); ...' over the cells with misses."""
    rules = {}
    for name, counts in sorted(by_cell.items()):
        for rule, n in counts.items():
            rules.setdefault(rule, []).append((name, n))
    return "; ".join(f"{rule}: {sum(n for _, n in hits)} ({', '.join(c for c, _ in hits)})"
                     for rule, hits in sorted(rules.items()))


def main(argv=None) -> int:
    from .jobs import default as jobs_default
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.tplcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", help="comma-separated cell names (default: all)")
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--out", default=str(RUN_DIR), help="run folders, one per cell")
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    try:
        cell_list = cells.all_cells(args.cell)
        by_cell = check_cells(cell_list, args.gds_dir, args.out, args.jobs or jobs_default())
    except FlowError as exc:
        fail(str(exc))
    for name, counts in sorted(by_cell.items()):
        print(f"{name}: " + (", ".join(f"{r} {n}" for r, n in sorted(counts.items())) or "clean"))
    bad = {k: v for k, v in by_cell.items() if v}
    if bad:
        print(f"template checks FAIL: {summary(bad)}")
        return 1
    print(f"template checks CLEAN: {len(by_cell)} cell(s), rules {', '.join(RULES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
