"""reports/hold.md: the minimum delay of the hold-fix cells and delay gates at fast, -40 C.

CI regenerates only the typ and slow Liberty, so the fast Liberty is the committed
lib/tl_fast_1p32V_m40C.lib: the report is written again from it and compared with the
committed one, and what proves its fast figures is the re-simulation of every figure of
our cells on the independent bench (trimlag/verify.py) from the CI's extracted netlists.
Damaged Liberty copies (rise and fall swapped, delays halved) and a minimum taken as the
maximum fail that bench; each gate passes just inside its limit and fails just past it."""
import subprocess
import sys
from dataclasses import replace

import pytest

from trimlag import LIB, ROOT, cells, compare, figures, hold, lef, liberty, spec, verify
from trimlag.errors import FlowError
from liberty.types import EscapedString

REPORT = hold.REPORT
ARGS = [sys.executable, "-m", "trimlag.hold"]

# a hold block's section, as trimlag/holdblock.py writes it: figure | value
BLOCK = """## hold: every cell available

| figure | value |
|---|---|
| hold-fix buffer chosen | tl_hold1_1 |
| hold slack at fast after routing ns | 0.0123 |
| setup slack ps | 812.0 |
| inserted tl_hold1_1 | 12 |
| inserted cell area um2 | 96.77 |
| LVS mismatch | 0 |
"""


def words_of(line: str) -> list:
    return [w.strip() for w in line.strip().strip("|").split("|")]


def edit(text: str, row: str, col: str, fn, follow: bool = True) -> str:
    """fn applied to one figure of the table row named `row` (unique in the report),
    written at full precision; with `follow`, min ps/um2 and x goal of that row follow."""
    lines = text.splitlines()
    (i,) = [k for k, line in enumerate(lines) if line.startswith(f"| {row} |")]
    top = i
    while lines[top - 1].startswith("|"):
        top -= 1
    head, words = words_of(lines[top]), words_of(lines[i])
    at = {c: k for k, c in enumerate(head)}
    words[at[col]] = str(fn(figures._value(words[at[col]])))
    if follow and hold.DPA in at and col not in hold.DERIVED:
        dpa = float(words[at["min ps"]]) / float(words[at["area um2"]])
        words[at[hold.DPA]], words[at[hold.RATIO]] = str(dpa), str(dpa / hold.GOAL)
    lines[i] = "| " + " | ".join(words) + " |"
    return "\n".join(lines) + "\n"


def saved(tmp_path, text: str, name: str = "candidate.md"):
    path = tmp_path / name
    path.write_text(text)
    return path


def own_text() -> str:
    """The committed report without the hold block's sections (make writes them), so that a
    made-up block section can stand in their place."""
    text = REPORT.read_text()
    return text[:len(text) - len(hold.block_text(REPORT))].rstrip("\n") + "\n"


def fake_row(name, minimum, area=8.064, at=(40.0, 5.0), group=hold.HOLD) -> hold.Row:
    """A report row made up for a gate: min at `at`, light and heavy figures above it."""
    light, heavy = (10.0, 0.5), (1500.0, 100.0)
    return hold.Row(group, "tl_fast_1p32V_m40C", name, area, minimum, "cell_fall", at, light,
                    heavy, {e: minimum * 1.1 for e in hold.EDGES},
                    {e: minimum * 5 for e in hold.EDGES})


def fake_cell(name):
    """A hold-fix cell of the registry made up for a test (tl_dly4_1's .toml, renamed)."""
    dly = cells.load("tl_dly4_1")
    return replace(dly, name=name, meta={**dly.meta, "hold_fix": True})


def bench_of(row: hold.Row) -> dict:
    """verify.measure's figures (ns) for a made-up row, agreeing with it everywhere."""
    figs = {(row.at[0] / 1e3, row.at[1] / 1e3, row.edge): row.minimum / 1e3,
            (row.at[0] / 1e3, row.at[1] / 1e3, "cell_rise"): row.minimum * 1.2 / 1e3}
    for point, values in ((row.light_point, row.light), (row.heavy_point, row.heavy)):
        for edge, v in values.items():
            figs[(point[0] / 1e3, point[1] / 1e3, edge)] = v / 1e3
    return {row.name: {"arcs": [{"figures": figs}]}}


def ours(figs: dict) -> list:
    return sorted({row for section, row, _ in figs if section in (hold.HOLD, hold.DELAY)})


# ---- the committed report ------------------------------------------------------

def test_report_regenerated_from_the_committed_fast_liberty_matches_the_committed_one(tmp_path):
    """The fast Liberty is not rebuilt in CI: the report written again from lib/ equals
    reports/hold.md (figures within 1 % or 0.5 ps, text exact). The hold block's section
    is not rebuilt here; its figures are the hold block's to compare."""
    path = hold.write(tmp_path / "hold.md")
    assert hold.compare(REPORT, path, hold.OWN) == []


def test_report_holds_every_hold_fix_cell_delay_gate_and_kit_gate_and_no_other():
    figs = hold.parse(REPORT)
    want = hold.our_cells()
    for section, names in ((hold.HOLD, want[hold.HOLD]), (hold.DELAY, want[hold.DELAY]),
                           (hold.KIT, list(hold.KIT_GATES))):
        assert sorted({row for s, row, _ in figs if s == section}) == sorted(names), section
    assert set(want[hold.DELAY]) >= {"tl_dly2_1", "tl_dly4_1", "tl_dly6_1"}
    assert {c.name for c in cells.all_cells() if c.meta.get("hold_fix") is True} \
        == set(want[hold.HOLD])


def test_report_areas_are_the_lef_sizes():
    """Ours against lib/tl_cells.lef, the kit's against the kit LEF (4 digits: 0.1 %)."""
    figs = hold.parse(REPORT)
    for (section, row, col), area in figs.items():
        if col == "area um2":
            w, h = (lef.lef_size(LIB / "tl_cells.lef", row) if section != hold.KIT
                    else (compare.kit_area(row), 1.0))
            assert abs(area - w * h) <= 1e-3 * w * h, (row, area, w * h)


def test_minimum_is_no_larger_than_any_figure_the_report_gives():
    figs = hold.parse(REPORT)
    for section in hold.GROUPS:
        for row in {r for s, r, _ in figs if s == section}:
            f = {c: figs[(section, row, c)] for c in hold.COLUMNS}
            assert f["min ps"] <= min(f[c] for c in hold.COLUMNS if c.endswith(" rise ps")
                                      or c.endswith(" fall ps")), row
            assert f["edge"] in hold.EDGES


def test_unmet_md_has_the_hold_fix_goal_row_exactly_when_a_hold_fix_cell_misses_36():
    """UNMET.md holds the goal of a hold-fix cell (SPEC.md section 8, the rows whose figure is
    its min ps/um2 in reports/hold.md) exactly when hold.unmet finds it below 36 ps/um2."""
    goals = {r["evidence"].split(";")[2].strip(): r["id"] for r in spec.rows()
             if r.get("evidence", "").startswith("figure: reports/hold.md")}
    assert set(goals) == set(hold.our_cells()[hold.HOLD])
    assert all(r["limit"] == f">= {hold.GOAL:g}" for r in spec.rows() if r["id"] in goals.values())
    missed = {line.split(":")[0] for line in hold.unmet(hold.parse(REPORT))}
    listed = spec.unmet()
    assert {c for c, i in goals.items() if i in listed} == missed


@pytest.mark.parametrize("dpa,met", [(36.0, True), (36.01, True), (35.99, False)],
                         ids=["at-36", "above", "just-below"])
def test_goal_at_36_is_met_just_below_is_not(tmp_path, dpa, met):
    """A hold-fix cell at 36.00 ps/um2 (as the report writes it) meets the goal, at 35.99
    not; a delay gate below it is no hold-fix miss."""
    rows = [fake_row("tl_hold9_1", dpa * 8.064),
            fake_row("tl_dly9_1", 10 * 8.064, group=hold.DELAY)]
    figs = hold.parse(saved(tmp_path, hold.render(rows)))
    assert figs[(hold.HOLD, "tl_hold9_1", hold.DPA)] == dpa
    assert hold.unmet(figs, [fake_cell("tl_hold9_1")]) == \
        ([] if met else [f"tl_hold9_1: {dpa:.2f} ps/um2 < 36"])


# ---- the comparison: each gate just inside and just past --------------------------

# (row, column, floor of a time figure in its unit or 0): a time whose 1 % is above
# 0.5 ps, one whose floor is larger (10 ps), a kit figure, an area; the hold block's
# slack in ns (floor 0.0005 ns) and in ps (1 %), and an area. A count has no tolerance:
# moved by one it is the one difference (test_count_moved_by_one_and_text_changed_are_caught,
# and tests/test_figures.py for every count of the committed reports)
GATES = [("tl_dly4_1", "min ps", 0.5), ("tl_dly2_1", "min tr ps", 0.5),
         ("sg13g2_dlygate4sd3_1", "light fall ps", 0.5), ("tl_dly6_1", "area um2", 0),
         ("hold slack at fast after routing ns", "value", 0.0005),
         ("setup slack ps", "value", 0.5), ("inserted cell area um2", "value", 0)]


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("row,col,floor", GATES, ids=[f"{r}-{c}" for r, c, _ in GATES])
def test_figure_moved_just_inside_its_limit_passes_just_past_fails(tmp_path, row, col, floor,
                                                                   sign):
    """Moved by 0.99 x max(1 %, floor) a figure passes; by 1.01 x it is the one difference."""
    text = own_text() + "\n" + BLOCK
    reference = saved(tmp_path, text, "reference.md")
    (key,) = [k for k in hold.parse(reference) if k[1:] == (row, col)]
    x = hold.parse(reference)[key]
    limit = max(0.01 * abs(x), floor)
    inside = saved(tmp_path, edit(text, row, col, lambda v: v + sign * 0.99 * limit))
    assert hold.compare(reference, inside) == []
    past = saved(tmp_path, edit(text, row, col, lambda v: v + sign * 1.01 * limit))
    assert [d.split(":")[0] for d in hold.compare(reference, past)] == [" ".join(key)]


def test_count_moved_by_one_and_text_changed_are_caught(tmp_path):
    text = own_text() + "\n" + BLOCK
    reference = saved(tmp_path, text, "reference.md")
    for row, col, fn in (("inserted tl_hold1_1", "value", lambda v: v + 1),
                         ("hold-fix buffer chosen", "value", lambda v: "tl_buf_1"),
                         ("tl_dly4_1", "edge", lambda v: "cell_fall"),
                         ("delay gates", "Liberty", lambda v: "tl_typ_1p20V_27C")):
        diffs = hold.compare(reference, saved(tmp_path, edit(text, row, col, fn)))
        assert len(diffs) == 1 and f" {row} {col}: " in diffs[0], diffs


def test_missing_and_extra_rows_and_changed_prose_are_caught(tmp_path):
    text = REPORT.read_text()
    gone = "\n".join(x for x in text.splitlines() if not x.startswith("| tl_dly6_1 |")) + "\n"
    assert hold.compare(REPORT, saved(tmp_path, gone)) == \
        [f"delay gates tl_dly6_1: row only in {REPORT}"]
    extra = text.replace("| tl_dly6_1 |", "| tl_dly8_1 |")
    assert sorted(d.split(":")[0] for d in hold.compare(REPORT, saved(tmp_path, extra))) == \
        ["delay gates tl_dly6_1", "delay gates tl_dly8_1"]
    prose = text.replace("where a hold fix is weakest", "where a hold fix is strongest")
    diffs = hold.compare(REPORT, saved(tmp_path, prose))
    assert len(diffs) == 1 and diffs[0].startswith("text differs"), diffs
    numbers = text.replace("goal, 36 ps/um2", "goal, 37 ps/um2")   # prose numbers are masked
    assert hold.compare(REPORT, saved(tmp_path, numbers)) == []


@pytest.mark.parametrize("col", hold.DERIVED)
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_derived_figure_just_inside_follows_just_past_does_not(tmp_path, col, sign):
    """min ps/um2 against min / area and x goal against min ps/um2 / 36: 0.2 % of its own
    figures (figures.DERIVED_TOL) at 0.99 x passes, at 1.01 x is the one difference."""
    text = REPORT.read_text()
    figs = hold.parse(REPORT)
    key = (hold.DELAY, "tl_dly4_1")
    want = (figs[key + ("min ps",)] / figs[key + ("area um2",)] if col == hold.DPA
            else figs[key + (hold.DPA,)] / hold.GOAL)
    for k, ok in ((0.99, True), (1.01, False)):
        value = want * (1 + sign * k * figures.DERIVED_TOL)
        moved = edit(text, "tl_dly4_1", col, lambda v: value, follow=False)
        if col == hold.DPA:     # x goal follows the moved figure
            moved = edit(moved, "tl_dly4_1", hold.RATIO, lambda v: value / hold.GOAL, follow=False)
        diffs = hold.compare(REPORT, saved(tmp_path, moved))
        assert (diffs == []) if ok else (len(diffs) == 1 and "does not follow" in diffs[0]
                                         and f"tl_dly4_1 {col}" in diffs[0]), (k, diffs)


def test_block_section_is_appended_and_compared_like_the_rest(tmp_path):
    rows = [fake_row("tl_hold9_1", 400.0)]
    path = saved(tmp_path, hold.render(rows, BLOCK), "with_block.md")
    figs = hold.parse(path)
    assert figs[("hold", "inserted tl_hold1_1", "value")] == 12
    assert figs[("hold", "hold-fix buffer chosen", "value")] == "tl_hold1_1"
    assert hold.compare(path, path) == []
    assert hold.compare(path, saved(tmp_path, hold.render(rows))) == [
        f"hold {r}: row only in {path}" for r in sorted(
            words_of(x)[0] for x in BLOCK.splitlines()[4:] if x.startswith("|"))] + [
        f"text differs from {tmp_path / 'candidate.md'}: '(one is longer)'"]
    assert hold.compare(path, saved(tmp_path, hold.render(rows)), hold.OWN) == []


# ---- bad input: one line, nothing written -----------------------------------------

def damaged_lib(tmp_path, edit_text):
    path = tmp_path / "tl_fast_1p32V_m40C.lib"
    path.write_text(edit_text(hold.LIB_FAST.read_text()))
    return path


def without_dly4(text):
    lib = liberty.parse(hold.LIB_FAST)
    lib.groups = [g for g in lib.groups if str(g.args[0] if g.args else "") != "tl_dly4_1"]
    return str(lib)


@pytest.mark.parametrize("make,needle", [
    (lambda p: p / "none.lib", "Liberty file not found"),
    (lambda p: damaged_lib(p, lambda t: t[: len(t) // 2]), "does not parse"),
    (lambda p: damaged_lib(p, lambda t: t.replace('time_unit : "1ns"', 'time_unit : "1ps"')),
     "time_unit is 1ps, not 1ns"),
    (lambda p: damaged_lib(p, lambda t: without_dly4(t)), "is not a cell of"),
], ids=["missing", "malformed", "units", "cell-missing"])
def test_bad_liberty_is_one_line_and_keeps_the_report(tmp_path, make, needle):
    lib = make(tmp_path)
    out = saved(tmp_path, "kept\n", "hold.md")
    proc = subprocess.run(ARGS + ["--lib", str(lib), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode != 0 and len(lines) == 1, proc.stderr
    assert lines[0].startswith("trimlag: ") and needle in lines[0], lines
    assert out.read_text() == "kept\n"


def test_hold_fix_cell_missing_from_the_liberty_is_one_line():
    dly = cells.load("tl_dly4_1")
    fake = replace(dly, name="tl_hold9_1", meta={**dly.meta, "hold_fix": True})
    with pytest.raises(FlowError) as err:
        hold.collect(cell_list=[fake])
    assert str(err.value) == f"tl_hold9_1 is not a cell of {hold.LIB_FAST}"


def test_cli_writes_the_report(tmp_path):
    out = tmp_path / "hold.md"
    proc = subprocess.run(ARGS + ["--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0 and proc.stdout.strip() == str(out), proc.stderr
    assert hold.compare(REPORT, out, hold.OWN) == []


# ---- the bench: every fast figure of our cells re-simulated ----------------------------

@pytest.fixture(scope="module")
def bench(hold_bench):
    """conftest's hold_bench: our cells of reports/hold.md on the verify bench at fast."""
    return hold_bench


def test_every_fast_figure_of_our_cells_agrees_with_the_bench(bench):
    figs = hold.parse(REPORT)
    want = hold.our_cells()
    assert set(bench) == set(want[hold.HOLD] + want[hold.DELAY]) == set(ours(figs))
    assert hold.bench_diffs(figs, bench) == []


def at_minimum(figs: dict, name: str, bench: dict, edge: str | None = None) -> float:
    """The bench's delay (ps) at the point of a cell's reported minimum, on its edge or
    on `edge`."""
    section = hold.HOLD if (hold.HOLD, name, "min ps") in figs else hold.DELAY
    f = {c: figs[(section, name, c)] for c in ("min tr ps", "min load fF", "edge")}
    return hold.at_point(bench[name]["arcs"][0]["figures"], f["min tr ps"], f["min load fF"],
                         edge or f["edge"])


def distinct_edges(figs: dict, bench: dict) -> list:
    """Our cells whose rise and fall on the bench, at the point of their minimum, differ by
    more than the bench gate: a swap of the two tables can only be caught on these."""
    return [n for n in ours(figs) if not verify.within(
        *(at_minimum(figs, n, bench, e) for e in hold.EDGES), verify.TIME_REL,
        verify.TIME_ABS * 1e3)]


def test_delay_gates_tell_rise_from_fall_at_their_minimum(bench):
    """tl_dly2_1, tl_dly4_1, tl_dly6_1: 14, 12 and 8 % apart at 10 ps, 0.5 fF."""
    figs = hold.parse(REPORT)
    assert set(distinct_edges(figs, bench)) >= {"tl_dly2_1", "tl_dly4_1", "tl_dly6_1"}


def damaged_report(tmp_path, edit_lib, choose=min):
    """The report written from a copy of the fast Liberty with each of our cells' delay
    tables edited by edit_lib(cell_rise group, cell_fall group); `choose` picks the min."""
    lib = liberty.parse(hold.LIB_FAST)
    names = set(ours(hold.parse(REPORT)))
    for cell in lib.get_groups("cell"):
        if str(cell.args[0]).strip('"') in names:
            for pin in cell.get_groups("pin"):
                for t in pin.get_groups("timing"):
                    edit_lib(*(t.get_groups(e)[0] for e in hold.EDGES))
    path = tmp_path / "damaged.lib"
    path.write_text(str(lib))
    mine = hold.our_cells()
    library, tables = hold.read_tables(path, mine[hold.HOLD] + mine[hold.DELAY])
    rows = [hold.row_of(g, library, n, tables[n], choose) for g in (hold.HOLD, hold.DELAY)
            for n in mine[g]]
    return hold.parse(saved(tmp_path, hold.render(rows), "damaged.md"))


def swap(rise, fall):
    rise["values"], fall["values"] = fall["values"], rise["values"]


def halve(*tables):
    for t in tables:
        t["values"] = [EscapedString(", ".join(f"{x / 2:.9g}" for x in r))
                       for r in t.get_array("values").tolist()]


def misses_by_cell(misses, names) -> dict:
    assert names
    return {n: [m for m in misses if m.startswith(f"{n} ")] for n in names}


def test_liberty_with_rise_and_fall_swapped_fails_the_bench(bench, tmp_path):
    """Each cell whose edges differ by more than the gate (the delay gates at least)."""
    figs = damaged_report(tmp_path, swap)
    by_cell = misses_by_cell(hold.bench_diffs(figs, bench), distinct_edges(hold.parse(REPORT), bench))
    assert all(any(m.startswith(f"{n} min:") for m in ms) for n, ms in by_cell.items()), by_cell


def test_liberty_with_its_delays_halved_fails_the_bench(bench, tmp_path):
    figs = damaged_report(tmp_path, halve)
    by_cell = misses_by_cell(hold.bench_diffs(figs, bench), ours(figs))
    assert all(any(m.startswith(f"{n} min:") for m in ms) for n, ms in by_cell.items()), by_cell


def test_minimum_taken_as_the_maximum_fails_the_bench(bench, tmp_path):
    """The maximum agrees with the bench at its own point (the heaviest): what fails is
    that the bench finds a smaller delay."""
    figs = damaged_report(tmp_path, lambda rise, fall: None, choose=max)
    by_cell = misses_by_cell(hold.bench_diffs(figs, bench), ours(figs))
    assert all(ms == [m for m in ms if m.endswith("not the minimum")] and ms
               for ms in by_cell.values()), by_cell


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_bench_gate_just_inside_passes_just_past_fails(bench, tmp_path, sign):
    """Each cell's minimum set 0.99 x 5 % off the bench at its point passes, 1.01 x fails
    (above: also more than the limit above the bench's least delay)."""
    text, figs = REPORT.read_text(), hold.parse(REPORT)
    for name in ours(figs):
        sim = at_minimum(figs, name, bench)
        limit = max(verify.TIME_REL * sim, verify.TIME_ABS * 1e3)
        for k, ok in ((0.99, True), (1.01, False)):
            moved = hold.parse(saved(tmp_path, edit(text, name, "min ps",
                                                    lambda v: sim + sign * k * limit)))
            misses = hold.bench_diffs(moved, bench)
            assert (misses == []) if ok else (misses and all(m.startswith(f"{name} min")
                                                             for m in misses)), (name, k, misses)


@pytest.mark.parametrize("minimum", [30.0, 300.0], ids=["2ps-floor", "5pct"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_bench_gate_on_a_made_up_cell_floor_and_percent(tmp_path, minimum, sign):
    """The bench gate's 2 ps floor (a 30 ps minimum: 5 % is 1.5 ps) and its 5 %, on a
    made-up hold-fix cell and bench: 0.99 x the limit passes, 1.01 x fails."""
    row = fake_row("tl_hold9_1", minimum)
    measured = bench_of(row)
    text = hold.render([row])
    made_up = [fake_cell("tl_hold9_1")]
    assert hold.bench_diffs(hold.parse(saved(tmp_path, text)), measured, made_up) == []
    limit = max(verify.TIME_REL * minimum, verify.TIME_ABS * 1e3)
    for k, ok in ((0.99, True), (1.01, False)):
        figs = hold.parse(saved(tmp_path, edit(text, "tl_hold9_1", "min ps",
                                               lambda v: minimum + sign * k * limit)))
        misses = hold.bench_diffs(figs, measured, made_up)
        assert (misses == []) if ok else (misses and all(m.startswith("tl_hold9_1 min")
                                                         for m in misses)), (k, misses)
