"""KLayout XOR of Activ, GatPoly and Metal1: no trim-lag cell may be a copy of a kit cell.

    python3 -m trimlag.xor [--gds-dir build/cells]

Each of our cells is compared with every sg13g2_stdcell cell, flattened, in the four
orientations a placer may use (R0, MX, MY, R180), each moved so the bounding box of
the three layers starts at the origin.

Tolerance: a cell is a copy of a kit cell when, on each of the three layers, their
XOR shrunk by TOL_STEPS grid steps (10 nm) from every side is empty, i.e. they differ
by no piece wider than 2 * TOL_STEPS grid steps (20 nm). A renamed kit cell is a copy,
and so is a near copy: shapes moved or resized by up to 4 grid steps. Every shape the
kit allows on these layers is at least 130 nm wide (GatPoly; Activ 150, Metal1 160 nm),
so a cell that differs by a whole shape (a device, a wire) is not a copy.
"""
import argparse
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import BUILD, cells, kit
from .errors import FlowError, fail

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
GDS_DIR = BUILD / "cells"
ORIENTS = (db.Trans.R0, db.Trans.M0, db.Trans.M90, db.Trans.R180)
DBU = 0.001          # um, the kit's database unit
TOL_STEPS = 2        # grid steps shrunk off the XOR (SPEC.md section 7, S12)


def tolerance() -> int:
    """The shrink (dbu) that the XOR must not survive for a copy."""
    return TOL_STEPS * round(kit.rules()["grid"] / DBU)


def _regions(ly, cell) -> dict:
    if abs(ly.dbu - DBU) > 1e-12:
        raise FlowError(f"{cell.name}: database unit {ly.dbu} um, not the kit's {DBU}")
    return {k: db.Region(cell.begin_shapes_rec(ly.layer(*v))).merged() for k, v in LAYERS.items()}


def _read(gds: Path, what: str) -> db.Layout:
    """A GDS file read by KLayout; missing or unreadable is one FlowError line."""
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{what} {gds} is missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FlowError(f"{what} {gds} is unreadable: {str(exc).splitlines()[0]}") from None
    return ly


def regions(gds: Path, name: str) -> dict:
    """{layer: merged Region} of one cell of a GDS file, flattened."""
    ly = _read(gds, "GDS")
    cell = ly.cell(name)
    if cell is None:
        raise FlowError(f"{gds} has no cell {name}")
    return _regions(ly, cell)


def _normalised(regs, rot):
    moved = {k: r.transformed(rot) for k, r in regs.items()}
    box = db.Box()
    for r in moved.values():
        box += r.bbox()
    shift = db.Trans(-box.left, -box.bottom) if not box.empty() else db.Trans()
    return {k: r.transformed(shift) for k, r in moved.items()}


@lru_cache
def kit_regions() -> dict:
    """{kit cell: its normalised regions} for every sg13g2_stdcell cell."""
    path = kit.stdcell("gds")
    ly = _read(path, "kit GDS")
    out = {c.name: _normalised(_regions(ly, c), db.Trans.R0)
           for c in ly.each_cell() if c.name.startswith("sg13g2_")}
    if not out:
        raise FlowError(f"kit GDS {path} has no sg13g2_ cell to compare with")
    if all(r.is_empty() for regs in out.values() for r in regs.values()):
        raise FlowError(f"kit GDS {path}: no kit cell has a shape on {', '.join(LAYERS)}")
    return out


def is_copy(mine: dict, theirs: dict, tol: int | None = None) -> bool:
    """True if `mine`, in some orientation, is a copy of `theirs` (normalised) within tol dbu."""
    tol = tolerance() if tol is None else tol
    for rot in ORIENTS:
        m = _normalised(mine, rot)
        if all((m[k] ^ theirs[k]).sized(-tol).is_empty() for k in LAYERS):
            return True
    return False


def copies_of(regs: dict, tol: int | None = None) -> list:
    """The kit cells that a cell's regions are a copy of."""
    return sorted(name for name, theirs in kit_regions().items() if is_copy(regs, theirs, tol))


def copies(ours: dict) -> list:
    """[(our cell, kit cell)] where ours is a copy. ours: {name: gds path}."""
    if not ours:
        raise FlowError("XOR against the kit: no cell of ours to compare")
    hits = []
    for name, path in ours.items():
        regs = regions(path, name)
        if all(r.is_empty() for r in regs.values()):
            raise FlowError(f"{path}: cell {name} has no shape on {', '.join(LAYERS)} to compare")
        hits += [(name, k) for k in copies_of(regs)]
    return sorted(hits)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    args = ap.parse_args(argv)
    try:
        ours = {c.name: Path(args.gds_dir) / f"{c.name}.gds" for c in cells.all_cells()}
        missing = [p for p in ours.values() if not p.exists()]
        if missing:
            raise FlowError(f"missing GDS {missing[0]} (run the layout step first)")
        hits = copies(ours)
    except FlowError as exc:
        fail(str(exc))
    for a, b in hits:
        print(f"{a} is a copy of kit cell {b}")
    if hits:
        raise SystemExit(1)
    print(f"no trim-lag cell is a copy of a kit cell ({len(ours)} cells compared)")


if __name__ == "__main__":
    main()
