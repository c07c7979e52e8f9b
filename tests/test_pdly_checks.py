"""The checks of trimlag/pdly.py on programmable delays, each on tl_pdly2_1 (select S1 S0,
4 codes) and tl_pdly3_1 (select S2 S1 S0, 8 codes).

Most tests build synthetic Liberty files of a programmable delay (tests/pdly_lib.py: each
code's tables from a formula, no simulation) and move one figure: the monotonic check
(SPEC.md section 5, A1) at each corner, edge and pair of neighbouring codes just past its
limit and just inside it; the reading of each code's timing group by its `when`; LSB, DNL
and INL at the report point; the report's comparison and its goal (SPEC.md section 8,
G10); the Liberty's conditional timing groups and leakage states. The glitch bench and the
verify bench simulate the cell's own CDL with the kit's models (typ and slow, 10 to 40 s
each): the cell keeps its output on its rail while its select inputs switch, a copy with
a select switch wired across the pull-up stack does not, and each code's delays at the
report point agree with the verify bench."""
import copy
import itertools
import math
import subprocess
import sys

import pytest

import pdly_lib
from trimlag import cells, characterise, figures, hold, liberty, pdly, spice
from trimlag.errors import FlowError
import faults

CELLS = pdly_lib.CELLS
CORNERS = pdly.CORNERS
# each code's `when`, code 0 first (most significant select input first)
WHENS = {"tl_pdly2_1": ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"),
         "tl_pdly3_1": ("!S2&!S1&!S0", "!S2&!S1&S0", "!S2&S1&!S0", "!S2&S1&S0",
                        "S2&!S1&!S0", "S2&!S1&S0", "S2&S1&!S0", "S2&S1&S0")}
# code k against code k+1, and the table point each pair is moved at
POINT_OF = {"tl_pdly2_1": {0: (0, 0), 1: (2, 2), 2: (6, 6)},
            "tl_pdly3_1": {0: (0, 0), 1: (1, 1), 2: (2, 2), 3: (3, 3), 4: (4, 4), 5: (5, 5),
                           6: (6, 6)}}
PAIRS = [pytest.param(c, k, id=f"{c}-pair{k}") for c in CELLS for k in POINT_OF[c]]
ARGS = [sys.executable, "-m", "trimlag.pdly"]


@pytest.fixture(params=CELLS)
def cell(request) -> str:
    """One programmable delay: tl_pdly2_1 or tl_pdly3_1."""
    return request.param


def count(cell: str) -> int:
    return 2 ** len(pdly_lib.select_of(cell))


# ---------------------------------------------------------------- synthetic files
def carried(v: float) -> float:
    """A figure as the Liberty file carries it (6 significant digits)."""
    return float(liberty.num(v))


def step(v: float) -> float:
    """The smallest step the file carries at v: one unit of its 6th significant digit."""
    return 10.0 ** (math.floor(math.log10(abs(v))) - 5)


def rebuilt(res: dict) -> dict:
    """A result with its unconditioned arc made again from its codes' (as characterise
    does after any change to a code)."""
    codes = [a for a in res["arcs"] if "code" in a]
    res["arcs"] = codes + characterise.default_arcs(codes)
    return res


def moved(res: dict, code: int, table: str, point: tuple, value: float) -> dict:
    """A copy with one figure of one code's table set, the unconditioned arc following."""
    res = copy.deepcopy(res)
    i, j = point
    pdly_lib.code_of(res, code)[table][i][j] = round(value, 9)
    return rebuilt(res)


def lib(tmp_path, res: dict, name: str = None):
    """The result written as a Liberty file in tmp_path (named after its corner)."""
    return pdly_lib.write(res, tmp_path / (name or f"{spice.corner(res['corner']).library}.lib"))


def at(res: dict, code: int, table: str, point: tuple) -> float:
    return carried(pdly_lib.code_of(res, code)[table][point[0]][point[1]])


def where(point: tuple) -> str:
    """The point as monotonic_diffs names it."""
    tr, cl = characterise.INDEX_1[point[0]] * 1e3, characterise.INDEX_2[point[1]] * 1e3
    return f"at {figures.fmt(tr)} ps, {figures.fmt(cl)} fF"


def misses(tmp_path, res: dict, name: str = "check.lib") -> list:
    return pdly.monotonic_diffs(lib(tmp_path, res, name), res["cell"], res["select"])


def one_line(exc) -> str:
    text = str(exc.value)
    assert text and "\n" not in text
    return text


# ---------------------------------------------------------------- the monotonic check
@pytest.mark.parametrize("corner", CORNERS)
def test_codes_one_step_apart_pass_at_every_corner(tmp_path, corner, cell):
    res = pdly_lib.result(cell, corner=corner)
    codes = pdly.read_codes(lib(tmp_path, res), cell, res["select"])
    assert codes.count == count(cell) and codes.whens == dict(enumerate(WHENS[cell]))
    assert (codes.related, codes.pin, codes.library) == ("A", "X", spice.corner(corner).library)
    assert pdly.monotonic_diffs(codes.path, cell, res["select"]) == []


def test_three_select_inputs_read_and_checked_as_two_are(tmp_path):
    """Nothing assumes two bits: a 3-bit cell's eight codes are found by their `when`, and
    two of its codes swapped fail."""
    select = ("S2", "S1", "S0")
    res = pdly_lib.result("tl_pdly3_1", select, step=0.08)
    path = pdly_lib.write(res, tmp_path / "three.lib")
    codes = pdly.read_codes(path, "tl_pdly3_1", select)
    assert codes.count == 8 and codes.whens[5] == "S2&!S1&S0"
    assert pdly.monotonic_diffs(path, "tl_pdly3_1", select) == []
    bad = pdly_lib.write(pdly_lib.swap_codes(res, 4, 5), tmp_path / "three_bad.lib")
    assert any("code 5" in m for m in pdly.monotonic_diffs(bad, "tl_pdly3_1", select))


# the Liberty groups of each cell: conditional A->X timing groups (one a code) beside the
# unconditioned one, and leakage states (A and the select inputs)
GROUPS = {"tl_pdly2_1": (4, 8), "tl_pdly3_1": (8, 16)}


def test_liberty_has_a_timing_group_a_code_one_unconditioned_and_a_leakage_state_an_input_state(
        tmp_path, cell):
    """The synthetic result as trimlag/liberty.py writes it: on X, one timing group and one
    internal_power group related to A for each code (4, or 8), their `when` the code's
    select levels, and one of each without `when` (the timing group the slowest code's
    tables); one leakage_power group for each level of A and the select inputs (8, or 16),
    exactly one true in each input state with X = A."""
    codes, states = GROUPS[cell]
    res = pdly_lib.result(cell)
    library = liberty.parse(lib(tmp_path, res))
    (found,) = [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    (x,) = [p for p in found.get_groups("pin") if str(p.args[0]).strip('"') == "X"]

    def when(g):
        w = g.get("when")
        return None if w is None else str(w).strip('"')
    for kind in ("timing", "internal_power"):
        groups = x.get_groups(kind)
        assert {str(g.get("related_pin")).strip('"') for g in groups} == {"A"}
        whens = [when(g) for g in groups]
        assert len(groups) == codes + 1 and whens.count(None) == 1, (kind, whens)
        assert sorted(w for w in whens if w) == sorted(WHENS[cell]), (kind, whens)
    (plain,) = [g for g in x.get_groups("timing") if when(g) is None]
    last = pdly_lib.code_of(res, pdly_lib.slowest(res["select"]))
    grid = hold._grid(plain.get_groups("cell_rise")[0],
                      {str(t.args[0]).strip('"'): t for t in library.get_groups("lu_table_template")},
                      "unconditioned cell_rise")
    assert list(grid.values()) == pytest.approx([v * 1e3 for row in last["cell_rise"] for v in row])
    leaks = [when(g) for g in found.get_groups("leakage_power")]
    assert len(leaks) == states == len(set(leaks)), leaks
    inputs = ["A", *res["select"]]
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        state["X"] = state["A"]
        assert sum(characterise.Function(w)(state) for w in leaks) == 1, state


@pytest.mark.parametrize("cell, pair", PAIRS)
@pytest.mark.parametrize("edge", pdly.EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_edge_of_code_k_plus_1_equal_or_a_step_faster_fails_a_step_slower_passes(
        tmp_path, corner, edge, cell, pair):
    """Code k+1's edge at one table point set equal to code k's, or one step of the file
    (its 6th significant digit) faster: that point and pair fail; one step slower: the whole
    file passes. The edge is the slower one of each code here (the other edge 20 ps faster),
    so that one step above code k is also clear of the overlap; equal, the two codes overlap
    there as well, which the check names as a second line of the same point and pair."""
    other = 0.02 if edge == "cell_fall" else -0.02
    res = pdly_lib.result(cell, corner=corner, fall_extra=other)
    point, k = POINT_OF[cell][pair], pair
    below = at(res, k, edge, point)
    assert misses(tmp_path, moved(res, k + 1, edge, point, below + step(below))) == []
    for value in (below, below - step(below)):
        got = misses(tmp_path, moved(res, k + 1, edge, point, value))
        assert any(f"{cell} {edge} {where(point)}: code {k + 1}" in m for m in got), got
        assert all(where(point) in m and f"code {k + 1}" in m for m in got), got
        assert len(got) == 2 and sum("overlap" in m for m in got) == 1, got


@pytest.mark.parametrize("cell, pair", PAIRS)
@pytest.mark.parametrize("corner", CORNERS)
def test_overlap_at_its_limit_fails_one_step_clear_passes(tmp_path, corner, cell, pair):
    """Code k's slower edge (fall, 20 ps above its rise) against code k+1's faster edge
    (rise) at one point: equal, or code k+1's one step below, is an overlap (the only miss:
    each edge alone is still in order); one step above passes."""
    res = pdly_lib.result(cell, corner=corner)
    point, k = POINT_OF[cell][pair], pair
    slower = at(res, k, "cell_fall", point)
    assert misses(tmp_path, moved(res, k + 1, "cell_rise", point, slower + step(slower))) == []
    for value in (slower, slower - step(slower)):
        got = misses(tmp_path, moved(res, k + 1, "cell_rise", point, value))
        assert len(got) == 1 and got[0].startswith(
            f"check.lib: {cell} overlap {where(point)}: code {k}'s slower edge "
            f"{slower * 1e3:.6g} ps not faster than code {k + 1}'s faster edge "
            f"{value * 1e3:.6g} ps"), got


@pytest.mark.parametrize("cell, a, b", [("tl_pdly2_1", 1, 2), ("tl_pdly2_1", 0, 3),
                                        ("tl_pdly3_1", 1, 2), ("tl_pdly3_1", 5, 6),
                                        ("tl_pdly3_1", 3, 4), ("tl_pdly3_1", 0, 7)],
                         ids=["tl_pdly2_1-codes12", "tl_pdly2_1-codes03", "tl_pdly3_1-codes12",
                              "tl_pdly3_1-codes56", "tl_pdly3_1-codes34", "tl_pdly3_1-codes07"])
def test_two_codes_tables_swapped_fail_at_every_point(tmp_path, cell, a, b):
    """The tables of two codes exchanged, their `when` kept (the unconditioned arc still the
    slowest code's, as characterised): each edge of the pair below the swap fails at all
    49 points; with the slowest code (3, or 7) swapped, the unconditioned group differs
    from it at all 49 points too."""
    res = pdly_lib.result(cell)
    got = misses(tmp_path, pdly_lib.swap_codes(res, a, b))
    for edge in pdly.EDGES:
        assert sum(f" {edge} at " in m and f"code {a + 1} " in m for m in got) == 49, got[:3]
    slowest = sum("unconditioned cell_rise" in m for m in got)
    assert slowest == (49 if b == pdly_lib.slowest(res["select"]) else 0), got[:3]


def test_unconditioned_group_one_step_off_the_slowest_code_fails(tmp_path, cell):
    res = pdly_lib.result(cell)
    last = pdly_lib.slowest(res["select"])
    default = next(a for a in res["arcs"] if "slowest_code" in a)
    assert default["slowest_code"] == last
    default["fall_transition"] = copy.deepcopy(default["fall_transition"])   # not the code's
    v = carried(default["fall_transition"][3][4])
    default["fall_transition"][3][4] = v + step(v)
    got = misses(tmp_path, res)
    assert len(got) == 1 and "unconditioned fall_transition" in got[0] and f"code {last}" in got[0]


def _without(res: dict, code: int) -> dict:
    res = copy.deepcopy(res)
    res["arcs"] = [a for a in res["arcs"] if a.get("code") != code]
    return res


def _when(res: dict, code: int, when: str, sdf: str = None) -> dict:
    res = copy.deepcopy(res)
    arc = pdly_lib.code_of(res, code)
    arc["cond"] = arc["when"] = when
    arc["sdf_cond"] = sdf or arc["sdf_cond"]
    return res


def _cut_table(text: str, table: str) -> str:
    """The Liberty text without the first `table` group (a code's, code 0)."""
    start = text.index(f"        {table} (delay_7x7) {{")
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


def _no_default(res: dict) -> dict:
    return {**res, "arcs": [a for a in res["arcs"] if "code" in a]}


BAD = {"tl_pdly2_1": {
    "missing code": (lambda r: _without(r, 2), "no timing group for code 2 (S1=1 S0=0)"),
    "duplicated when": (lambda r: _when(r, 2, "!S1&S0", "S1 == 1'b0 && S0 == 1'b1"),
                        "code 1 has two timing groups"),
    "unparsable when": (lambda r: _when(r, 1, "!S1&(S0"), "does not parse"),
    "when true at two codes": (lambda r: _when(r, 3, "S1"), "true at 2 codes, not one"),
    "when names the data input": (lambda r: _when(r, 0, "!A&!S1&!S0"), "names A, not a select"),
    "sdf_cond of another code": (lambda r: _when(r, 1, "!S1&S0", "S1 == 1'b1 && S0 == 1'b1"),
                                 "does not name the levels of code 1"),
    "no unconditioned group": (_no_default, "0 unconditioned timing groups"),
}, "tl_pdly3_1": {
    "missing code": (lambda r: _without(r, 2), "no timing group for code 2 (S2=0 S1=1 S0=0)"),
    "duplicated when": (lambda r: _when(r, 2, "!S2&!S1&S0",
                                        "S2 == 1'b0 && S1 == 1'b0 && S0 == 1'b1"),
                        "code 1 has two timing groups"),
    "unparsable when": (lambda r: _when(r, 1, "!S2&!S1&(S0"), "does not parse"),
    "when true at two codes": (lambda r: _when(r, 3, "!S2&S1"), "true at 2 codes, not one"),
    "when of one bit true at four codes": (lambda r: _when(r, 3, "S1"), "true at 4 codes, not one"),
    "when without S2 true at two codes": (lambda r: _when(r, 5, "!S1&S0"), "true at 2 codes, not one"),
    "when names the data input": (lambda r: _when(r, 0, "!A&!S2&!S1&!S0"), "names A, not a select"),
    "sdf_cond of another code": (lambda r: _when(r, 1, "!S2&!S1&S0",
                                                 "S2 == 1'b1 && S1 == 1'b1 && S0 == 1'b1"),
                                 "does not name the levels of code 1"),
    "sdf_cond without S2": (lambda r: _when(r, 5, "S2&!S1&S0", "S1 == 1'b0 && S0 == 1'b1"),
                            "does not name the levels of code 5"),
    "no unconditioned group": (_no_default, "0 unconditioned timing groups"),
}}


@pytest.mark.parametrize("cell, case", [pytest.param(c, k, id=f"{c}-{k}")
                                        for c in CELLS for k in BAD[c]])
def test_liberty_a_code_group_cannot_be_told_from_fails_with_one_line(tmp_path, cell, case):
    damage, needle = BAD[cell][case]
    res = pdly_lib.result(cell)
    path = pdly_lib.write(damage(res), tmp_path / "bad.lib")
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(path, cell, res["select"])
    assert needle in one_line(exc)


def test_missing_file_missing_cell_and_missing_table_fail_with_one_line(tmp_path, cell):
    select = pdly_lib.select_of(cell)
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(tmp_path / "none.lib", cell, select)
    assert "Liberty file not found" in one_line(exc)
    path = lib(tmp_path, pdly_lib.result(cell), "good.lib")
    other = next(c for c in CELLS if c != cell)          # not in this file
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(path, other, pdly_lib.select_of(other))
    assert "0 cells of that name" in one_line(exc)
    cut = tmp_path / "cut.lib"
    cut.write_text(_cut_table(path.read_text(), "cell_fall"))
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(cut, cell, select)
    assert "code 0: 0 cell_fall tables, not one" in one_line(exc)


# ---------------------------------------------------------------- LSB, DNL and INL
def test_report_point_delays_are_the_tables_at_40ps_and_5ff(tmp_path, cell):
    res = pdly_lib.result(cell)
    row = pdly.row_of("typ", pdly.read_codes(lib(tmp_path, res), cell, res["select"]))
    assert row.point == (40.0, 5.0) and row.whens == WHENS[cell]
    i, j = characterise.INDEX_1.index(0.04), characterise.INDEX_2.index(0.005)
    for e in pdly.EDGES:
        assert row.delays[e] == pytest.approx(
            [pdly_lib.code_of(res, k)[e][i][j] * 1e3 for k in range(count(cell))], rel=1e-12)


@pytest.mark.parametrize("delays,lsb,dnl,inl", [
    ([100, 230, 290, 400], 100, [0.3, -0.4, 0.1], [0, 0.3, -0.1, 0]),
    ([400, 290, 230, 100], 100, [-2.1, -1.6, -2.3], [0, -2.1, -3.7, -6]),
    ([100, 420, 300, 400], 320 / 3, [2.0, -2.125, -0.0625], [0, 2.0, -0.125, -0.1875]),
    ([100, 200, 310, 390, 500, 600, 700, 800], 100, [0, 0.1, -0.2, 0.1, 0, 0, 0],
     [0, 0, 0.1, -0.1, 0, 0, 0, 0]),
    ([800, 700, 600, 500, 390, 310, 200, 100], 100, [-2, -2, -2, -2.1, -1.8, -2.1, -2],
     [0, -2, -4, -6, -8.1, -9.9, -12, -14]),
    ([100, 240, 300, 800, 500, 600, 700, 750], 100, [0.4, -0.4, 4.0, -4.0, 0, 0, -0.5],
     [0, 0.4, 0, 4.0, 0, 0, 0, -0.5]),
], ids=["rising", "falling", "slowest-inside", "rising-8", "falling-8", "slowest-inside-8"])
def test_lsb_is_slowest_less_fastest_over_codes_less_one_in_either_order(delays, lsb, dnl, inl):
    """Unequal steps in both orders: the LSB from the slowest and fastest codes wherever they
    are, never negative (with the two exchanged a falling code order would look linear);
    a code order that falls has DNL near -2."""
    got = pdly.linearity(delays)
    assert got["lsb"] == pytest.approx(lsb) and got["lsb"] > 0
    assert got["dnl"] == pytest.approx(dnl, abs=1e-12)
    assert got["inl"] == pytest.approx(inl, abs=1e-12)


@pytest.mark.parametrize("codes", [4, 8])
def test_lsb_of_equal_codes_fails_closed(codes):
    with pytest.raises(FlowError, match="no LSB"):
        pdly.linearity([300.0] * codes)


def report_of(cell, rises, falls=None, corners=CORNERS, glitches=None) -> str:
    """A report of one cell from its delays at the report point (falls: 500 ps, then
    100 ps a code)."""
    falls = [500.0 + 100.0 * k for k in range(count(cell))] if falls is None else falls
    rows = [pdly.Row(c, spice.corner(c).library, cell, (40.0, 5.0), WHENS[cell],
                     {"cell_rise": list(rises), "cell_fall": list(falls)}) for c in corners]
    return pdly.render(rows, pdly.glitch_section(glitches) if glitches else "")


@pytest.mark.parametrize("first_step,met", [(149.9, True), (150.0, False), (150.1, False)],
                         ids=["dnl-0.499", "dnl-0.5", "dnl-0.501"])
def test_dnl_goal_met_just_under_half_an_lsb_missed_at_and_over(tmp_path, cell, first_step, met):
    """LSB 100 ps (500 to 800 ps over three steps, or to 1200 ps over seven), the first step
    149.9, 150 or 150.1 ps: DNL 0.499 meets |DNL| < 0.5 LSB, 0.5 and 0.501 do not (code 1,
    and code 2 the other way, at the one corner moved)."""
    rises = [500.0 + 100.0 * k for k in range(count(cell))]
    rises[1] = 500.0 + first_step
    path = tmp_path / "pdly.md"
    path.write_text(report_of(cell, rises, corners=("typ",)))
    figs = pdly.parse(path)
    assert figs[("typ", f"{cell} code 1", pdly.DNL["cell_rise"])] == pytest.approx(
        first_step / 100 - 1, abs=1e-4)
    got = pdly.unmet(figs, corners=("typ",), cell_list=[cells.load(cell)])
    assert got == [] if met else (len(got) == 2 and all(f"{cell} at typ: code" in g for g in got)
                                  and "code 1 " in got[0] and "code 2 " in got[1]), got


# ---------------------------------------------------------------- the report
def glitches(cell: str) -> list:
    """Synthetic glitch results of one cell: each corner, data level and select pin, the
    walk's n x 2^n select edges (8, or 24)."""
    select = pdly_lib.select_of(cell)
    return [{"cell": cell, "corner": c, "vdd": spice.corner(c).vdd, "a": a, "pin": p,
             "select": list(select), "rail": a * spice.corner(c).vdd,
             "excursion": 8.3e-6 * (1 + a), "edge": "rise", "held": {}, "at_ns": 1.0,
             "edges": len(select) * 2 ** len(select)}
            for c in CORNERS for a in (0, 1) for p in select]


@pytest.fixture
def written(tmp_path, cell):
    """The report of one cell written from synthetic Liberty files of the three corners
    (steps a little unequal, so that DNL and INL are not 0) with a glitch section."""
    libs = {}
    for c in CORNERS:
        res = pdly_lib.result(cell, corner=c, base=0.4 + 0.05 * CORNERS.index(c))
        res = moved(res, 1, "cell_rise", (2, 2), pdly_lib.code_of(res, 1)["cell_rise"][2][2] + 0.012)
        libs[c] = pdly_lib.write(res, tmp_path / f"{spice.corner(c).library}.lib")
    return pdly.write(tmp_path / "pdly.md", libs, glitches(cell), [cells.load(cell)])


def saved(tmp_path, text: str, name: str = "candidate.md"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_report_has_a_section_a_corner_a_row_a_code_and_compares_equal_to_itself(written, cell):
    heads = figures.headings(written)
    assert heads["typ"] == "typ: mos_tt, 1.20 V, 27 C"
    assert heads["slow"] == "slow: mos_ss, 1.08 V, 125 C"
    assert heads["fast"] == "fast: mos_ff, 1.32 V, -40 C"
    figs = pdly.parse(written)
    edges = {"tl_pdly2_1": 16, "tl_pdly3_1": 48}[cell]     # n x 2^n a data level, two levels
    for c in CORNERS:
        assert [k for k, _ in pdly.code_rows(figs, c)[cell]] == list(range(count(cell)))
        assert [r[pdly.WHEN] for _, r in pdly.code_rows(figs, c)[cell]] == list(WHENS[cell])
        assert figs[(pdly.GLITCH, f"{cell} {c}", pdly.SELECT_EDGES)] == edges
    assert figs[("typ", f"{cell} code 1", pdly.DNL["cell_rise"])] == pytest.approx(0.08)
    assert pdly.compare(written, written) == []
    assert pdly.unmet(figs, cell_list=[cells.load(cell)]) == []


def test_report_written_again_keeps_its_glitch_section(tmp_path, written, cell):
    text = written.read_text()
    libs = {c: tmp_path / f"{spice.corner(c).library}.lib" for c in CORNERS}
    again = pdly.write(written, libs, None, [cells.load(cell)])
    assert again.read_text() == text


@pytest.mark.parametrize("code", [2, 3])
def test_report_with_a_delay_halved_fails_compare(tmp_path, written, cell, code):
    key = ("slow", f"{cell} code {code}", pdly.RISE)
    bad = saved(tmp_path, faults.with_word(written.read_text(), key,
                                            lambda w: figures.fmt(float(w) / 2)))
    got = pdly.compare(written, bad)
    assert any(g.startswith(f"slow {cell} code {code} rise ps:") for g in got), got
    assert any("does not follow from its delays" in g and str(bad) in g for g in got), got


# two codes whose rows are exchanged below their names (code 1 and 2; 5 and 6 of 8)
ROW_SWAPS = {"tl_pdly2_1": [(1, 2)], "tl_pdly3_1": [(1, 2), (5, 6)]}


def test_report_with_two_codes_rows_swapped_fails_compare(tmp_path, written, cell):
    for a, b in ROW_SWAPS[cell]:
        lines = written.read_text().splitlines()
        section = lines.index("## fast: mos_ff, 1.32 V, -40 C")
        i, j = (next(n for n in range(section, len(lines))
                     if lines[n].startswith(f"| {cell} code {k} |")) for k in (a, b))
        cells_i, cells_j = lines[i].split("|"), lines[j].split("|")
        lines[i] = "|".join(cells_i[:2] + cells_j[2:])
        lines[j] = "|".join(cells_j[:2] + cells_i[2:])
        got = pdly.compare(written, saved(tmp_path, "\n".join(lines) + "\n"))
        assert f"fast {cell} code {a} when: {WHENS[cell][a]} != {WHENS[cell][b]}" in got, got
        assert any(g.startswith(f"fast {cell} code {b} fall ps:") for g in got), got


@pytest.mark.parametrize("shift,follows", [(0.0004, True), (0.01, False)])
def test_dnl_not_following_from_its_delays_fails_compare_within_rounding_passes(
        tmp_path, written, cell, shift, follows):
    code = count(cell) - 2        # code 2, or code 6
    key = ("typ", f"{cell} code {code}", pdly.DNL["cell_fall"])
    bad = saved(tmp_path, faults.with_word(written.read_text(), key,
                                            lambda w: f"{float(w) + shift:.4f}"))
    got = pdly.compare(written, bad)
    if follows:
        assert got == []
    else:
        assert len(got) == 1 and f"typ {cell} code {code} DNL fall LSB" in got[0] \
            and "does not follow from its delays" in got[0], got


def test_lsb_worst_and_glitch_share_not_following_fail_compare(tmp_path, written, cell):
    text = written.read_text()
    for key in (("typ", cell, pdly.LSB["cell_rise"]), ("fast", cell, pdly.WORST_INL["cell_fall"]),
                (pdly.GLITCH, f"{cell} slow", pdly.SHARE)):
        bad = saved(tmp_path, faults.with_word(text, key, lambda w: figures.fmt(float(w) * 1.1 + 0.1)))
        got = pdly.compare(written, bad)
        assert len(got) == 1 and got[0].startswith(" ".join(key)), (key, got)


# ---------------------------------------------------------------- the glitch bench
@pytest.mark.parametrize("n", [1, 2, 3])
def test_select_walk_takes_each_edge_once_at_every_level_of_the_others(n):
    walk = pdly.select_walk(n)
    steps = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == 0 and len(steps) == n * 2 ** n
    assert all(bin(a ^ b).count("1") == 1 for a, b in steps)
    assert len(set(steps)) == len(steps)


@pytest.mark.parametrize("factor,passes", [(1.0, True), (1.0001, False)])
def test_glitch_at_10pct_of_vdd_passes_just_above_fails(cell, factor, passes):
    results = copy.deepcopy(glitches(cell))
    moved = next(r for r in results if (r["corner"], r["a"], r["pin"]) == ("typ", 1, "S0"))
    moved["excursion"] = 0.1 * moved["vdd"] * factor
    got = pdly.glitch_diffs(results)
    assert got == [] if passes else (len(got) == 1 and f"{cell} at typ: data input at 1, S0 rise"
                                     in got[0] and "SPEC.md section 7" in got[0]), got


def test_glitch_results_missing_fail(cell):
    assert pdly.glitch_diffs([]) == ["no glitch result"]
    for pin in pdly_lib.select_of(cell):
        got = pdly.glitch_diffs([r for r in glitches(cell) if not (
            r["corner"] == "slow" and r["a"] == 1 and r["pin"] == pin)])
        assert got == [f"{cell} at slow: no glitch result for {pin} with the data input at 1"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_select_switching_keeps_x_on_its_rail_on_the_cdl(tmp_path, cell, corner):
    """The cell's own CDL: every select edge at every level of the others (n x 2^n edges: 8,
    or 24), A low then high: X within 10 % of VDD of A's level (10 s of ngspice for 2 select
    inputs, 40 s for 3)."""
    c = cells.load(cell)
    got = pdly.glitch(c.cdl, c, corner, tmp_path)
    edges = {"tl_pdly2_1": 8, "tl_pdly3_1": 24}[cell]
    assert sorted((r["a"], r["pin"]) for r in got) == [(a, p) for a in (0, 1)
                                                       for p in sorted(c.select)]
    assert all(r["rail"] == r["a"] * spice.corner(corner).vdd and r["edges"] == edges for r in got)
    assert pdly.glitch_diffs(got) == []


# stage B's pull-down gated by the most significant select input instead of n3
FAULT = {"tl_pdly2_1": ("MNB", "MNB n4 n3 VSS VSS", "MNB n4 S1 VSS VSS"),
         "tl_pdly3_1": ("MNB", "MNB n4 n3 VSS VSS", "MNB n4 S2 VSS VSS")}


def test_select_input_wired_to_a_pull_down_gate_moves_x_and_fails(tmp_path, cell):
    """A copy of the CDL in which stage B's pull-down (MNB) takes the most significant select
    input (S1, or S2) on its gate instead of n3: with A high (n4 held high by stage B's
    starved stack alone) and that input high, the pull-down pulls n4 low and X falls; with A
    low and that input low, n4 is driven by nothing. The glitch bench must fail, with the
    data input high among its misses."""
    c = cells.load(cell)
    device, good, bad = FAULT[cell]
    text = c.cdl.read_text()
    assert text.count(good) == 1
    fault = tmp_path / f"{cell}.cdl"
    fault.write_text(f"* deliberate test fault: {cell} with {device}'s gate on a select input, for "
                     "tests/test_pdly_checks.py only\n" + text.replace(good, bad))
    got = pdly.glitch_diffs(pdly.glitch(fault, c, "typ", tmp_path / "run"))
    assert any("data input at 1" in g for g in got), got
    assert all(g.startswith(f"{cell} at typ: data input at ") and "S24" in g for g in got), got


# ---------------------------------------------------------------- the verify bench
def characterised_at(name: str, point: tuple, tmp_path) -> dict:
    """{code: (cell_rise, cell_fall) ns} of the CDL at typ at one table point, from
    characterise's own deck (the flow's side, which the verify bench is held against)."""
    cell = cells.load(name)
    spec = characterise.make_spec(name, cell.cdl, 1.0, {"X": "A"},
                                  {"A": "input", **{p: "input" for p in cell.select},
                                   "X": "output"},
                                  settle_ns=cell.meta["settle_ns"], select=cell.select)
    arcs = characterise.arcs_of(spec)
    deck = characterise.build_deck(spec, spice.corner("typ"), arcs, [], points=[point])
    spice.run(deck, tmp_path / "char", "char")
    _, got = characterise.read_results(tmp_path / "char" / "results.txt", spec, arcs, [])
    return {a["code"]: tuple(x * 1e9 for x in got[(k, *point)][:2]) for k, a in enumerate(arcs)}


def test_each_codes_delays_agree_with_the_verify_bench_at_typ(tmp_path, cell):
    """The CDL at typ, the report point only (one characterise deck and one verify run a
    code, under a minute): a `when` that names another code (code 2's on code 1) is
    refused; a report delay just past 5 % of the bench fails, just inside passes; and the
    report written from a Liberty holding the characterised delays there agrees with the
    bench within 5 % or 2 ps (SPEC.md section 7, S11)."""
    point = (characterise.INDEX_1.index(0.04), characterise.INDEX_2.index(0.005))
    delays = characterised_at(cell, point, tmp_path)
    assert sorted(delays) == list(range(count(cell)))
    res = pdly_lib.result(cell)
    for code, (rise, fall) in delays.items():
        arc = pdly_lib.code_of(res, code)
        arc["cell_rise"][point[0]][point[1]], arc["cell_fall"][point[0]][point[1]] = rise, fall
    libs = {"typ": pdly_lib.write(rebuilt(res), tmp_path / "tl_typ_1p20V_27C.lib")}
    only = [cells.load(cell)]
    path = pdly.write(tmp_path / "pdly.md", libs, None, only)
    figs = pdly.parse(path)
    swapped = faults.with_word(path.read_text(), ("typ", f"{cell} code 1", pdly.WHEN),
                                lambda w: WHENS[cell][2])
    with pytest.raises(FlowError, match="true at codes \\[2\\], not 1"):
        pdly.bench_codes(pdly.parse(saved(tmp_path, swapped)), ("typ",))
    measured = pdly.bench(figs, {cell: cells.load(cell).cdl}, tmp_path / "bench", ("typ",))
    assert sorted(measured) == [("typ", cell, k) for k in range(count(cell))]
    for factor, passes in ((1.049, True), (1.051, False)):
        near = {key: {e: figs[("typ", f"{cell} code {key[2]}", pdly.DELAY[e])] / factor
                      for e in pdly.EDGES} for key in measured}
        got = pdly.bench_diffs(figs, near, ("typ",), only)
        assert got == [] if passes else len(got) == 2 * count(cell), got
    assert pdly.bench_diffs(figs, measured, ("typ",), only) == []


# ---------------------------------------------------------------- command line
def test_cli_checks_a_liberty_and_writes_the_report(tmp_path, written, cell):
    good = tmp_path / "tl_typ_1p20V_27C.lib"
    run = subprocess.run(ARGS + ["--check", str(good), "--cell", cell], capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    bad = pdly_lib.write(pdly_lib.swap_codes(pdly_lib.result(cell), 0, 1), tmp_path / "bad.lib")
    run = subprocess.run(ARGS + ["--check", str(bad), "--cell", cell], capture_output=True,
                         text=True)
    assert run.returncode == 1 and "monotonic checks differ" in run.stderr
    run = subprocess.run(ARGS + ["--check", str(tmp_path / "none.lib"), "--cell", cell],
                         capture_output=True, text=True)
    assert run.returncode == 2 and run.stderr.count("\n") == 1 and "not found" in run.stderr
    out = tmp_path / "again.md"
    out.write_text(written.read_text())
    run = subprocess.run(ARGS + ["--libs", str(tmp_path), "--out", str(out), "--cell", cell],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert pdly.compare(written, out) == []


# ---- the unconditioned arc: the slowest code, whichever order the codes come in ----------

@pytest.mark.parametrize("cell, order", [
    ("tl_pdly2_1", (0, 1, 2, 3)), ("tl_pdly2_1", (3, 2, 1, 0)), ("tl_pdly2_1", (2, 3, 0, 1)),
    ("tl_pdly3_1", (0, 1, 2, 3, 4, 5, 6, 7)), ("tl_pdly3_1", (7, 6, 5, 4, 3, 2, 1, 0)),
    ("tl_pdly3_1", (5, 7, 0, 2, 6, 1, 3, 4))],
    ids=["tl_pdly2_1-ascending", "tl_pdly2_1-descending", "tl_pdly2_1-mixed",
         "tl_pdly3_1-ascending", "tl_pdly3_1-descending", "tl_pdly3_1-mixed"])
def test_default_arc_is_the_slowest_code_in_any_order(cell, order):
    """characterise.default_arcs on codes of unequal delays given in any order: the
    unconditioned arc carries the slowest code's tables (3, or 7; not the fastest, not
    the last)."""
    select = pdly_lib.select_of(cell)
    arcs = [pdly_lib.code_arc(k, select) for k in order]
    (default,) = characterise.default_arcs(arcs)
    last = pdly_lib.slowest(select)
    slowest = pdly_lib.code_arc(last, select)
    assert default["slowest_code"] == last
    assert default["cell_rise"] == slowest["cell_rise"] and default["cell_fall"] == slowest["cell_fall"]
    assert "cond" not in default and "code" not in default


def test_default_arc_follows_the_tables_not_the_code_number(cell):
    """Code 1 made the slowest: the unconditioned arc is code 1's."""
    select = pdly_lib.select_of(cell)
    arcs = [pdly_lib.code_arc(k, select) for k in range(count(cell))]
    arcs[1] = {**arcs[1], "cell_rise": pdly_lib.table(2.0), "cell_fall": pdly_lib.table(2.0)}
    assert characterise.default_arcs(arcs)[0]["slowest_code"] == 1
    assert characterise.default_arcs(list(reversed(arcs)))[0]["slowest_code"] == 1
