"""Build cell GDS from the Ruby sources with `klayout -b`, and place rows of cells.

    python3 -m trimlag.layout [--cell NAME[,NAME]] [--out build/cells]
"""
import argparse
from pathlib import Path

from . import BUILD, ROOT, cells, jobs, kit
from .errors import FlowError, fail

GDS_DIR = BUILD / "cells"


def run_ruby(script: Path, defs: dict):
    """klayout -b -r script -rd k=v ...; a failure is one FlowError line (the script's own
    `trimlag: ...` line if it gave one)."""
    cmd = [kit.tool("klayout"), "-b", "-r", str(script)]
    for k, v in defs.items():
        cmd += ["-rd", f"{k}={v}"]
    proc = jobs.run(cmd, env=kit.env(), capture_output=True, text=True)
    if proc.returncode != 0:
        lines = (proc.stderr.strip() or proc.stdout.strip() or "?").splitlines()
        msg = next((l.strip() for l in lines if l.startswith("trimlag: ")),
                   next((l.strip() for l in lines if "Error" in l or "ERROR" in l), lines[-1]))
        raise FlowError(f"klayout {script.name} failed: {msg.removeprefix('trimlag: ')}")


def gds(name: str, out_dir: Path = GDS_DIR) -> Path:
    return Path(out_dir) / f"{name}.gds"


def build_cell(cell: cells.Cell, out_dir: Path = GDS_DIR) -> Path:
    out = gds(cell.name, out_dir)
    out.parent.mkdir(parents=True, exist_ok=True)
    run_ruby(cell.rb, {"out": out})
    if not out.exists():
        raise FlowError(f"{cell.rb} wrote no GDS")
    return out


def place(top: str, rows: list, out: Path, cells_dir: Path = GDS_DIR) -> Path:
    """rows: list of lists of cell names (':MY' suffix mirrors); odd rows flipped."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    run_ruby(ROOT / "ruby" / "place.rb",
             {"out": out, "top": top, "cells": cells_dir, "rows": ";".join(" ".join(r) for r in rows)})
    return out


def abutment_rows(names: list, widths: dict, tap: str, distance: float) -> list:
    """Every ordered pair of (cell, mirrored cell) side by side; three rows, the
    second flipped to share VDD and the third shifted to share VSS at new offsets.
    Each row starts and ends with a tap cell, and one goes between two pairs
    wherever the taps would otherwise stand more than `distance` um apart (left edge to
    left edge), as tapcell keeps a block's rows."""
    variants = [v for n in names for v in (n, f"{n}:MY")]
    row, run = [tap], widths[tap]       # run: from the last tap's left edge
    for a in variants:
        for b in variants:
            pair = [a, b]
            width = sum(widths[v.split(":")[0]] for v in pair)
            if tap in (a.split(":")[0], b.split(":")[0]):
                run = 0.0
            elif run + width > distance:
                row.append(tap)
                run = widths[tap]
            row += pair
            run += width
    row.append(tap)
    return [row, list(reversed(row)), [names[-1]] + row]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", help="comma-separated cell names (default: all)")
    ap.add_argument("--out", default=str(GDS_DIR))
    args = ap.parse_args(argv)
    try:
        for c in cells.all_cells(args.cell):
            print(build_cell(c, Path(args.out)))
    except FlowError as exc:
        fail(str(exc))


if __name__ == "__main__":
    main()
