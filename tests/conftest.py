"""Session fixtures: every cell rebuilt from source into build/ci, once per run."""
import shutil

import pytest

from trimlag import BUILD, cells, flow

OUT = BUILD / "ci"
JOBS = flow.jobs_default()


@pytest.fixture(scope="session")
def out():
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    return OUT


@pytest.fixture(scope="session")
def all_cells():
    return cells.all_cells()


@pytest.fixture(scope="session")
def logic_cells(all_cells):
    return [c for c in all_cells if c.is_logic]


@pytest.fixture(scope="session")
def gds(out, all_cells):
    return flow.build_layouts(all_cells, out, JOBS)


@pytest.fixture(scope="session")
def row_gds(out, gds, all_cells):
    """Each row cell between two taps, plus the abutment array."""
    rows = {c.name: flow.between_taps(c, out) for c in all_cells if c.meta["class"] != "welltap"}
    rows["abutment"] = flow.abutment_array(all_cells, out)
    return rows


@pytest.fixture(scope="session")
def drc_counts(out, row_gds):
    return flow.drc_all(list(row_gds.values()), out, JOBS)


@pytest.fixture(scope="session")
def netlists(out, gds, logic_cells):
    return flow.extract_all(logic_cells, gds, out, JOBS)


@pytest.fixture(scope="session")
def results(out, gds, netlists, all_cells):
    """Characterisation of every cell at the CI corners, from the extracted netlists."""
    return flow.characterise_all(all_cells, gds, netlists, flow.CI_CORNERS, out, JOBS)


@pytest.fixture(scope="session")
def views(out, results):
    path = out / "views"
    flow.write_views(results, out / "cells", path)
    return path


@pytest.fixture(scope="session")
def routed(out, gds, views):
    """The block placed, routed, checked, timed and simulated after extraction (build/ci/block)."""
    from trimlag import block
    return block.run(run_dir=out / "block", gds_dir=out / "cells")


@pytest.fixture(scope="session")
def kit_report(out, gds, netlists, all_cells):
    """reports/kit_compare.md regenerated into build/ci from the CI's extracted netlists."""
    from trimlag import compare
    return compare.run(all_cells, gds, netlists, out, out / "kit_compare.md", JOBS)


@pytest.fixture(scope="session")
def verified(out, netlists, logic_cells):
    """Every logic cell re-measured on the independent bench (trimlag/verify.py) at the CI
    corners from the CI's extracted netlists: {corner: [figures per cell]}."""
    from trimlag import verify

    def one(args):
        corner, c = args
        return corner, verify.measure(verify.spec_for(c, netlists[c.name]), corner,
                                      out / "verify" / corner / c.name)
    got = flow.pmap(one, [(k, c) for k in flow.CI_CORNERS for c in logic_cells], JOBS)
    return {k: [m for corner, m in got if corner == k] for k in flow.CI_CORNERS}


@pytest.fixture(scope="session")
def datasheets(out, gds, netlists):
    """Every datasheet built again into build/ci/datasheets (Markdown in md/) from the
    committed lib/, the CI's GDS and its extracted netlists (the temperature sweep re-run)."""
    from trimlag import datasheet
    return datasheet.build(build_dir=out, md_dir=out / "datasheets" / "md",
                           pdf_dir=out / "datasheets", jobs=JOBS, netlists=netlists)


FIGURES = pytest.StashKey[list]()


@pytest.fixture(scope="session")
def figures(request):
    """Lines a test wants shown at the end of the run (figures such as STA against SPICE)."""
    return request.config.stash.setdefault(FIGURES, [])


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    lines = config.stash.get(FIGURES, [])
    if lines:
        terminalreporter.section("trim-lag figures")
        for line in lines:
            terminalreporter.write_line(line)


# ---------------------------------------------------------------- the hold block
@pytest.fixture(scope="session")
def hold_buf(out):
    """The hold block repaired with tl_buf_1 the one buffer allowed (build/ci/hold_buf): P&R,
    OpenRCX and OpenSTA, no DRC or LVS."""
    from trimlag import holdblock
    return holdblock.run(out / "hold_buf", "buffer", False, gds_dir=out / "cells")


@pytest.fixture(scope="session")
def hold(out, gds, views, hold_buf):
    """The hold block repaired with every trim-lag cell available, routed, extracted, timed,
    DRC and LVS checked (build/ci/hold), the buffer-only run under "buffer_only"."""
    from trimlag import holdblock
    res = holdblock.run(out / "hold", "all", True, gds_dir=out / "cells")
    res["buffer_only"] = hold_buf
    return res


@pytest.fixture(scope="session")
def hold_norepair(out):
    """The hold block with its repair step left out (build/ci/hold_norepair), routed,
    extracted and timed like the main run."""
    from trimlag import holdblock
    return holdblock.run(out / "hold_norepair", "none", False, gds_dir=out / "cells")
