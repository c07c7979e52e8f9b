"""KLayout XOR of Activ, GatPoly and Metal1: no trim-lag cell may equal a kit cell.

    python3 -m trimlag.xor [--gds-dir build/cells]

Each of our cells is compared with every sg13g2_stdcell cell, flattened, at the
origin and in the four orientations a placer may use (R0, MX, MY, R180, each
moved back to the origin). A cell is 'equal' when all three XORs are empty.
"""
import argparse
from pathlib import Path

import klayout.db as db

from . import BUILD, cells, kit
from .errors import FlowError, fail

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
GDS_DIR = BUILD / "cells"
ORIENTS = (db.Trans.R0, db.Trans.M0, db.Trans.M90, db.Trans.R180)


def _regions(ly, cell):
    return {k: db.Region(cell.begin_shapes_rec(ly.layer(*v))).merged() for k, v in LAYERS.items()}


def _normalised(regs, rot):
    moved = {k: r.transformed(rot) for k, r in regs.items()}
    box = db.Box()
    for r in moved.values():
        box += r.bbox()
    shift = db.Trans(-box.left, -box.bottom) if not box.empty() else db.Trans()
    return {k: r.transformed(shift) for k, r in moved.items()}


def equal_pairs(ours: dict, gds_dir: Path = GDS_DIR) -> list:
    """[(our cell, kit cell)] whose three layers XOR to nothing. ours: {name: gds path}."""
    kly = db.Layout()
    kly.read(str(kit.stdcell("gds")))
    kit_regs = {c.name: _normalised(_regions(kly, c), db.Trans.R0)
                for c in kly.each_cell() if c.name.startswith("sg13g2_")}
    hits = []
    for name, path in ours.items():
        ly = db.Layout()
        ly.read(str(path))
        cell = ly.cell(name)
        if cell is None:
            raise FlowError(f"{path} has no cell {name}")
        base = _regions(ly, cell)
        for rot in ORIENTS:
            mine = _normalised(base, rot)
            for kname, kregs in kit_regs.items():
                if all((mine[k] ^ kregs[k]).is_empty() for k in LAYERS):
                    hits.append((name, kname))
    return sorted(set(hits))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    args = ap.parse_args(argv)
    try:
        ours = {c.name: Path(args.gds_dir) / f"{c.name}.gds" for c in cells.all_cells()}
        missing = [p for p in ours.values() if not p.exists()]
        if missing:
            raise FlowError(f"missing GDS {missing[0]} (run the layout step first)")
        hits = equal_pairs(ours)
    except FlowError as exc:
        fail(str(exc))
    for a, b in hits:
        print(f"{a} equals kit cell {b}")
    if hits:
        raise SystemExit(1)
    print(f"no trim-lag cell equals a kit cell ({len(ours)} cells compared)")


if __name__ == "__main__":
    main()
