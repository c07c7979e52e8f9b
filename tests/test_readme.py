"""The README a user reads: its cell table holds the kit comparison's figures as the report
gives them, every cell of lib/ is in it, and every method note it cites exists."""
import re

import pytest

from trimlag import ROOT, figures, spec
from trimlag.compare import REPORT

README = ROOT / "README.md"


def cell_rows(text: str) -> dict:
    """{cell: [cells of its row]} of the README's cell table; a programmable delay's rows
    ("`tl_pdly2_1` code 0") under the report's row name, "tl_pdly2_1 code 0"."""
    out = {}
    for line in text.split("## Cells", 1)[1].split("\n## ", 1)[0].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| `tl_"):
            code = re.search(r"\bcode (\d+)$", cells[0])
            for name in re.findall(r"`(tl_\w+)`", cells[0]):
                out[f"{name} code {code.group(1)}" if code else name] = cells
    return out


def table_diffs(text: str, report=REPORT) -> list:
    """Each README figure that is not the report's own (typ: area, A tplh / A tphl)."""
    words, diffs = figures.words(report), []
    for name, cells in cell_rows(text).items():
        if len(cells) != 7 or not cells[4]:
            continue
        peer = cells[4]
        for who, area, delay in ((name, cells[2], cells[3]), (peer, cells[5], cells[6])):
            want = (words.get(("typ", who, "area um2")),
                    f"{words.get(('typ', who, 'A tplh ps'))} / {words.get(('typ', who, 'A tphl ps'))}")
            if (area, delay) != want:
                diffs.append(f"{name}: {who} {area}, {delay} != the report's {want[0]}, {want[1]}")
    return diffs


def test_cell_table_holds_the_kit_report_figures():
    assert table_diffs(README.read_text()) == []


def test_every_cell_of_lib_is_in_the_table():
    built = {r["cell"] for r in spec.rows() if r["id"].startswith("C") and spec.status(r)[0]}
    assert built and built <= {row.split()[0] for row in cell_rows(README.read_text())}


@pytest.mark.parametrize("old, new", [("| 919.7 / 1055 |", "| 919.7 / 1056 |"),
                                      ("| 919.7 / 1055 |", "| 919.6 / 1055 |"),
                                      ("| 4.838 | 45.27 / 45.90 | sg13g2_inv_1 | 5.443 |",
                                       "| 4.838 | 45.27 / 45.90 | sg13g2_inv_1 | 5.444 |"),
                                      ("| 4.838 | 45.27 / 45.90 | sg13g2_inv_1 | 5.443 |",
                                       "| 4.837 | 45.27 / 45.90 | sg13g2_inv_1 | 5.443 |")])
def test_a_figure_moved_in_the_table_is_caught(old, new):
    text = README.read_text()
    assert old in text
    diffs = table_diffs(text.replace(old, new, 1))
    assert len(diffs) == 1, diffs


def test_every_method_note_cited_exists():
    text = README.read_text()
    cited = re.findall(r"\(`(docs/[\w.-]+\.md)`\)", text)
    assert cited and all((ROOT / c).is_file() for c in cited), cited
    titles = {(ROOT / c).read_text().splitlines()[0][2:] for c in cited}
    for title in re.findall(r"\*([A-Z][^*]+)\* \(`docs/", text):
        assert title in titles, title
    assert {p.name for p in (ROOT / "docs").glob("*.md")} == {c.split("/")[1] for c in cited}
