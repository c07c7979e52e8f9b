"""The Liberty readers of trimlag/liberty.py fail closed: parse() and read() on a file
removed, truncated or with a line garbled (a table row removed or shortened, a figure
that is not a number, a table or cell_leakage_power removed) give one FlowError line
naming the file, and so do compare(), hotter_diffs() and corner_diffs(), which read
through them; a cell missing from either side is a difference, both ways. The limits a
written Liberty must state (max_transition, default_max_transition, max_capacitance) are
the greatest index figure by value, whatever the order of the index, and a capacitance
range is (least, greatest) around its mean, the gate liberty.write() runs before a file
is moved into place."""
import copy
import json
import re
from pathlib import Path

import pytest

from trimlag import LIB, liberty, spice
from trimlag.characterise import load_result
from trimlag.errors import FlowError

CASES = Path(__file__).parent / "cases"
TYP, SLOW, HOT = (LIB / f"{spice.corner(k).library}.lib" for k in ("typ", "slow", "hot"))
TABLE = re.compile(r"^        cell_rise \(delay_7x7\) \{\n.*?^        \}\n", re.M | re.S)


def first_table(text: str) -> re.Match:
    return TABLE.search(text)


def row_removed(text: str) -> str:
    """The second row of the first cell_rise table taken out (the file still parses)."""
    m = first_table(text)
    lines = m.group(0).splitlines(keepends=True)
    return text[:m.start()] + "".join(lines[:3] + lines[4:]) + text[m.end():]


def row_short(text: str) -> str:
    """The first row of the first cell_rise table without its last figure."""
    m = first_table(text)
    block = re.sub(r', [-\d.e]+(", \\)', r"\1", m.group(0), count=1)
    return text[:m.start()] + block + text[m.end():]


def not_a_number(text: str) -> str:
    """The first figure of the first cell_rise table written as 0.04x5."""
    m = first_table(text)
    block = re.sub(r'"[-\d.e]+,', '"0.04x5,', m.group(0), count=1)
    return text[:m.start()] + block + text[m.end():]


def table_removed(text: str) -> str:
    m = first_table(text)
    return text[:m.start()] + text[m.end():]


def leakage_removed(text: str) -> str:
    out, n = re.subn(r"^    cell_leakage_power : \S+;\n", "", text, count=1, flags=re.M)
    assert n == 1
    return out


def syntax_garbled(text: str) -> str:
    out, n = re.subn(r"^    area : ", "    area ; ", text, count=1, flags=re.M)
    assert n == 1
    return out


def truncated(text: str) -> str:
    return text[: len(text) // 2]


GARBLED = {"row-removed": (row_removed, "rows of values"),
           "row-short": (row_short, "holds 6 values, its index has 7"),
           "not-a-number": (not_a_number, "'0.04x5' is not a number"),
           "table-removed": (table_removed, "0 cell_rise tables, not one"),
           "leakage-removed": (leakage_removed, "cell_leakage_power is missing"),
           "syntax": (syntax_garbled, "does not parse"),
           "truncated": (truncated, "does not parse")}


def damaged(tmp_path, source: Path, edit) -> Path:
    path = tmp_path / source.name
    path.write_text(edit(source.read_text()))
    return path


def one_line(exc, *needles) -> str:
    text = str(exc.value)
    assert "\n" not in text, text
    for needle in needles:
        assert needle in text, (needle, text)
    return text


# ---- parse and read on the committed files and their damaged copies -------------

@pytest.mark.parametrize("path", sorted(LIB.glob("*.lib")), ids=lambda p: p.name)
def test_committed_liberty_holds_what_it_must(path):
    assert liberty.problems(liberty.parse(path), limits=True) == []
    assert liberty.read(path).get_groups("cell")


def test_removed_liberty_is_one_line(tmp_path):
    for reader in (liberty.parse, liberty.read):
        with pytest.raises(FlowError) as err:
            reader(tmp_path / "none.lib")
        one_line(err, "unreadable", "none.lib")


@pytest.mark.parametrize("case", GARBLED)
def test_damaged_liberty_is_refused_by_read_with_one_line(tmp_path, case):
    edit, needle = GARBLED[case]
    path = damaged(tmp_path, TYP, edit)
    with pytest.raises(FlowError) as err:
        liberty.read(path)
    one_line(err, str(path), needle)


@pytest.mark.parametrize("case", ["row-removed", "row-short", "not-a-number", "syntax", "truncated"])
def test_damaged_table_is_refused_by_parse_with_one_line(tmp_path, case):
    """parse() itself checks every table's shape and figures (the kit's Liberty too)."""
    edit, needle = GARBLED[case]
    path = damaged(tmp_path, TYP, edit)
    with pytest.raises(FlowError) as err:
        liberty.parse(path)
    one_line(err, str(path), needle)


def test_a_table_row_longer_than_its_index_is_refused(tmp_path):
    def longer(text):
        m = first_table(text)
        block = re.sub(r'(", \\)', r', 0.5\1', m.group(0), count=1)
        return text[:m.start()] + block + text[m.end():]
    with pytest.raises(FlowError) as err:
        liberty.parse(damaged(tmp_path, TYP, longer))
    one_line(err, "row 0 holds 8 values, its index has 7")


def test_a_table_naming_no_template_is_refused(tmp_path):
    path = damaged(tmp_path, TYP, lambda t: t.replace("cell_rise (delay_7x7)", "cell_rise (delay_9x9)", 1))
    with pytest.raises(FlowError) as err:
        liberty.parse(path)
    one_line(err, "template delay_9x9 is not in the library")


# ---- compare --------------------------------------------------------------------

@pytest.mark.parametrize("side", ["reference", "candidate"])
@pytest.mark.parametrize("case", GARBLED)
def test_compare_with_a_damaged_side_is_one_line(tmp_path, case, side):
    edit, needle = GARBLED[case]
    bad = damaged(tmp_path, TYP, edit)
    pair = (bad, TYP) if side == "reference" else (TYP, bad)
    with pytest.raises(FlowError) as err:
        liberty.compare(*pair)
    one_line(err, str(bad), needle)


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_compare_with_a_side_removed_is_one_line(tmp_path, side):
    pair = (tmp_path / "none.lib", TYP) if side == "reference" else (TYP, tmp_path / "none.lib")
    with pytest.raises(FlowError) as err:
        liberty.compare(*pair)
    one_line(err, "none.lib")


def without_cell(text: str, cell: str) -> str:
    out, n = re.subn(rf"^  cell \({cell}\) \{{.*?^  \}}\n", "", text, flags=re.M | re.S)
    assert n == 1
    return out


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_compare_with_a_cell_missing_on_either_side_is_a_difference(tmp_path, side):
    bad = damaged(tmp_path, TYP, lambda t: without_cell(t, "tl_inv_2"))
    pair = (bad, TYP) if side == "reference" else (TYP, bad)
    diffs = liberty.compare(*pair)
    assert diffs and all(d.startswith("cell(tl_inv_2)/") and d.endswith(f"only in {TYP}")
                         for d in diffs), diffs[:3]


# ---- hotter_diffs and corner_diffs -----------------------------------------------

@pytest.mark.parametrize("side", ["hot", "cooler"])
@pytest.mark.parametrize("case", GARBLED)
def test_hotter_diffs_with_a_damaged_side_is_one_line(tmp_path, case, side):
    edit, needle = GARBLED[case]
    bad = damaged(tmp_path, HOT if side == "hot" else SLOW, edit)
    with pytest.raises(FlowError) as err:
        liberty.hotter_diffs(bad, SLOW) if side == "hot" else liberty.hotter_diffs(HOT, bad)
    one_line(err, str(bad), needle)


def test_hotter_diffs_with_a_side_removed_is_one_line(tmp_path):
    for pair in ((tmp_path / "none.lib", SLOW), (HOT, tmp_path / "none.lib")):
        with pytest.raises(FlowError) as err:
            liberty.hotter_diffs(*pair)
        one_line(err, "none.lib")


def first_column_dropped(text: str) -> str:
    """Every table and template index without its first figure: a file of the right shape
    on a 7x6 grid (the greatest load, 0.1 pF, kept, so max_capacitance still holds)."""
    def drop(m):
        return m.group(1) + re.sub(r'"[-\d.e]+, ', '"', m.group(2))
    text = re.sub(r"(index_2 \()(\"[^\"]*\")", lambda m: m.group(1) + re.sub(r'^"[-\d.e]+, ', '"', m.group(2)), text)
    return re.sub(r"(values \( \\\n)(.*?\);)", drop, text, flags=re.S)


def test_hotter_table_with_fewer_figures_than_the_cooler_is_a_difference(tmp_path):
    """A hot Liberty whose tables (and indices) hold one column fewer parses and holds what
    a Liberty must, but no figure of a shorter table passes unseen: each cell_rise and
    cell_fall table is a difference, and so is each index."""
    hot = damaged(tmp_path, HOT, first_column_dropped)
    assert liberty.problems(liberty.parse(hot)) == []
    diffs = liberty.hotter_diffs(hot, SLOW)
    counted = [d for d in diffs if d.endswith(f": 42 figures at {hot}, 49 at {SLOW}")]
    tables = [k for k in liberty.flatten(liberty.read(SLOW))
              if re.search(r"/cell_(rise|fall)\([^)]*\)/values$", k)]
    assert len(counted) == len(tables) and tables, diffs[:3]
    assert sum("/index_2:" in d for d in diffs) == 2, diffs[:3]


def test_hotter_diffs_without_any_delay_table_is_one_line(tmp_path):
    """Two files with no timing group between them: nothing is compared, which is no pass."""
    def no_timing(text):
        return re.sub(r"^      timing \(\) \{\n.*?^      \}\n", "", text, flags=re.M | re.S)
    (tmp_path / "h").mkdir()
    (tmp_path / "s").mkdir()
    hot, slow = damaged(tmp_path / "h", HOT, no_timing), damaged(tmp_path / "s", SLOW, no_timing)
    with pytest.raises(FlowError) as err:
        liberty.hotter_diffs(hot, slow)
    one_line(err, "no cell_rise or cell_fall table")


@pytest.mark.parametrize("case", ["not-a-number", "truncated", "leakage-removed"])
def test_corner_diffs_of_a_damaged_file_is_one_line(tmp_path, case):
    edit, needle = GARBLED[case]
    bad = damaged(tmp_path, HOT, edit)
    with pytest.raises(FlowError) as err:
        liberty.corner_diffs(bad, "hot")
    one_line(err, str(bad), needle)


def test_corner_diffs_with_a_voltage_that_is_not_a_number_is_one_line(tmp_path):
    bad = damaged(tmp_path, HOT, lambda t: t.replace("nom_voltage : 1.08;", "nom_voltage : 1.0x8;"))
    with pytest.raises(FlowError) as err:
        liberty.corner_diffs(bad, "hot")
    one_line(err, str(bad), "nom_voltage is not a number")


# ---- the limits and ranges a written Liberty states ------------------------------

ORDERS = {"ascending": [0, 1, 2, 3, 4, 5, 6], "descending": [6, 5, 4, 3, 2, 1, 0],
          "greatest-first": [6, 0, 1, 2, 3, 4, 5], "greatest-in-the-middle": [0, 1, 2, 6, 3, 4, 5]}


def shuffled(order, max_transition=None, max_capacitance=None) -> dict:
    """tl_inv_1's typ result with both indices (and every table's rows and columns)
    in `order`; the pins' limits as given (default: the greatest index figures)."""
    res = load_result(CASES / "tl_inv_1.typ.json")
    res["index_1"] = [res["index_1"][k] for k in order]
    res["index_2"] = [res["index_2"][k] for k in order]
    for arc in res["arcs"]:
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                  "rise_power", "fall_power"):
            arc[t] = [[arc[t][i][j] for j in order] for i in order]
    res["pins"]["A"]["max_transition"] = max(res["index_1"]) if max_transition is None \
        else max_transition(res["index_1"])
    res["pins"]["Y"]["max_capacitance"] = max(res["index_2"]) if max_capacitance is None \
        else max_capacitance(res["index_2"])
    return res


@pytest.mark.parametrize("order", ORDERS)
def test_limits_at_the_greatest_index_figure_pass_in_any_index_order(tmp_path, order):
    """Written from indices in any order, the file states default_max_transition 1.5 ns
    (the template takes the greatest index_1 figure, not the last) and passes the gate."""
    path = liberty.write([shuffled(ORDERS[order])], tmp_path / TYP.name)
    library = liberty.read(path)
    assert float(library.get("default_max_transition")) == 1.5
    cell = library.get_groups("cell")[0]
    limits = {str(p.args[0]): float(p.get("max_transition") or p.get("max_capacitance"))
              for p in cell.get_groups("pin")}
    assert limits == {"A": 1.5, "Y": 0.1}


@pytest.mark.parametrize("order", ["descending", "greatest-first", "greatest-in-the-middle"])
@pytest.mark.parametrize("limit", ["max_transition", "max_capacitance"])
def test_a_limit_at_the_last_index_figure_not_the_greatest_is_refused(tmp_path, order, limit):
    """A limit taken by position (the index's last figure) where the last is not the
    greatest: write() refuses it in one line and writes nothing."""
    res = shuffled(ORDERS[order], **{limit: lambda index: index[-1]})
    index = res["index_1" if limit == "max_transition" else "index_2"]
    assert index[-1] < max(index)
    out = tmp_path / TYP.name
    with pytest.raises(FlowError) as err:
        liberty.write([res], out)
    one_line(err, f"{limit} {index[-1]:g} is not the greatest index figure {max(index):g}",
             "(not written)")
    assert not out.exists()


@pytest.mark.parametrize("limit", ["default_max_transition", "max_transition", "max_capacitance"])
@pytest.mark.parametrize("factor", [0.5, 2.0], ids=["below", "above"])
def test_a_limit_off_the_greatest_index_figure_is_a_problem(tmp_path, limit, factor):
    text = TYP.read_text()
    value = {"default_max_transition": "1.5", "max_transition": "1.5", "max_capacitance": "0.1"}[limit]
    bad, n = re.subn(rf"^(\s*){limit} : {value};", rf"\g<1>{limit} : {float(value) * factor:g};",
                     text, count=1, flags=re.M)
    assert n == 1
    path = tmp_path / TYP.name
    path.write_text(bad)
    assert liberty.problems(liberty.parse(path)) == []      # read() holds no limit
    got = liberty.problems(liberty.parse(path), limits=True)
    assert len(got) == 1 and f"{limit} {float(value) * factor:g} is not the greatest" in got[0], got


def test_greatest_is_taken_by_value_in_every_order():
    """liberty.greatest on a template whose index is in each order."""
    for order in ORDERS.values():
        values = [[0.01, 0.02, 0.04, 0.08, 0.2, 0.5, 1.5][k] for k in order]
        text = ("library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n"
                f"    index_1 (\"{', '.join(map(str, values))}\");\n  }}\n}}\n")
        from liberty.parser import parse_liberty
        assert liberty.greatest(parse_liberty(text), liberty.TRANSITION_VARS) == 1.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("order", ["least-first", "greatest-first"])
def test_capacitance_range_is_least_then_greatest(tmp_path, edge, order):
    """A range (least, greatest) around the mean passes; the two exchanged is the one
    problem; the written range comes from min() and max() of the figures, in any order."""
    res = load_result(CASES / "tl_inv_1.typ.json")
    lo, hi = res["pins"]["A"][f"{edge}_capacitance_range"]
    assert lo < hi
    res["pins"]["A"][f"{edge}_capacitance_range"] = [lo, hi] if order == "least-first" else [hi, lo]
    out = tmp_path / TYP.name
    if order == "least-first":
        assert liberty.problems(liberty.read(liberty.write([res], out)), limits=True) == []
    else:
        with pytest.raises(FlowError) as err:
            liberty.write([res], out)
        one_line(err, f"{edge}_capacitance_range", "is not the least and greatest")


def test_capacitance_range_not_holding_its_mean_is_a_problem(tmp_path):
    res = load_result(CASES / "tl_inv_1.typ.json")
    lo, hi = res["pins"]["A"]["rise_capacitance_range"]
    res["pins"]["A"]["rise_capacitance"] = hi * 1.5
    with pytest.raises(FlowError) as err:
        liberty.write([res], tmp_path / TYP.name)
    one_line(err, "rise_capacitance_range", "around its mean")


def test_cli_check_holds_the_limits(tmp_path):
    import subprocess
    import sys
    from trimlag import ROOT
    ok = subprocess.run([sys.executable, "-m", "trimlag.liberty", "check", str(TYP)], cwd=ROOT,
                        capture_output=True, text=True)
    assert ok.returncode == 0 and "limits the greatest index figures" in ok.stdout, ok.stderr
    bad = tmp_path / TYP.name
    bad.write_text(TYP.read_text().replace("default_max_transition : 1.5;", "default_max_transition : 0.5;"))
    proc = subprocess.run([sys.executable, "-m", "trimlag.liberty", "check", str(bad)], cwd=ROOT,
                          capture_output=True, text=True)
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2 and len(lines) == 1 and "default_max_transition 0.5" in lines[0], proc.stderr
