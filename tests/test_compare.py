"""Comparison with the kit after extraction: the committed report regenerates within
1 % or 0.5 ps, damaged copies are caught, the kit cells tie their own wells, the bench
reproduces the kit delay gate's reference figure, bad input stops with one line."""
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from trimlag import ROOT, cells, compare, extract, figures, spice
from trimlag.errors import FlowError

REPORT = compare.REPORT


def edit(text, corner, row, col, fn):
    """Apply fn to one figure of a report; ratio rows built on it stay in step."""
    lines, section, head, rows = text.splitlines(), None, None, {}
    for i, line in enumerate(lines):
        if line.startswith("## "):
            section = line[3:].split(":")[0]
        elif line.startswith("|") and section == corner:
            words = [w.strip() for w in line.strip().strip("|").split("|")]
            if head is None:
                head = words
            elif words[1] != "---":
                rows[words[0]] = (i, words)
    j = head.index(col)
    rows[row][1][j] = figures.fmt(fn(float(rows[row][1][j])))
    for name, (i, words) in rows.items():
        if "/" in name and row in name.split("/"):
            ours, theirs = (float(rows[n][1][j]) for n in name.split("/"))
            words[j] = figures.fmt(ours / theirs)
    for i, words in rows.values():
        lines[i] = "| " + " | ".join(words) + " |"
    return "\n".join(lines) + "\n"


def damaged(tmp_path, *args):
    path = tmp_path / "damaged.md"
    path.write_text(edit(REPORT.read_text(), *args))
    return path


def test_kit_compare_regenerated_within_tolerance(kit_report):
    assert compare.compare(REPORT, kit_report) == []


def test_report_holds_every_cell_with_a_peer_and_no_other(all_cells):
    rows = {(corner, row) for corner, row, _ in figures.parse(REPORT)}
    assert {corner for corner, _ in rows} == set(compare.CORNERS)
    for c in all_cells:
        peer = c.meta.get("kit_peer")
        # a programmable delay stands at its fastest and its slowest code
        labels = [f"{c.name} code {k}" for k in (0, 2 ** len(c.select) - 1)] if c.select else [c.name]
        for corner in compare.CORNERS:
            for label in labels:
                assert ((corner, label) in rows) == bool(peer), (label, corner)
                if peer:
                    assert {(corner, peer), (corner, f"{label}/{peer}")} <= rows
            if c.select:
                assert (corner, c.name) not in rows


def test_doubled_delay_is_caught(tmp_path):
    bad = damaged(tmp_path, "typ", "tl_inv_1", "A tplh ps", lambda x: 2 * x)
    assert compare.compare(REPORT, bad) == [
        f"typ tl_inv_1 A tplh ps: {figures.parse(REPORT)[('typ', 'tl_inv_1', 'A tplh ps')]:#.4g} "
        f"!= {figures.parse(bad)[('typ', 'tl_inv_1', 'A tplh ps')]:#.4g}"]


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("row,col", [("tl_inv_1", "A tphl ps"),       # 0.5 ps > 1 %
                                     ("sg13g2_inv_1", "B tplh ps"),   # 1 % > 0.5 ps
                                     ("tl_inv_1", "A E fJ"), ("tl_inv_1", "leak nW")])
def test_figure_moved_past_tolerance_is_caught_and_inside_passes(tmp_path, row, col, sign):
    """Moved up or down by 1.1 x its limit a figure is the one difference; by 0.9 x, none."""
    x = figures.parse(REPORT)[("slow", row, col)]
    limit = max(0.01 * x, 0.5 if col.endswith(" ps") else 0)
    past = damaged(tmp_path, "slow", row, col, lambda v: v + sign * 1.1 * limit)
    assert [d.split(":")[0] for d in compare.compare(REPORT, past)] == [f"slow {row} {col}"]
    inside = damaged(tmp_path, "slow", row, col, lambda v: v + sign * 0.9 * limit)
    assert compare.compare(REPORT, inside) == []


def test_ratio_that_does_not_follow_is_caught(tmp_path):
    bad = damaged(tmp_path, "fast", "tl_inv_1/sg13g2_inv_1", "A Cin fF", lambda x: 1.01 * x)
    diffs = compare.compare(REPORT, bad)
    assert len(diffs) == 1 and "does not follow" in diffs[0] and "A Cin fF" in diffs[0]


def test_cli_diff_exit_code(tmp_path):
    bad = damaged(tmp_path, "typ", "sg13g2_inv_1", "A fall ps", lambda x: 2 * x)
    proc = subprocess.run([sys.executable, "-m", "trimlag.compare", "diff", str(REPORT), str(bad)],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 1 and "typ sg13g2_inv_1 A fall ps" in proc.stdout


def test_kit_peers_tie_their_own_wells(kit_report, out, netlists):
    """The peers' MOS bulks extract as VDD/VSS (kit cells carry their own ties); a
    floating bulk in a damaged copy fails the check."""
    peer = out / "kit" / "sg13g2_inv_1.spice"
    extract.check_bulks(peer, "sg13g2_inv_1")
    extract.check_bulks(netlists["tl_inv_1"], "tl_inv_1")
    bad = out / "kit" / "floating_bulk.spice"
    bad.write_text(peer.read_text().replace(" VSS VSS sg13_lv_nmos", " VSS w_1# sg13_lv_nmos", 1))
    with pytest.raises(FlowError, match="extracts as w_1#, not VSS"):
        extract.check_bulks(bad, "sg13g2_inv_1")


def test_bench_reproduces_the_kit_delay_gate_reference(kit_report):
    """sg13g2_dlygate4sd3_1 on our bench: about 430 ps at typical, 50 ps, 5 fF, i.e. about
    26.5 ps/um2, the figure the delay-per-area goals are set against (SPEC.md section 8)."""
    figs = figures.parse(kit_report)
    peer = ("typ", "sg13g2_dlygate4sd3_1")
    delay = (figs[peer + ("A tplh ps",)] + figs[peer + ("A tphl ps",)]) / 2
    assert abs(delay - 430) <= 0.05 * 430, delay
    assert abs(figs[peer + (compare.DPA,)] - 26.5) <= 0.05 * 26.5


def test_tie_cells_get_area_leakage_and_output_at_1ua(kit_report):
    """The no-input branch: tie cells and their peers get area, leakage and the output
    voltage with 1 uA drawn, and no timing."""
    figs = figures.parse(kit_report)
    for corner in compare.CORNERS:
        vdd = spice.corner(corner).vdd
        for name, level in (("tl_tiehi", 1), ("sg13g2_tiehi", 1), ("tl_tielo", 0), ("sg13g2_tielo", 0)):
            assert abs(figs[(corner, name, "Vout V")] - level * vdd) < 0.01, (corner, name)
            assert figs[(corner, name, "leak nW")] > 0
            assert figs[(corner, name, "A tplh ps")] is None


def test_missing_peer_is_one_line(tmp_path):
    inv = cells.load("tl_inv_1")
    bad = replace(inv, meta={**inv.meta, "kit_peer": "sg13g2_nope_1"})
    with pytest.raises(FlowError) as err:
        compare.run([bad], {}, {}, tmp_path, tmp_path / "r.md")
    assert "sg13g2_nope_1 is not a cell" in str(err.value) and "\n" not in str(err.value)
    assert not (tmp_path / "r.md").exists()


def test_failed_simulation_is_one_line_and_keeps_the_report(tmp_path, gds, netlists):
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    (build / "ext").mkdir()
    shutil.copy(gds["tl_inv_1"], build / "cells")
    text = netlists["tl_inv_1"].read_text().replace("sg13_lv_nmos", "sg13_lv_nmox")
    (build / "ext" / "tl_inv_1.spice").write_text(text)
    report = tmp_path / "kit_compare.md"
    report.write_text("kept\n")
    proc = subprocess.run([sys.executable, "-m", "trimlag.compare", "write", "--cell", "tl_inv_1",
                           "--out", str(build), "--report", str(report), "--jobs", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("trimlag: ngspice failed"), proc.stderr
    assert report.read_text() == "kept\n"


# ---- the delay gates keep the kit delay gate's output edge and input capacitance -----

KEPT = ("A rise ps", "A fall ps", "A Cin fF")   # at point A: 50 ps input, 5 fF


def not_kept(path) -> list:
    """Delay gates whose output edge at point A is slower, or whose input capacitance is
    larger, than their kit peer's, at any corner (the peer's figure itself passes)."""
    figs = figures.parse(path)
    bad = []
    for corner, row, col in sorted(figs):
        if "/" in row and row.startswith(cells.DELAY_PREFIX) and col in KEPT:
            ours, peer = row.split("/")
            a, b = figs[(corner, ours, col)], figs[(corner, peer, col)]
            if not a <= b:
                bad.append(f"{corner} {ours} {col}: {a:g} > {peer} {b:g}")
    return bad


def test_delay_gates_keep_the_kit_edge_and_input_capacitance(all_cells):
    gates = {c.name for c in all_cells if c.name.startswith(cells.DELAY_PREFIX)}
    rows = {row for _, row, _ in figures.parse(REPORT)}
    assert gates >= {"tl_dly2_1", "tl_dly4_1", "tl_dly6_1"} and gates <= rows
    assert not_kept(REPORT) == []


@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("col", KEPT)
def test_delay_gate_at_the_kit_figure_passes_past_it_fails(tmp_path, corner, col):
    """tl_dly2_1 (the gate nearest the limits) moved onto its peer's figure passes; 0.1 %
    past it, that figure is the one miss."""
    figs = figures.parse(REPORT)
    peer = figs[(corner, "sg13g2_dlygate4sd3_1", col)]
    assert not_kept(damaged(tmp_path, corner, "tl_dly2_1", col, lambda x: peer)) == []
    past = not_kept(damaged(tmp_path, corner, "tl_dly2_1", col, lambda x: 1.001 * peer))
    assert len(past) == 1 and past[0].startswith(f"{corner} tl_dly2_1 {col}:"), past
