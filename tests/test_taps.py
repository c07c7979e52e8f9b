"""Tap overhead and the latch-up rule that bounds it: the tap cell is two sites wide and
tapcell puts a row's first tap tap_distance from its start, then one every 2 x tap_distance
(rows sharing an NWell alternate). At the template's tap_distance the kit DRC (LU.a, LU.b)
passes on a row whose first cell has P+ Activ at its very edge; one site further it fails."""
from pathlib import Path

import klayout.db as db
import pytest

from trimlag import block, drc, layout, signoff, template

FILL = "tl_fill_1"


def _p_activ_left(gds: Path, name: str) -> float:
    """Left edge (um) of the cell's leftmost P+ Activ (Activ in pSD inside NWell)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    reg = [db.Region(c.begin_shapes_rec(ly.layer(*ld))) for ld in ((1, 0), (14, 0), (31, 0))]
    p = reg[0] & reg[1] & reg[2]
    return p.bbox().left * ly.dbu if not p.is_empty() else float("inf")


@pytest.fixture(scope="module")
def edge_cell(gds, logic_cells):
    """The logic cell whose P+ Activ comes nearest its left edge."""
    return min((c.name for c in logic_cells), key=lambda n: _p_activ_left(gds[n], n))


def test_tap_overhead_at_most_3pct(gds):
    """Inner rows hold one two-site tap every 2 x tap_distance: at most 3 % of the row
    (SPEC.md section 8, G6)."""
    t = template.load()
    width = block.lef_macros()["tl_tap"]["size"][0]
    assert width == 2 * t.site_width
    assert width / (2 * t.tap_distance) <= 0.03


@pytest.mark.parametrize("extra, clean", [(0, True), (1, False)])
def test_lu_a_at_tap_distance_passes_one_site_further_fails(out, gds, edge_cell, extra, clean):
    """A row: the edge cell at its start, fillers, and the tap at tap_distance (passes) or one
    site further (LU.a fails: that P+ Activ is more than 20 um from the n-tie)."""
    t = template.load()
    sites = round(t.tap_distance / t.site_width) + extra
    width = round(signoff.cell_width(gds[edge_cell], edge_cell) / t.site_width)
    row = [edge_cell] + [FILL] * (sites - width) + ["tl_tap"]
    g = layout.place("lu_row", [row], out / "lu" / f"row_{sites}" / "lu_row.gds", out / "cells")
    counts = drc.run(g, out / "lu" / f"row_{sites}" / "drc")
    if clean:
        assert counts == {}, counts
    else:
        assert counts.get("LU.a", 0) >= 1, counts
