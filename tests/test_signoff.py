"""Sign-off of every cell, rebuilt from source: template, DRC, LVS, extraction and
simulation, Liberty, Verilog, LEF (the XOR against the kit is in test_xor.py). Each is a
failure on a miss."""
import re

import pytest

from trimlag import LIB, block, cells, extract, layout, lef, liberty, spice, template, tiedc, verilog

CORNERS = ("typ", "slow")


# ---- 1. template --------------------------------------------------------------

def test_template_table():
    t = template.load()
    assert t.tracks <= 8 and t.row_height < 3.78
    assert abs(t.row_height - t.tracks * t.track_pitch) < 1e-9


def test_site_lef_and_tracks_follow_the_table():
    t = template.load()
    assert (LIB / lef.SITE_LEF).read_text() == lef.site_lef(t)
    assert (LIB / lef.TRACKS).read_text() == lef.tracks_tcl(t)


# ---- 3. DRC --------------------------------------------------------------------

def test_drc_cells_between_taps(drc_counts, all_cells):
    row_cells = [c.name for c in all_cells if c.meta["class"] != "welltap"]
    assert row_cells
    for name in row_cells:
        assert drc_counts[f"{name}_in_row"] == {}, name


def test_drc_abutment_array(drc_counts):
    assert drc_counts["abutment"] == {}


def abutment(names=None):
    widths = {n: m["size"][0] for n, m in block.lef_macros().items()}
    names = names or sorted(widths)
    return names, widths, layout.abutment_rows(names, widths, "tl_tap", template.load().tap_distance)


def tap_gaps(row, widths) -> list:
    """Left edge to left edge of each two taps in turn along a row, um."""
    x, edges = 0.0, []
    for v in row:
        if v.split(":")[0] == "tl_tap":
            edges.append(x)
        x += widths[v.split(":")[0]]
    return [b - a for a, b in zip(edges, edges[1:])]


def reach_misses(row, widths, distance) -> list:
    """Gaps between two taps of a row (left edge to left edge) over `distance`, except a gap
    that holds just one pair too wide to stand between two taps `distance` apart (the cell
    and its neighbour, two of the widest cells) with every point of it within `distance` of
    a tap: [(gap, its cells)]."""
    tap = widths["tl_tap"]
    misses, x, last, between = [], 0.0, None, []
    for v in row:
        w = widths[v.split(":")[0]]
        if v.split(":")[0] == "tl_tap":
            if last is not None:
                gap = round(x - last, 6)
                pair = [widths[c.split(":")[0]] for c in between]
                forced = len(pair) == 2 and tap + sum(pair) > distance and (gap - tap) / 2 <= distance
                if gap > distance and not forced:
                    misses.append((gap, between))
            last, between = x, []
        else:
            between.append(v)
        x += w
    return misses


def test_abutment_array_holds_every_pair_side_by_side_with_taps_in_reach():
    """Every cell and its mirror beside every other and itself, each order, in one row;
    each row starts and ends with a tap and no two taps stand more than tap_distance apart,
    but around a pair too wide for it (two cells of 30 sites: every point still within
    tap_distance of a tap, as in a tapcell row, whose taps stand twice that apart)."""
    names, widths, rows = abutment()
    assert len(names) == len(cells.all_cells())
    assert layout.missing_pairs(rows, names, "tl_tap") == []
    for row in rows:
        assert row[0 if row is not rows[2] else 1] == "tl_tap" and row[-1] == "tl_tap"
        assert reach_misses(row, widths, template.load().tap_distance) == []


def test_a_tap_left_out_of_the_abutment_array_puts_two_taps_out_of_reach():
    """The gap check at its limit: every gap of the array is within tap_distance (or is a
    wide pair's, within reach); with one tap between narrow cells taken out, the two around
    it stand further apart than that."""
    names, widths, rows = abutment()
    row = rows[0]
    narrow = lambda v: widths[v.split(":")[0]] <= 4 * widths["tl_tap"]
    k = next(i for i in range(2, len(row) - 2) if row[i] == "tl_tap"
             and narrow(row[i - 1]) and narrow(row[i + 1]))
    assert reach_misses(row[:k] + row[k + 1:], widths, template.load().tap_distance)


def test_a_pair_left_out_of_the_abutment_array_is_found():
    names, widths, rows = abutment()
    k = next(i for i in range(1, len(rows[0]) - 1) if "tl_tap" not in rows[0][i - 1:i + 2])
    cut = [r[:k] + r[k + 1:] if n == 0 else r for n, r in enumerate(rows)]
    cut[1] = list(reversed(cut[0]))
    cut[2] = [names[-1]] + cut[0]
    assert (rows[0][k - 1], rows[0][k]) in layout.missing_pairs(cut, names, "tl_tap")


# ---- 4. LVS --------------------------------------------------------------------

def test_lvs_cells_between_taps(lvs_rows, logic_cells):
    """Each logic cell, between two tap cells, against the cells' own CDL; the taps
    tie the wells, so a broken tie shows as floating bulks."""
    assert set(lvs_rows) == {c.name for c in logic_cells}
    assert all(lvs_rows.values()), lvs_rows


# ---- 5. extraction and simulation ---------------------------------------------

def test_tap_dc(out, gds):
    result = extract.tap_check(gds["tl_tap"], "tl_tap", out / "ext" / "tl_tap")
    assert result["ok"], result["problems"]


def test_extracted_netlists_have_parasitics(netlists):
    for name, path in netlists.items():
        caps = extract.net_caps(path, name)
        assert sum(caps.values()) > 0, name


@pytest.mark.parametrize("corner", CORNERS)
def test_simulated_logic_matches_verilog(results, corner, logic_cells):
    """The output levels simulated (DC) on the extracted netlist, in every input state,
    are the Verilog model's outputs (within 10 % of VDD); a tie cell has one state."""
    models = verilog.functions(LIB / "tl_cells.v")
    seen = set()
    for res in results[corner]:
        if res["kind"] != "logic":
            continue
        vdd = res["vdd"]
        assert res["leakage"], res["cell"]
        for leak in res["leakage"]:
            for pin, fn in models[res["cell"]].items():
                want = fn(leak["state"]) * vdd
                assert abs(leak["levels"][pin] - want) <= 0.1 * vdd, (res["cell"], corner, leak)
        seen.add(res["cell"])
    assert seen == {c.name for c in logic_cells}


def test_tie_dc_within_10mv(out, netlists, logic_cells):
    """Each tie's output on its extracted netlist stays within 10 mV of its rail with
    1 uA drawn, at typical and slow."""
    ties = [c for c in logic_cells if c.tie_level is not None]
    assert {c.name for c in ties} >= {"tl_tiehi", "tl_tielo"}
    for c in ties:
        res = tiedc.check(netlists[c.name], c.name, c.meta["output"], c.tie_level,
                          out / "tiedc" / c.name)
        assert set(res["drops"]) == set(CORNERS) and not res["problems"], res


# ---- 6. Liberty and STA -------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_regenerated_within_1pct(views, corner):
    name = f"{spice.corner(corner).library}.lib"
    liberty.parse(LIB / name)
    assert liberty.compare(LIB / name, views / name) == []


def test_liberty_nldm_7x7_and_thresholds():
    text = (LIB / "tl_typ_1p20V_27C.lib").read_text()
    for key in ("slew_lower_threshold_pct_rise : 20", "slew_upper_threshold_pct_rise : 80",
                "input_threshold_pct_rise : 50", "internal_power", "leakage_power"):
        assert key in text, key
    assert len(re.findall(r'index_1 \("([^"]+)"\)', text)[0].split(",")) == 7


# Every Liberty entry type against an independent bench: tests/test_verify.py.


# ---- 8. regeneration checks ----------------------------------------------------

def test_verilog_specify_equals_liberty(views):
    assert verilog.check(LIB / "tl_cells.v", LIB / "tl_typ_1p20V_27C.lib") == []
    assert (views / "tl_cells.v").read_text() == (LIB / "tl_cells.v").read_text()


def test_committed_lef_equals_regenerated(views):
    for name in (lef.SITE_LEF, lef.CELLS_LEF, lef.TRACKS):
        assert (views / name).read_text() == (LIB / name).read_text(), name


def test_lef_pins_on_their_shapes(out, gds):
    assert lef.check(LIB / lef.CELLS_LEF, out / "cells") == []
