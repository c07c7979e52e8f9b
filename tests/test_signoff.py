"""Sign-off of every cell, rebuilt from source: template, DRC, LVS, extraction and
simulation, Liberty, Verilog, LEF (the XOR against the kit is in test_xor.py). Each is a
failure on a miss."""
import re
import shutil
import subprocess

import pytest

from trimlag import LIB, block, cells, extract, jobs, layout, lef, liberty, lvs, signoff, spice
from trimlag import template, tiedc, verilog
from trimlag.errors import FlowError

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
    that holds just one cell or one pair too wide to stand between two taps `distance` apart
    (a cell wider than `distance` less a tap, or the cell and its neighbour, two of the widest
    cells) with every point of it within `distance` of a tap: [(gap, its cells)]."""
    tap = widths["tl_tap"]
    misses, x, last, between = [], 0.0, None, []
    for v in row:
        w = widths[v.split(":")[0]]
        if v.split(":")[0] == "tl_tap":
            if last is not None:
                gap = round(x - last, 6)
                pair = [widths[c.split(":")[0]] for c in between]
                forced = len(pair) in (1, 2) and tap + sum(pair) > distance and (gap - tap) / 2 <= distance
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
    but around a cell or a pair too wide for it (`tl_pdly3_1`, 40 sites; two cells of 30
    sites: every point still within tap_distance of a tap, as in a tapcell row, whose taps
    stand twice that apart)."""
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


# ---- 4b. LVS results read fail-closed -----------------------------------------------
# On copies of real runs: the logic cells' rows in one batch (lvs_rows, every row a match)
# and the damaged copies' batches (lvs_damage: the W and L moves, the exchanged ports;
# mismatches). Each reader of a run: the whole run's (diagnose, verdict) and each row's
# (read_rows).

BATCH = signoff.LVS_BATCH
ROWS = [f"{c.name}_in_row" for c in cells.all_cells() if c.is_logic]


def rows_of(rows):
    """lvs.read_rows of the given row circuits, as the readers below are called: (run, top)."""
    return lambda run_dir, top: lvs.read_rows(run_dir, top, rows)


READERS = [lvs.diagnose, lvs.verdict, rows_of(ROWS)]
READER_IDS = ["diagnose", "verdict", "read_rows"]


def one_line(fn, *args) -> str:
    with pytest.raises(FlowError) as exc:
        fn(*args)
    msg = str(exc.value)
    assert msg and "\n" not in msg, msg
    return msg


def run_copy(src, tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(src, dst)
    return dst


@pytest.fixture
def good_run(out, lvs_rows, tmp_path):
    assert lvs_rows["tl_inv_1"]
    return run_copy(out / "lvs" / "rows", tmp_path)


def test_rows_batch_reads_every_row_a_match(good_run):
    assert lvs.read_rows(good_run, BATCH, ROWS) == {r: [] for r in ROWS}
    assert lvs.verdict(good_run, BATCH) is True


@pytest.mark.parametrize("rows", ["a_row_left_out", "a_row_not_in_the_batch", "two_rows_exchanged"])
def test_rows_batch_read_for_other_rows_is_a_flow_error(good_run, rows):
    """The batch read against a row list it does not hold (the schematic top instances each
    row at its index): one row fewer, one more, two in each other's place."""
    asked = {"a_row_left_out": ROWS[:-1], "a_row_not_in_the_batch": ROWS + ["tl_x_in_row"],
             "two_rows_exchanged": [ROWS[1], ROWS[0]] + ROWS[2:]}[rows]
    msg = one_line(lvs.read_rows, good_run, BATCH, asked)
    assert f"{BATCH}.lvsdb" in msg and "the schematic top's row" in msg, msg


def _lines_before(path, marker):
    lines = path.read_text().splitlines(keepends=True)
    return "".join(lines[:next(i for i, l in enumerate(lines) if l.startswith(marker))])


def _drop_a_cross_reference_line(path):
    lines = path.read_text().splitlines(keepends=True)
    z = next(i for i, l in enumerate(lines) if l.startswith("Z("))
    k = next(i for i in range(z, len(lines)) if lines[i].strip().startswith("N("))
    return "".join(lines[:k] + lines[k + 1:])


def _garble_a_line(path):
    lines = path.read_text().splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if l.strip().startswith("U("))
    lines[k] = lines[k].replace("(", "[", 1)
    return "".join(lines)


LVSDB_DAMAGE = {
    "removed": (None, f"LVS wrote no {BATCH}.lvsdb"),
    "emptied": (lambda p: "", "holds no cross-reference"),
    "cut_before_its_cross_reference": (lambda p: _lines_before(p, "Z("), "holds no cross-reference"),
    "cut_in_half": (lambda p: "".join(p.read_text().splitlines(keepends=True)[:len(p.read_text().splitlines()) // 2]),
                    "cannot read"),
    "a_line_garbled": (_garble_a_line, "cannot read"),
    "a_cross_reference_line_lost": (_drop_a_cross_reference_line, "file incomplete"),
}


@pytest.mark.parametrize("fn", READERS, ids=READER_IDS)
@pytest.mark.parametrize("damage", list(LVSDB_DAMAGE))
def test_damaged_lvsdb_is_a_flow_error_not_a_verdict(good_run, fn, damage):
    make, says = LVSDB_DAMAGE[damage]
    lvsdb = good_run / f"{BATCH}.lvsdb"
    if make is None:
        lvsdb.unlink()
    else:
        lvsdb.write_text(make(lvsdb))
    msg = one_line(fn, good_run, BATCH)
    assert says in msg and f"{BATCH}.lvsdb" in msg, msg


def _verdict_line(path):
    lines = path.read_text().splitlines(keepends=True)
    return lines, next(i for i, l in enumerate(lines) if lvs.MATCH_LINE in l)


def _log_cut(path):
    lines, k = _verdict_line(path)
    return "".join(lines[:k])


def _log_garbled(path):
    lines, k = _verdict_line(path)
    lines[k] = lines[k].replace("Netlists match.", "Netlists m@tch.")
    return "".join(lines)


LOG_DAMAGE = {
    "removed": (None, f"no LVS log"),
    "cut_before_its_verdict": (_log_cut, "no verdict line"),
    "its_verdict_line_garbled": (_log_garbled, "no verdict line"),
    "both_verdict_lines": (lambda p: p.read_text() + f"{lvs.MISMATCH_LINE}\n", "both verdict lines"),
}


@pytest.mark.parametrize("fn", READERS, ids=READER_IDS)
@pytest.mark.parametrize("damage", list(LOG_DAMAGE))
def test_damaged_lvs_log_is_a_flow_error_not_a_verdict(good_run, fn, damage):
    make, says = LOG_DAMAGE[damage]
    log = good_run / f"{BATCH}.log"
    if make is None:
        log.unlink()
    else:
        log.write_text(make(log))
    msg = one_line(fn, good_run, BATCH)
    assert says in msg and f"{BATCH}.log" in msg, msg


def _swap_verdict(log, old, new):
    text = log.read_text()
    assert text.count(old) == 1, log
    log.write_text(text.replace(old, new))


@pytest.mark.parametrize("fn", READERS, ids=READER_IDS)
def test_lvsdb_match_with_log_mismatch_is_a_flow_error(good_run, fn):
    _swap_verdict(good_run / f"{BATCH}.log", lvs.MATCH_LINE, lvs.MISMATCH_LINE)
    msg = one_line(fn, good_run, BATCH)
    assert "disagree" in msg and f"{BATCH}.lvsdb pairs every" in msg, msg


def damage_readers(r):
    return [lvs.diagnose, lvs.verdict, rows_of(r["rows"])]


@pytest.mark.parametrize("case", ["w_past_up", "ports_swapped"])
@pytest.mark.parametrize("reader", READER_IDS)
def test_lvsdb_mismatch_with_log_match_is_a_flow_error(lvs_damage, tmp_path, reader, case):
    """A real mismatch (the W case: a device pair; the ports case: the deck's port check,
    an error entry in the .lvsdb) with its log's verdict line turned into the match line."""
    r = lvs_damage[("tl_inv_1", case)]
    run, top = run_copy(r["run"], tmp_path), r["top"]
    fn = damage_readers(r)[READER_IDS.index(reader)]
    assert lvs.diagnose(run, top)
    _swap_verdict(run / f"{top}.log", lvs.MISMATCH_LINE, lvs.MATCH_LINE)
    msg = one_line(fn, run, top)
    assert "disagree" in msg and f"{top}.lvsdb has " in msg, msg


@pytest.mark.parametrize("reader", READER_IDS)
def test_port_check_errors_removed_from_the_lvsdb_disagree_with_the_log(lvs_damage, tmp_path, reader):
    """The ports case's .lvsdb without its error entries (its circuit pair is Match; only the
    deck's port check said otherwise) against its log's mismatch line: the exchanged ports
    have a batch of their own, so every row then pairs."""
    r = lvs_damage[("tl_inv_1", "ports_swapped")]
    run, top = run_copy(r["run"], tmp_path), r["top"]
    lvsdb = run / f"{top}.lvsdb"
    kept = [l for l in lvsdb.read_text().splitlines(keepends=True) if "M(E " not in l]
    lvsdb.write_text("".join(kept))
    msg = one_line(damage_readers(r)[READER_IDS.index(reader)], run, top)
    assert "disagree" in msg and "pairs every" in msg, msg


@pytest.mark.parametrize("reader", READER_IDS)
def test_garbled_error_entry_of_the_lvsdb_is_a_flow_error(lvs_damage, tmp_path, reader):
    """The ports case's .lvsdb with its first error entry's message garbled."""
    r = lvs_damage[("tl_inv_1", "ports_swapped")]
    run, top = run_copy(r["run"], tmp_path), r["top"]
    lvsdb = run / f"{top}.lvsdb"
    text = lvsdb.read_text()
    assert "M(E B('Port mismatch" in text
    lvsdb.write_text(text.replace("M(E B('Port mismatch", "M(E B(('Port mismatch", 1))
    assert f"{top}.lvsdb" in one_line(damage_readers(r)[READER_IDS.index(reader)], run, top)


def test_port_mismatch_across_two_rows_names_no_row(lvs_damage, tmp_path):
    """A top port entry between two rows' nets (R1_A vs. R2_A) is no one row's: a FlowError."""
    r = lvs_damage[("tl_inv_1", "ports_swapped")]
    run, top = run_copy(r["run"], tmp_path), r["top"]
    lvsdb = run / f"{top}.lvsdb"
    text = lvsdb.read_text()
    q = r"\\'"                     # a quote as the .lvsdb writes it inside a message
    m = re.search(rf"Port mismatch {q}R(\d+)_(\w+){q} vs\. {q}R(\d+)_", text)
    assert m and m.group(1) == m.group(3), m
    other = str((int(m.group(1)) + 1) % len(r["rows"]))
    lvsdb.write_text(text.replace(m.group(0), m.group(0)[:-len(m.group(3)) - 1] + f"{other}_", 1))
    msg = one_line(lvs.read_rows, run, top, r["rows"])
    assert "names no one row" in msg and f"{top}.lvsdb" in msg, msg


def _inputs(tmp_path, name="tl_x"):
    gds, cdl = tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl"
    gds.write_bytes(b"")
    cdl.write_text("")
    return gds, cdl


@pytest.mark.parametrize("deep", [False, True], ids=["flat", "deep"])
def test_lvs_time_out_is_one_line_flow_error(patch_here, tmp_path, deep):
    seen = {}

    def timed_out(cmd, long=False, **kwargs):
        seen.update(kwargs)
        raise subprocess.TimeoutExpired(cmd, kwargs.get("timeout"))
    patch_here(jobs, "run", timed_out)
    msg = one_line(lvs.run, *_inputs(tmp_path), None, tmp_path / "run", deep)
    assert msg.startswith("run_lvs.py timed out after") and "trimlag_lvs.log" in msg, msg
    assert seen["timeout"] == lvs.TIMEOUT_S["deep" if deep else "flat"]


@pytest.mark.parametrize("runner", ["run", "run_rows"])
def test_lvs_nonzero_exit_is_a_failed_run_even_beside_a_verdict(patch_here, tmp_path, out, lvs_rows, runner):
    """run_lvs.py exits 0 on a match and on a mismatch; a non-zero exit is a failed run,
    even when the run folder holds a readable match (here a copy of a real one)."""
    def failed(cmd, long=False, **kwargs):
        run_dir = next(a.split("=", 1)[1] for a in cmd if str(a).startswith("--run_dir="))
        for name in (f"{BATCH}.lvsdb", f"{BATCH}.log"):
            shutil.copy(out / "lvs" / "rows" / name, run_dir)
        return subprocess.CompletedProcess(cmd, 1)
    patch_here(jobs, "run", failed)
    gds, cdl = _inputs(tmp_path, BATCH)
    if runner == "run":
        msg = one_line(lvs.run, gds, cdl, BATCH, tmp_path / "run")
    else:
        msg = one_line(lvs.run_rows, gds, cdl, BATCH, ROWS, tmp_path / "run")
    assert "LVS run failed (run_lvs.py exit 1)" in msg, msg


def test_lvs_run_lvs_cannot_read_is_a_flow_error(out, row_gds, tmp_path):
    """A real failed run: the row CDL with a line KLayout's reader refuses; run_lvs.py exits 1."""
    good = signoff.row_cdl(cells.load("tl_inv_1"), out).read_text()
    cdl = tmp_path / "garbled.cdl"
    line = next(l for l in good.splitlines() if l.startswith("XC0 "))
    cdl.write_text(good.replace(line, f"{line} garbage=(", 1))
    msg = one_line(lvs.run, row_gds["tl_inv_1"], cdl, "tl_inv_1_in_row", tmp_path / "run")
    assert "LVS run failed (run_lvs.py exit 1)" in msg, msg


def test_lvs_refuses_a_gds_named_otherwise_than_its_top(tmp_path):
    gds, cdl = _inputs(tmp_path, "other")
    assert "must be tl_x.gds" in one_line(lvs.run, gds, cdl, "tl_x", tmp_path / "run")


# ---- 4c. cell size read from the GDS -------------------------------------------------

def _gds_copy(gds, tmp_path, damage):
    path = tmp_path / gds.name
    data = gds.read_bytes()
    if damage == "removed":
        return path
    if damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif damage == "boundary_layer_garbled":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        src, dst = ly.layer(*lef.BOUNDARY), ly.layer(lef.BOUNDARY[0], lef.BOUNDARY[1] + 1)
        for c in ly.each_cell():
            c.move(src, dst)
        ly.write(str(path))
    return path


@pytest.mark.parametrize("damage", ["removed", "truncated", "boundary_layer_garbled"])
def test_cell_size_from_a_damaged_gds_is_a_flow_error_not_zero(gds, tmp_path, damage):
    path = _gds_copy(gds["tl_inv_1"], tmp_path, damage)
    for fn in (signoff.cell_width, signoff.cell_area):
        msg = one_line(fn, path, "tl_inv_1")
        assert "tl_inv_1.gds" in msg, msg


def test_logic_cell_without_extracted_netlist_is_not_characterised(tmp_path):
    msg = one_line(signoff.characterise_all, [cells.load("tl_inv_1")], {}, {}, ("typ",), tmp_path, 1)
    assert msg == "no extracted netlist of tl_inv_1 to characterise"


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
