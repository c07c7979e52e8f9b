"""The hold block's readers (trimlag/holdblock.py) on real OpenROAD and OpenSTA output of a
hold block run (tests/cases/sta, tests/cases/hold_run) and damaged copies: each endpoint's
slack (every line of a TL-SLACK block read, scientific notation too), the worst of them
over slacks of either sign in either order, the buffers report_buffers lists and the
netlist before the repair. A missing, cut or garbled input is one FlowError line."""
from pathlib import Path

import pytest

from trimlag import holdblock
from trimlag.errors import FlowError
from oneline import one_line

CASES = Path(__file__).parent / "cases"
HOLD_END = (CASES / "sta" / "placed_fast_hold.end").read_text()
SETUP_END = (CASES / "sta" / "routed_slow_setup.end").read_text()
BUFFERS = (CASES / "sta" / "buffer_report.log").read_text()
PRE = CASES / "hold_run" / "pre_repair.v"
ENDS = {f"y{i}" for i in range(8)}
ROW = "{end} (output)                             0.3500    {act}    {slack} ({status})\n"


def log(*blocks) -> str:
    """A log holding TL-SLACK blocks: (tag, scene, kind, body)."""
    return "".join(f"TL-SLACK-BEGIN {t} {s} {k}\n{b}TL-SLACK-END\n" for t, s, k, b in blocks)


def table(rows: list) -> str:
    """A hold `-format end` table of the real one's head with these rows."""
    head = "".join(HOLD_END.splitlines(keepends=True)[:5])
    return head + "".join(rows) + "\n"


# ---------------------------------------------------------------- slacks
def test_slacks_of_real_blocks_read_every_endpoint():
    got = holdblock.slacks(log(("placed", "fast", "hold", HOLD_END), ("routed", "slow", "setup", SETUP_END),
                               ("placed", "slow", "setup", SETUP_END)), "placed")
    assert set(got) == {("fast", "hold"), ("slow", "setup")}
    assert set(got["fast", "hold"]) == ENDS and holdblock.worst(got["fast", "hold"]) == -0.2618


def test_scientific_slack_is_read_not_dropped():
    """`-1.5e-02 (VIOLATED)` beside a MET row of 0.1: the worst is -0.015, not 0.1."""
    body = table([ROW.format(end="y0", act="0.4500", slack="0.1000", status="MET"),
                  ROW.format(end="y1", act="3.35e-01", slack="-1.5e-02", status="VIOLATED")])
    got = holdblock.slacks(log(("routed", "fast", "hold", body)), "routed")["fast", "hold"]
    assert got == {"y0": 0.1, "y1": -0.015} and holdblock.worst(got) == -0.015


@pytest.mark.parametrize("order", [("y0", "y1"), ("y1", "y0")])
def test_worst_of_mixed_signs_is_the_least_in_either_order(order):
    """One endpoint MET (+0.1 ns), one VIOLATED (-0.2 ns), in both orders: the worst is the
    VIOLATED one (the greatest would pass hold)."""
    rows = {"y0": ROW.format(end="y0", act="0.4500", slack="0.1000", status="MET"),
            "y1": ROW.format(end="y1", act="0.1500", slack="-0.2000", status="VIOLATED")}
    got = holdblock.slacks(log(("routed", "fast", "hold", table([rows[e] for e in order]))),
                           "routed")["fast", "hold"]
    assert list(got) == list(order) and holdblock.worst(got) == -0.2


def test_worst_of_no_endpoint_is_refused():
    with pytest.raises(FlowError) as err:
        holdblock.worst({}, "routed hold slacks")
    one_line(err, "routed hold slacks")


def test_missing_slack_block_is_refused():
    found = holdblock.slacks(log(("placed", "fast", "setup", SETUP_END)), "placed")
    with pytest.raises(FlowError) as err:
        holdblock.endpoint_slacks(found, "fast", "hold", "placed", ENDS, "openroad.log")
    one_line(err, "openroad.log", "no placed hold slacks at fast")


@pytest.mark.parametrize("cut", ["row_boundary", "inside_a_row", "no_end_marker"])
def test_slack_block_cut_short_is_refused(cut):
    """A row dropped at its line end (the endpoint missing), a row cut inside, or the block
    without its TL-SLACK-END (then there is no block)."""
    lines = HOLD_END.splitlines(keepends=True)
    if cut == "row_boundary":
        text = log(("placed", "fast", "hold", "".join(lines[:-2] + lines[-1:])))
    elif cut == "inside_a_row":
        text = log(("placed", "fast", "hold", "".join(lines[:-2]) + lines[-2][:30] + "\n"))
    else:
        text = log(("placed", "fast", "hold", HOLD_END)).replace("TL-SLACK-END\n", "")
    with pytest.raises(FlowError) as err:
        found = holdblock.slacks(text, "placed", "openroad.log")
        holdblock.endpoint_slacks(found, "fast", "hold", "placed", ENDS, "openroad.log")
    one_line(err, "openroad.log")


@pytest.mark.parametrize("old,new", [("-0.2519 (VIOLATED)", "-0.25l9 (VIOLATED)"),
                                     ("-0.2519 (VIOLATED)", "-0.2591 (VIOLATED)"),
                                     ("y3 (output)", "y3 output"),
                                     ("Endpoint ", "Endpt ")],
                         ids=["number", "slack", "endpoint", "head"])
def test_garbled_slack_line_is_refused(old, new):
    with pytest.raises(FlowError) as err:
        holdblock.slacks(log(("placed", "fast", "hold", HOLD_END.replace(old, new, 1))), "placed",
                         "openroad.log")
    one_line(err, "openroad.log")


def test_slack_block_twice_is_refused():
    with pytest.raises(FlowError) as err:
        holdblock.slacks(log(("placed", "fast", "hold", HOLD_END), ("placed", "fast", "hold", HOLD_END)),
                         "placed", "openroad.log")
    one_line(err, "openroad.log", "two")


# ---------------------------------------------------------------- report_buffers
def test_buffer_report_of_a_real_log_reads():
    assert holdblock.buffer_report(BUFFERS, "openroad.log") == [
        "tl_buf_1", "tl_buf_2", "tl_buf_4", "tl_dly2_1", "tl_dly4_1", "tl_dly6_1", "tl_hold1_1",
        "tl_hold2_1"]


def test_missing_buffer_report_is_refused():
    with pytest.raises(FlowError) as err:
        holdblock.buffer_report(BUFFERS.replace("Buffer Report:", "Buffer list:"), "openroad.log")
    one_line(err, "openroad.log")


@pytest.mark.parametrize("cut", ["last_row", "inside_the_table"])
def test_buffer_report_cut_short_is_refused(cut):
    lines = BUFFERS.splitlines(keepends=True)
    rows = [k for k, l in enumerate(lines) if l.startswith("tl_")]
    text = "".join(lines[:rows[-1]] + lines[rows[-1] + 1:]) if cut == "last_row" \
        else "".join(lines[:rows[2]]) + lines[rows[2]][:20]
    with pytest.raises(FlowError) as err:
        holdblock.buffer_report(text, "openroad.log")
    one_line(err, "openroad.log")


@pytest.mark.parametrize("old,new", [("1259.3 5.8e-12", "1259.3 5.8x-12"), ("There are 8 buffers", "There are 9 buffers")],
                         ids=["figure", "count"])
def test_garbled_buffer_report_line_is_refused(old, new):
    with pytest.raises(FlowError) as err:
        holdblock.buffer_report(BUFFERS.replace(old, new, 1), "openroad.log")
    one_line(err, "openroad.log")


# ---------------------------------------------------------------- the netlist before the repair
def test_netlist_before_the_repair_reads_every_instance():
    found = holdblock.instances(PRE)
    assert len(found) == 31 and {"u0_0", "u7_2", "u_hi", "TAP_TAPCELL_ROW_0_0"} <= found


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(FlowError) as err:
        holdblock.instances(tmp_path / "pre_repair.v")
    one_line(err, "pre_repair.v")


@pytest.mark.parametrize("marker", ["endmodule", " tl_inv_1 u5_2"])
def test_netlist_cut_short_is_refused(tmp_path, marker):
    bad = tmp_path / "pre_repair.v"
    text = PRE.read_text()
    bad.write_text(text[:text.index(marker)])
    with pytest.raises(FlowError) as err:
        holdblock.instances(bad)
    one_line(err, bad)


@pytest.mark.parametrize("old,new", [(" tl_buf_1 u0_0 (.A(a0),", " tl_buf_1 u0_0 .A(a0),"),
                                     (" wire n1_1;", " wire n1_1 n3_1;")], ids=["instance", "wire"])
def test_garbled_netlist_line_is_refused(tmp_path, old, new):
    bad = tmp_path / "pre_repair.v"
    bad.write_text(PRE.read_text().replace(old, new, 1))
    with pytest.raises(FlowError) as err:
        holdblock.instances(bad)
    one_line(err, bad)


def test_inserted_instance_of_an_unknown_cell_is_refused():
    with pytest.raises(FlowError) as err:
        holdblock.inserted({"comps": {"hold1": "tl_nope"}}, set(), {"tl_buf_1": {"class": "CORE"}})
    one_line(err, "tl_nope")
