"""The ngspice driver's readers (trimlag/spice.py) and the tie DC test's result
(trimlag/tiedc.py): real runs read as they are; their damaged copies (removed, cut short,
a line garbled) are one FlowError line naming the file or the deck; the subckt and
PININFO readers likewise on a copy of a cell's own CDL."""
import re
import subprocess

import pytest

from trimlag import cells, extract, jobs, kit, layout, spice, tiedc
from trimlag.errors import FlowError
from oneline import one_line

TIE, INV = "tl_tiehi", "tl_inv_1"
DECK = "* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


@pytest.fixture(scope="module")
def tie(tmp_path_factory):
    """tl_tiehi laid out, extracted, its wells tied, and its DC drop at typ: (netlist,
    run folder of the drop, the drop)."""
    out = tmp_path_factory.mktemp("tie")
    gds = layout.build_cell(cells.load(TIE), out / "cells")
    netlist = extract.tie_wells(extract.extract(gds, TIE, out / f"{TIE}.spice", out / "ext",
                                                ports=list(cells.load(TIE).ports)))
    run_dir = out / "typ"
    return netlist, run_dir, tiedc.drop(netlist, TIE, "H", 1, "typ", run_dir)


@pytest.fixture(scope="module")
def session_log(tmp_path_factory):
    """The log of a real session of two decks."""
    out = tmp_path_factory.mktemp("session")
    log = spice.session([(out / "a", "a.sp", DECK), (out / "b", "b.sp", DECK)], out)
    return out, log.read_text()


def test_real_tie_drop_reads_as_a_few_mv(tie):
    netlist, run_dir, drop = tie
    assert 0 < drop < tiedc.LIMIT_MV
    assert tiedc.read_drop(run_dir / "drop.txt") == drop
    assert spice.first_error((run_dir / "tiedc.log").read_text()) == ""


@pytest.mark.parametrize("case, edit, words", [
    ("removed", None, ("unreadable",)),
    ("truncated_to_nothing", lambda t: "", ("not one line", "0 line")),
    ("truncated_mid_line", lambda t: t[:3], ("not one line",)),
    ("value_garbled", lambda t: t.replace("DROP ", "DROP x"), ("cannot read",)),
    ("value_not_a_number", lambda t: "DROP nan\n", ("not a finite drop",)),
    ("two_lines", lambda t: t + t, ("2 line",)),
])
def test_damaged_tie_drop_is_one_error_line(tie, tmp_path, case, edit, words):
    path = tmp_path / "drop.txt"
    if edit:
        path.write_text(edit((tie[1] / "drop.txt").read_text()))
    with pytest.raises(FlowError) as exc:
        tiedc.read_drop(path)
    one_line(exc, str(path), *words)


def test_tie_run_that_writes_no_result_is_one_error_line(tie, tmp_path, patch_here):
    """ngspice ran (here: not at all) and left no drop.txt: one line, not FileNotFoundError."""
    patch_here(spice, "run", lambda *a, **k: tmp_path / "tiedc.log")
    with pytest.raises(FlowError) as exc:
        tiedc.drop(tie[0], TIE, "H", 1, "typ", tmp_path)
    one_line(exc, str(tmp_path / "drop.txt"))


def test_tie_check_of_no_corner_is_an_error(tie, tmp_path):
    with pytest.raises(FlowError, match="no corner"):
        tiedc.check(tie[0], TIE, "H", 1, tmp_path, corners=())


# ---- ngspice logs -------------------------------------------------------------------

def _fake_ngspice(patch_here, text, code=0):
    """jobs.run answering as ngspice did, with `text` as its output."""
    patch_here(jobs, "run", lambda cmd, **kw: subprocess.CompletedProcess(cmd, code, text, None))


@pytest.mark.parametrize("case, edit, code, words", [
    ("removed", lambda t: "", 0, ("read no circuit",)),
    ("truncated_before_the_circuit", lambda t: t[:t.index("Circuit:")], 0, ("read no circuit",)),
    ("truncated_by_a_kill", lambda t: t[:len(t) // 2], -9, ("exit code -9",)),
    ("error_line", lambda t: t.replace("Circuit:", "Error: unknown subckt: x1 a b c\nCircuit:"), 0,
     ("unknown subckt",)),
])
def test_damaged_ngspice_log_is_one_error_line(tie, tmp_path, patch_here, case, edit, code, words):
    _fake_ngspice(patch_here, edit((tie[1] / "tiedc.log").read_text()), code)
    with pytest.raises(FlowError) as exc:
        spice.run(DECK, tmp_path, "deck")
    one_line(exc, str(tmp_path / "deck.sp"), *words)


@pytest.mark.parametrize("case, edit, words", [
    ("removed", lambda t: "", ("read no circuit",)),
    ("truncated", lambda t: t[:t.index("TL-SESSION-END")], ("before the end of the session",)),
    ("deck_line_garbled", lambda t: t.replace("TL-DECK ", "TL-DEKC ", 1), ("ran 1 of 2 decks",)),
])
def test_damaged_session_log_is_one_error_line(session_log, tmp_path, patch_here, case, edit, words):
    out, text = session_log
    _fake_ngspice(patch_here, edit(text))
    with pytest.raises(FlowError) as exc:
        spice.session([(out / "a", "a.sp", DECK), (out / "b", "b.sp", DECK)], tmp_path)
    one_line(exc, "session", *words)


def test_session_of_no_deck_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="no deck"):
        spice.session([], tmp_path)


def test_missing_kit_spiceinit_is_one_error_line(tmp_path, patch_here):
    patch_here(kit, "root", lambda: tmp_path)
    with pytest.raises(FlowError) as exc:
        spice.run(DECK, tmp_path / "run")
    one_line(exc, "nokit", ".spiceinit")


@pytest.mark.parametrize("case", ["no_library", "no_subckt"])
def test_kit_models_without_subckts_are_an_error(tmp_path, patch_here, case):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if case == "no_subckt":
        (models / "x.lib").write_text(".lib tt\n.endl\n")
    patch_here(kit, "root", lambda: tmp_path)
    with pytest.raises(FlowError) as exc:
        spice.kit_subckts()
    one_line(exc, str(models))


# ---- the subckt and PININFO readers --------------------------------------------------

CDL = cells.load(INV).cdl

SUBCKT_DAMAGE = {
    "truncated": (lambda t: t[:t.index(".ENDS")], "has no .ENDS"),
    "garbled_line": (lambda t: t.replace("MP0 ", "?P0 "), "cannot read"),
    "mos_short_of_a_node": (lambda t: re.sub(r"^(MN0 \S+ \S+) \S+ ", r"\1 ", t, flags=re.M), "MOS MN0"),
    "no_ports": (lambda t: re.sub(r"^(\.SUBCKT tl_inv_1).*$", r"\1", t, flags=re.M), "has no ports"),
    "subckt_twice": (lambda t: t + t, "2 times"),
    "subckt_inside_subckt": (lambda t: t.replace("MP0", ".SUBCKT x a\nMP0"), "inside .SUBCKT"),
}


def test_cell_cdl_reads_as_it_is():
    ports, text = spice.read_subckt(CDL, INV)
    assert ports == ["A", "Y", "VDD", "VSS"] and "XMN0" in text
    assert spice.pininfo(CDL, INV) == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}


@pytest.mark.parametrize("case", ["missing"] + list(SUBCKT_DAMAGE))
def test_damaged_subckt_is_one_error_line(tmp_path, case):
    path = tmp_path / "copy.cdl"
    words = ("unreadable",)
    if case != "missing":
        edit, word = SUBCKT_DAMAGE[case]
        path.write_text(edit(CDL.read_text()))
        words = (word,)
    with pytest.raises(FlowError) as exc:
        spice.read_subckt(path, INV)
    one_line(exc, str(path), *words)


@pytest.mark.parametrize("case, edit, words", [
    ("missing", None, ("unreadable",)),
    ("truncated_inside_pininfo", lambda t: t[:t.index("Y:O") + 2], ("PININFO entry 'Y:'",)),
    ("entry_garbled", lambda t: t.replace("A:I", "A:Q"), ("PININFO entry 'A:Q'",)),
    ("entry_without_kind", lambda t: t.replace("A:I", "A"), ("PININFO entry 'A'",)),
    ("pin_twice", lambda t: t.replace("Y:O", "A:O"), ("names A twice",)),
    ("no_subckt", lambda t: t.replace(".SUBCKT tl_inv_1", ".SUBCKT tl_other"), ("no .SUBCKT tl_inv_1",)),
])
def test_damaged_pininfo_is_one_error_line(tmp_path, case, edit, words):
    path = tmp_path / "copy.cdl"
    if edit:
        path.write_text(edit(CDL.read_text()))
    with pytest.raises(FlowError) as exc:
        spice.pininfo(path, INV)
    one_line(exc, str(path), *words)


def test_pininfo_after_a_continued_header_is_read(tmp_path):
    path = tmp_path / "copy.cdl"
    path.write_text(CDL.read_text().replace("A Y VDD VSS\n", "A Y\n+ VDD VSS\n", 1))
    assert spice.pininfo(path, INV)["Y"] == "output"
