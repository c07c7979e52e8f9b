"""OpenSTA's report text read by trimlag/sta.py: every path of a report_checks report (its
figures checked against each other), the worst one the least slack whatever the order,
a `-format end` table read line by line; a missing, cut or garbled report is one
FlowError line; a run past the time-out is one too. Inputs: real OpenSTA and OpenROAD
output of the hold block (tests/cases/sta) and OpenSTA on two inverter chains."""
import re
import subprocess
from pathlib import Path

import pytest

from trimlag import liberty, sta
from trimlag.characterise import load_result
from trimlag.errors import FlowError
from oneline import one_line

CASES = Path(__file__).parent / "cases"
PATHS = (CASES / "sta" / "hold_fast_min_paths.rpt").read_text()
HOLD_END = (CASES / "sta" / "placed_fast_hold.end").read_text()
SETUP_END = (CASES / "sta" / "routed_slow_setup.end").read_text()


def split(report: str) -> list:
    return [p for p in re.split(r"^(?=Startpoint: )", report, flags=re.M) if p.strip()]


# ---------------------------------------------------------------- path reports
def test_every_path_of_a_real_report_reads_with_its_figures():
    found = sta.paths(PATHS, "hold_fast_min_paths.rpt")
    assert [p["endpoint"] for p in found] == ["y0", "y3", "y1", "y2", "y6", "y5", "y4", "y7"]
    assert all(p["type"] == "min" and p["status"] == "MET" for p in found)
    first = found[0]
    assert (first["startpoint"], first["arrival"], first["required"], first["slack"]) == \
        ("a0", 1.8017, 0.35, 1.4517)


@pytest.mark.parametrize("order", ["as_reported", "reversed"])
def test_worst_of_is_the_least_slack_in_either_order(order):
    """Eight paths of unequal slack (1.4517 .. 1.5159 ns) in OpenSTA's order and reversed:
    the worst is a0 -> y0 at 1.4517 ns both times (the greatest would be y7)."""
    parts = split(PATHS)
    report = "".join(parts if order == "as_reported" else parts[::-1])
    worst = sta.worst_of(sta.paths(report, "report"), "report")
    assert (worst["endpoint"], worst["slack"]) == ("y0", 1.4517)
    assert sta.paths(worst["text"], "worst")[0]["slack"] == 1.4517


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_takes_the_violated_path_over_the_met_one_in_either_order(order):
    """A path made VIOLATED (its required time past its arrival) beside a MET one: the
    VIOLATED one is the worst in either order."""
    met = split(PATHS)[0]
    violated = (met.replace("0.3500   output external delay", "2.0000   output external delay")
                .replace("0.3500   data required time", "2.0000   data required time")
                .replace("1.4517   slack (MET)", "-0.1983   slack (VIOLATED)")
                .replace("a0 (in", "a9 (in").replace("Startpoint: a0", "Startpoint: a9"))
    pair = [met, violated]
    found = sta.paths("".join(pair[k] for k in order), "report")
    worst = sta.worst_of(found, "report")
    assert (worst["startpoint"], worst["slack"], worst["status"]) == ("a9", -0.1983, "VIOLATED")


def test_worst_path_from_opensta_is_the_least_slack_of_every_endpoint(tmp_path):
    """OpenSTA on two chains of unequal length (four inverters, one): worst_path gives the
    long chain's path, and its slack is the least of the `-format end` table of every
    endpoint (read by end_slacks)."""
    lib = liberty.write([load_result(CASES / "tl_inv_1.typ.json")], tmp_path / "typ.lib")
    netlist, sdc = CASES / "two_chains.v", CASES / "two_chains.sdc"
    report = sta.worst_path([lib], netlist, "two_chains", sdc, tmp_path / "sta")
    worst = sta.paths(report, "worst")[0]
    out = sta.run_tcl([lib], netlist, "two_chains", sdc,
                      ['puts "TL-BEGIN"', "report_checks -path_delay max -group_path_count 10 "
                       "-endpoint_path_count 1 -format end -digits 4", 'puts "TL-END"'],
                      tmp_path / "sta", "ends")
    ends = sta.end_slacks(out.split("TL-BEGIN\n")[1].split("TL-END")[0], "setup", "ends")
    assert set(ends) == {"out1", "out2"} and ends["out1"] < ends["out2"]
    assert (worst["endpoint"], worst["slack"]) == ("out1", min(ends.values()))


def test_missing_report_is_one_flowerror_line():
    with pytest.raises(FlowError) as err:
        sta.paths("", "sta.log")
    one_line(err, "sta.log", "no path")


@pytest.mark.parametrize("after,extra", [("data arrival time\n", 0), ("data required time\n", 0),
                                         ("slack (MET)", -6)], ids=["arrival", "required", "slack"])
def test_report_cut_short_is_one_flowerror_line(after, extra):
    """The first path cut just after its first arrival line, after its first required time
    line, or inside its slack line."""
    first = split(PATHS)[0]
    text = first[:first.index(after) + len(after) + extra]
    with pytest.raises(FlowError) as err:
        sta.paths(text, "paths.log")
    one_line(err, "paths.log", "a0 -> y0")


@pytest.mark.parametrize("old,new", [
    ("1.8017   data arrival time", "1.80x7   data arrival time"),     # not a number
    ("1.4517   slack (MET)", "1.4571   slack (MET)"),                   # does not follow
    ("1.4517   slack (MET)", "1.4517   slack (VIOLATED)"),              # status against sign
    ("-1.8017   data arrival time", "-1.8071   data arrival time"),    # the sum not the path's
    ("Startpoint: a0", "Startpoint: a0\nStartpoint: a1"),
], ids=["number", "slack", "status", "sum", "twice"])
def test_garbled_path_line_is_one_flowerror_line(old, new):
    first = split(PATHS)[0]
    assert old in first
    with pytest.raises(FlowError) as err:
        sta.paths(first.replace(old, new, 1), "paths.log")
    one_line(err, "paths.log")


def test_text_before_the_first_path_is_refused():
    with pytest.raises(FlowError) as err:
        sta.paths("Warning: something\n" + PATHS, "paths.log")
    one_line(err, "paths.log", "before the first path")


def test_arrival_of_a_report_with_several_paths_is_refused():
    with pytest.raises(FlowError) as err:
        sta.arrival(PATHS)
    one_line(err, "8 paths")
    assert sta.arrival(split(PATHS)[0]) == 1.8017


def test_pin_figures_read_and_garbled_refused():
    first = split(PATHS)[0]
    assert sta.pin_figures(first, "hold4/X (tl_hold2_1)") == {
        "cap": 0.0033, "slew": 0.0787, "delay": 1.6761, "time": 1.7261}
    with pytest.raises(FlowError) as err:
        sta.pin_figures(first.replace("1.6761", "1.6x61"), "hold4/X (tl_hold2_1)")
    one_line(err, "hold4/X")


# ---------------------------------------------------------------- -format end
def test_end_tables_of_real_logs_read_every_row():
    hold = sta.end_slacks(HOLD_END, "hold", "openroad.log")
    assert len(hold) == 8 and hold["y6"] == -0.2618 and all(v < 0 for v in hold.values())
    setup = sta.end_slacks(SETUP_END, "setup", "sta.log")
    assert len(setup) == 8 and setup["y7"] == 4.0142 and all(v > 0 for v in setup.values())


def test_end_table_scientific_notation_reads():
    text = HOLD_END.replace("-0.2618 (VIOLATED)", "-2.618e-01 (VIOLATED)")
    assert sta.end_slacks(text, "hold", "log")["y6"] == -0.2618


@pytest.mark.parametrize("text", ["", "No paths found.\n"], ids=["empty", "no_paths"])
def test_missing_end_table_is_one_flowerror_line(text):
    with pytest.raises(FlowError) as err:
        sta.end_slacks(text, "hold", "openroad.log")
    one_line(err, "openroad.log")


@pytest.mark.parametrize("keep", [3, 5, 6])
def test_end_table_cut_short_is_one_flowerror_line(keep):
    """Cut inside the column heads (3 lines), after the rule (5) and inside the first row."""
    lines = HOLD_END.split("\n")
    text = "\n".join(lines[:keep]) + ("\n" if keep < 6 else "")
    if keep == 6:
        text = text[:-20]
    with pytest.raises(FlowError) as err:
        sta.end_slacks(text, "hold", "openroad.log")
    one_line(err, "openroad.log")


@pytest.mark.parametrize("old,new", [
    ("-0.2519 (VIOLATED)", "-0.25x9 (VIOLATED)"),
    ("-0.2519 (VIOLATED)", "-0.2591 (VIOLATED)"),
    ("-0.2519 (VIOLATED)", "-0.2519 (MET)"),
    ("y3 (output)", "y6 (output)"),
    ("min_delay/hold group vclk", "max_delay/setup group vclk"),
], ids=["number", "slack", "status", "twice", "kind"])
def test_garbled_end_table_line_is_one_flowerror_line(old, new):
    assert old in HOLD_END
    with pytest.raises(FlowError) as err:
        sta.end_slacks(HOLD_END.replace(old, new, 1), "hold", "openroad.log")
    one_line(err, "openroad.log")


# ---------------------------------------------------------------- the runner
def test_opensta_past_its_time_out_is_one_flowerror_line(tmp_path, patch_here):
    def expire(cmd, **kw):
        raise subprocess.TimeoutExpired(cmd, kw.get("timeout"))
    patch_here(sta.jobs, "run", expire)
    netlist, sdc = CASES / "inv_chain.v", CASES / "inv_chain.sdc"
    with pytest.raises(FlowError) as err:
        sta.run_tcl([CASES / "tl_inv_1.typ.json"], netlist, "inv_chain", sdc, [], tmp_path)
    one_line(err, "timed out", f"{sta.STA_TIMEOUT} s", "run.tcl")


@pytest.mark.parametrize("printed,ulp", [("0.3500", 1e-4), ("-1.5e-02", 1e-3), ("3.35E-01", 1e-3),
                                         ("20", 1.0)])
def test_rounding_unit_of_a_printed_figure(printed, ulp):
    """The unit of the last digit a slack is checked within (twice the coarsest of the
    figures it comes from): scientific notation counts its exponent."""
    assert sta._ulp(printed) == pytest.approx(ulp)
