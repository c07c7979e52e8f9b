"""Verilog models: specify delays equal the Liberty figures, a programmable delay's codes
as state-dependent paths (its figures synthetic, tests/pdly_lib.py: no simulation)."""
import re
from pathlib import Path

import pytest

import pdly_lib
from trimlag import faults, liberty, verilog
from trimlag.characterise import load_result
from trimlag.errors import FlowError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def files(tmp_path):
    results = [load_result(CASES / f"{n}.typ.json") for n in ("tl_inv_1", "tl_fill_1", "tl_tiehi")]
    lib = liberty.write(results, tmp_path / "typ.lib")
    return lib, verilog.write(lib, tmp_path / "tl_cells.v")


def test_specify_equals_liberty(files):
    lib, v = files
    assert verilog.check(v, lib) == []
    delays = verilog.specify_delays(v)
    data = load_result(CASES / "tl_inv_1.typ.json")
    i = data["index_1"].index(verilog.SLEW_NS)
    j = data["index_2"].index(verilog.LOAD_PF)
    arc = data["arcs"][0]
    assert delays[("tl_inv_1", "A", "Y")] == (round(arc["cell_rise"][i][j], 3),
                                              round(arc["cell_fall"][i][j], 3))


def table_index(lib) -> int:
    """Position, row by row, of the table point the specify delays are taken at."""
    i, j, _, _ = verilog.table_point(liberty.parse(lib))
    return i * len(load_result(CASES / "tl_inv_1.typ.json")["index_2"]) + j


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_specify_off_by_less_than_the_rounding_passes_past_it_fails(files, tmp_path, edge, sign):
    """Specify delays are the Liberty figure rounded to 1 ps. With the Liberty figure moved
    to 0.49 ps from the specify delay (inside the rounding) the check passes; at 0.51 ps
    the specify is one 1 ps step off and it fails on that arc alone."""
    lib, v = files
    s = verilog.specify_delays(v)[("tl_inv_1", "A", "Y")][0 if edge == "rise" else 1]
    for off, ok in ((0.00049, True), (0.00051, False)):
        moved = faults.edit_liberty(lib, tmp_path / "moved.lib", lambda _: s + sign * off,
                                    f"cell_{edge}", "tl_inv_1", table_index(lib))
        diffs = verilog.check(v, moved)
        assert (diffs == []) == ok, (off, diffs)
        if not ok:
            assert len(diffs) == 1 and diffs[0].startswith("tl_inv_1 (A => Y): specify"), diffs


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_specify_one_ps_step_off_fails(files, tmp_path, edge, sign):
    lib, v = files
    bad = faults.edit_specify(v, "tl_inv_1", tmp_path / "bad.v", lambda d: d + sign * 0.001, edge)
    assert len(verilog.check(bad, lib)) == 1


def test_modules(files):
    _, v = files
    text = v.read_text()
    assert "module tl_inv_1 (Y, A);" in text and "assign Y = ~A;" in text
    assert "module tl_fill_1 ();" in text
    tie = text[text.index("module tl_tiehi"):]
    assert "module tl_tiehi (H);" in tie and "assign H = 1'b1;" in tie
    assert "=>" not in tie[:tie.index("endmodule")]


# ---------------------------------------------------------------- state-dependent paths
@pytest.fixture
def pdly(tmp_path):
    """A Liberty of the synthetic tl_pdly2_1 and tl_inv_1, and its Verilog."""
    return pdly_lib.views(tmp_path)


point = pdly_lib.specify_point


def specify_lines(v, cell="tl_pdly2_1") -> list:
    text = v.read_text()
    body = text[text.index(f"module {cell} "):]
    body = body[body.index("specify"):body.index("endspecify")]
    return [l.strip() for l in body.splitlines()[1:] if l.strip()]


def test_each_code_is_an_if_path_and_the_slowest_an_ifnone_path(pdly):
    res, lib, v = pdly
    want = []
    for code, cond in enumerate(("!S1 && !S0", "!S1 && S0", "S1 && !S0", "S1 && S0")):
        arc = pdly_lib.code_of(res, code)
        want.append(f"if ({cond}) (A => X) = ({point(res, arc, 'cell_rise'):.3f}, "
                    f"{point(res, arc, 'cell_fall'):.3f});")
    slowest = pdly_lib.code_of(res, 3)
    want.append(f"ifnone (A => X) = ({point(res, slowest, 'cell_rise'):.3f}, "
                f"{point(res, slowest, 'cell_fall'):.3f});")
    assert specify_lines(v) == want
    assert specify_lines(v, "tl_inv_1") == ["(A => Y) = (0.043, 0.044);"]     # plain as before
    assert verilog.check(v, lib) == []
    keys = sorted(k for k in verilog.specify_delays(v) if k[0] == "tl_pdly2_1")
    assert [k[3] for k in keys] == ["!S1 && !S0", "!S1 && S0", "S1 && !S0", "S1 && S0", "ifnone"]


@pytest.mark.parametrize("when, cond", [("!S1&!S0", "!S1 && !S0"), ("S1&S0", "S1 && S0"),
                                        ("!(A|B)&C", "!(A || B) && C"), ("A^B|!C", "(A ^ B) || !C")],
                         ids=["code0", "code3", "not_of_or", "xor_in_or"])
def test_condition_is_the_when_in_verilog_operators(when, cond):
    assert verilog.condition(when) == cond


def _edit(v, out, old, new):
    text = v.read_text()
    assert text.count(old) == 1, old
    out.write_text(text.replace(old, new))
    return out


def _swap_delays(v, out, cond_a, cond_b):
    """A copy with the delays of two state-dependent paths exchanged (conditions kept)."""
    text = v.read_text()
    found = {c: re.search(rf"if \({re.escape(c)}\) \(A => X\) = (\([^)]*\));", text)
             for c in (cond_a, cond_b)}
    a, b = found[cond_a], found[cond_b]
    first, second = sorted((a, b), key=lambda m: m.start(1))
    text = (text[:first.start(1)] + second.group(1) + text[first.end(1):second.start(1)]
            + first.group(1) + text[second.end(1):])
    out.write_text(text)
    return out


@pytest.mark.parametrize("damage, want", [
    (("    if (S1 && !S0) (A => X) = (0.730, 0.750);\n", ""),
     ["tl_pdly2_1 if (S1 && !S0) (A => X): no specify delay in {v}"]),
    (("    ifnone (A => X)", "    if (!S1) (A => X) = (0.500, 0.500);\n    ifnone (A => X)"),
     ["tl_pdly2_1 if (!S1) (A => X): no Liberty arc in {lib}"]),
    (("if (!S1 && S0) (A => X)", "if (S0) (A => X)"),
     ["tl_pdly2_1 if (!S1 && S0) (A => X): no specify delay in {v}",
      "tl_pdly2_1 if (S0) (A => X): no Liberty arc in {lib}"]),
    (("(0.730, 0.750)", "(0.731, 0.750)"),
     ["tl_pdly2_1 if (S1 && !S0) (A => X): specify (0.731, 0.75) != Liberty (0.73, 0.75)"]),
    (("ifnone (A => X)", "(A => X)"),
     ["tl_pdly2_1 (A => X): no Liberty arc in {lib}",
      "tl_pdly2_1 ifnone (A => X): no specify delay in {v}"]),
    (("    ifnone (A => X) = (0.880, 0.900);\n", ""),
     ["tl_pdly2_1 ifnone (A => X): no specify delay in {v}"]),
], ids=["missing", "extra", "other_condition", "one_ps_off", "plain_for_ifnone", "no_ifnone"])
def test_conditional_path_missing_extra_or_differing_is_a_difference(pdly, tmp_path, damage, want):
    """The specify paths are compared keyed by condition: each damage to the conditioned
    paths is the named differences and no other."""
    _, lib, v = pdly
    bad = _edit(v, tmp_path / "bad.v", *damage)
    assert verilog.check(bad, lib) == [w.format(v=bad, lib=lib) for w in want]


def test_two_codes_delays_swapped_are_two_differences(pdly, tmp_path):
    _, lib, v = pdly
    bad = _swap_delays(v, tmp_path / "swapped.v", "!S1 && S0", "S1 && !S0")
    diffs = verilog.check(bad, lib)
    assert diffs == ["tl_pdly2_1 if (!S1 && S0) (A => X): specify (0.73, 0.75) != Liberty (0.58, 0.6)",
                     "tl_pdly2_1 if (S1 && !S0) (A => X): specify (0.58, 0.6) != Liberty (0.73, 0.75)"]


def test_when_naming_no_input_or_path_given_twice_is_one_error_line(pdly, tmp_path):
    _, lib, v = pdly
    twice = _edit(v, tmp_path / "twice.v", "    ifnone (A => X)",
                  "    if (S1 && S0) (A => X) = (0.880, 0.900);\n    ifnone (A => X)")
    with pytest.raises(FlowError, match=r"tl_pdly2_1 if \(S1 && S0\) \(A => X\) given twice"):
        verilog.specify_delays(twice)
    garbled = _edit(v, tmp_path / "garbled.v", "if (S1 && S0) (A => X)", "if (S1 && S0 (A => X)")
    with pytest.raises(FlowError, match="not understood"):
        verilog.specify_delays(garbled)
    stranger = tmp_path / "stranger.lib"
    stranger.write_text(lib.read_text().replace('when : "S1&S0";', 'when : "S2&S0";', 1))
    with pytest.raises(FlowError, match=r"when \"S2&S0\" names S2, not an input"):
        verilog.cells_of(stranger)
