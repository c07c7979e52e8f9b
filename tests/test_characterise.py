"""Characterisation pieces that need no simulator; the ngspice run is opt-in (slow)."""
from pathlib import Path

import pytest

from trimlag import ROOT, spice
from trimlag.characterise import Function, arcs_of, build_deck, load_spec, make_spec, states_of
from trimlag.errors import FlowError

CASES = Path(__file__).parent / "cases"
INV = ROOT / "cells" / "tl_inv_1" / "tl_inv_1.cdl"


def test_function():
    f = Function("!(A&B)|C^D")
    assert f.inputs == ["A", "B", "C", "D"]
    assert f({"A": 1, "B": 1, "C": 0, "D": 0}) == 0
    assert f({"A": 1, "B": 1, "C": 1, "D": 0}) == 1
    assert Function("1")({}) == 1
    with pytest.raises(FlowError):
        Function("A&")


def test_corners_in_one_place():
    assert spice.corner("typ").library == "tl_typ_1p20V_27C"
    assert spice.corner("slow").library == "tl_slow_1p08V_125C"
    assert spice.corner("fast").library == "tl_fast_1p32V_m40C"
    assert spice.corner("hot").library == "tl_hot_1p08V_150C"
    assert ".temp 125" in spice.header(spice.corner("slow"))


def test_cdl_devices_become_instances():
    ports, text = spice.read_subckt(INV, "tl_inv_1")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert "XMN0 Y A VSS VSS sg13_lv_nmos" in text


def test_spec_and_deck():
    spec = load_spec(CASES / "tl_inv_1.cell.json")
    arcs = arcs_of(spec)
    assert [(a["related"], a["pin"], a["sense"]) for a in arcs] == [("A", "Y", "negative_unate")]
    deck = build_deck(spec, spice.corner("typ"), arcs, [{"A": 0}, {"A": 1}])
    assert deck.count("\ntran ") == 49
    assert ".lib cornerMOSlv.lib mos_tt" in deck and "set num_threads=1" in deck


def test_tie_spec_has_no_arc_and_one_state():
    spec = make_spec("tl_tielo", ROOT / "cells" / "tl_tielo" / "tl_tielo.cdl", 4.8384, {"L": "0"})
    assert arcs_of(spec) == [] and states_of(spec) == [{}]
    deck = build_deck(spec, spice.corner("slow"), [], [{}])
    assert "\ntran " not in deck and "\nop\n" in deck


def test_bad_spec():
    with pytest.raises(FlowError, match="not found"):
        make_spec("tl_inv_1", CASES / "none.cdl", 1.0, {"Y": "!A"})


def test_a_failed_deck_of_a_session_is_named(tmp_path):
    """One ngspice session, two decks: the one whose model is unknown is named in the one
    error line, and the good one still wrote its result."""
    good = ("* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"I $&v(a)\" > out.txt\n"
            ".endc\n.end\n")
    bad = "* bad\nV1 a 0 1\nXM1 a a 0 0 nokit_nmos w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(FlowError, match=r"ngspice failed .* \(in .*/b/bad\.sp\)"):
        spice.session([(tmp_path / "a", "good.sp", good), (tmp_path / "b", "bad.sp", bad)],
                      tmp_path, "session")
    assert (tmp_path / "a" / "out.txt").read_text().split() == ["I", "1"]
