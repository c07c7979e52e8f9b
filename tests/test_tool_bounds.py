"""Every tool run of the physical steps has a bound: the kit DRC (and LVS) through
kit.run_logged, Magic, ngspice (one deck and a session), `klayout -b` (layouts, rows, the
template checks). A run past its bound is one FlowError line naming the tool and what it
ran on, never a verdict. The time-out is made by the runner raising
subprocess.TimeoutExpired, as subprocess does; jobs.run then kills the tool's whole tree."""
import subprocess

import klayout.db as db
import pytest

from trimlag import cells, drc, extract, jobs, kit, layout, spice, tplcheck
from trimlag.errors import FlowError
from oneline import one_line


@pytest.fixture
def timeouts(patch_here):
    """jobs.run raising TimeoutExpired; the timeout= each run was given, in order."""
    given = []

    def run(cmd, **kwargs):
        given.append(kwargs.get("timeout"))
        raise subprocess.TimeoutExpired(cmd, kwargs.get("timeout"))
    patch_here(jobs, "run", run)
    return given


@pytest.fixture
def small_gds(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("tl_inv_1").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "tl_inv_1.gds"
    ly.write(str(path))
    return path


def test_kit_drc_past_its_bound_fails(timeouts, small_gds, tmp_path):
    with pytest.raises(FlowError) as exc:
        drc.run(small_gds, tmp_path / "drc")
    one_line(exc, "run_drc.py timed out", str(drc.TIMEOUT), drc.LOG)
    assert timeouts == [drc.TIMEOUT]


def test_kit_tool_run_has_a_bound_by_default(timeouts, tmp_path):
    """kit.run_logged (the kit's LVS runs through it) is bounded unless told otherwise."""
    with pytest.raises(FlowError) as exc:
        kit.run_logged(["python3", "run_lvs.py"], tmp_path / "lvs.log")
    one_line(exc, "run_lvs.py timed out", "lvs.log")
    assert timeouts == [kit.TIMEOUT] and 0 < kit.TIMEOUT


@pytest.mark.parametrize("step", ["extract", "tap_check"])
def test_magic_past_its_bound_fails(timeouts, small_gds, tmp_path, step):
    with pytest.raises(FlowError) as exc:
        getattr(extract, step)(small_gds, "tl_inv_1", run_dir=tmp_path)
    one_line(exc, "magic timed out", ".tcl")
    assert timeouts == [extract.TIMEOUT]


def test_ngspice_past_its_bound_fails(timeouts, tmp_path):
    with pytest.raises(FlowError) as exc:
        spice.run("* x\n.end\n", tmp_path, "deck")
    one_line(exc, "ngspice timed out", str(tmp_path / "deck.sp"))
    assert timeouts == [spice.TIMEOUT]


def test_ngspice_session_past_its_bound_fails(timeouts, tmp_path):
    with pytest.raises(FlowError) as exc:
        spice.session([(tmp_path / "a", "a.sp", "* x\n.end\n")], tmp_path)
    one_line(exc, "ngspice timed out", "session.sp")
    assert timeouts == [spice.SESSION_TIMEOUT] and spice.SESSION_TIMEOUT > spice.TIMEOUT


@pytest.mark.parametrize("step", ["cell", "row", "template_checks"])
def test_klayout_past_its_bound_fails(timeouts, small_gds, tmp_path, step):
    with pytest.raises(FlowError) as exc:
        if step == "cell":
            layout.build_cell(cells.load("tl_inv_1"), tmp_path)
        elif step == "row":
            layout.place("row", [["tl_tap", "tl_inv_1", "tl_tap"]], tmp_path / "row.gds", tmp_path)
        else:
            tplcheck.run(small_gds, "tl_inv_1", tmp_path)
    one_line(exc, "timed out", str(layout.TIMEOUT))
    assert timeouts == [layout.TIMEOUT]


def test_a_tool_past_its_time_out_is_killed_with_what_it_started(patch_here):
    """jobs.run: when the wait for a tool ends in TimeoutExpired, the tool and the process it
    started are killed (the second wait, with no time-out, returns) and the TimeoutExpired
    goes on to the caller."""
    calls = []
    real = subprocess.Popen.communicate

    def communicate(self, input=None, timeout=None):
        calls.append(timeout)
        if len(calls) == 1:
            raise subprocess.TimeoutExpired(self.args, timeout)
        return real(self, input)
    patch_here(subprocess.Popen, "communicate", communicate)
    with pytest.raises(subprocess.TimeoutExpired):
        # the shell waits on a child of its own, which holds the output pipe open
        jobs.run(["sh", "-c", "sleep 600 & wait"], timeout=5, capture_output=True, text=True)
    assert calls == [5, None]


def test_descendants_are_found_below_a_tool():
    proc = subprocess.Popen(["sh", "-c", "sleep 600 & echo $!; wait"], stdout=subprocess.PIPE, text=True)
    try:
        child = int(proc.stdout.readline())
        assert child in jobs._descendants(proc.pid)
    finally:
        jobs._kill_tree(proc)
        proc.wait()
        proc.stdout.close()
    assert proc.returncode == -9
