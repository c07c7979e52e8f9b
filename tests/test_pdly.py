"""The programmable delays (cells with a `select` in their .toml) against their own checks,
on the CI's build: the targets of the specification (SPEC.md section 8, G9), the codes in
order at every corner and table point (A1), X still while a select input moves (S24), each
code's Liberty groups against the independent bench, the block's tied select pins, and
reports/pdly.md regenerated and re-simulated. The checks' own cases on synthetic Liberty
files are in test_pdly_checks.py."""
import re

import pytest

from trimlag import LIB, ROOT, block, cells, compare, figures, liberty, pdly, spice, verify

PDLY = [c for c in cells.all_cells() if c.select]
CI_CORNERS = ("typ", "slow")
PEER = "sg13g2_dlygate4sd3_1"
UNMET = ROOT / "UNMET.md"


def lib_of(corner, where=LIB):
    return where / f"{spice.corner(corner).library}.lib"


def name(x):
    return str(x).strip('"')


def test_there_is_a_programmable_delay():
    assert "tl_pdly2_1" in [c.name for c in PDLY]


# ---- the targets (SPEC.md section 8, G9) --------------------------------------------

TARGET_STEP_PS = 100.0      # G9: step at typical, 50 ps input (10-90 %), 5 fF
TARGET_AREA = 27.0          # G9: um2


def targets(report, cell="tl_pdly2_1") -> dict:
    """{target: (figure, limit, met)} of G9 from a kit comparison report (typ, point A):
    the step each edge ((code 3 - code 0) / 3), the area, A's input capacitance and the
    output edges against the kit's delay gate."""
    figs = figures.parse(report)
    last = 2 ** len(cells.load(cell).select) - 1
    get = lambda row, col: figs[("typ", row, col)]
    first, slow = f"{cell} code 0", f"{cell} code {last}"
    out = {}
    for edge in ("tplh", "tphl"):
        step = (get(slow, f"A {edge} ps") - get(first, f"A {edge} ps")) / last
        out[f"step {edge} ps"] = (step, TARGET_STEP_PS, step >= TARGET_STEP_PS)
    area = get(first, "area um2")
    out["area um2"] = (area, TARGET_AREA, area <= TARGET_AREA)
    for row in (first, slow):
        cin = get(row, "A Cin fF")
        out[f"{row} Cin fF"] = (cin, get(PEER, "A Cin fF"), cin <= get(PEER, "A Cin fF"))
        for e in ("rise", "fall"):
            edge = get(row, f"A {e} ps")
            out[f"{row} {e} ps"] = (edge, get(PEER, f"A {e} ps"), edge <= get(PEER, f"A {e} ps"))
    return out


def unmet_row(ident: str) -> str:
    rows = [l for l in UNMET.read_text().splitlines()
            if l.startswith("|") and ident in re.split(r"[ ,|]+", l.split("|")[1])]
    return rows[0] if rows else ""


@pytest.mark.parametrize("goal, kinds", [("G9", ("area",)), ("G14", ("step", "Cin", "rise", "fall"))])
def test_pdly2_targets(kit_report, goal, kinds):
    """G9 (area) and G14 (step, input capacitance, output edges) on the CI's own kit
    comparison: every target met, and UNMET.md has no row for the goal; or UNMET.md's row
    names each miss with the figure reached."""
    got = {k: v for k, v in targets(kit_report).items() if any(w in k for w in kinds)}
    assert got
    missed = {k: v for k, v in got.items() if not v[2]}
    row = unmet_row(goal)
    if not missed:
        assert not row, f"{goal} met ({got}) but UNMET.md still holds it"
        return
    assert row, f"{goal} missed ({missed}) and UNMET.md has no row for it"
    for what, (value, limit, _) in missed.items():
        assert figures.fmt(value) in row or f"{value:.1f}" in row, (what, value, row)


# ---- the codes in order (SPEC.md section 5, A1) ------------------------------------------

@pytest.mark.parametrize("corner", ("typ", "slow", "fast"))
def test_codes_monotonic_without_overlap_at_every_corner(corner, views):
    """Every table point of the committed Liberty at every corner, and of the CI's own at
    typical and slow: each code slower than the one below it on both edges, no two codes
    overlapping, the unconditioned group the slowest code."""
    files = [lib_of(corner)] + ([lib_of(corner, views)] if corner in CI_CORNERS else [])
    for path in files:
        for c in PDLY:
            assert pdly.monotonic_diffs(path, c.name, c.select) == [], path


# ---- each code against the independent bench ---------------------------------------

def misses_of(verified, edit, tmp_path, corner="typ"):
    lib = liberty.parse(lib_of(corner))
    edit(lib)
    path = tmp_path / f"{corner}.lib"
    path.write_text(str(lib))
    return verify.compare(verified[corner], path)


def groups(lib, cell, kind="timing"):
    c = next(c for c in lib.get_groups("cell") if name(c.args[0]) == cell)
    out = next(p for p in c.get_groups("pin") if name(p.get("direction")) == "output")
    return out.get_groups(kind)


def test_bench_finds_every_code(verified):
    """The bench simulated each code of each programmable delay at every corner it runs."""
    for corner in CI_CORNERS:
        for c in PDLY:
            m = next(m for m in verified[corner] if m["cell"] == c.name)
            got = sorted(tuple(a["levels"][p] for p in c.select) for a in m["arcs"])
            assert got == sorted(tuple((k >> (len(c.select) - 1 - i)) & 1
                                       for i in range(len(c.select)))
                                 for k in range(2 ** len(c.select))), got
            assert set(m["pins"]) == set(c.inputs)


def test_when_with_s0_and_s1_exchanged_fails_the_bench(verified, tmp_path):
    def exchange(lib):
        for kind in ("timing", "internal_power"):
            for g in groups(lib, "tl_pdly2_1", kind):
                if g.get("when") is not None:
                    w = name(g.get("when")).replace("S0", "@").replace("S1", "S0").replace("@", "S1")
                    g["when"] = liberty_string(w)
    misses = misses_of(verified, exchange, tmp_path)
    # codes 1 and 2 trade places; codes 0 and 3 read the same either way
    assert any("S1=0 S0=1" in m for m in misses) and any("S1=1 S0=0" in m for m in misses), misses
    assert not any("S1=0 S0=0" in m or "S1=1 S0=1" in m for m in misses), misses


def liberty_string(text):
    from liberty.types import EscapedString
    return EscapedString(text)


def test_two_codes_tables_swapped_fails_the_bench(verified, tmp_path):
    def swap(lib):
        a, b = (g for g in groups(lib, "tl_pdly2_1") if name(g.get("when")) in ("!S1&S0", "S1&S0"))
        for t in ("cell_rise", "cell_fall"):
            ta, tb = a.get_groups(t)[0], b.get_groups(t)[0]
            va, vb = ta["values"], tb["values"]
            ta["values"], tb["values"] = vb, va
    misses = misses_of(verified, swap, tmp_path)
    assert any("S1=0 S0=1" in m and "cell_" in m for m in misses), misses
    assert any("S1=1 S0=1" in m and "cell_" in m for m in misses), misses
    assert not any("S1=0 S0=0" in m or "S1=1 S0=0" in m for m in misses), misses


def test_unconditioned_group_not_the_slowest_fails_the_bench(verified, tmp_path):
    """The group without `when` given the fastest code's delays: the bench holds it to the
    slowest code it measured."""
    def fastest(lib):
        gs = groups(lib, "tl_pdly2_1")
        plain = next(g for g in gs if g.get("when") is None)
        first = next(g for g in gs if name(g.get("when")) == "!S1&!S0")
        for t in ("cell_rise", "cell_fall"):
            plain.get_groups(t)[0]["values"] = first.get_groups(t)[0]["values"]
    misses = misses_of(verified, fastest, tmp_path)
    assert misses and all("without when" in m for m in misses), misses


def test_a_code_group_missing_fails_the_bench(verified, tmp_path):
    def drop(lib):
        out = next(p for p in next(c for c in lib.get_groups("cell")
                                   if name(c.args[0]) == "tl_pdly2_1").get_groups("pin")
                   if name(p.get("direction")) == "output")
        gone = next(g for g in out.groups if g.group_name == "timing"
                    and name(g.get("when")) == "S1&!S0")
        out.groups.remove(gone)
    misses = misses_of(verified, drop, tmp_path)
    assert any("S1=1 S0=0" in m and "0 timing" in m for m in misses), misses


# ---- the block: the select pins tied, one code -----------------------------------------

def test_block_ties_the_select_pins_to_the_tie_cells():
    macros = block.lef_macros()
    libcells = block.liberty_cells()
    ties = block.tie_cells(macros, libcells)
    names = block.default_cells(macros, libcells)
    text = block.chain_verilog(names, block.chain_length(names), macros, ties,
                               block.select_levels(names))
    line = next(l for l in text.splitlines() if l.strip().startswith("tl_pdly2_1 "))
    hi = next(p for c, p in ties.items() if macros[c]["class"] == "CORE TIEHIGH")
    lo = next(p for c, p in ties.items() if macros[c]["class"] == "CORE TIELOW")
    assert f".S1({hi})" in line and f".S0({lo})" in line, line


def test_block_without_the_tie_it_needs_is_one_error_line():
    from trimlag.errors import FlowError
    macros = block.lef_macros()
    libcells = block.liberty_cells()
    ties = {c: p for c, p in block.tie_cells(macros, libcells).items()
            if macros[c]["class"] != "CORE TIEHIGH"}
    with pytest.raises(FlowError, match="no tie cell drives 1"):
        block.chain_verilog(["tl_pdly2_1"], 24, macros, ties, block.select_levels(["tl_pdly2_1"]))


# ---- the kit comparison at the fastest and the slowest code -----------------------------

def test_kit_report_holds_both_codes_beside_the_peer(kit_report):
    rows = {row for (_, row, _) in figures.parse(kit_report)}
    for c in PDLY:
        last = 2 ** len(c.select) - 1
        for code in (0, last):
            assert f"{c.name} code {code}" in rows
            assert f"{c.name} code {code}/{PEER}" in rows


# ---- X still while a select input moves (SPEC.md section 7, S24) ------------------------

@pytest.mark.parametrize("corner", pdly.GLITCH_CORNERS)
def test_select_change_with_a_steady_does_not_move_x(netlists, out, corner, shown):
    results = [g for c in PDLY for g in pdly.glitch(netlists[c.name], c, corner,
                                                   out / "glitch" / corner / c.name)]
    assert pdly.glitch_diffs(results) == []
    worst = max(results, key=lambda r: r["excursion"])
    shown.append(f"select glitch at {corner}: largest excursion {worst['excursion'] * 1e3:.3g} mV "
                 f"({worst['cell']}, {worst['pin']}, data input {worst['a']})")


# ---- reports/pdly.md ------------------------------------------------------------------

def test_report_regenerated_within_tolerance(views, tmp_path):
    """The report's figures from the CI's own Liberty at typical and slow and the committed
    one at fast (CI does not characterise fast) against the committed report."""
    libs = {**pdly.lib_paths(), **{k: v for k, v in pdly.lib_paths(views).items() if k in CI_CORNERS}}
    again = pdly.write(tmp_path / "pdly.md", libs, None, PDLY)
    assert pdly.compare(pdly.REPORT, again, pdly.OWN) == []


def test_every_report_figure_agrees_with_the_bench(pdly_bench):
    figs = pdly.parse(pdly.REPORT)
    assert pdly.bench_diffs(figs, pdly_bench) == []
    assert len(pdly_bench) == sum(2 ** len(c.select) for c in PDLY) * len(pdly.CORNERS)


def test_report_with_a_delay_doubled_fails_the_bench(pdly_bench, tmp_path):
    key = ("typ", "tl_pdly2_1 code 2", pdly.RISE)
    text = figures.with_word(pdly.REPORT.read_text(), key, lambda w: figures.fmt(2 * float(w)))
    (tmp_path / "pdly.md").write_text(text)
    misses = pdly.bench_diffs(pdly.parse(tmp_path / "pdly.md"), pdly_bench)
    assert len(misses) == 1 and "typ tl_pdly2_1 code 2 cell_rise" in misses[0], misses


def test_dnl_goal_or_its_unmet_row():
    """The DNL goal (SPEC.md section 8, G10, as the 3-bit cell's; the 2-bit cell is held to it
    too): every |DNL| of the committed report below 0.5 LSB, or UNMET.md names the miss."""
    misses = pdly.unmet(pdly.parse(pdly.REPORT))
    if misses:
        assert "DNL" in unmet_row("G10"), misses


# ---- OpenSTA on the real Liberty, each code ----------------------------------------------

STA_CASE = (ROOT / "tests" / "cases" / "pdly2_one.v", "pdly2_one", ROOT / "tests" / "cases" / "pdly2_one.sdc")
SLEW_PS, LOAD_FF = 40.0, 5.0        # pdly2_one.sdc: a table point of every Liberty


@pytest.mark.parametrize("where", ("lib", "views"))
def test_opensta_times_each_code_at_its_liberty_figure(where, views, tmp_path, shown):
    """The committed typical Liberty and the CI's own: with `set_case_analysis` on S1 and S0
    each code's A->X arrival (max and min, rise and fall) is that code's cell_rise/cell_fall
    at the SDC's point within 0.5 ps (`SPEC.md` section 7, S25); without it, the max path is
    the slowest code and the min path the fastest."""
    from trimlag import sta
    lib = lib_of("typ", LIB if where == "lib" else views)
    codes = pdly.read_codes(lib, "tl_pdly2_1", ("S1", "S0"))
    want = {k: {e: codes.tables[k][f"cell_{e}"][(SLEW_PS, LOAD_FF)] / 1e3 for e in ("rise", "fall")}
            for k in range(codes.count)}
    got = {}
    for k in range(codes.count):
        levels = pdly.code_levels(("S1", "S0"), k)
        reports = sta.path_reports([lib], *STA_CASE, "x", {"s1": levels["S1"], "s0": levels["S0"]},
                                   tmp_path / f"code{k}")
        for (delay, edge), report in reports.items():
            got[(k, delay, edge)] = sta.arrival(report)
            assert abs(got[(k, delay, edge)] - want[k][edge]) <= 0.0005, (k, delay, edge)
    free = {key: sta.arrival(r) for key, r in
            sta.path_reports([lib], *STA_CASE, "x", None, tmp_path / "free").items()}
    for edge in ("rise", "fall"):
        assert abs(free[("max", edge)] - max(w[edge] for w in want.values())) <= 0.0005
        assert abs(free[("min", edge)] - min(w[edge] for w in want.values())) <= 0.0005
    if where == "lib":
        shown.append("OpenSTA, tl_pdly2_1 A->X at 40 ps, 5 fF (typ, committed Liberty): " + "; ".join(
            f"code {k} {got[(k, 'max', 'rise')] * 1e3:.1f}/{got[(k, 'max', 'fall')] * 1e3:.1f} ps"
            for k in range(codes.count)))
