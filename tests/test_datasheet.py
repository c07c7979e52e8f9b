"""Datasheets (make datasheets): every cell of lib/ has one; its Liberty figures equal the
Liberty's (1 %); its temperature sweep's 27 C row agrees with the typ Liberty (5 % or 2 ps)
and the spread follows from the sweep; CI builds every datasheet again from the committed
lib/ and its own GDS and extracted netlists (the sweep re-run: one short ngspice session a
cell) and the Markdown equals the committed one (1 % or 0.5 ps, text exact); each PDF is one
page with the layout picture in it. Damaged copies fail."""
import re
import shutil
import subprocess
import sys

import pytest

from trimlag import LIB, ROOT, characterise, datasheet, figures, spice
from trimlag.characterise import INDEX_1, INDEX_2

MD = datasheet.MD_DIR
LEF = LIB / "tl_cells.lef"
NAMES = sorted(p.stem for p in MD.glob("*.md"))


@pytest.fixture(scope="module")
def libs():
    return datasheet.read_libraries()


def moved(src, dst, section, row, col, fn):
    """A copy of a datasheet with one figure replaced by fn(figure), written to 6 digits."""
    lines, sect, head = [], None, None
    for line in src.read_text().splitlines():
        if line.startswith("## "):
            sect, head = line[3:].split(":")[0], None
        elif line.startswith("|"):
            words = [w.strip() for w in line.strip().strip("|").split("|")]
            if head is None:
                head = words
            elif sect == section and words[0] == row:
                j = head.index(col)
                words[j] = f"{fn(float(words[j])):.6g}"
                line = "| " + " | ".join(words) + " |"
        lines.append(line)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    assert dst.read_text() != src.read_text()
    return dst


# ---------------------------------------------------------------- one a cell
def test_every_cell_of_lib_has_a_datasheet():
    """The typ Liberty's cells and tl_cells.lef's macros, each with lib/datasheets/<cell>.md,
    and no datasheet of another cell."""
    assert datasheet.missing() == []
    assert {"tl_inv_1", "tl_dly4_1", "tl_tap", "tl_fill_1", "tl_fill_2", "tl_fill_4",
            "tl_tiehi", "tl_tielo"} <= set(NAMES)
    assert NAMES == datasheet.lib_cells()


def test_missing_and_stale_datasheets_are_caught(tmp_path):
    copy = tmp_path / "datasheets"
    shutil.copytree(MD, copy)
    (copy / "tl_fill_2.md").unlink()
    (copy / "tl_gone.md").write_text("# tl_gone\n")
    assert datasheet.missing(copy) == [f"tl_fill_2: no datasheet in {copy}",
                                       "tl_gone: datasheet of a cell not in lib/"]


# ---------------------------------------------------------------- the Liberty figures
@pytest.mark.parametrize("name", NAMES)
def test_datasheet_figures_equal_the_liberty(name, libs):
    """Area (LEF, the kit's LEF), pin capacitance, leakage and every timing figure at the
    four corners, within 1 % of lib/; the same rows and columns as the Liberty gives."""
    assert datasheet.liberty_diffs(MD / f"{name}.md", libs, LEF) == []


def test_cells_without_timing_state_what_applies():
    """Tap, fillers and ties: area, function or constant, leakage; no timing or sweep."""
    for name in ("tl_tap", "tl_fill_1", "tl_fill_2", "tl_fill_4", "tl_tiehi", "tl_tielo"):
        sections = {k[0] for k in figures.parse(MD / f"{name}.md")}
        assert sections == {"area", "leakage"}, name
    assert "- function: H = 1" in (MD / "tl_tiehi.md").read_text()
    assert "- function: L = 0" in (MD / "tl_tielo.md").read_text()
    assert "- LEF class: CORE SPACER" in (MD / "tl_fill_4.md").read_text()
    text = (MD / "tl_inv_1.md").read_text()
    assert "- function: Y = !A" in text and "- kit peer: sg13g2_inv_1" in text


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("section,row,col", [
    ("timing A -> Y", "typ 5 fF", "cell_rise ps"), ("timing A -> Y", "hot 50 fF", "fall_transition ps"),
    ("timing A -> Y", "fast 20 fF", "cell_fall ps"), ("pins", "A", "slow fF"),
    ("leakage", "cell", "fast pW"), ("leakage", "A&!Y", "hot pW"), ("area", "tl_inv_1", "area um2"),
    ("area", "sg13g2_inv_1", "width um"), ("area", "tl_inv_1/sg13g2_inv_1", "height um")])
def test_liberty_figure_just_inside_passes_just_past_fails(tmp_path, libs, section, row, col, sign):
    """One figure of tl_inv_1's datasheet moved by 0.98 % passes, by 1.02 % it is the one
    difference."""
    src = MD / "tl_inv_1.md"
    inside = moved(src, tmp_path / "in" / src.name, section, row, col, lambda v: v * (1 + sign * 0.0098))
    assert datasheet.liberty_diffs(inside, libs, LEF) == []
    past = moved(src, tmp_path / "past" / src.name, section, row, col, lambda v: v * (1 + sign * 0.0102))
    diffs = datasheet.liberty_diffs(past, libs, LEF)
    assert len(diffs) == 1 and f"{section} {row} {col}" in diffs[0], diffs


def test_datasheet_with_a_row_left_out_is_caught(tmp_path, libs):
    src = MD / "tl_dly4_1.md"
    damaged = tmp_path / src.name
    damaged.write_text(src.read_text().replace("| slow 20 fF |", "| slow 21 fF |"))
    diffs = datasheet.liberty_diffs(damaged, libs, LEF)
    assert len(diffs) == 8 and all("slow 2" in d for d in diffs), diffs


@pytest.mark.parametrize("name, row, col, damage", [
    ("tl_hold2_1", "slow", "hold x own", lambda v: 3.0),           # 2x at slow: 3x written
    ("tl_dly2_1", "fast", "hold ns", lambda v: v * 1.0102),
    ("tl_hold1_1", "typ", "own delay ps", lambda v: v * 0.9898),
])
def test_a_hold_that_is_not_the_history_report_s_is_caught(tmp_path, libs, name, row, col, damage):
    """A delay cell's `history` rows (the hold from which its Liberty figures hold) are held
    to reports/history.md: a figure moved past 1 % or another hold is the one difference;
    a cell that is no delay cell has no such section."""
    src = MD / f"{name}.md"
    past = moved(src, tmp_path / src.name, "history", row, col, damage)
    diffs = datasheet.liberty_diffs(past, libs, LEF)
    assert len(diffs) == 1 and f"history {row} {col}" in diffs[0], diffs
    assert "## history:" not in (MD / "tl_buf_1.md").read_text()
    assert "| typ code 7 |" in (MD / "tl_pdly3_1.md").read_text()


# ---------------------------------------------------------------- the temperature sweep
@pytest.mark.parametrize("name", NAMES)
def test_sweep_at_27c_agrees_with_the_typ_liberty(name, libs):
    """The sweep runs at mos_tt, 1.20 V, the typ Liberty's models and VDD, at its table point
    (40 ps, 5 fF): the 27 C row within 5 % or 2 ps of the Liberty (which is at 27 C), every
    column; cells without arcs have no sweep. The spread rows follow from the table."""
    assert datasheet.sweep_diffs(MD / f"{name}.md", libs) == []
    assert datasheet.derived_diffs(MD / f"{name}.md") == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("name,arc,table", [("tl_dly4_1", "A -> X", "cell_fall"),
                                            ("tl_inv_1", "A -> Y", "fall_transition")])
def test_sweep_gate_just_inside_passes_just_past_fails(tmp_path, libs, name, arc, table, sign):
    """The 27 C figure set 0.98 of the limit (5 % of the Liberty's, or 2 ps: tl_dly4_1's
    cell_fall is past 40 ps, so 5 %; tl_inv_1's fall_transition under it, so 2 ps) away
    from the Liberty passes, 1.02 of it fails."""
    lib = next(a for a in libs["typ"][name]["arcs"] if a["arc"] == arc)["tables"][table][
        (INDEX_1[datasheet.POINT[0]], INDEX_2[datasheet.POINT[1]])] * 1e3
    limit = max(datasheet.SWEEP_REL * lib, datasheet.SWEEP_ABS_PS)
    assert (limit == datasheet.SWEEP_ABS_PS) == (name == "tl_inv_1"), (lib, limit)
    src = MD / f"{name}.md"
    for k, ok in ((0.98, True), (1.02, False)):
        copy = moved(src, tmp_path / str(k) / src.name, f"temperature {arc}", "27 C", f"{table} ps",
                     lambda v: lib + sign * k * limit)
        diffs = datasheet.sweep_diffs(copy, libs)
        assert (diffs == []) == ok, (k, diffs)
        if not ok:
            assert len(diffs) == 1 and table in diffs[0], diffs


@pytest.mark.parametrize("section,row,col", [("spread A -> X", "cell_rise", "max - min ps"),
                                             ("spread A -> X", "cell_fall", "spread %"),
                                             ("temperature A -> X", "125 C", "cell_rise ps")])
def test_spread_that_does_not_follow_from_the_table_is_caught(tmp_path, section, row, col):
    src = MD / "tl_dly4_1.md"
    damaged = moved(src, tmp_path / src.name, section, row, col, lambda v: v * 1.01 + 1)
    assert datasheet.derived_diffs(damaged)


# ---------------------------------------------------------------- built again in CI
def test_datasheets_built_again_equal_the_committed(datasheets, shown):
    """Markdown from the committed lib/ and CI's own sweep on CI's extracted netlists: every
    figure within 1 % or 0.5 ps of the committed datasheet, the text the same."""
    assert sorted(datasheets) == NAMES
    for name, (md, _) in datasheets.items():
        assert datasheet.regenerated_diffs(MD / f"{name}.md", md) == [], name
    for name in ("tl_inv_1", "tl_dly4_1"):
        figs = figures.parse(datasheets[name][0])
        arc = next(k[0] for k in figs if k[0].startswith("spread ")).removeprefix("spread ")
        temps = {t: (figs[(f"temperature {arc}", datasheet._temp(t), "cell_rise ps")],
                     figs[(f"temperature {arc}", datasheet._temp(t), "cell_fall ps")])
                 for t in datasheet.TEMPS}
        shown.append(f"{name} {arc}, mos_tt 1.20 V, 40 ps, 5 fF: rise/fall ps by temperature: "
                       + ", ".join(f"{t:g} C {r:g}/{f:g}" for t, (r, f) in temps.items())
                       + "; spread -40..125 C: " + ", ".join(
                           f"{t} {figs[(f'spread {arc}', t, 'max - min ps')]:g} ps "
                           f"({figs[(f'spread {arc}', t, 'spread %')]:g} %)" for t in ("cell_rise", "cell_fall")))


@pytest.mark.parametrize("factor,ok", [(1.0098, True), (0.9902, True), (1.0102, False), (0.9898, False)])
def test_sweep_figure_moved_past_1pct_is_caught(tmp_path, datasheets, factor, ok):
    """The committed sweep against the one built again: tl_dly4_1's 85 C cell_rise (1 % is
    past 0.5 ps) moved 0.98 % passes, 1.02 % is the one difference (the spread row that no
    longer follows is derived_diffs' to catch)."""
    src = MD / "tl_dly4_1.md"
    copy = moved(src, tmp_path / src.name, "temperature A -> X", "85 C", "cell_rise ps",
                 lambda v: v * factor)
    diffs = datasheet.regenerated_diffs(copy, datasheets["tl_dly4_1"][0])
    assert (diffs == []) == ok, diffs
    if not ok:
        assert len(diffs) == 1 and "85 C cell_rise ps" in diffs[0], diffs


def test_changed_text_is_caught(tmp_path, datasheets):
    src = MD / "tl_inv_1.md"
    copy = tmp_path / src.name
    copy.write_text(src.read_text().replace("- function: Y = !A", "- function: Y = A"))
    diffs = datasheet.regenerated_diffs(copy, datasheets["tl_inv_1"][0])
    assert len(diffs) == 1 and "Y = A" in diffs[0], diffs


def test_sweep_point_equals_a_deck_at_that_temperature(out, netlists, datasheets, all_cells):
    """`option temp` takes: the sweep's 150 C row of tl_dly4_1 equals the characterisation
    deck run with its header at 150 C (within 0.5 %), and differs from the 27 C row."""
    cell = next(c for c in all_cells if c.name == "tl_dly4_1")
    from trimlag.verify import spec_for
    spec = spec_for(cell, netlists[cell.name])
    arcs = characterise.arcs_of(spec)
    typ = spice.corner("typ")
    corner = spice.Corner(typ.name, typ.section, typ.vdd, 150.0)
    run = out / "datasheets" / "at150"
    (run / "results.txt").unlink(missing_ok=True)
    spice.run(characterise.build_deck(spec, corner, arcs, [], points=[datasheet.POINT]), run, "at150")
    _, points = characterise.read_results(run / "results.txt", spec, arcs, [])
    single = characterise.edges(arcs[0], *points[(0, *datasheet.POINT)][:4])
    figs = figures.parse(datasheets["tl_dly4_1"][0])
    for table, value in single.items():
        swept = figs[("temperature A -> X", "150 C", f"{table} ps")]
        assert abs(swept - value * 1e12) <= 0.005 * swept, (table, swept, value)
    rise = [figs[("temperature A -> X", t, "cell_rise ps")] for t in ("27 C", "150 C")]
    assert abs(rise[1] - rise[0]) > 0.005 * rise[0], rise


# ---------------------------------------------------------------- the PDF
def test_every_pdf_is_one_page_with_the_layout_picture(datasheets):
    for name, (_, pdf) in datasheets.items():
        assert pdf.name == f"{name}.pdf" and datasheet.pdf_pages(pdf) == 1, name
        assert re.search(rb"/Subtype\s*/Image", pdf.read_bytes()), name


def test_two_page_pdf_is_caught(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.backends.backend_pdf import PdfPages
    from matplotlib.figure import Figure
    path = tmp_path / "two.pdf"
    with PdfPages(path) as pages:
        for _ in range(2):
            fig = Figure()
            fig.text(0.5, 0.5, "page")
            pages.savefig(fig)
    assert datasheet.pdf_pages(path) == 2


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("case", ["no hot Liberty", "unknown cell", "no netlist"])
def test_bad_input_one_line_and_nothing_half_written(tmp_path, case):
    """A lib/ without the 150 C Liberty, a cell not in lib/, a build without the extracted
    netlist: one `trimlag:` line, a non-zero exit, no datasheet written."""
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib, ignore=shutil.ignore_patterns("datasheets"))
    args = ["--lib", str(lib), "--md", str(tmp_path / "md"), "--pdf", str(tmp_path / "pdf"),
            "--build", str(tmp_path / "build")]
    if case == "no hot Liberty":
        (lib / f"{spice.corner('hot').library}.lib").unlink()
        want = "(make hot writes it)"
    elif case == "unknown cell":
        args += ["--cell", "tl_nope"]
        want = "tl_nope is not a cell of"
    else:
        args += ["--cell", "tl_inv_1"]
        want = "missing extracted netlist"
    proc = subprocess.run([sys.executable, "-m", "trimlag.datasheet", *args], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert proc.stderr.startswith("trimlag: ") and proc.stderr.strip().count("\n") == 0, proc.stderr
    assert want in proc.stderr, proc.stderr
    assert not (tmp_path / "md").exists() or not any((tmp_path / "md").iterdir())
