"""The layout driver (trimlag/layout.py) and the kit's rule table (trimlag/kit.py) say no to
what they cannot use: a layout or row the script did not write (a stale file left from
before is not passed on), nothing to place or to check side by side, a cell without a
width; the kit's DRC rule table missing, cut short or garbled is one FlowError line."""
import pytest

from trimlag import cells, kit, layout
from trimlag.errors import FlowError
from oneline import one_line


@pytest.mark.parametrize("step", ["cell", "row"])
def test_layout_not_written_is_an_error_even_beside_a_stale_one(tmp_path, patch_here, step):
    """The script ran (here: not at all) and wrote nothing: the file of an earlier run in its
    place is removed first, so it is not taken for the result."""
    patch_here(layout, "run_ruby", lambda script, defs, timeout=None: None)
    out = tmp_path / ("tl_inv_1.gds" if step == "cell" else "row.gds")
    out.write_bytes(b"an earlier run's GDS")
    with pytest.raises(FlowError) as exc:
        if step == "cell":
            layout.build_cell(cells.load("tl_inv_1"), tmp_path)
        else:
            layout.place("row", [["tl_tap", "tl_inv_1", "tl_tap"]], out, tmp_path)
    one_line(exc, "wrote no GDS", str(out))
    assert not out.exists()


@pytest.mark.parametrize("rows", [[], [[]], [["tl_tap"], []]])
def test_row_of_nothing_to_place_is_an_error(tmp_path, rows):
    with pytest.raises(FlowError, match="no cells to place"):
        layout.place("row", rows, tmp_path / "row.gds", tmp_path)


def test_abutment_check_of_nothing_is_an_error():
    with pytest.raises(FlowError, match="nothing to check"):
        layout.missing_pairs([], ["tl_inv_1"], "tl_tap")
    with pytest.raises(FlowError, match="nothing to check"):
        layout.missing_pairs([["tl_tap", "tl_tap"]], ["tl_tap"], "tl_tap")


def test_abutment_rows_of_no_cell_or_without_a_width_are_an_error():
    with pytest.raises(FlowError, match="no cells to stand side by side"):
        layout.abutment_rows([], {"tl_tap": 0.96}, "tl_tap", 10.0)
    with pytest.raises(FlowError, match="no width for tl_inv_1"):
        layout.abutment_rows(["tl_inv_1"], {"tl_tap": 0.96}, "tl_tap", 10.0)


@pytest.fixture
def rule_table(tmp_path, patch_here):
    """kit.klayout_path() pointed at a folder of the test's, holding a copy of the kit's DRC
    rule table (the table read again)."""
    real = kit.klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    path = tmp_path / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    path.parent.mkdir(parents=True)
    path.write_text(real.read_text())
    patch_here(kit, "klayout_path", lambda: tmp_path)
    kit.rules.cache_clear()
    yield path
    kit.rules.cache_clear()


@pytest.mark.parametrize("case, edit, words", [
    ("removed", None, ("unreadable",)),
    ("truncated", lambda t: t[:len(t) // 2], ("not JSON",)),
    ("garbled", lambda t: t.replace('"drc_rules"', '"drc_rulez"'), ("no 'drc_rules'",)),
    ("empty_table", lambda t: '{"drc_rules": {}}', ("empty",)),
])
def test_damaged_kit_rule_table_is_one_error_line(rule_table, case, edit, words):
    assert kit.rules()["grid"] > 0
    kit.rules.cache_clear()
    if edit:
        rule_table.write_text(edit(rule_table.read_text()))
    else:
        rule_table.unlink()
    with pytest.raises(FlowError) as exc:
        kit.rules()
    one_line(exc, str(rule_table), *words)


def test_unknown_kit_view_is_an_error():
    with pytest.raises(FlowError, match="no kit standard-cell view 'gdsii'"):
        kit.stdcell("gdsii")
