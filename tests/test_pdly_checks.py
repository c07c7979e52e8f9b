"""The checks of trimlag/pdly.py on programmable delays.

Most tests build synthetic Liberty files of a programmable delay (tests/pdly_lib.py: each
code's tables from a formula, no simulation) and move one figure: the monotonic check
(SPEC.md section 5, A1) at each corner, edge and pair of neighbouring codes just past its
limit and just inside it; the reading of each code's timing group by its `when`; LSB, DNL
and INL at the report point; the report's comparison and its goal (SPEC.md section 8,
G10). The glitch bench and the verify bench simulate the cell's own CDL with the kit's
models (typ and slow, a few seconds each): the cell keeps its output on its rail while
its select inputs switch, a copy with a select switch wired across the pull-up stack does
not, and each code's delays at the report point agree with the verify bench."""
import copy
import math
import subprocess
import sys

import pytest

import pdly_lib
from trimlag import cells, characterise, figures, liberty, pdly, spice
from trimlag.errors import FlowError

CELL = "tl_pdly2_1"
SELECT = ("S1", "S0")
CORNERS = pdly.CORNERS
PAIRS = (0, 1, 2)                        # code k against code k+1
POINT_OF = {0: (0, 0), 1: (2, 2), 2: (6, 6)}   # the table point each pair is moved at
ARGS = [sys.executable, "-m", "trimlag.pdly"]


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
    return pdly.monotonic_diffs(lib(tmp_path, res, name), CELL, SELECT)


def one_line(exc) -> str:
    text = str(exc.value)
    assert text and "\n" not in text
    return text


# ---------------------------------------------------------------- the monotonic check
@pytest.mark.parametrize("corner", CORNERS)
def test_codes_one_step_apart_pass_at_every_corner(tmp_path, corner):
    res = pdly_lib.result(corner=corner)
    codes = pdly.read_codes(lib(tmp_path, res), CELL, SELECT)
    assert codes.whens == {0: "!S1&!S0", 1: "!S1&S0", 2: "S1&!S0", 3: "S1&S0"}
    assert (codes.related, codes.pin, codes.library) == ("A", "X", spice.corner(corner).library)
    assert pdly.monotonic_diffs(codes.path, CELL, SELECT) == []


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


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("edge", pdly.EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_edge_of_code_k_plus_1_equal_or_a_step_faster_fails_a_step_slower_passes(
        tmp_path, corner, edge, pair):
    """Code k+1's edge at one table point set equal to code k's, or one step of the file
    (its 6th significant digit) faster: that point and pair fail; one step slower: the whole
    file passes. The edge is the slower one of each code here (the other edge 20 ps faster),
    so that one step above code k is also clear of the overlap; equal, the two codes overlap
    there as well, which the check names as a second line of the same point and pair."""
    other = 0.02 if edge == "cell_fall" else -0.02
    res = pdly_lib.result(corner=corner, fall_extra=other)
    point, k = POINT_OF[pair], pair
    below = at(res, k, edge, point)
    assert misses(tmp_path, moved(res, k + 1, edge, point, below + step(below))) == []
    for value in (below, below - step(below)):
        got = misses(tmp_path, moved(res, k + 1, edge, point, value))
        assert any(f"{CELL} {edge} {where(point)}: code {k + 1}" in m for m in got), got
        assert all(where(point) in m and f"code {k + 1}" in m for m in got), got
        assert len(got) == 2 and sum("overlap" in m for m in got) == 1, got


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("corner", CORNERS)
def test_overlap_at_its_limit_fails_one_step_clear_passes(tmp_path, corner, pair):
    """Code k's slower edge (fall, 20 ps above its rise) against code k+1's faster edge
    (rise) at one point: equal, or code k+1's one step below, is an overlap (the only miss:
    each edge alone is still in order); one step above passes."""
    res = pdly_lib.result(corner=corner)
    point, k = POINT_OF[pair], pair
    slower = at(res, k, "cell_fall", point)
    assert misses(tmp_path, moved(res, k + 1, "cell_rise", point, slower + step(slower))) == []
    for value in (slower, slower - step(slower)):
        got = misses(tmp_path, moved(res, k + 1, "cell_rise", point, value))
        assert len(got) == 1 and got[0].startswith(
            f"check.lib: {CELL} overlap {where(point)}: code {k}'s slower edge "
            f"{slower * 1e3:.6g} ps not faster than code {k + 1}'s faster edge "
            f"{value * 1e3:.6g} ps"), got


@pytest.mark.parametrize("a,b", [(1, 2), (0, 3)])
def test_two_codes_tables_swapped_fail_at_every_point(tmp_path, a, b):
    """The tables of two codes exchanged, their `when` kept (the unconditioned arc still the
    slowest code's, as characterised): each edge of the pair below the swap fails at all
    49 points."""
    got = misses(tmp_path, pdly_lib.swap_codes(pdly_lib.result(), a, b))
    for edge in pdly.EDGES:
        assert sum(f" {edge} at " in m and f"code {a + 1} " in m for m in got) == 49, got[:3]
    if b == 3:   # the slowest code's group now holds code 0's tables
        assert sum("unconditioned cell_rise" in m for m in got) == 49


def test_unconditioned_group_one_step_off_the_slowest_code_fails(tmp_path):
    res = pdly_lib.result()
    default = next(a for a in res["arcs"] if "slowest_code" in a)
    default["fall_transition"] = copy.deepcopy(default["fall_transition"])   # not code 3's
    v = carried(default["fall_transition"][3][4])
    default["fall_transition"][3][4] = v + step(v)
    got = misses(tmp_path, res)
    assert len(got) == 1 and "unconditioned fall_transition" in got[0] and "code 3" in got[0]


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


BAD = {
    "missing code": (lambda r: _without(r, 2), "no timing group for code 2 (S1=1 S0=0)"),
    "duplicated when": (lambda r: _when(r, 2, "!S1&S0", "S1 == 1'b0 && S0 == 1'b1"),
                        "code 1 has two timing groups"),
    "unparsable when": (lambda r: _when(r, 1, "!S1&(S0"), "does not parse"),
    "when true at two codes": (lambda r: _when(r, 3, "S1"), "true at 2 codes, not one"),
    "when names the data input": (lambda r: _when(r, 0, "!A&!S1&!S0"), "names A, not a select"),
    "sdf_cond of another code": (lambda r: _when(r, 1, "!S1&S0", "S1 == 1'b1 && S0 == 1'b1"),
                                 "does not name the levels of code 1"),
    "no unconditioned group": (lambda r: {**r, "arcs": [a for a in r["arcs"] if "code" in a]},
                               "0 unconditioned timing groups"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_liberty_a_code_group_cannot_be_told_from_fails_with_one_line(tmp_path, case):
    damage, needle = BAD[case]
    path = pdly_lib.write(damage(pdly_lib.result()), tmp_path / "bad.lib")
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(path, CELL, SELECT)
    assert needle in one_line(exc)


def test_missing_file_missing_cell_and_missing_table_fail_with_one_line(tmp_path):
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(tmp_path / "none.lib", CELL, SELECT)
    assert "Liberty file not found" in one_line(exc)
    path = lib(tmp_path, pdly_lib.result(), "good.lib")
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(path, "tl_pdly3_1", ("S2", "S1", "S0"))
    assert "0 cells of that name" in one_line(exc)
    cut = tmp_path / "cut.lib"
    cut.write_text(_cut_table(path.read_text(), "cell_fall"))
    with pytest.raises(FlowError) as exc:
        pdly.monotonic_diffs(cut, CELL, SELECT)
    assert "code 0: 0 cell_fall tables, not one" in one_line(exc)


# ---------------------------------------------------------------- LSB, DNL and INL
def test_report_point_delays_are_the_tables_at_40ps_and_5ff(tmp_path):
    res = pdly_lib.result()
    row = pdly.row_of("typ", pdly.read_codes(lib(tmp_path, res), CELL, SELECT))
    assert row.point == (40.0, 5.0)
    i, j = characterise.INDEX_1.index(0.04), characterise.INDEX_2.index(0.005)
    for e in pdly.EDGES:
        assert row.delays[e] == pytest.approx(
            [pdly_lib.code_of(res, k)[e][i][j] * 1e3 for k in range(4)], rel=1e-12)


@pytest.mark.parametrize("delays,lsb,dnl,inl", [
    ([100, 230, 290, 400], 100, [0.3, -0.4, 0.1], [0, 0.3, -0.1, 0]),
    ([400, 290, 230, 100], 100, [-2.1, -1.6, -2.3], [0, -2.1, -3.7, -6]),
    ([100, 420, 300, 400], 320 / 3, [2.0, -2.125, -0.0625], [0, 2.0, -0.125, -0.1875]),
], ids=["rising", "falling", "slowest-inside"])
def test_lsb_is_slowest_less_fastest_over_codes_less_one_in_either_order(delays, lsb, dnl, inl):
    """Unequal steps in both orders: the LSB from the slowest and fastest codes wherever they
    are, never negative (with the two exchanged a falling code order would look linear);
    a code order that falls has DNL near -2."""
    got = pdly.linearity(delays)
    assert got["lsb"] == pytest.approx(lsb) and got["lsb"] > 0
    assert got["dnl"] == pytest.approx(dnl) and got["inl"] == pytest.approx(inl, abs=1e-12)


def test_lsb_of_equal_codes_fails_closed():
    with pytest.raises(FlowError, match="no LSB"):
        pdly.linearity([300.0, 300.0, 300.0, 300.0])


def report_of(rises, falls=(500.0, 600.0, 700.0, 800.0), corners=CORNERS, glitches=None) -> str:
    rows = [pdly.Row(c, spice.corner(c).library, CELL, (40.0, 5.0),
                     ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"),
                     {"cell_rise": list(rises), "cell_fall": list(falls)}) for c in corners]
    return pdly.render(rows, pdly.glitch_section(glitches) if glitches else "")


@pytest.mark.parametrize("first_step,met", [(149.9, True), (150.0, False), (150.1, False)],
                         ids=["dnl-0.499", "dnl-0.5", "dnl-0.501"])
def test_dnl_goal_met_just_under_half_an_lsb_missed_at_and_over(tmp_path, first_step, met):
    """LSB 100 ps (500 to 800 ps over three steps), the first step 149.9, 150 or 150.1 ps:
    DNL 0.499 meets |DNL| < 0.5 LSB, 0.5 and 0.501 do not (at the one corner moved)."""
    rises = (500.0, 500.0 + first_step, 700.0, 800.0)
    path = tmp_path / "pdly.md"
    path.write_text(report_of(rises, corners=("typ",)))
    figs = pdly.parse(path)
    assert figs[("typ", f"{CELL} code 1", pdly.DNL["cell_rise"])] == pytest.approx(
        first_step / 100 - 1, abs=1e-4)
    got = pdly.unmet(figs, corners=("typ",))
    assert got == [] if met else (len(got) == 2 and all("at typ" in g for g in got))


# ---------------------------------------------------------------- the report
GLITCHES = [{"cell": CELL, "corner": c, "vdd": spice.corner(c).vdd, "a": a, "pin": p,
             "select": list(SELECT), "rail": a * spice.corner(c).vdd, "excursion": 8.3e-6 * (1 + a),
             "edge": "rise", "held": {}, "at_ns": 1.0, "edges": 8}
            for c in CORNERS for a in (0, 1) for p in SELECT]


@pytest.fixture
def written(tmp_path):
    """The report written from synthetic Liberty files of the three corners (steps a little
    unequal, so that DNL and INL are not 0) with a glitch section."""
    libs = {}
    for c in CORNERS:
        res = pdly_lib.result(corner=c, base=0.4 + 0.05 * CORNERS.index(c))
        res = moved(res, 1, "cell_rise", (2, 2), pdly_lib.code_of(res, 1)["cell_rise"][2][2] + 0.012)
        libs[c] = pdly_lib.write(res, tmp_path / f"{spice.corner(c).library}.lib")
    return pdly.write(tmp_path / "pdly.md", libs, GLITCHES, [cells.load(CELL)])


def saved(tmp_path, text: str, name: str = "candidate.md"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_report_has_a_section_a_corner_a_row_a_code_and_compares_equal_to_itself(written):
    heads = figures.headings(written)
    assert heads["typ"] == "typ: mos_tt, 1.20 V, 27 C"
    assert heads["slow"] == "slow: mos_ss, 1.08 V, 125 C"
    assert heads["fast"] == "fast: mos_ff, 1.32 V, -40 C"
    figs = pdly.parse(written)
    for c in CORNERS:
        assert [k for k, _ in pdly.code_rows(figs, c)[CELL]] == [0, 1, 2, 3]
        assert figs[(pdly.GLITCH, f"{CELL} {c}", pdly.SELECT_EDGES)] == 16
    assert figs[("typ", f"{CELL} code 1", pdly.DNL["cell_rise"])] == pytest.approx(0.08)
    assert pdly.compare(written, written) == []
    assert pdly.unmet(figs) == []


def test_report_written_again_keeps_its_glitch_section(tmp_path, written):
    text = written.read_text()
    libs = {c: tmp_path / f"{spice.corner(c).library}.lib" for c in CORNERS}
    again = pdly.write(written, libs, None, [cells.load(CELL)])
    assert again.read_text() == text


def test_report_with_a_delay_halved_fails_compare(tmp_path, written):
    key = ("slow", f"{CELL} code 2", pdly.RISE)
    bad = saved(tmp_path, figures.with_word(written.read_text(), key,
                                            lambda w: figures.fmt(float(w) / 2)))
    got = pdly.compare(written, bad)
    assert any(g.startswith("slow tl_pdly2_1 code 2 rise ps:") for g in got), got
    assert any("does not follow from its delays" in g and str(bad) in g for g in got), got


def test_report_with_two_codes_rows_swapped_fails_compare(tmp_path, written):
    lines = written.read_text().splitlines()
    section = lines.index("## fast: mos_ff, 1.32 V, -40 C")
    i, j = (next(n for n in range(section, len(lines)) if lines[n].startswith(f"| {CELL} code {k} |"))
            for k in (1, 2))
    cells_i, cells_j = lines[i].split("|"), lines[j].split("|")
    lines[i] = "|".join(cells_i[:2] + cells_j[2:])
    lines[j] = "|".join(cells_j[:2] + cells_i[2:])
    got = pdly.compare(written, saved(tmp_path, "\n".join(lines) + "\n"))
    assert "fast tl_pdly2_1 code 1 when: !S1&S0 != S1&!S0" in got, got
    assert any(g.startswith("fast tl_pdly2_1 code 2 fall ps:") for g in got), got


@pytest.mark.parametrize("shift,follows", [(0.0004, True), (0.01, False)])
def test_dnl_not_following_from_its_delays_fails_compare_within_rounding_passes(
        tmp_path, written, shift, follows):
    key = ("typ", f"{CELL} code 2", pdly.DNL["cell_fall"])
    bad = saved(tmp_path, figures.with_word(written.read_text(), key,
                                            lambda w: f"{float(w) + shift:.4f}"))
    got = pdly.compare(written, bad)
    if follows:
        assert got == []
    else:
        assert len(got) == 1 and "typ tl_pdly2_1 code 2 DNL fall LSB" in got[0] \
            and "does not follow from its delays" in got[0], got


def test_lsb_worst_and_glitch_share_not_following_fail_compare(tmp_path, written):
    text = written.read_text()
    for key in (("typ", CELL, pdly.LSB["cell_rise"]), ("fast", CELL, pdly.WORST_INL["cell_fall"]),
                (pdly.GLITCH, f"{CELL} slow", pdly.SHARE)):
        bad = saved(tmp_path, figures.with_word(text, key, lambda w: figures.fmt(float(w) * 1.1 + 0.1)))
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
def test_glitch_at_10pct_of_vdd_passes_just_above_fails(factor, passes):
    results = copy.deepcopy(GLITCHES)
    results[3]["excursion"] = 0.1 * results[3]["vdd"] * factor
    got = pdly.glitch_diffs(results)
    assert got == [] if passes else (len(got) == 1 and "S0 rise" in got[0]
                                     and "SPEC.md section 7" in got[0])


def test_glitch_results_missing_fail():
    assert pdly.glitch_diffs([]) == ["no glitch result"]
    got = pdly.glitch_diffs([r for r in GLITCHES if not (r["corner"] == "slow" and r["a"] == 1
                                                         and r["pin"] == "S1")])
    assert got == [f"{CELL} at slow: no glitch result for S1 with the data input at 1"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_select_switching_keeps_x_on_its_rail_on_the_cdl(tmp_path, corner):
    """The cell's own CDL: every select edge at every level of the others, A low then high:
    X within 10 % of VDD of A's level (a few seconds of ngspice)."""
    cell = cells.load(CELL)
    got = pdly.glitch(cell.cdl, cell, corner, tmp_path)
    assert sorted((r["a"], r["pin"]) for r in got) == [(a, p) for a in (0, 1) for p in sorted(SELECT)]
    assert all(r["rail"] == r["a"] * spice.corner(corner).vdd and r["edges"] == 8 for r in got)
    assert pdly.glitch_diffs(got) == []


def test_select_switch_wired_across_the_pull_up_stack_moves_x_and_fails(tmp_path):
    """A copy of the CDL in which S1's PMOS switch (MP9) shorts the whole pull-up stack of
    the starved stage (n1 to VDD) instead of its own unit finger: with A low and S1 low, n1
    and so X are pulled up; the glitch bench must fail."""
    cell = cells.load(CELL)
    text = cell.cdl.read_text()
    good = "MP9 pc3 S1 pc2 VDD"
    assert text.count(good) == 1
    fault = tmp_path / f"{CELL}.cdl"
    fault.write_text("* deliberate test fault: tl_pdly2_1 with MP9 wired from n1 to VDD, for "
                     "tests/test_pdly_checks.py only\n" + text.replace(good, "MP9 n1 S1 VDD VDD"))
    got = pdly.glitch_diffs(pdly.glitch(fault, cell, "typ", tmp_path / "run"))
    assert got and all("data input at 0" in g for g in got), got


# ---------------------------------------------------------------- the verify bench
def characterised_at(point: tuple, tmp_path) -> dict:
    """{code: (cell_rise, cell_fall) ns} of the CDL at typ at one table point, from
    characterise's own deck (the flow's side, which the verify bench is held against)."""
    cell = cells.load(CELL)
    spec = characterise.make_spec(CELL, cell.cdl, 1.0, {"X": "A"},
                                  {"A": "input", "S0": "input", "S1": "input", "X": "output"},
                                  settle_ns=cell.meta["settle_ns"], select=SELECT)
    arcs = characterise.arcs_of(spec)
    deck = characterise.build_deck(spec, spice.corner("typ"), arcs, [], points=[point])
    spice.run(deck, tmp_path / "char", "char")
    _, got = characterise.read_results(tmp_path / "char" / "results.txt", spec, arcs, [])
    return {a["code"]: tuple(x * 1e9 for x in got[(k, *point)][:2]) for k, a in enumerate(arcs)}


def test_each_codes_delays_agree_with_the_verify_bench_at_typ(tmp_path):
    """The CDL at typ, the report point only (one characterise deck and one verify run a
    code, under a minute): a `when` that names another code is refused; a report delay just
    past 5 % of the bench fails, just inside passes; and the report written from a Liberty
    holding the characterised delays there agrees with the bench within 5 % or 2 ps
    (SPEC.md section 7, S11)."""
    point = (characterise.INDEX_1.index(0.04), characterise.INDEX_2.index(0.005))
    delays = characterised_at(point, tmp_path)
    res = pdly_lib.result()
    for code, (rise, fall) in delays.items():
        arc = pdly_lib.code_of(res, code)
        arc["cell_rise"][point[0]][point[1]], arc["cell_fall"][point[0]][point[1]] = rise, fall
    libs = {"typ": pdly_lib.write(rebuilt(res), tmp_path / "tl_typ_1p20V_27C.lib")}
    path = pdly.write(tmp_path / "pdly.md", libs, None, [cells.load(CELL)])
    figs = pdly.parse(path)
    swapped = figures.with_word(path.read_text(), ("typ", f"{CELL} code 1", pdly.WHEN),
                                lambda w: "S1&!S0")
    with pytest.raises(FlowError, match="true at codes \\[2\\], not 1"):
        pdly.bench_codes(pdly.parse(saved(tmp_path, swapped)), ("typ",))
    measured = pdly.bench(figs, {CELL: cells.load(CELL).cdl}, tmp_path / "bench", ("typ",))
    assert sorted(measured) == [("typ", CELL, k) for k in range(4)]
    for factor, passes in ((1.049, True), (1.051, False)):
        near = {key: {e: figs[("typ", f"{CELL} code {key[2]}", pdly.DELAY[e])] / factor
                      for e in pdly.EDGES} for key in measured}
        got = pdly.bench_diffs(figs, near, ("typ",))
        assert got == [] if passes else len(got) == 8, got
    assert pdly.bench_diffs(figs, measured, ("typ",)) == []


# ---------------------------------------------------------------- command line
def test_cli_checks_a_liberty_and_writes_the_report(tmp_path, written):
    good = tmp_path / "tl_typ_1p20V_27C.lib"
    run = subprocess.run(ARGS + ["--check", str(good), "--cell", CELL], capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    bad = pdly_lib.write(pdly_lib.swap_codes(pdly_lib.result(), 0, 1), tmp_path / "bad.lib")
    run = subprocess.run(ARGS + ["--check", str(bad), "--cell", CELL], capture_output=True,
                         text=True)
    assert run.returncode == 1 and "monotonic checks differ" in run.stderr
    run = subprocess.run(ARGS + ["--check", str(tmp_path / "none.lib"), "--cell", CELL],
                         capture_output=True, text=True)
    assert run.returncode == 2 and run.stderr.count("\n") == 1 and "not found" in run.stderr
    out = tmp_path / "again.md"
    out.write_text(written.read_text())
    run = subprocess.run(ARGS + ["--libs", str(tmp_path), "--out", str(out), "--cell", CELL],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert pdly.compare(written, out) == []


# ---- the unconditioned arc: the slowest code, whichever order the codes come in ----------

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 3, 0, 1)],
                         ids=["ascending", "descending", "mixed"])
def test_default_arc_is_the_slowest_code_in_any_order(order):
    """characterise.default_arcs on codes of unequal delays given in any order: the
    unconditioned arc carries the slowest code's tables (not the fastest, not the last)."""
    from trimlag import characterise
    arcs = [pdly_lib.code_arc(k) for k in order]
    (default,) = characterise.default_arcs(arcs)
    slowest = pdly_lib.code_arc(3)
    assert default["slowest_code"] == 3
    assert default["cell_rise"] == slowest["cell_rise"] and default["cell_fall"] == slowest["cell_fall"]
    assert "cond" not in default and "code" not in default


def test_default_arc_follows_the_tables_not_the_code_number():
    """Code 1 made the slowest: the unconditioned arc is code 1's."""
    from trimlag import characterise
    arcs = [pdly_lib.code_arc(k) for k in range(4)]
    arcs[1] = {**arcs[1], "cell_rise": pdly_lib.table(2.0), "cell_fall": pdly_lib.table(2.0)}
    assert characterise.default_arcs(arcs)[0]["slowest_code"] == 1
    assert characterise.default_arcs(list(reversed(arcs)))[0]["slowest_code"] == 1
