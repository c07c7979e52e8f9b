"""Antenna figures (trimlag/antenna.py, SPEC.md section 7, S29).

The method first: the kit's own LEF figures recomputed from the kit's GDS, every signal pin
of a fixed list of kit cells. Then ours: the committed LEF against every logic cell's
Magic-extracted netlist; a LEF written from tl_inv_1, tl_pdly2_1 and the tie cells passes,
and its damaged copies fail: a pin given another pin's figure, a figure just past the limit
up or down (just inside passes), a statement left out, on another layer or on a rail;
the LEF or the netlist missing, cut short or garbled is one FlowError line."""
import re

import pytest

from trimlag import LIB, antenna, cells, extract, layout, lef
from trimlag.errors import FlowError
from oneline import one_line

# every MACRO of the kit's sg13g2_stdcell.lef (84 cells; the fillers, decaps and the
# tie cells' rails included: a figure on none of their pins is compared too)
KIT_CELLS = (
    "sg13g2_a21o_1", "sg13g2_a21o_2", "sg13g2_a21oi_1", "sg13g2_a21oi_2", "sg13g2_a221oi_1",
    "sg13g2_a22oi_1", "sg13g2_and2_1", "sg13g2_and2_2", "sg13g2_and3_1", "sg13g2_and3_2",
    "sg13g2_and4_1", "sg13g2_and4_2", "sg13g2_antennanp", "sg13g2_buf_1", "sg13g2_buf_16",
    "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_decap_4", "sg13g2_decap_8",
    "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1",
    "sg13g2_dlhr_1", "sg13g2_dlhrq_1", "sg13g2_dllr_1", "sg13g2_dllrq_1", "sg13g2_dlygate4sd1_1",
    "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1", "sg13g2_ebufn_2", "sg13g2_ebufn_4",
    "sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8", "sg13g2_fill_1",
    "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8", "sg13g2_inv_1", "sg13g2_inv_16",
    "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_lgcp_1", "sg13g2_mux2_1",
    "sg13g2_mux2_2", "sg13g2_mux4_1", "sg13g2_nand2_1", "sg13g2_nand2_2", "sg13g2_nand2b_1",
    "sg13g2_nand2b_2", "sg13g2_nand3_1", "sg13g2_nand3b_1", "sg13g2_nand4_1", "sg13g2_nor2_1",
    "sg13g2_nor2_2", "sg13g2_nor2b_1", "sg13g2_nor2b_2", "sg13g2_nor3_1", "sg13g2_nor3_2",
    "sg13g2_nor4_1", "sg13g2_nor4_2", "sg13g2_o21ai_1", "sg13g2_or2_1", "sg13g2_or2_2",
    "sg13g2_or3_1", "sg13g2_or3_2", "sg13g2_or4_1", "sg13g2_or4_2", "sg13g2_sdfbbp_1",
    "sg13g2_sdfrbp_1", "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2",
    "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_xnor2_1",
    "sg13g2_xor2_1")
# the kit LEF's ANTENNAGATEAREA and ANTENNADIFFAREA statements on Metal1 of those cells: 200
# gate areas (199 on inputs, one on an inout) and 85 diffusion areas (83 on outputs, one on
# the antenna diode's input, one on the inout), less the one below
KIT_FIGURES = 284
# the one figure the kit LEF gives on another layer: sg13g2_sdfbbp_1's D, a Metal2 pin; the
# same figure is computed (its Metal1 one too)
KIT_OTHER_LAYER = ["sg13g2_sdfbbp_1.D: ANTENNAGATEAREA 0.1378 on Metal2 (not compared)"]


def test_kit_lef_figures_are_reproduced_from_the_kit_gds():
    same, diffs = antenna.kit_compare(KIT_CELLS)
    assert (same, diffs) == (KIT_FIGURES, KIT_OTHER_LAYER)
    fig = antenna.gds_figures(antenna.kit.stdcell("gds"), "sg13g2_sdfbbp_1")["D"]
    assert antenna.fmt(fig["gate"]) == "0.1378"


def test_kit_inverter_figures_by_hand():
    """sg13g2_inv_1: A's gates 0.74 x 0.13 + 1.12 x 0.13 um; Y's drains as the kit LEF says."""
    fig = antenna.gds_figures(antenna.kit.stdcell("gds"), "sg13g2_inv_1")
    assert antenna.fmt(fig["A"]["gate"]) == "0.2418" and fig["A"]["diff"] == 0
    assert antenna.fmt(fig["Y"]["diff"]) == "0.6324" and fig["Y"]["gate"] == 0


def test_format_is_the_kits():
    assert [antenna.fmt(v) for v in ("0.2418", "0.429", "0.43", "0.000049", "0.00005", "1.23456")] \
        == ["0.2418", "0.429", "0.43", "0", "0.0001", "1.2346"]
    assert antenna.lef_lines({"gate": 0, "diff": 0.6324}) == ["    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;"]
    assert antenna.lef_lines({"gate": 0.2418, "diff": 0}) == [
        "    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"]


def test_committed_lef_antenna_figures_agree_with_the_extracted_netlists(netlists, logic_cells):
    assert sorted(netlists) == sorted(c.name for c in logic_cells)
    assert antenna.check(LIB / lef.CELLS_LEF, netlists) == []
    read = antenna.read((LIB / lef.CELLS_LEF).read_text())
    for c in logic_cells:
        for p in c.inputs:
            assert read[c.name][p]["gate"] > 0 and read[c.name][p]["model"] == "OXIDE1", (c.name, p)
        for p in c.outputs:
            assert read[c.name][p]["diff"] > 0, (c.name, p)


# ---- a LEF of a few cells and its damaged copies -------------------------------------

CELLS = ("tl_inv_1", "tl_pdly2_1", "tl_tiehi", "tl_tielo")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """(LEF text, {cell: netlist}, GDS folder) of tl_inv_1, tl_pdly2_1, tl_tiehi and tl_tielo
    built from their sources, the LEF by lef.write, the netlists by Magic as sign-off
    extracts them."""
    out = tmp_path_factory.mktemp("antenna")
    chosen = [cells.load(n) for n in CELLS]
    netlists = {}
    for c in chosen:
        gds = layout.build_cell(c, out / "cells")
        path = extract.extract(gds, c.name, out / "ext" / f"{c.name}.spice", out / "ext" / c.name,
                               ports=list(c.ports))
        netlists[c.name] = extract.tie_wells(path)
    lef.write(out / "lib", out / "cells", chosen)
    return (out / "lib" / lef.CELLS_LEF).read_text(), netlists, out / "cells"


def run_check(small, tmp_path, text, tol=antenna.TOL):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    return antenna.check(path, small[1], tol)


def statement(text, cell, pin, key):
    """(start, end) of the value of `key` in pin `pin` of MACRO `cell`."""
    macro = text.index(f"MACRO {cell}\n")
    start = text.index(f"  PIN {pin}\n", macro)
    m = re.compile(rf"{key} (\S+) LAYER").search(text, start, text.index(f"  END {pin}\n", start))
    return m.span(1)


def put(text, cell, pin, key, value):
    a, b = statement(text, cell, pin, key)
    return text[:a] + value + text[b:]


def value(text, cell, pin, key):
    a, b = statement(text, cell, pin, key)
    return text[a:b]


def test_written_lef_agrees_with_its_netlists(small, tmp_path):
    assert run_check(small, tmp_path, small[0]) == []
    assert lef.check(tmp_path / "cells.lef", small[2]) == []


def test_a_pin_given_another_pins_gate_area_fails(small, tmp_path):
    """tl_pdly2_1's S0 (two select switches, 0.3 um each) given tl_inv_1's A figure (one
    inverter's gates): a figure that is a real pin's, of another pin."""
    text = small[0]
    s0, a = value(text, "tl_pdly2_1", "S0", "ANTENNAGATEAREA"), value(text, "tl_inv_1", "A", "ANTENNAGATEAREA")
    assert s0 != a
    problems = run_check(small, tmp_path, put(text, "tl_pdly2_1", "S0", "ANTENNAGATEAREA", a))
    assert len(problems) == 1 and problems[0].startswith(f"tl_pdly2_1.S0: ANTENNAGATEAREA {a},")


def test_a_pin_given_another_cells_diffusion_area_fails(small, tmp_path):
    text = small[0]
    h, lo = value(text, "tl_tiehi", "H", "ANTENNADIFFAREA"), value(text, "tl_tielo", "L", "ANTENNADIFFAREA")
    assert h != lo
    problems = run_check(small, tmp_path, put(text, "tl_tiehi", "H", "ANTENNADIFFAREA", lo))
    assert len(problems) == 1 and problems[0].startswith(f"tl_tiehi.H: ANTENNADIFFAREA {lo},")


@pytest.mark.parametrize("pin, key", [("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")])
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_inside_the_limit_passes_just_past_fails(small, tmp_path, pin, key, sign):
    """tl_inv_1's figure set to the netlist's moved by 0.98 and 1.02 times TOL, up and down."""
    text, netlists = small[0], small[1]
    want = antenna.netlist_figures(netlists["tl_inv_1"], "tl_inv_1")[pin][
        "gate" if key == "ANTENNAGATEAREA" else "diff"]
    inside = put(text, "tl_inv_1", pin, key, f"{want + sign * 0.98 * antenna.TOL:.8f}")
    past = put(text, "tl_inv_1", pin, key, f"{want + sign * 1.02 * antenna.TOL:.8f}")
    assert run_check(small, tmp_path, inside) == []
    problems = run_check(small, tmp_path, past)
    assert len(problems) == 1 and problems[0].startswith(f"tl_inv_1.{pin}: {key} ")
    assert "limit 0.0001 um2" in problems[0]


def _drop(text, cell, pin, *keys):
    macro = text.index(f"MACRO {cell}\n")
    start = text.index(f"  PIN {pin}\n", macro)
    end = text.index(f"  END {pin}\n", start)
    body = text[start:end]
    for key in keys:
        body = re.sub(rf"^\s*{key} .*\n", "", body, flags=re.M)
    return text[:start] + body + text[end:]


# case -> (damage of the written LEF text, the start of the one problem)
MISSES = {
    "gate_area_left_out": (lambda t: _drop(t, "tl_inv_1", "A", "ANTENNAMODEL", "ANTENNAGATEAREA"),
                           "tl_inv_1.A: ANTENNAGATEAREA none,"),
    "diffusion_area_left_out": (lambda t: _drop(t, "tl_pdly2_1", "X", "ANTENNADIFFAREA"),
                                "tl_pdly2_1.X: ANTENNADIFFAREA none,"),
    "figure_on_metal2": (lambda t: re.sub(r"(ANTENNADIFFAREA \S+) LAYER Metal1", r"\1 LAYER Metal2", t,
                                          count=1), "tl_inv_1.Y: ANTENNADIFFAREA on layer Metal2"),
    "another_model": (lambda t: t.replace("ANTENNAMODEL OXIDE1", "ANTENNAMODEL OXIDE2", 1),
                      "tl_inv_1.A: ANTENNAMODEL OXIDE2"),
    "figure_on_a_rail": (lambda t: t.replace("    USE GROUND ;\n", "    USE GROUND ;\n"
                                             "    ANTENNADIFFAREA 0.1 LAYER Metal1 ;\n", 1),
                         "tl_inv_1.VSS: antenna figures on a ground pin"),
}


@pytest.mark.parametrize("case", list(MISSES))
def test_damaged_statement_is_the_one_problem(small, tmp_path, case):
    damage, start = MISSES[case]
    problems = run_check(small, tmp_path, damage(small[0]))
    assert len(problems) == 1 and problems[0].startswith(start), problems


def test_cell_without_macro_or_netlist_is_a_problem(small, tmp_path):
    text, netlists = small[0], small[1]
    path = tmp_path / "cells.lef"
    path.write_text(text)
    assert antenna.check(path, {**netlists, "tl_buf_1": netlists["tl_inv_1"]}) == [
        "tl_buf_1: no MACRO in cells.lef"]
    rest = {k: v for k, v in netlists.items() if k != "tl_tielo"}
    assert antenna.check(path, rest) == [
        "tl_tielo: signal pins and no extracted netlist to check them against"]


# ---- inputs that do not read ---------------------------------------------------------

def _cut_in_pin(t):
    return t[:t.index("ANTENNAGATEAREA", t.index("MACRO tl_pdly2_1"))]


UNREADABLE_LEF = {
    "missing": (None, ("unreadable",)),
    "cut_short_inside_a_pin": (_cut_in_pin, ("cut short", "MACRO tl_pdly2_1")),
    "cut_short_before_end_library": (lambda t: t[:t.index("END LIBRARY")], ("no END LIBRARY",)),
    "gate_area_garbled": (lambda t: re.sub(r"ANTENNAGATEAREA (\S+)", r"ANTENNAGATEAREA x\1", t, count=1),
                          ("cannot read", "ANTENNAGATEAREA")),
    "diffusion_area_without_layer": (lambda t: re.sub(r"(ANTENNADIFFAREA \S+) LAYER Metal1", r"\1", t,
                                                      count=1), ("cannot read", "ANTENNADIFFAREA")),
    "negative_figure": (lambda t: re.sub(r"ANTENNAGATEAREA (\S+)", r"ANTENNAGATEAREA -\1", t, count=1),
                        ("cannot read", "number >= 0")),
    "gate_area_before_its_model": (lambda t: t.replace("    ANTENNAMODEL OXIDE1 ;\n", "", 1),
                                   ("without an ANTENNAMODEL",)),
    "gate_area_given_twice": (lambda t: re.sub(r"(      ANTENNAGATEAREA .*\n)", r"\1\1", t, count=1),
                              ("given twice",)),
    "statement_inside_the_port": (lambda t: re.sub(r"(    ANTENNADIFFAREA .*\n)((?:.*\n)*?    PORT\n)",
                                                   r"\2\1", t, count=1), ("outside a PIN's head",)),
    "unknown_antenna_statement": (lambda t: t.replace("ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA", 1),
                                  ("ANTENNAPARTIALMETALAREA", "only")),
}


@pytest.mark.parametrize("case", list(UNREADABLE_LEF))
def test_unreadable_lef_is_one_error_line(small, tmp_path, case):
    damage, words = UNREADABLE_LEF[case]
    path = tmp_path / "cells.lef"
    if damage:
        path.write_text(damage(small[0]))
    with pytest.raises(FlowError) as exc:
        antenna.check(path, small[1])
    one_line(exc, "cells.lef", *words)


def _mos_param_dropped(t, key):
    return re.sub(rf"^(X\S* .*?) {key}=\S+", r"\1", t, count=1, flags=re.M)


UNREADABLE_NETLIST = {
    "missing": (None, ("unreadable",)),
    "cut_short": (lambda t: t[:t.index(".ends")], ("no .ends",)),
    "mos_line_garbled": (lambda t: re.sub(r" ad=(\S+)", r" ad=(\1", t, count=1), ("MOS", "ad and as")),
    "mos_without_as": (lambda t: _mos_param_dropped(t, "as"), ("MOS", "w, l, ad and as")),
    "mos_without_w": (lambda t: _mos_param_dropped(t, "w"), ("MOS", "w, l, ad and as")),
    "no_mos_line": (lambda t: re.sub(r"^X.*\n", "", t, flags=re.M), ("no MOS line",)),
}


@pytest.mark.parametrize("case", list(UNREADABLE_NETLIST))
def test_unreadable_netlist_is_one_error_line(small, tmp_path, case):
    damage, words = UNREADABLE_NETLIST[case]
    text, netlists = small[0], small[1]
    lef_path = tmp_path / "cells.lef"
    lef_path.write_text(text)
    bad = tmp_path / "tl_inv_1.spice"
    if damage:
        bad.write_text(damage(netlists["tl_inv_1"].read_text()))
    with pytest.raises(FlowError) as exc:
        antenna.check(lef_path, {**netlists, "tl_inv_1": bad})
    one_line(exc, "tl_inv_1.spice", *words)


def test_no_cell_to_check_is_an_error(small, tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(small[0])
    with pytest.raises(FlowError) as exc:
        antenna.check(path, {})
    one_line(exc, "no cell named")


def test_lef_check_finds_an_antenna_figure_off_the_gds(small, tmp_path):
    """lef.check: the antenna statements must be those the GDS gives, as text."""
    text, gds_dir = small[0], small[2]
    a = value(text, "tl_inv_1", "A", "ANTENNAGATEAREA")
    assert a != value(text, "tl_pdly2_1", "S0", "ANTENNAGATEAREA")
    path = tmp_path / "cells.lef"
    path.write_text(put(text, "tl_pdly2_1", "S0", "ANTENNAGATEAREA", a))
    problems = lef.check(path, gds_dir)
    assert len(problems) == 1 and problems[0].startswith("tl_pdly2_1.S0: antenna statements"), problems
