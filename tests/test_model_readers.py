"""The Verilog model checks' readers: vvp's output of the bench (trimlag/vsim.py; a real
failing run's output in tests/cases/vsim), the specify blocks of lib/tl_cells.v and the
Liberty tables they are compared with (trimlag/verilog.py). A missing, cut or garbled
input is one FlowError line; iverilog or vvp past the time-out is one too; the bench's
wait follows the largest delay and the table point the nearest index, in either order."""
import subprocess
from pathlib import Path

import pytest

from trimlag import LIB, verilog, vsim
from trimlag.errors import FlowError
from oneline import one_line

CASES = Path(__file__).parent / "cases"
FAILED = (CASES / "vsim" / "one_fail.out").read_text()
VERILOG = LIB / "tl_cells.v"
LIBERTY = vsim.LIBERTY


# ---------------------------------------------------------------- vvp's output
def test_real_output_with_one_failure_reads():
    assert vsim.results(FAILED, 158, "vsim.out") == [
        "tl_inv_1 A=0 (A fell): Y rose after 23 ps, want 46 ps"]
    clean = "".join(l for l in FAILED.splitlines(keepends=True) if not l.startswith("FAIL"))
    assert vsim.results(clean.replace("1 errors", "0 errors"), 158, "vsim.out") == []


def test_missing_output_is_refused():
    with pytest.raises(FlowError) as err:
        vsim.results("", 158, "vsim.out")
    one_line(err, "vsim.out", "did not finish")


@pytest.mark.parametrize("keep", [1, 2], ids=["before_the_summary", "before_finish"])
def test_output_cut_short_is_refused(keep):
    text = "".join(FAILED.splitlines(keepends=True)[:keep])
    with pytest.raises(FlowError) as err:
        vsim.results(text, 158, "vsim.out")
    one_line(err, "vsim.out")


@pytest.mark.parametrize("old,new", [("1 errors", "l errors"), ("158 checks", "157 checks"),
                                     ("FAIL tl_inv_1", "FAlL tl_inv_1"), ("1 errors", "2 errors"),
                                     ("$finish called", "$stop called")],
                         ids=["errors", "checks", "fail_line", "count", "finish"])
def test_garbled_output_line_is_refused(old, new):
    with pytest.raises(FlowError) as err:
        vsim.results(FAILED.replace(old, new, 1), 158, "vsim.out")
    one_line(err, "vsim.out")


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_simulator_past_its_time_out_is_one_flowerror_line(tmp_path, patch_here, tool):
    """iverilog (the first run) or vvp (the second) outlasting VSIM_TIMEOUT; the other
    runs for real."""
    real = vsim.jobs.run

    def run(cmd, **kw):
        if Path(cmd[0]).name == tool:
            raise subprocess.TimeoutExpired(cmd, kw.get("timeout"))
        return real(cmd, **kw)
    patch_here(vsim.jobs, "run", run)
    with pytest.raises(FlowError) as err:
        vsim.run(VERILOG, LIBERTY, tmp_path)
    one_line(err, f"{tool} timed out", f"{vsim.VSIM_TIMEOUT} s")


@pytest.mark.parametrize("order", [(900, 3100), (3100, 900)])
def test_bench_waits_after_the_largest_delay_in_either_order(order):
    """Delays of 0.9 and 3.1 ns: twice the larger, rounded up, and 1 ns: 8 ns (the smaller
    would give 3)."""
    assert vsim.settle_ns(list(order)) == 8


# ---------------------------------------------------------------- specify blocks
def test_missing_verilog_is_refused(tmp_path):
    with pytest.raises(FlowError) as err:
        verilog.check(tmp_path / "tl_cells.v", LIBERTY)
    one_line(err, "tl_cells.v")


@pytest.mark.parametrize("marker", ["endmodule\n`endcelldefine\n\n`celldefine\nmodule tl_tielo",
                                    "  endspecify\nendmodule\n`endcelldefine\n\n`celldefine\nmodule tl_inv_2"],
                         ids=["inside_the_last_module", "inside_a_specify_block"])
def test_verilog_cut_short_is_refused(tmp_path, marker):
    """Cut before a module's endmodule; or with one specify block's endspecify gone (its
    module still whole)."""
    text = VERILOG.read_text()
    assert marker in text
    bad = tmp_path / "cut.v"
    if marker.startswith("endmodule"):
        bad.write_text(text[:text.rindex("endmodule")])
    else:
        bad.write_text(text.replace(marker, marker.replace("  endspecify\n", ""), 1))
    with pytest.raises(FlowError) as err:
        verilog.check(bad, LIBERTY)
    one_line(err, "cut.v")


def test_garbled_specify_line_is_refused(tmp_path):
    text = VERILOG.read_text()
    line = next(l for l in text.splitlines() if "(A => Y) = (" in l)
    bad = tmp_path / "garbled.v"
    bad.write_text(text.replace(line, line.replace(", ", ",, "), 1))
    with pytest.raises(FlowError) as err:
        verilog.check(bad, LIBERTY)
    one_line(err, "garbled.v", "not understood")


def test_garbled_liberty_table_value_is_refused(tmp_path):
    """A cell_rise value of the typ Liberty with a letter in it: the table point does not
    read as a number (it would read as two)."""
    text = LIBERTY.read_text()
    start = text.index("cell_rise")
    row = text.index('"', text.index("values", start)) + 1
    bad = tmp_path / "garbled.lib"
    bad.write_text(text[:row] + text[row:row + 4] + "x" + text[row + 5:])
    with pytest.raises(FlowError) as err:
        verilog.check(VERILOG, bad)
    one_line(err, "garbled.lib", "not a number")


@pytest.mark.parametrize("values", [[0.005, 0.04, 0.2], [0.2, 0.04, 0.005]])
def test_table_point_is_the_nearest_index_in_either_order(values):
    """0.04 ns among 5 ps, 40 ps and 200 ps in both orders: the middle one (the farthest
    would be 200 ps or 5 ps)."""
    assert values[verilog._nearest(values, 0.04)] == 0.04
    assert values[verilog._nearest(values, 0.18)] == 0.2
