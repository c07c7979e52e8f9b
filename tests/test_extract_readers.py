"""The readers of Magic's output (trimlag/extract.py) on real runs: tl_inv_1 extracted, its
wells tied, tl_tap's tap check. The real outputs read as they are; a damaged copy of each
(removed, cut short, a line garbled) is one FlowError line naming the file; a netlist with
no MOS line is no pass of the bulk checks, nor one with no C line of net_caps."""
import re
import shutil

import klayout.db as db
import pytest

from trimlag import cells, extract, layout
from trimlag.errors import FlowError
from oneline import one_line

INV, TAP = "tl_inv_1", "tl_tap"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """tl_inv_1 extracted (Magic's own netlist, the port-ordered one, the one with its wells
    tied, the log) and tl_tap's tap check, in a folder of this module."""
    out = tmp_path_factory.mktemp("ext")
    gds = {n: layout.build_cell(cells.load(n), out / "cells") for n in (INV, TAP)}
    netlist = extract.extract(gds[INV], INV, out / "inv" / f"{INV}.spice", out / "inv",
                              ports=list(cells.load(INV).ports))
    tied = shutil.copy(netlist, out / f"{INV}.tied.spice")
    extract.tie_wells(tied)
    tap = extract.tap_check(gds[TAP], TAP, out / "tap")
    return {"out": out, "gds": gds, "raw": out / "inv" / f"{INV}.magic.spice", "netlist": netlist,
            "tied": tied, "log": (out / "inv" / "extract.log").read_text(), "tap": tap,
            "ext": out / "tap" / "tapcheck" / f"{TAP}_tapflat.ext",
            "taplog": (out / "tap" / "tapcheck" / "tapcheck.log").read_text()}


def test_real_outputs_read_as_they_are(runs):
    ports, elements = extract.read_netlist(runs["raw"], INV)
    assert sorted(ports) == ["A", "VDD", "VSS", "Y"] and len(elements) > 2
    caps = extract.net_caps(runs["netlist"], INV)
    assert set(caps) >= {"A", "Y", "VDD", "VSS"} and all(c > 0 for c in caps.values())
    extract.check_bulks(runs["tied"], INV)
    assert runs["tap"]["ok"], runs["tap"]["problems"]
    ext = extract.read_ext(runs["ext"])
    assert ext["substrate"] == "VSS" and set(ext["ports"]) == {"VDD", "VSS"}


def test_untied_netlist_fails_the_bulk_check(runs):
    with pytest.raises(FlowError, match="extracts as"):
        extract.check_bulks(runs["netlist"], INV)


# ---- the netlist readers --------------------------------------------------------------

def _c_value(t):
    return re.sub(r"^(C\d+ \S+ \S+) \S+$", r"\1 0.1x2f", t, count=1, flags=re.M)


NETLIST_DAMAGE = {
    "truncated": lambda t: t[:t.index(".ends")],
    "c_value_garbled": _c_value,
    "c_line_short_of_a_node": lambda t: re.sub(r"^(C\d+ \S+) \S+ (\S+)$", r"\1 \2", t, count=1, flags=re.M),
    "mos_line_short_of_a_node": lambda t: re.sub(r"^(X\S+ \S+ \S+) \S+ (\S+ sg13_lv_nmos)", r"\1 \2", t,
                                                 count=1, flags=re.M),
    "parameter_garbled": lambda t: t.replace(" w=", " w", 1),
    "unknown_line": lambda t: t.replace("\nC0 ", "\n?C0 ", 1),
    "subckt_twice": lambda t: t + t[t.index(".subckt"):],
}
READERS = {
    "read_netlist": lambda p: extract.read_netlist(p, INV),
    "net_caps": lambda p: extract.net_caps(p, INV),
    "check_bulks": lambda p: extract.check_bulks(p, INV),
    "tie_wells": lambda p: extract.tie_wells(p),
}


@pytest.mark.parametrize("reader", list(READERS))
@pytest.mark.parametrize("case", ["missing"] + list(NETLIST_DAMAGE))
def test_damaged_netlist_is_one_error_line(runs, tmp_path, reader, case):
    path = tmp_path / "copy.spice"
    if case != "missing":
        path.write_text(NETLIST_DAMAGE[case](runs["tied"].read_text()))
    with pytest.raises(FlowError) as exc:
        READERS[reader](path)
    one_line(exc, str(path))


@pytest.mark.parametrize("reader", ["check_bulks", "tie_wells"])
def test_netlist_without_mos_is_no_pass(runs, tmp_path, reader):
    path = tmp_path / "copy.spice"
    path.write_text(re.sub(r"^X.*\n", "", runs["tied"].read_text(), flags=re.M))
    with pytest.raises(FlowError) as exc:
        READERS[reader](path)
    one_line(exc, "no MOS line", str(path))


def test_netlist_without_capacitance_is_no_result(runs, tmp_path):
    path = tmp_path / "copy.spice"
    path.write_text(re.sub(r"^C.*\n", "", runs["tied"].read_text(), flags=re.M))
    with pytest.raises(FlowError) as exc:
        extract.net_caps(path, INV)
    one_line(exc, "no C element", str(path))


@pytest.mark.parametrize("case, edit, words", [
    ("bulk_on_a_signal_port", lambda t: re.sub(r"(\S+) (sg13_lv_nmos)", r"A \2", t, count=1),
     ("signal port A",)),
    ("one_node_both_bulks", lambda t: re.sub(r"(\S+) (sg13_lv_pmos)", r"sub \2", t, count=1),
     ("bulk of both NMOS and PMOS",)),
])
def test_tie_wells_refuses_a_bulk_it_cannot_tie(runs, tmp_path, case, edit, words):
    path = tmp_path / "copy.spice"
    path.write_text(edit(runs["netlist"].read_text()))
    with pytest.raises(FlowError) as exc:
        extract.tie_wells(path)
    one_line(exc, str(path), *words)


@pytest.mark.parametrize("case, edit", [
    ("removed", lambda t: ""),
    ("truncated", lambda t: t[:t.index(f"Extracting {INV} into")]),
    ("garbled", lambda t: t.replace("exttospice finished.", "exttospice finis#ed.")),
    ("cell_unknown", lambda t: t + "Unknown cell tl_inv_1\n"),
])
def test_damaged_extraction_log_is_one_error_line(runs, case, edit):
    run_dir = runs["raw"].parent
    extract.check_log(runs["log"], INV, runs["gds"][INV], run_dir)
    with pytest.raises(FlowError) as exc:
        extract.check_log(edit(runs["log"]), INV, runs["gds"][INV], run_dir)
    one_line(exc, str(run_dir / "extract.log"))


# ---- the tap check's readers -----------------------------------------------------------

@pytest.mark.parametrize("case, edit, words", [
    ("missing", None, ("unreadable",)),
    ("truncated_after_the_ports", lambda t: t[:t.index("\nnode")], ("no substrate line",)),
    ("truncated_inside_a_node_line", lambda t: t[:t.index("\nsubstrate") + 25], ("cannot read substrate",)),
    ("unknown_keyword", lambda t: t.replace("\nnode", "\nnoed", 1), ("unknown .ext keyword 'noed'",)),
    ("port_without_node", lambda t: re.sub(r'^node "VDD".*\n', "", t, flags=re.M), ("port VDD has no node",)),
    ("not_the_kit", lambda t: t.replace("tech ihp-sg13g2", "tech other"), ("tech other",)),
    ("second_substrate", lambda t: t + t[t.index("substrate"):], ("second substrate",)),
])
def test_damaged_ext_is_one_error_line(runs, tmp_path, case, edit, words):
    path = tmp_path / "copy.ext"
    if edit:
        path.write_text(edit(runs["ext"].read_text()))
    with pytest.raises(FlowError) as exc:
        extract.read_ext(path)
    one_line(exc, str(path), *words)


TAGS = ["nwell0", "ntie0", "ptie0"]


@pytest.mark.parametrize("case, edit, words", [
    ("removed", lambda t: "", ("no node for nwell0, ntie0, ptie0",)),
    ("truncated", lambda t: t[:t.index("TRIMLAG_NODE ptie0")], ("no node for ptie0",)),
    ("garbled", lambda t: t.replace("TRIMLAG_NODE ptie0", "TRIMLAG_NODE ntie0"), ("ntie0 twice",)),
])
def test_damaged_tap_check_log_is_one_error_line(runs, case, edit, words):
    assert set(extract.read_nodes(runs["taplog"], TAGS, "tapcheck.log")) == set(TAGS)
    with pytest.raises(FlowError) as exc:
        extract.read_nodes(edit(runs["taplog"]), TAGS, "tapcheck.log")
    one_line(exc, "tapcheck.log", *words)


# ---- the probe point: the largest piece of a shape ------------------------------------

@pytest.mark.parametrize("big_first", [True, False])
def test_probe_point_is_in_the_largest_piece_of_an_nwell(tmp_path, big_first):
    """An L-shaped NWell, its large piece below or above the small one: the probe point is
    the large piece's centre in either order (the smallest would be the small piece's)."""
    big, small = (db.Box(0, 0, 2000, 1000), db.Box(0, 1000, 300, 1300)) if big_first else \
        (db.Box(0, 300, 2000, 1300), db.Box(0, 0, 300, 300))
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("c")
    for box in (big, small):
        cell.shapes(ly.layer(31, 0)).insert(box)
    ly.write(str(tmp_path / "c.gds"))
    (x, y), = extract._tie_points(tmp_path / "c.gds", "c")["nwell"]
    assert (x, y) == pytest.approx((big.center().x / 1000, big.center().y / 1000))
