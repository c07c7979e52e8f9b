"""SPEC.md against the tree: UNMET.md holds a row for every cell, fault, acceptance figure,
rule and goal not built or not met, and nothing else (trimlag/spec.py). Damaged copies of
the tree each fail alone: a cell removed from the Liberty, a fault test renamed, a goal
missed without a row, a template value changed, a stale row, an id the specification
does not have."""
import re
import shutil
import subprocess
import sys

import pytest

from trimlag import ROOT, figures, spec
from trimlag.errors import FlowError
import faults


@pytest.fixture
def tree(tmp_path):
    """A copy of what the specification's evidence reads: lib/ (typ Liberty, LEF),
    tests/, template/, reports/, docs/, SPEC.md and UNMET.md."""
    root = tmp_path / "tree"
    (root / "lib").mkdir(parents=True)
    for f in (spec.TYP_LIB, spec.CELLS_LEF):
        shutil.copy(ROOT / f, root / f)
    for folder in ("tests", "template", "reports", "docs"):
        shutil.copytree(ROOT / folder, root / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "cases", "fixtures"))
    for f in ("SPEC.md", "UNMET.md"):
        shutil.copy(ROOT / f, root / f)
    return root


def check(root):
    return spec.check(root / "SPEC.md", root / "UNMET.md", root)


def test_unmet_md_holds_exactly_what_is_not_built_or_met():
    assert spec.check() == []


def test_the_copy_agrees_as_the_tree_does(tree):
    assert check(tree) == []


def test_every_section_has_requirements_and_every_id_one_row():
    rows = spec.rows()
    sections = {r["section"].split(".")[0] for r in rows}
    assert sections == {str(n) for n in range(1, 9)}
    assert len({r["id"] for r in rows}) == len(rows)
    kinds = {r["id"][0] for r in rows if r.get("evidence")}
    assert kinds == {"T", "C", "V", "A", "F", "S", "G"}


def test_every_planted_fault_of_the_specification_is_named():
    faults = " ".join(r["fault"] for r in spec.rows() if r["id"].startswith("F"))
    for words in ("S0 and S1 swapped", "second and third stages cut", "first enable tap tied",
                  "spacing", "only contact", "inputs of an asymmetric cell swapped",
                  "LEF pin moved", "Liberty delay halved"):
        assert words in faults, words


def test_a_cell_removed_from_the_liberty_fails_alone(tree):
    lib = tree / spec.TYP_LIB
    text = lib.read_text()
    start = re.search(r"^\s*cell\s*\(\s*\"?tl_inv_2\"?\s*\)", text, re.M).start()
    lib.write_text(text[:start] + text[start:].replace("cell (", "cell_gone (", 1)
                   .replace("tl_inv_2", "tl_gone_2", 1))
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("C10 "), problems


def test_a_cell_missing_from_the_lef_fails_alone(tree):
    lef = tree / spec.CELLS_LEF
    lef.write_text(lef.read_text().replace("MACRO tl_buf_4", "MACRO tl_gone_4")
                   .replace("END tl_buf_4", "END tl_gone_4"))
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("C13 "), problems


def test_a_fault_test_renamed_fails_alone(tree):
    path = tree / "tests" / "test_faults.py"
    path.write_text(path.read_text().replace("def test_liberty_delay_halved(",
                                             "def test_liberty_delay_kept("))
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("F8 "), problems


def test_a_stale_row_fails_alone(tree):
    unmet = tree / "UNMET.md"
    unmet.write_text(unmet.read_text() + "| C3 | `tl_dly4_1` | not built |\n")
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("C3 ") and "still holds" in problems[0]


def test_a_row_removed_from_unmet_fails_alone(tree):
    unmet = tree / "UNMET.md"
    unmet.write_text("\n".join(x for x in unmet.read_text().splitlines()
                               if not x.startswith("| C21 |")) + "\n")
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("C21 "), problems


def test_an_id_the_specification_lacks_fails(tree):
    unmet = tree / "UNMET.md"
    unmet.write_text(unmet.read_text() + "| G99 | a goal nobody set | open |\n")
    assert check(tree) == ["G99: in UNMET.md but not in the specification"]


def with_figure(tree, report, section, row, col, value):
    """The report in the copy with one figure set to value (4 digits)."""
    path = tree / report
    path.write_text(faults.with_word(path.read_text(), (section, row, col),
                                      lambda w: f"{value:#.4g}"))


@pytest.mark.parametrize("value, met", [(53.0, True), (53.01, True), (52.99, False)])
def test_goal_at_its_limit_is_met_just_below_is_not(tree, value, met):
    """G2 (tl_dly4_1 delay per area at typical >= 53 ps/um2): at the limit met, just below
    not met and then a row must name it."""
    with_figure(tree, "reports/kit_compare.md", "typ", "tl_dly4_1", "ps/um2", value)
    problems = check(tree)
    assert problems == ([] if met else [problems[0]]) and all(p.startswith("G2 ") for p in problems)


@pytest.mark.parametrize("value, met", [(36.0, True), (35.99, False)])
def test_hold_goal_at_its_limit_is_met_just_below_is_not(tree, value, met):
    with_figure(tree, "reports/hold.md", "hold-fix", "tl_hold1_1", "min ps/um2", value)
    problems = check(tree)
    assert len(problems) == (0 if met else 1) and all(p.startswith("G4 ") for p in problems)


@pytest.mark.parametrize("value, met", [(0.5, False), (0.4999, True)])
def test_a_strict_limit_at_its_figure_is_missed_just_inside_is_met(tree, value, met):
    """G19 (tl_pdly3_1's periodic |DNL| < 0.5 LSB, met and not in UNMET.md): at 0.5 missed,
    and then a row must name it; at 0.4999 met."""
    with_figure(tree, "reports/history.md", "goals", "tl_pdly3_1 periodic DNL LSB", "value", value)
    problems = check(tree)
    assert len(problems) == (0 if met else 1) and all(p.startswith("G19 ") and "not in UNMET.md" in p
                                                      for p in problems), problems


def test_a_missed_goal_with_its_row_passes_and_a_met_one_with_a_row_fails(tree):
    """G1 is missed and listed: a copy where tl_dly2_1 reaches 53 makes that row stale."""
    with_figure(tree, "reports/kit_compare.md", "typ", "tl_dly2_1", "ps/um2", 53.0)
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("G1 ") and "still holds" in problems[0]


def test_a_template_value_changed_fails_alone(tree):
    path = tree / "template" / "template.tsv"
    path.write_text(path.read_text().replace("rail_width\t0.28", "rail_width\t0.30"))
    problems = check(tree)
    assert len(problems) == 1 and problems[0].startswith("T5 "), problems


@pytest.mark.parametrize("edit, needle", [
    (lambda s: s.replace("| T2 |", "| T1 |"), "given twice"),
    (lambda s: s.replace("| tests/test_sta.py::test_inverter_chain |", "| somewhere |"),
     "evidence 'somewhere'"),
    (lambda s: s.replace("| >= 53 | figure: reports/kit_compare.md; typ; tl_dly4_1;",
                         "| about 53 | figure: reports/kit_compare.md; typ; tl_dly4_1;"), "limit"),
])
def test_malformed_specification_is_one_line(tree, edit, needle):
    path = tree / "SPEC.md"
    path.write_text(edit(path.read_text()))
    with pytest.raises(FlowError, match=needle):
        check(tree)


def test_cli_exit_codes(tree):
    ok = subprocess.run([sys.executable, "-m", "trimlag.spec"], cwd=ROOT, capture_output=True,
                        text=True)
    assert ok.returncode == 0, ok.stdout
    unmet = tree / "UNMET.md"
    unmet.write_text(unmet.read_text() + "| C1 | `tl_inv_1` | not built |\n")
    bad = subprocess.run([sys.executable, "-m", "trimlag.spec", "--unmet", str(unmet)],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout.startswith("C1 ")
    gone = subprocess.run([sys.executable, "-m", "trimlag.spec", "--spec", str(tree / "none.md")],
                          cwd=ROOT, capture_output=True, text=True)
    assert gone.returncode == 2 and len(gone.stderr.strip().splitlines()) == 1
